# Driver: latches accepted in their other state at long steps

The driver's store-domain state was held in cross-coupled gates: the flip latch (set by go, cleared by DONE or reset), the side latch, one arm latch a side, the ENDED latch and the floating latch between BOOT and SW_S. Each node carries a few femtofarads. At a transient step much longer than a latch's regeneration time that charge is negligible beside the latch devices, so the latch in its other state also satisfies the discretised equations, and ngspice accepted such solutions at detector edges. The whole-circuit cases are listed under F14 in the design review (Design review of the architecture, section "Review of the finished first circuit"). The tight charge and truncation tolerances and the step pacing of the whole-circuit decks only made the wrong solution rarer, and a larger latch capacitor alone does not help, because the charge check scales with the charge.

## Failure on a short deck

tests/cases/driver_long_step.sp runs one driver with its flip switch, the bias block and the harvester at contact, with `.option method=gear klu`, default charge tolerance, a 2 µs maximum step and no step pacing. Detector edges of 4.7 V in 3 ns arrive at both sides while FLIP_EN is low, so none of them may flip, and one armed edge arrives once FLIP_EN is high, followed by a 10 ns DONE 3 µs later. The operating point converged under KLU in every run, at tt (previous driver) and slow_cold (both) through dynamic gmin stepping. tests/test_driver_long_step.py runs it at tt. The runs below used ngspice in the compatibility mode that sign-off sets (`ngbehavior=hsa`, one thread), the corners through the kit's corner files.

| Corner | Driver | Maximum step | Flips | With FLIP_EN low | Edge to FLIP | Driver store current between events |
|---|---|---|---|---|---|---|
| tt | previous | 2 µs | 2 | 0 | 478 ns, ended 57 ns later without DONE | 5.86 nA |
| tt | previous | 20 ns, `chgtol=1e-16 trtol=1` | 1 | 0 | 527 ns | 5.86 nA |
| tt | present | 2 µs | 1 | 0 | 523 ns | 5.89 nA |
| slow_cold | previous | 2 µs | 1 | 1 | none after the armed edge | 13.2 µA |
| slow_cold | present | 2 µs | 1 | 0 | 491 ns | 4.86 nA |
| slow_cold | present | 20 ns, `chgtol=1e-16 trtol=1` | 1 | 0 | 498 ns | 4.86 nA |
| fast_hot | previous | 2 µs | 5 | 2 | 607 ns | 20.0 µA |
| fast_hot | previous | 20 ns, `chgtol=1e-16 trtol=1` | 1 | 0 | 563 ns | 83.3 nA |
| fast_hot | present | 2 µs | 1 | 0 | 562 ns | 83.7 nA |

The previous driver is right at the short step, so its failures are numerical, and in the runs that drew microamperes from the store it was left in a wrong state. Without the compatibility mode the previous driver at tt held FLIP high from 200.54 µs to 320.53 µs with FLIP_EN low. The present driver gives the same flip at the long step as the previous one at the short step, and draws 0.4 nA more at fast_hot, which is the leakage of its added devices at 70 C.

## Structure

No state between events is held by feedback alone. Each state is either a function of levels and timers, or is forced to its idle value by a level while its cause is absent. A state that must hold through an event is hardened: its state node carries a MIM capacitor and can only be moved against its own feedback through a kit poly resistor (high_po, 0.35 µm wide), while the pulses that write it drive that node directly.

| State | Held by | Forced idle by | Written by | Hardening |
|---|---|---|---|---|
| arm | none, the arm timer's request with its fall delayed 150 ns by an RC timer | the arm timer | FIRE held low 20 µs | not needed |
| flip | charge on 0.25 pF, no feedback | a 5 nA mirror leg from IB, which conducts only while the node is high | go (charge), DONE or reset (discharge) | not needed, idle is the only DC state |
| side | hardened latch | low (side A) outside the interval from go to the strobe's fall | the accepted edge's side pulse | 5 Mohm into 0.3 pF |
| ENDED | hardened latch | low outside the interval from the flip's end to the strobe's fall, and in reset | the end-sense window | 5 Mohm into 0.4 pF |
| floating latch | hardened latch, qb rises only through the resistor | reset pull-down on q while FLIP is low | set pulse on qb | 8 Mohm into 0.15 pF, capacitor and resistor body on SW_S |

The blanking of go now starts 20 ns after FLIP rises, so go and the side pulse last about 30 ns and write their states well past the switching point. The switch gate driver reads q through an inverter, because qb follows a reset only through the hardening resistor. STROBE is gated by reset. The tracker samples SIDE and ENDED at STROBE's rising edge, so the driver bench now judges ENDED from the close of the window until STROBE has fallen, and no longer to the end of the run.

The floating latch's capacitor first sat behind the resistor with the latch pull-down of qb, so during the set pulse qb was held to SW_S only through the resistor and was dragged 4.4 V below it, which put 8.3 V across a PMOS gate (driver bench, tt, schematic, a run outside sign-off). The pull-down of qb now acts directly, and only qb's pull-up goes through the resistor.

## Results

Driver bench (benches/driver.sp), schematic, `signoff sim signoff/fogflip.toml driver --corner CORNER` with run folders build/signoff/driver_CORNER:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| flip_write_ns / flip_pulse_ns | 0.96 / 28.5 | 1.22 / 34.3 | 0.84 / 23.6 |
| flip_clear_write_ns / flip_clear_pulse_ns | 0.29 / 10.0 | 0.43 / 10.0 | 0.20 / 10.0 |
| side_write_ns / side_pulse_ns | 1.79 / 28.9 | 2.21 / 34.7 | 1.58 / 24.0 |
| ended_write_ns / ended_pulse_ns | 2.02 / 161.7 | 2.57 / 195.1 | 1.74 / 130.2 |
| float_write_ns / float_pulse_ns | 11.8 / 267.0 | 15.0 / 322.6 | 10.0 / 214.5 |
| side_tau_ns | 1880 | 2365 | 1449 |
| ended_tau_ns | 2402 | 3012 | 1871 |
| float_tau_ns | 2281 | 2935 | 1711 |
| flip_state_start_v / flip_state_droop_v over 11.5 µs | 5.01 / 0.24 | 4.51 / 0.18 | 5.21 / 0.30 |
| flip_to_switch_ns | 44 | 60 | 38 |

The DONE pulse of the contact lane is 10 ns, the shortest the delay line gives. The time constants are taken on copies of each hardening network in the bench, without the latch's own gates and drains, so they read slightly short. The flip state droops linearly, so a 13 µs flip at code 63 and slow_cold ends about 0.2 V below its start, far above the buffer's threshold. The switch now conducts 44 ns after FLIP at tt instead of 6 ns, because q rises through the long pull-up.

## Limits

While a hardened latch holds, its other state solves the discretised equations once the step exceeds roughly its time constant: with backward Euler beyond about τ, with second-order gear beyond about 1.5τ, taking the switching point at mid-rail. A whole-circuit deck that must exclude the wrong solution keeps its step below the shortest hardening time constant at fast_hot while such a latch holds. The flip state has no feedback, so it has no such limit.

Not run: the whole-circuit decks (gain, detection, quiescent, flip) with this driver, and the short deck at slow_cold and fast_hot.
