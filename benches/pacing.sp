* step pacing for the whole-circuit decks
* A detector trip resolved inside one long step lets ngspice accept latches flipped with no cause.
* While the leg is within about 60 mV of the detector's rise trip, this source rings a capacitor of
* its own, and the truncation-error control on that charge holds the step near 50 ns. Elsewhere
* the ring is below the charge tolerance. The default window is centred on the detector's rise
* trip, which lies from -57 to -85 mV over corners and seeds and which a leg approaches slowly at
* an extremum; the fall trip is crossed while a leg swings fast, where the step is short anyway.
* A wider window, out to -0.25 V, held the step short while a leg conducted at low current and
* nearly doubled the time points of a motion cycle. The ring's period must not divide a deck's
* maximum step, or the steps fall on one phase of the ring, which then looks flat. A deck whose
* legs rest near the thresholds stops it at until.
* The leg is read through the source's control input only, so no circuit node is loaded.
.subckt pacer leg center=-0.07 width=0.03 period=0.77u until=1
bpace ring 0 v=(time < {until})*exp(-((v(leg)-{center})/{width})**2)*sin(6.283185307*time/{period})
cpace ring 0 1p
.ends pacer
