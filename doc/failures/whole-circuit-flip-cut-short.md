# Whole circuit: flips cut short, then a separated flip held too long

With the driver as it stood before the p-well junction and timer repairs, the flip deck at tt (make flip, schematic) showed the switch closing once at each extremum but conducting for only 0.33 µs (contact) and 0.23 µs (separated), about the length of the 267 ns set pulse, so neither flip reversed the harvester.

With the repaired driver, the same deck at tt completes the contact flip: HA rings from -0.6 V to the store, the switch opens on DONE, and eta_contact is 0.8515. In a run with the driver's nodes saved, the floating latch nearly fell back when the set pulse ended (q and qb both near 5.4 V, gate drive down to 0.3 V) and recovered within 10 ns, so the latch's margin at the end of the set pulse is small. The separated flip rings the harvester from +4.9 V to -4.8 V in its 2.1 µs half period, but the switch stays on for more than 5 µs, so the harvester rings back and the flip does not reverse it. The codes read A 51 and B 54 at the end of the deck, against 28 and 25 from reset.

Fix: open. The next steps are the side-B delay path (SIDE, the code the delay line sees and DONE) in the separated run, and more margin for the floating latch at the end of the set pulse.
