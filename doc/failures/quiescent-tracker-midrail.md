# Quiescent bench: a tracker bit left between the rails

With the rebuilt bias block (doc/failures/bias-reference-mismatch.md) the quiescent bench read 14.46 µA at tt, where it had read 50.01 nA (`signoff sim signoff/fogflip.toml quiescent --corner tt`, schematic). The bias block itself was settled through the run.

Two faults of the bench lay behind it. First, its operating point had settled both legs near 4.45 V. The bridge's top devices form a bistable pair, and the nodesets (HA at 0.1 V, HB at the store) do not hold once gmin stepping takes over; with the earlier bias block the same deck had settled HA at the store and HB at 0.04 V, the reverse of contact. Second, with the legs started as at contact (HA low), the run still read 14.46 µA. At 2.7046 ms, the moment blanking ended, a 4.4 µs step was accepted with code bit CB1 of the tracker, which runs in transistors in this bench, at 0.83 V and then 1.1 V, with no strobe. Its crowbar current pulled VDDL to 1.61 V, VDDL_OK fell for 7 µs at 3.05 ms and reset the tracker, and bit CA1 was left at 1.1 V for the rest of the run. The same deck and start with the earlier bias block read 49.97 nA. Saved with every code bit, the run also showed the codes moving with no strobe at each detector edge and during the flip, as the flip deck's had at the default charge tolerance (doc/failures/flip-deck-tracker-codes.md). The kit's flip-flops hold their state by feedback alone, and at long steps ngspice accepts their other state, or the point between.

Fix: the deck starts the legs as at contact with `.ic`, runs at the flip deck's tolerances (`chgtol=1e-16 trtol=1`) with a 2 µs maximum step, and saves the code bits. Its post rejects a run in which a code changes with no strobe after reset is released, or a bit ends between the rails. At tt the bench then reads 57.46 nA, with every code change on a strobe, in about 13 minutes of one thread beside other runs. The same deck with the tracker run in Icarus reads 56.19 nA, so the tracker's transistors leak about 1.3 nA. A 2 µs step alone, at the default tolerances, read 57.47 nA but still moved the codes with no strobe.
