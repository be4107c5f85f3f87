# Whole circuit without an operating point

The whole circuit's operating point fell back to a transient start after about 80 s, with VDDL at 0.17 V and hundreds of microamperes drawn from the store. The driver was reset by VDDL_OK alone, so with a good rail its arm, side, flip and ENDED latches had several solutions, and the bias core, LDO, clamp loop and detectors each have a zero-current state. Fix: RST_N also resets the driver (through a level shifter and a gate at the top level), and benches/reset_state.sp sets nodesets on the self-biased loops and on the bridge legs, whose cross-coupled top pair holds either state. The operating point now converges by Newton in 56 to 77 iterations (6 to 7 s) at every corner, and the op bench fails if the log shows a transient start.
