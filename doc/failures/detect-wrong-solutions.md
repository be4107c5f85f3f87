# Detection bench: wrong solutions at the slow detector edge

The detection bench steps through 20 ms of slow motion, and with a 10 µs maximum step and `chgtol=1e-16 trtol=1` ngspice still accepted solutions in which latches changed state with no cause. The first runs below are schematic runs of the detection bench at tt (`signoff sim benches/design.toml detect --corner tt`), with the detector that tripped at +40 mV and the driver before its 0.5 µs deglitch:

| Run | What the waveforms showed |
|---|---|
| nominal, 0 V probe in series with the harvester | FLIP rose 51 ns after FIRE_A and fell 2 ns later with no DONE, and the arm latch cleared in the same step as FIRE_A |
| seed 1 | FIRE_A rose with its arm latch cleared in the same step, and no flip followed |
| seed 2 | FLIP rose 2.5 µs before FIRE_A and fell 15 ns later with no DONE, and code A stepped three times at one strobe |

The nominal run without the probe was right, so whether a run goes wrong depends on where the steps fall. The leg creeps towards the trip for milliseconds, so the step has grown to its maximum when the detector regenerates. Newton then fails at the long step and at each cut, and the solution finally accepted, a few nanoseconds on, has latches moved. The truncation check does not reject it, because its divided differences span the long step before the jump.

Seed 2 was rerun with other settings beside `method=gear chgtol=1e-16`:

| Settings | Result | Time of one thread |
|---|---|---|
| reltol=1e-4 | FLIP 3.7 µs before FIRE_A | 159 s |
| 1 µs maximum step | FLIP 2 µs before FIRE_A | 239 s |
| reltol=1e-4, 1 µs maximum step | right | 371 s |
| trtol=0.1 reltol=1e-4 | right | 354 s |
| trtol=0.01 | right | 419 s |

With the deglitched driver and the detector that trips below ground, a 1 µs step with `reltol=1e-4` was right in fifteen of sixteen runs at tt and slow_cold, but at tt, seed 8, the 4 ns step after the detector's edge set the driver's flip latch although its set input, the deglitched detector edge and reset were all low, so FLIP rose 18 ns after FIRE_A instead of 0.5 µs. With `trtol=0.1` as well, that seed got through the edge but stopped at the end of the flip with "timestep too small" on the harvester's source. Those runs took 8 to 11 minutes each, two at a time on a loaded machine.

Fix: the bench paces its step as the other whole-circuit decks do, with the pacer's window centred on the contact-side detector's rise trip (centre -70 mV, width 30 mV), and keeps a 10 µs maximum step and `chgtol=1e-16 trtol=1` elsewhere. Seed 8 at tt then flipped 0.52 µs after FIRE_A, ended on DONE and stepped only code A, in 199 s. The post script also rejects a run in which a flip starts without a detector edge 0.2 to 2 µs before it, ends without DONE, or carries inductor current without FLIP, or in which a code changes without a strobe or both codes change at one strobe, so a wrong solution fails the run instead of giving figures.

The fix did not hold everywhere. Over 8 seeds at each corner with the bench in the sign-off configuration (schematic, the CI run of `signoff run`), seven runs held wrong solutions that the post script rejected: tt seed 8, slow_cold seeds 3, 5, 7 and 8 and fast_hot seed 3, each a flip with no detector edge (once 30 ns after it) that ended about 50 ns later with no DONE, between 9.97 and 13.79 ms. fast_hot seed 4 had not finished after 40 minutes. These are the slow runs: on a machine loaded fourfold the same seeds had taken 8 to 14 minutes of one thread without finishing, against 3 minutes for the nominal run. The gain bench shows the same kind of event (doc/failures/gain-wrong-solutions.md).

The cause was the driver's latches, which held their idle state by feedback alone (doc/failures/driver-latch-wrong-states.md). With the hardened driver the bench runs at a 10 µs maximum step with KLU, default tolerances and no pacing, and all 24 seeds were consistent (schematic, `signoff sim signoff/fogflip.toml detect --corner CORNER`): one flip each, drop_v 0.159 to 0.187 V at tt, 0.155 to 0.190 V at slow_cold and 0.084 to 0.102 V at fast_hot, in 3.5 to 6 minutes of wall time for eight seeds at once.
