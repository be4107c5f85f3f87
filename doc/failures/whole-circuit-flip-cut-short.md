# Whole circuit: the switch opens after a quarter of a microsecond

In the flip deck at tt (make flip, schematic), the switch closes once at each extremum, 91 µs after the contact extremum and 192.5 µs after the separated one, but conducts for only 0.33 µs and 0.23 µs, with 1.4 mA and 1.3 mA of peak current, so neither flip reverses the harvester. The time is close to the 267 ns set pulse, so the floating latch appears to fall back when its set pulse ends. The driver bench, whose three copies of the driver hold the switch for the whole flip at every corner, differs from the whole circuit in the legs (clamped by the bridge and, on the conducting side, 0.6 V below ground), the delay line's DONE and the level shifters.

The step-control options that keep the driver bench's latches right (chgtol=1e-16, trtol=1) stop the whole-circuit decks with "timestep too small" at the harvester's behavioural source, so they cannot simply be carried over.

Fix: open. The next step is to run the flip deck with the floating latch, SW_S, BOOT, DONE and the set pulse saved, and to find what resets the latch.
