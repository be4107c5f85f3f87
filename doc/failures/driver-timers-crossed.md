# Driver: long timers at the crossed corners

The driver's arming and blanking timers each discharge a MIM timing capacitor, charged to the store, with a sink of k times the 5 nA reference until the long first inverter of the timer trips. Their delay therefore grows with the capacitor's corner and with the store voltage. The locked corners pair high capacitors with the 4.5 V store (slow_cold) and low capacitors with the 5.2 V store (fast_hot), so the two effects partly cancel there.

The driver bench was run once at each crossed corner (`signoff sim benches/crossed.toml driver --corner NAME --samples 0`, schematic). Where capacitors and store voltage move the same way, the timers leave their windows.

| Crossing | Devices, store, temperature | Resistors and capacitors | driver_arm (15 to 25 µs) | driver_blank (45 to 60 µs) |
|---|---|---|---|---|
| ss_cold_typrc | ss, 4.5 V, 0 C | typical | 19.28 µs | 48.80 µs |
| ff_hot_low_supply | ff, 4.5 V, 70 C | low | 19.18 µs | 46.50 µs |
| ff_hot_rc_high | ff, 5.2 V, 70 C | high | 25.61 µs, missed | 61.70 µs, missed |
| ss_cold_rc_low | ss, 4.5 V, 0 C | low | 16.91 µs | 42.96 µs, missed |

At the locked corners the same bench reads 20.6 µs and 50.4 µs at tt, 21.9 µs and 54.8 µs at slow_cold, and 19.9 µs and 47.8 µs at fast_hot, as recorded under Driver: long timers too long. Every other driver row was met at all four crossings.

A sink width scales the delay alike at every corner. The blanking delay spans a ratio of 1.44 over the crossings (42.96 to 61.70 µs) against 1.33 for its window, so no sink width meets both ends with the present timer. The arming delay spans 1.51 against 1.67 and would fit its window if it were centred. The failure is recorded and not mended here. The split between the capacitor and the store voltage was read from the schematic and was not separated by further runs.
