# Detection bench: the first contact flip's width spreads with mismatch

The detection bench's flip is the first after reset, so the switch is held for the reset code of side A (28), which gives 7.98 µs at tt without mismatch against a contact half period of about 7.4 µs. Over the eight mismatch seeds at tt (schematic, `signoff sim` of the detection bench with the detector that trips below ground) FLIP was held for 3.50 µs to 17.58 µs at that same code, and for 24.1 µs at slow_cold, seed 1:

| Seed at tt | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| FLIP held (µs) | 17.58 | 11.31 | 13.84 | 3.50 | 5.31 | 10.83 | 7.48 | 6.03 |
| harvester 2 µs after the flip (V) | -0.44 | -1.71 | -3.77 | +0.18 | +2.79 | -0.56 | +4.40 | +3.71 |
| code A after the strobe | 20 | 20 | 20 | 20 | 36 | 20 | 20 | 20 |

Held twice as long as the half period, the switch lets the harvester ring back, and at seed 4 the flip, held for half the half period, was read as ended, so code A stepped down. The detection rows count flips and the drop before them, so they are not affected, but the tracker starts its search from widths that can lie outside side A's range of 4.5 to 11 µs. The width is set by the delay line and the driver's START and DONE path, whose mismatch was not part of any bench before this one.

Fix: open. The delay line's spread under mismatch and the end sense of a flip cut to half its period are the next things to examine.
