# Whole circuit: flips cut short, then a separated flip held too long

With the driver as it stood before the p-well junction and timer repairs, the flip deck at tt (make flip, schematic) showed the switch closing once at each extremum but conducting for only 0.33 µs (contact) and 0.23 µs (separated), about the length of the 267 ns set pulse, so neither flip reversed the harvester.

With the repaired driver, the same deck at tt completes the contact flip: HA rings from -0.6 V to the store, the switch opens on DONE, and eta_contact is 0.8515. In a run with the driver's nodes saved, the floating latch nearly fell back when the set pulse ended (q and qb both near 5.4 V, gate drive down to 0.3 V) and recovered within 10 ns, so the latch's margin at the end of the set pulse is small. The separated flip rings the harvester from +4.9 V to -4.8 V in its 2.1 µs half period, but the switch stays on for more than 5 µs, so the harvester rings back and the flip does not reverse it. The codes read A 51 and B 54 at the end of the deck, against 28 and 25 from reset.

The separated flip held too long was not a circuit fault. Its run had FLIP rising at the end of the reset blanking with no detector edge, a wrong solution that ngspice accepted after failed Newton steps, so the side latch stayed on side A and the flip ran on the long range (see the note on latches flipped by a wrong solution). The near fall of the floating latch at the end of the set pulse came from a run with the same loose tolerances.

Fix: the whole-circuit decks run with `chgtol=1e-16 trtol=1`. In the flip deck's two halves run that way at tt (schematic), the contact flip starts 1 ns after FIRE_A, holds the switch 7.98 µs on code 28 and reaches an efficiency of 0.8395, and the separated flip starts 1 ns after FIRE_B, holds it 2.38 µs on code 25 and reaches 0.7827. Both codes are longer than their half periods, so the current reverses briefly before the switch opens and the tracker steps each side down by 8 at its strobe.
