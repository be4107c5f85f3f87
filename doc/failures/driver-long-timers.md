# Driver: long timers too long

In the driver bench at tt, the arming timer took 29.9 µs and the blanking timer 63.8 µs, both measured from reset release in the contact lane, against 20 µs and 50 µs. The delays had been sized on the MIM timing capacitors alone (4.2 and 6.6 µm square). The long-channel first inverter, the switch junctions and the wire add about 40% to the timing node, and the node discharges about 3 V before that inverter trips.

Fix: each timer's sink is wider than the 5 nA reference diode, 1.35 times for arming and 1.23 times for blanking, which brings both timers back to their values at tt. The capacitors are unchanged, so each still dwarfs the node that it switches. The driver bench on the schematic now reads 20.6 µs and 50.4 µs at tt, 21.9 µs and 54.8 µs at slow_cold, and 19.9 µs and 47.8 µs at fast_hot.
