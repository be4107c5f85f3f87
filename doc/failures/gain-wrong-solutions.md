# Gain bench: wrong solutions at detector edges, now caught

The gain bench now saves FIRE_A, FIRE_B, FLIP, DONE, STROBE and both codes in both of its decks and fails when any flip, flip end or code change lacks its cause (the same check as the detection bench, `inconsistent_events` in scripts/figures.py). With the detector that trips below ground, every gain run so far held such events, all at a detector's rising edge: in the step after FIRE rose, 0.6 to 3 ns later, the driver's flip latch was set, although the deglitched edge that sets it cannot arrive for 0.5 µs. In the reference decks, whose FLIP_EN is low, no flip can happen at all.

Schematic runs of the gain bench (`signoff sim signoff/fogflip.toml gain`), eight motion cycles:

| Run | Deck | Events |
|---|---|---|
| tt, 2 µs step, pacing window -0.1 V wide 60 mV | reference | flip 1 ns after FIRE_B at 17.654 ms |
| tt, 5 µs step, the same window | flipping | flip 3 ns after FIRE_A at 10.079 ms |
| tt, 2 µs step, window -70 mV wide 30 mV | reference | flip 3 ns after FIRE_A at 30.080 ms |
| the same | flipping | flip 3 ns after FIRE_A at 20.079 ms |
| slow_cold, the same | reference | none |
| the same | flipping | flips 2 to 3 ns after FIRE_A at 7.651, 27.651 and 32.651 ms |
| fast_hot, the same | reference | a 7 ns flip with no detector edge at 20.450 ms, a flip 2 ns after FIRE at 32.628 ms |

The steps before each edge were 20 to 40 ns, held there by the pacing, so the long-step cause of doc/failures/tools-ngspice-latch-jumps.md does not explain these: FIRE rose by 4.6 V within one step of 2 to 4 ns, and the next solution had the flip latch set. The gain runs of the detector that tripped at +40 mV were not clean either. Their waveforms at tt (the runs behind the gain of 1.4513), read again for inductor current, hold a flip in the reference deck at 10.092 ms, which no check then read; the slow_cold and fast_hot reference decks hold none.

Fixed at the cause, in the driver, whose latches held their idle state by feedback alone (doc/failures/driver-latch-wrong-states.md). With the hardened driver, KLU, default tolerances, no step pacing and a 5 µs maximum step, the gain bench ran consistent at every corner (schematic, `signoff sim signoff/fogflip.toml gain --corner CORNER`): gain 1.4655, 1.4667 and 1.4677, eta_contact 0.8806, 0.8832 and 0.8784, two timely flips in the eighth cycle, at tt, slow_cold and fast_hot, both decks free of events without their cause. Before that fix the gain rows stood in signoff/pending with no figure. The detection bench shows the same at seven of its 24 seeds (doc/failures/detect-wrong-solutions.md). Runs of the reference deck alone with 200 fF on each node of the flip latch, with `itl4=100` and with `reltol=1e-4` were started and stopped before their end, so nothing is known of them; an earlier table in doc/failures/tools-ngspice-latch-jumps.md found `itl4=100` of no help. Next: find which Newton iterate throws the latch at the detector's edge (ngspice's step trace around one event, replayed from a saved state), then choose between a numerical setting and a physically heavier latch.
