# Driver: long timers at the crossed corners

The driver's arming and blanking timers each discharge a timing capacitor, charged to the store, with a sink of k times the 5 nA reference until the long first inverter of the timer trips. The timing capacitors were MIM capacitors, 4.2 and 6.6 µm square. The kit's MIM capacitance spans 1.78 to 2.23 fF/µm² between its low and high corners, a ratio of 1.25, and the delay also grows a little with the store voltage. The locked corners pair high capacitors with the 4.5 V store (slow_cold) and low capacitors with the 5.2 V store (fast_hot), so the two effects partly cancelled there.

The driver bench was run once at each crossed corner (`signoff sim benches/crossed.toml driver --corner NAME --samples 0 -j 1`, schematic). Where the capacitors and the store voltage moved the same way, the timers left their windows.

| Crossing | Devices, store, temperature | Resistors and capacitors | driver_arm (15 to 25 µs) | driver_blank (45 to 60 µs) |
|---|---|---|---|---|
| ss_cold_typrc | ss, 4.5 V, 0 C | typical | 19.28 µs | 48.80 µs |
| ff_hot_low_supply | ff, 4.5 V, 70 C | low | 19.18 µs | 46.50 µs |
| ff_hot_rc_high | ff, 5.2 V, 70 C | high | 25.61 µs, missed | 61.70 µs, missed |
| ss_cold_rc_low | ss, 4.5 V, 0 C | low | 16.91 µs | 42.96 µs, missed |

The blanking delay spanned a ratio of 1.44 over the crossings against 1.33 for its window, so no sink width could meet both ends with MIM timing capacitors.

## Fix

Each timing capacitor is now the gate of a thick-oxide NMOS with its source, drain and body on VSS. The gate stays in inversion over the whole ramp, from the store down to the trip point of the first inverter, and the kit's capacitor corner no longer bears on it. The gate's oxide corner (11.1 to 12.1 nm) is shared with the devices of the 5 nA reference. Three attempts were run, each as the driver bench at the three locked corners and the four crossings (schematic, one thread a run):

| Attempt | Arming | Blanking | driver_arm over 7 corners | driver_blank over 7 corners |
|---|---|---|---|---|
| 1. NMOS gates, sinks unchanged | 3.8 by 3.8 µm, k = 1.35 | 5.8 by 5.8 µm, k = 1.23 | 21.18 to 25.04 µs, missed at ff_hot_rc_high | 52.36 to 58.82 µs |
| 2. sinks widened to centre the spreads | k = 1.6 | k = 1.31 | 16.70 to 20.74 µs | 48.28 to 55.15 µs |
| 3. arming sink narrowed | k = 1.54 | k = 1.31 | 17.61 to 21.63 µs | 48.28 to 55.15 µs |

With the third attempt every row of the driver bench is met at all seven corners. The blanking delay now spans a ratio of 1.14 and the arming delay 1.23, with the shortest at ss and 0 C and the longest at ff and 70 C with the 5.2 V store. The two crossings where the timers had failed stand as rows of signoff/crossed.toml, which CI runs. The mismatch of each sink against the reference diode was not simulated.
