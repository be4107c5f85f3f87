# Whole circuit: latches flipped by a wrong solution

With ngspice's default tolerances the whole-circuit decks showed flips that no circuit path could make. In the flip deck at tt (schematic, separated side) FLIP rose at 54.24 µs, the moment the reset blanking ended, with FIRE_A and FIRE_B both low, so the side latch stayed on side A and the flip was timed by the 7.9 µs range. In other runs a flip started 80 ns before its detector fired, a flip ended with DONE low, and both delay codes changed at once with no strobe.

Every case has the same shape. At a detector's switching edge the Newton iteration fails twice at the 50 ns step, the step is cut by 8 twice, and the next solution, about 1 ns later, has the legs, the switch's island and several latches in the driver and the tracker moved together. A latch whose nodes hold a few femtocoulombs can change state within 1 ns, so that solution satisfies the discretised equations, and the truncation-error check did not reject it because the charges on those nodes are far below the default charge tolerance of 10 fC.

Runs of the flip deck at tt, each on both sides where it got that far:

| Options beside method=gear | Contact side | Separated side |
|---|---|---|
| none | spurious flip at blanking end | spurious flip at blanking end |
| trtol=1 | flip before FIRE_A | flip ended with no DONE, codes corrupted |
| chgtol=1e-15 | flip before FIRE_A | flip before FIRE_B |
| reltol=1e-4 | right | 1 ns flip before FIRE_B |
| itl4=100 | flip before FIRE_A | not run |
| chgtol=1e-16 | flip before FIRE_A | flip before FIRE_B |
| reltol=1e-4 chgtol=1e-16 | right, 7.8 min | right, 10.7 min |
| chgtol=1e-16 trtol=1 | right, 7.9 min | right, 10.3 min |

The tight tolerances held at a 50 ns maximum step, but not at the 0.5 to 2 µs that the gain bench needs to fit its eight motion cycles into CI: in a short contact deck at 2 µs and at 500 ns, and in the gain deck at 2 µs, a flip started 1.8 to 2.6 µs before its detector fired. The failing step spanned both the detector's trip and the start of the flip that the trip sets off through a few gates, and the retry started from the failed iterate. With a 1 µs RC low-pass between each detector and the driver in the same decks, each flip started after its detector edge at both steps.

Fix: every whole-circuit deck runs with `chgtol=1e-16 trtol=1`, as the driver bench already did, and the driver takes a detector edge only after it has held for 0.5 µs (a rising-edge deglitch through a kit poly resistor and MIM capacitor, which also drops glitches on FIRE from a leg that the other leg or the switch drags). The detector's trip then completes in steps of its own before the flip starts. The gain deck at 2 µs then gave both flips of its second cycle in order (gain 1.4417, eta_contact 0.8513 at tt). A run is read as right only when each flip starts within a few nanoseconds of a detector edge, ends at DONE, and moves one side's code at its strobe. With the tight charge tolerance the kit's pw2nd_11v0 diode on LX stalled the step at 144.9 µs of the contact run, so the flip switch's lower clamp is now the drain junction of an off NMOS of the same area, like the upper one.
