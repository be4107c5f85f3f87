# Flip deck: the transistor tracker's codes moved without a strobe

The flip deck (benches/flip.sp, `make flip`) keeps the tracker in transistors, because Icarus is not started again after the reset between its runs. Once the whole-circuit decks dropped the tight charge tolerance, the flip deck was rerun at tt with the hardened driver and ngspice's default tolerances (schematic, a scratch copy of the deck that also wrote the codes). Code A read 24 before the first strobe, where reset leaves 28, and moved to 41, 21, 55 and 10 during the contact flip with one strobe in all. The delay line took these codes, so both flips ran past their half period and did not reverse the harvester voltage, and no efficiency was measured. The kit's flip-flops hold their state by feedback alone with femtofarad nodes, which is the failure that the driver's latches had at long steps (doc/failures/driver-latch-wrong-states.md). The co-simulated tracker of the gain, detection, overvoltage and cold-start decks is not exposed to it.

The first rerun under KLU also fell back to a transient start of its operating point, so the flip deck keeps the default solver (doc/failures/tools-ngspice-klu-op.md).

Fix: the flip deck keeps `chgtol=1e-16 trtol=1`, which held the transistor tracker in earlier runs of this deck. Rerun so at tt (schematic, the same scratch copy), each run flipped once and each code moved by one step at its strobe (A from 28 to 20, B from 25 to 17), with eta_contact 0.8548 and eta_separated 0.8209, in 69 minutes of one thread on a loaded machine. The quiescent bench also runs the tracker in transistors, and a flip-flop that ngspice leaves between the rails draws microamperes there (doc/failures/quiescent-tracker-midrail.md).

The reset run asserted RST_N 3.7 µs into the contact flip: the switch opened at 10.78 mA, LX stayed within -0.86 V and 5.89 V, the legs within 3.59 V and 6.34 V, and no STROBE edge came while reset was held.
