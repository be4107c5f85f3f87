# Overvoltage bench: charge left on the harvester at the 1 Hz start

The 1 Hz run of the overvoltage bench starts 5 ms before a contact extremum, with the harvester placed by initial conditions rather than by seconds of motion. The first placement copied the detection bench, which holds the harvester 0.8 V beyond what the bridge passes. There the store is held by a source and the excess is lost in it. On the unloaded 22 nF store it was not: in the run at tt (schematic, `signoff sim benches/design.toml ovp --corner tt`, 10 µs maximum step) the store rose from 5.20 V to 5.26 V within 4 µs and stood at 5.28 V at the extremum. That is above the overvoltage trip, so CLAMPING was high and the contact flip that the run is meant to show was refused.

The legs now start where the bridge holds them while the stroke still conducts a few tens of nA: HA at −0.25 V and HB at the store, with the plate voltage set so that the harvester holds exactly that difference. The store then reaches the extremum within a few millivolts of 5.2 V, below the trip, so the flip is allowed and any charge that it leaves lands on the highest store at which a flip can happen.
