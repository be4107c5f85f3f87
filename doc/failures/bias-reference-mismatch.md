# Bias: the 5 nA reference spread with mismatch

The bias block's outputs, nominally 5 nA, carried 4.59 nA at tt, 4.11 nA at slow_cold and 4.57 nA at fast_hot without mismatch, but over the eight mismatch seeds at tt they spanned 2.06 to 9.52 nA, a ratio of 4.6 (benches/bias.sp, `signoff sim signoff/fogflip.toml bias --corner tt --samples 8`, schematic). The driver's timers followed: arming 8.68 to 42.91 µs and blanking 23.62 to 115.91 µs over the same seeds, against windows of 15 to 25 µs and 45 to 60 µs.

| Seed at tt | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| driver's 5 nA output (nA) | 2.06 | 2.81 | 3.02 | 9.52 | 7.39 | 3.12 | 4.81 | 6.06 |
| core drop on x (mV) | 20.1 | 21.3 | 23.0 | 32.0 | 31.8 | 24.7 | 29.2 | 29.8 |

## Cause

The core sets its current from the drop on x, which a weak-inversion pair of ratio 2 made 27 mV. A millivolt of offset on one core leg moved the outputs by 3.2 to 11.6 percent, and on either pair device by 5.7 percent. The legs were single w=1 l=20 devices (2.7 mV of threshold mismatch each in the kit's models), and copies made with m share one mismatch draw, so the m=5 and m=10 pair devices matched no better than single units (1.8 mV). A first-order sum of each device's offset times the output's sensitivity to it gives 39 percent for one sigma, led by xpb's leg (31 percent).

## Attempts

Each attempt was judged on the bias bench over 8 seeds at the three locked corners, with the driver bench and the whole-circuit benches that start the bias block run at tt (schematic).

1. Pair ratio 8, core legs of eight w=8 l=20 devices in series, outputs of two w=10 devices in series, mr of 21 units. The outputs spread 4.5 to 5.7 nA, but the quiescent bench read 65.3 nA against 50.0 nA, and a 10 ms store ramp left the core at a third of its current, still a quarter low 10 ms later. The small w=1 units that size the replica, the start-up detectors and the bias_ok wait carry 4.4 times the current per width of a w=16 device in weak inversion at tt (2.7 times at fast_hot, 6.5 times at slow_cold), so the replica ran at four times its share and the bridge's low-side devices leaked four times as much.
2. Every pmos whose current sets a ratio on vp at least 8 µm wide: core legs of four w=16 devices in series, outputs one w=20 device, leg-sized pull-ups of two w=8 devices. The outputs spread 4.02 to 5.48 nA over the three corners, and the core followed a slow ramp again. But the core then ran 7 percent higher at slow_cold than at fast_hot (4.70 and 4.41 nA), where the old core ran 10 percent lower, and the driver's blanking fell to 42.23 µs at slow_cold (arming 15.52 µs). The driver's timers discharge a charge that follows the store, 199 nA·µs at slow_cold (4.5 V) against 252 nA·µs at fast_hot (5.2 V), and the old core's rise from slow_cold to fast_hot had offset it.
3. The core at 2.55 nA a branch (17 units in mr), where it runs 7 percent lower at slow_cold than at fast_hot, outputs of one w=8.3 device, the replica twelve w=8 devices in series, the c-settled pull-up back to w=1 units, 1.35 pF on the bias_ok wait, and the driver's blanking sink narrowed from k = 1.31 to 1.28. The outputs read 4.63, 4.26 and 4.56 nA at tt, slow_cold and fast_hot, and spread 3.98 to 5.11 nA over 8 seeds at each corner. The first-order sum gives 4.0 percent for one sigma, led by xpb's leg (2.9 percent) and the output device (1.8 percent).

The third attempt stands. The rows bias_driver_current and bias_delayline_current hold both metered outputs within a quarter of 5 nA at every corner and seed. The block draws about 6.5 nA more for itself than before (10.6 against 4.1 nA at tt, its outputs and the replica's bridge leakage apart), because its core legs carry 2.55 nA each.
