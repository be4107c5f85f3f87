# Supervisor: overvoltage threshold too near the top of the store's range

The overvoltage comparator refuses flips (CLAMPING) once the store's clamp tap rises a few millivolts above VREF. Its nmos pair of 7:8 put the threshold at about 5.23 V, 30 mV above the 5.2 V store of fast_hot. With the rebuilt bias block the mismatch draws of every block after it changed, and the detection bench at fast_hot (`signoff sim signoff/fogflip.toml detect --corner fast_hot --samples 8`, schematic, in CI at 9204bb2) gave no flip at seeds 1, 4 and 7: CLAMPING was high from the operating point on, with the shunt off.

Two causes add up. The comparator's pmos mirror (w=1 l=4, 6 mV of threshold mismatch each in the kit's models) runs in weak inversion, so its offset moves the threshold one for one. The store divider's units spread the tap from 1.196 to 1.208 V over 8 seeds at a 5.2 V store.

Attempts, each the detection bench at fast_hot over 8 seeds:

1. The mirror at w=6 l=20 (1.1 mV each): 2 of 8 seeds still clamped, at taps of 1.2077 and 1.2040 V, while a seed at 1.2043 V flipped, so the threshold sat near 1.204 V of tap.
2. The pair at 5:8 as well, which puts the threshold about 16 mV of tap (about 70 mV of store) above VREF. Every seed flipped once, with drop_v 0.090 to 0.097 V.

The shunt's onset, which clamp_onset judges, is a separate amplifier and did not move (5.334 V at tt, 5.351 V at fast_hot).

With the larger mirror, the reset operating point of the op bench at fast_hot fell back to a transient start in CI at a59bda0 (gmin and source stepping failed). Nodesets on the comparator's inner nodes and output restored it there, but in CI at 24393dd detection seed 5 at fast_hot then fell back in its turn. Nodesets on the output alone (OVER low, OVER_N at the store, benches/reset_state.sp) gave a converged operating point for both, in the op bench at tt, slow_cold and fast_hot and in that seed's deck.
