# Supervisor: overvoltage threshold too near the top of the store's range

The overvoltage comparator refuses flips (CLAMPING) once the store's clamp tap rises a few millivolts above VREF. Its nmos pair of 7:8 put the threshold at about 5.23 V, 30 mV above the 5.2 V store of fast_hot. With the rebuilt bias block the mismatch draws of every block after it changed, and the detection bench at fast_hot (`signoff sim signoff/fogflip.toml detect --corner fast_hot --samples 8`, schematic, in CI at 9204bb2) gave no flip at seeds 1, 4 and 7: CLAMPING was high from the operating point on, with the shunt off.

Two causes add up. The comparator's pmos mirror (w=1 l=4, 6 mV of threshold mismatch each in the kit's models) runs in weak inversion, so its offset moves the threshold one for one. The store divider's units spread the tap from 1.196 to 1.208 V over 8 seeds at a 5.2 V store.

Attempts, each the detection bench at fast_hot over 8 seeds:

1. The mirror at w=6 l=20 (1.1 mV each): 2 of 8 seeds still clamped, at taps of 1.2077 and 1.2040 V, while a seed at 1.2043 V flipped, so the threshold sat near 1.204 V of tap.
2. The pair at 5:8 as well, which puts the threshold about 16 mV of tap (about 70 mV of store) above VREF. Every seed flipped once, with drop_v 0.090 to 0.097 V.

The shunt's onset, which clamp_onset judges, is a separate amplifier and did not move (5.334 V at tt, 5.351 V at fast_hot).

With the larger mirror, the reset operating point of the op bench at fast_hot fell back to a transient start in CI at a59bda0 (gmin and source stepping failed), while every detection seed converged. Nodesets in the shared reset state restored the op bench but moved the failure to the detection bench: with the comparator's inner nodes and output hinted, seed 5 at fast_hot fell back (CI at 24393dd), and with its output alone, seed 7 (CI at 1a9d6eb). The nodesets on the output (OVER low, OVER_N at the store) now stand in the op bench alone, whose operating point then converges at tt, slow_cold and fast_hot (`signoff sim signoff/fogflip.toml op`), and the shared reset state is that of a59bda0, under which all 24 detection seeds converged in CI. The whole-circuit operating point stays sensitive to its hints, and a change of netlist can move a fallback from one deck or seed to another.
