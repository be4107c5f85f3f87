# Detector: a trip above ground starts the 1 Hz flip too late

With the detector tripping at +40 mV, the detection bench at tt (schematic, `signoff sim benches/design.toml detect --corner tt --samples 0`) gave one flip, 12.35 ms after the contact extremum, and drop_v = 0.2854 V against the specification's 0.25 V. The run was numerically right: FLIP rose with FIRE_A, ended on DONE, and only code A stepped at the strobe. The drop is made of three parts:

| Part | Volts |
|---|---|
| HA below ground at the extremum | 0.205 |
| HA rising from ground to the trip (+40.3 mV, so no offset to speak of) | 0.040 |
| the flip's first 0.2 µs, up to the 1 mA that marks its start (LC ring and charge shared with LX) | 0.040 |

The side had been armed since 25 µs, so arming played no part. The first part belongs to the bridge at 1 Hz. Near the extremum the harvester current falls to tens of nanoamperes, and the low-side device, which passes them in weak inversion, lets the 5.5 nF harvester relax towards ground over many milliseconds. The leg therefore reaches the extremum still 0.2 V below ground, with the bridge still conducting forward. A full 1 Hz cycle of the harvester, bridge and bias alone leaves HA at -0.210 V at tt, -0.192 V at slow_cold and -0.181 V at fast_hot when the motion reverses, so this is not an artefact of the bench's starting state. Over eight seeds the bench found HA from -0.194 to -0.229 V at tt and from -0.181 to -0.235 V at slow_cold. With those parts no trip above ground can start the flip within 0.25 V of the clamp.

The harvester's own current, read through its source, does not reverse before the flip either: the low-side device still conducts forward, and the detector's few nanoamperes into the leg add to it. The bench therefore keeps the motion's extremum, where the source current reverses, as the reference for drop_v.

Fix: the input pair's gates moved from IB to the foot of a two-diode stack, whose lower diode is thirty units of the pair's own size. The pair sees about 110 mV less drive, and both trips move below ground while the hysteresis keeps its width. In the detector's block bench (schematic) the trips are:

| Corner | Rise (mV) | Fall (mV) | Delay at 20 mV/µs (µs) |
|---|---|---|---|
| tt | -71.3 | -141.4 | 3.52 |
| slow_cold | -63.3 | -128.0 | 4.03 |
| fast_hot | -79.3 | -152.0 | 2.96 |

The fall trip stays more than 0.12 V above the -0.28 V that the leg reaches in a 1 Hz stroke at every corner, so a conducting leg still clears the detector and arms its side. A leg at rest at ground now reads as risen (FIRE high), which keeps an idle side disarmed. The detector draws no more than before: from the store, its 5 nA bias included, 5.68 nA with its leg high and 7.48 nA with the leg conducting at tt, against 5.79 nA and 7.88 nA.

The new stack node needs a nodeset in the whole circuit. Without one, the reset operating point of the detection bench at tt, seed 5, fell back to a transient start that ignored the bench's initial leg voltages, while the detector with its pair on IB converged at that seed.

The startup bench then missed ready at every corner: its low leg rested at ground through 20 kOhm, which the detector now reads as risen, so FIRE_B stood high. The bench now draws a slow stroke's 300 nA out of that leg, which the low-side device passes with the leg at -0.28 V (tt), and FIRE_B starts low after both ramps at tt, slow_cold and fast_hot (`signoff sim signoff/fogflip.toml startup`, schematic).

The pacing window of benches/pacing.sp, centred on the old trips at +50 mV, moved with the rise trip to -70 mV, 30 mV wide, and its ring's period to 0.77 us, which divides none of the decks' maximum steps. A first window out to -0.25 V held the step short while a leg conducted at low current: one motion cycle of the reference deck at tt took 13009 time points against 7176 with the narrow window.
