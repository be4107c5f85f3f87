# Delay line: ranges at the corners and crossings

The delay line's bench had fed IB_DLY from an ideal 5 nA source through a cascoded mirror. Fed from the bias block itself, which gives 4.59 nA at tt, 4.11 nA at slow_cold and 4.57 nA at fast_hot, and run at the three locked corners and the four crossings (`signoff sim` of the delayline bench, schematic), code 0 was longer than the planned range on both sides at every corner: side A 4.56 to 6.15 µs against at most 4.5 µs, side B 1.20 to 1.72 µs against at most 1.2 µs. At ss, 0 C and 4.5 V with the capacitors low, code 63 fell short as well (A 10.76 µs against 11, B 3.43 µs against 3.5). The bank and the base capacitor are MIM capacitors, so every delay follows the capacitor corner together with the bias current, and code 0 spread by a ratio of 1.35 over the seven corners against the range's ratio of 2.44.

Fix: a wider range, from a smaller base capacitor (0.58 to 0.40 pF) and a larger unit (14 to 18 fF). The sinks are unchanged, so the cancellation of the bias kick still fits them. The bench now starts side A for 20 µs, since code 63 reaches 16.2 µs at ff, 70 C and 5.2 V with capacitors high. Three attempts were run at five or seven corners:

| Attempt | Unit, base, side B sink | Result |
|---|---|---|
| 1 | 2.828 µm, 14.11 µm, 79 units | side A code 63 at ff_hot_rc_high not measured (START shorter than the delay), side B code 63 at 3.41 µs at ss_cold_rc_low |
| 2 | 2.828 µm, 13.88 µm, 75 units | every range met, bias kick 0.42 mV at tt |
| 3 | 2.828 µm, 13.88 µm, 76 units (unchanged) | every range met, bias kick 0.05 mV at tt and at most 0.89 mV elsewhere |

With the third attempt, over the seven corners:

| Figure | Row | Smallest | Largest |
|---|---|---|---|
| side A, code 0 | at most 4.5 µs | 3.13 µs | 4.29 µs (ff_hot_rc_high) |
| side A, code 63 | at least 11 µs | 11.26 µs (ss_cold_rc_low) | 16.16 µs |
| side B, code 0 | at most 1.2 µs | 0.68 µs | 1.06 µs (ff_hot_rc_high) |
| side B, code 63 | at least 3.5 µs | 3.60 µs (ss_cold_rc_low) | 5.26 µs |

At tt a step is 0.136 to 0.172 µs on side A and 0.047 to 0.059 µs on side B, and the tracker's reset codes 28 and 25 give 7.45 and 2.06 µs, against half periods of about 7.4 and 2.1 µs for the harvester's 5.5 and 0.45 nF with the 1 mH inductor.

## After the bias block's mismatch fix

The bias block was rebuilt for matching (doc/failures/bias-reference-mismatch.md), and its 5 nA output now reads 4.26 nA at slow_cold where it read 4.11 nA. The crossed run at ss, 0 C and 4.5 V with capacitors low (`make crossed`, schematic) then missed both long ends: side A code 63 at 10.85 µs and side B at 3.47 µs. The unit grew from 2.828 to 2.95 µm square (about 19.6 fF), with the base capacitor and the sinks unchanged. Over the seven corners side A then spans 3.02 to 4.30 µs at code 0 and 11.53 to 17.17 µs at code 63, and side B 0.65 to 1.06 µs and 3.72 to 5.62 µs, the long ends lowest at ss_cold_rc_low and the short ends highest at ff_hot_rc_high. At tt, code 28 on side A gives 7.73 µs. Over 8 mismatch seeds at tt (`signoff sim signoff/fogflip.toml delayline --corner tt --samples 8`), side A's code 28 spans 6.67 to 8.35 µs and its code 63 11.40 to 14.26 µs.
