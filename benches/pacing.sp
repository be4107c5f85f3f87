* step pacing for the whole-circuit decks
* A detector trip resolved inside one long step lets ngspice accept latches flipped with no cause.
* While the leg is within about 0.2 V of the detector thresholds, this source rings a capacitor of
* its own, and the truncation-error control on that charge holds the step near 50 ns. Elsewhere
* the ring is below the charge tolerance. A deck whose legs rest near the thresholds stops it at
* until. The leg is read through the source's control input only, so no circuit node is loaded.
.subckt pacer leg center=0.05 width=0.05 period=1u until=1
bpace ring 0 v=(time < {until})*exp(-((v(leg)-{center})/{width})**2)*sin(6.283185307*time/{period})
cpace ring 0 1p
.ends pacer
