# Overvoltage bench: wrong solutions at a long step

The overvoltage bench (benches/ovp.py) first ran its three cases with the whole-circuit tolerances `method=gear chgtol=1e-16 trtol=1` and a 10 µs maximum step. At tt (schematic, `signoff sim benches/design.toml ovp --corner tt`) two of the three runs held events that no path in the circuit can make.

In the 1 Hz run FLIP rose at 18.526 ms, as HA reached the detector's threshold, within one 5 ns step. In that step the flip latch's only set input stayed low, FIRE_A and FIRE_B did not move and CLAMPING was high. The step before had been 2.5 µs long. The flip ran 7.7 µs, ended on DONE, and its strobe stepped code A from 28 to 20. In the 5.2 V run FLIP rose five times with no detector edge and fell four times with no DONE, and in the strokes into the contact extrema at 10 ms and 15 ms the store fell from 5.33 V to below 3 V with the flip switch off. None of this was seen again at a shorter step, so it is not read as a circuit fault.

Runs at tt on the circuit as it stood before the driver's detector deglitch:

| Case and span | Maximum step | Options beside `method=gear chgtol=1e-16 trtol=1` | Result | Time |
|---|---|---|---|---|
| 1 Hz, 25 ms | 10 µs | none | flip with no detector edge, CLAMPING high | 138 s |
| 5.2 V, 25 ms | 10 µs | none | nine flip edges with no cause, store collapse | 815 s |
| 1 Hz, 25 ms | 1 µs | none | right | 269 s |
| 5.2 V, 25 ms | 1 µs | none | FLIP high for 0.6 ns at 5.094 ms with CLAMPING high and no DONE, and its strobe stepped code A | 570 s |
| 5.2 V, first 5.4 ms | 1 µs | reltol=1e-4 | right | 236 s |
| 5.2 V, first 5.4 ms | 2 µs | reltol=1e-4 | right | 237 s |
| 5.2 V, first 5.4 ms | 5 µs | reltol=1e-4 | right | 372 s |
| 1 Hz, 25 ms | 10 µs | reltol=1e-4 | right | 118 s |

With the deglitch in the driver the whole bench then ran at a 2 µs step with `reltol=1e-4` at every corner (schematic, `signoff sim benches/design.toml ovp --corner CORNER`). It was right at tt. At slow_cold the 5.2 V run took FIRE_A from low to high within one 35 ns step at 10.091 ms, and 4 ns later FLIP was high and the switch on, with CLAMPING high and no deglitch delay. The flip ran 9.4 µs, ended on DONE and stepped code A from 28 to 20. At fast_hot the run from an empty store did the same on side B at 12.674 ms, with code B stepped from 25 to 33. Repeated at a 1 µs step, the slow_cold run refused the edge at 10.09 ms, as the driver must, and was right over its 25 ms with the same peak of 5.395 V (1238 s), and the fast_hot run from an empty store was right with no flip and the same peak of 5.385 V (833 s).

The times are of one thread on a shared machine and compare only roughly. A longer step with `reltol=1e-4` cost more, not less, because more steps failed and were cut.

Fix: the overvoltage decks add `reltol=1e-4` to the whole-circuit tolerances and use a 1 µs maximum step. The bench reads every run for events without their cause (a flip rising more than 1 µs after the last detector edge or while CLAMPING is high, a flip falling with no DONE, inductor current with no flip, a code moving with no strobe, or both codes moving at one strobe) and gives no figure when it finds one. The whole bench has not yet run at the 1 µs step. From the runs above it should take about 30 minutes of wall time a corner, with two runs at a time, against the 10 minutes aimed at.
