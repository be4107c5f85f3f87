# Bias: the 5 nA reference spreads with mismatch

The bias block's outputs, nominally 5 nA, carry 4.59 nA at tt, 4.11 nA at slow_cold and 4.57 nA at fast_hot without mismatch. Over the eight mismatch seeds at tt they span 2.06 to 9.52 nA, a ratio of 4.6 (benches/bias.sp, `signoff sim signoff/fogflip.toml bias --corner tt --samples 8`, schematic). The core's drop on x, 26.9 mV without mismatch, spans 20.1 to 32.0 mV over the same seeds.

| Seed at tt | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| driver's 5 nA output (nA) | 2.06 | 2.81 | 3.02 | 9.52 | 7.39 | 3.12 | 4.81 | 6.06 |
| core drop on x (mV) | 20.1 | 21.3 | 23.0 | 32.0 | 31.8 | 24.7 | 29.2 | 29.8 |
| driver_arm (µs) | 42.91 | 29.58 | 30.87 | 8.68 | 13.36 | 28.08 | 21.57 | 14.35 |
| driver_blank (µs) | 115.91 | 77.87 | 81.98 | 23.62 | 32.19 | 77.85 | 53.83 | 36.55 |

The core sets its current from a drop of a few tens of millivolts across the weak-inversion pair, whose threshold mismatch adds to that drop directly, and the current follows the drop steeply: over the seeds a drop 1.6 times larger gives 4.6 times the current. Every block that takes a 5 nA output follows it. The driver bench at tt over the same seeds (`signoff sim signoff/fogflip.toml driver --corner tt --samples 8`, schematic) gives the timers above, whose product with the output current stays within 83 to 104 nA·µs. The first contact flip of the detection bench (doc/failures/detect-flip-width-spread.md) lengthens and shortens in the same order of seeds, which points to the delay line's sinks, which mirror the same reference.

Fix: open. A larger ratio in the pair and larger devices would shrink the share of the offset in the drop, but the change moves the bias of every block, so it has not been made. The driver's rows are judged without mismatch, and no row judges the bias current over mismatch yet.
