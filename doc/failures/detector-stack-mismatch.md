# Detector: the first stack doubled the trip spread

The first two-diode stack kept the single W=3.3 upper diode and the two narrow reference units. In the detector's block bench over eight seeds at tt (schematic, `signoff sim` of benches/detector.sp with `--samples 8`) the rise trip ran from -80.5 mV to -56.7 mV, and at slow_cold from -71.3 mV to -47.5 mV, against 37.9 mV to 46.9 mV for the detector with its pair on IB. With the pair on tap and the reference units across the upper diode, that one diode's threshold mismatch sets the load current while the pair no longer shares it, so it now moves both trips.

Fix: the upper diode is four W=3.3 units and the reference eight W=0.42, L=6 units, which keeps the reference current and cuts both mismatches by half. Over the same eight seeds the rise trip runs from -77.3 mV to -64.9 mV at tt, -69.3 mV to -57.1 mV at slow_cold and -85.4 mV to -72.5 mV at fast_hot, and the largest delay is 4.57 µs (slow_cold).
