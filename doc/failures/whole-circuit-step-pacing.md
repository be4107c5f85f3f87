# Step pacing removed from the whole-circuit decks

The whole-circuit decks used to ring a dummy capacitor while a leg sat near a detector's rise trip (benches/pacing.sp), so that the truncation check would hold the step near 50 ns where a detector could regenerate. The pacing did not hold from the decks' longest step. At a 10 µs maximum step the ring advanced 1/77 of its 0.77 µs period per step, looked like a slow sine, and never cut the step: in the detection bench at slow_cold, seed 3, 324 of the 414 points with HA inside the window were 10 µs steps (finding F15 of the design review, section "Review of the finished first circuit"). The runs that came out right were saved by something else cutting the step. Where the pacing did engage, in the gain decks, it cost a fifth of the run time and still let latches move without their cause.

The cause of those wrong solutions was in the driver, whose latches held their idle state by feedback alone (doc/failures/driver-latch-wrong-states.md). With every idle state now forced by a level, and the states that must hold through an event hardened or held as charge with no feedback, the pacing, the tight charge tolerance (`chgtol=1e-16`) and the short maximum steps were taken out. Every whole-circuit deck now runs `.option method=gear klu` with ngspice's default tolerances (the XSPICE tracker already forces `trtol=1`) and prints the longest step it took while a hardened latch held a state (hold_step_ns), from the rise of FLIP to the fall of its STROBE. That step must stay below the shortest hardening time constant at fast_hot, 1449 ns.

In the run of `.ci/run` on a clean clone (schematic, every corner), no gain, detection or overvoltage run held an event without its cause, and hold_step_ns stayed within these bounds:

| Bench | Maximum step | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gain, flipping deck, 8 cycles | 5 µs | 356.8 | 426.3 | 460.2 |
| detection, 8 seeds | 10 µs | 319.5 to 524.1 | 421.1 to 487.7 | 237.0 to 484.3 |
| overvoltage, three runs | 5 µs | 340.9 | 406.5 | 282.6 |

Two motion cycles of the flipping gain deck at tt took 26,264 time points with the previous driver, the pacing, `chgtol=1e-16 trtol=1` and a 2 µs step, and 8,923 with the hardened driver, KLU, default tolerances, no pacing and a 5 µs step (flipping deck alone, tracker in Icarus, `signoff sim` on a shared machine: 1043 s against 335 s of wall time).
