# Whole circuit without an operating point

The whole circuit's operating point fell back to a transient start after about 80 s, with VDDL at 0.17 V and hundreds of microamperes drawn from the store. The driver was reset by VDDL_OK alone, so with a good rail its arm, side, flip and ENDED latches had several solutions, and the bias core, LDO, clamp loop and detectors each have a zero-current state. Fix: RST_N also resets the driver (through a level shifter and a gate at the top level), and benches/reset_state.sp sets nodesets on the self-biased loops and on the bridge legs, whose cross-coupled top pair holds either state. The operating point then converged by Newton in 56 to 77 iterations (6 to 7 s) at every corner, and the op bench fails if the log shows a transient start.

After the driver's timing capacitors became NMOS gates (doc/failures/driver-timers-crossed.md), the op bench at slow_cold fell back to a transient start once more, through failed gmin and source stepping, and the transient start left VDDL at 0.41 V with 6.0 mA drawn from the store. At tt and fast_hot it still converged by Newton. Nodesets on the three timing gates at the store voltage, their value in reset, brought slow_cold back to convergence by true gmin stepping, as it had converged just before the change, with VDDL at 1.808 V and 46.3 nA from the store (`signoff sim signoff/fogflip.toml op --corner slow_cold`, schematic).
