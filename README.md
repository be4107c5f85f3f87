# fogflip

fogflip is a parallel-SSHI bias-flip rectifier on SKY130 g5v0d10v5 devices, the energy front end of a battery-free shoe-insole radio tag. A contact-separation triboelectric harvester charges a 4.5 to 5.2 V store through a cross-coupled MOS bridge. At each motion extremum a back-to-back NMOS switch rings the harvester through an off-chip 1 mH, 20 ohm inductor, so that the harvester capacitance is flipped instead of being recharged through the bridge. A flip-width tracker in standard cells steps each side's delay code toward half the LC period.

```
 HA ──┬────────────────┬──────────[ L 1 mH, 20 Ω off-chip ]── LX
      │     bridge     │                                      │
 HB ──┼────────────────┼──── flipswitch (back-to-back NMOS) ───┘
  detector A      detector B         ▲ SW_G, SW_S
      │ FIRE_A         │ FIRE_B      │
      └──► driver: sequencer, bootstrap, floating latch, end sense ◄── DONE ── delayline ◄── CODE_A, CODE_B ── tracker
             │ FLIP, SIDE, ENDED, STROBE
 VSTORE ── supervisor (PG, clamp, CLAMPING) ── bias ── ldo (1.8 V, VDDL_OK)
```

## Results

No layout has been drawn, so every figure below comes from the schematic. A row of the specification that is not met yet, and every part that is not built, stands in signoff/pending with its reason.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| clamp_onset | above 5.25 V | 5.334 V | 5.330 V | 5.351 V | `signoff run`, bench clamp, bias from the bias block |
| clamp_stability | at least 45 deg | 87.7 deg | 87.6 deg | 87.7 deg | `signoff run`, bench loops, bias from the bias block |
| ldo_stability | at least 45 deg | 73.6 deg | 50.4 deg | 90.7 deg | `signoff run`, bench loops |
| startup | ready = 1 | 1 | 1 | 1 | `signoff run`, bench startup (bias, LDO and both detectors) |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0, 0 | | | `signoff run`, bench logic (RTL and synthesised netlist in Icarus) |
| iq | at most 100 nA | 49.9 nA | | | `signoff run`, bench quiescent (tracker as transistors, harvester still after one cycle) |
| iq_stretch | at most 50 nA | 49.9 nA | | | the same |
| reset_op (own row) | no transient start | 0 | 0 | 0 | `signoff run`, bench op |
| tracker_cosim_codes, tracker_codes (own rows) | 0 code bits differ | 0, 0 | 0, 0 | 0, 0 | `signoff run`, bench tracker_cosim |
| gain_typ, function_typ and the other whole-circuit rows | see signoff/pending | no figure | | | benches/gain.py and the decks detect, quiescent, coldstart and ovp |

The driver bench (benches/driver.sp, schematic) runs three copies of the driver with their flip switches and the harvester ringing through the inductor. Its own rows, from `signoff run`:

| Figure | Row's bound | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| accepted / refused flips | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 |
| arming / blanking | 15 to 25 µs / 45 to 60 µs | 20.6 / 50.4 µs | 21.9 / 54.8 µs | 19.9 / 47.8 µs |
| disarm / start / set pulse | | 161 / 106 / 267 ns | 194 / 128 / 323 ns | 129 / 86 / 214 ns |
| FLIP to switch on | | 6.1 ns | 9.1 ns | 5.3 ns |
| end-sense window / strobe on to off | | 161 / 593 to 983 ns | 195 / 714 to 1185 ns | 130 / 478 to 793 ns |
| gate drive / droop over 12.5 µs | at least 3 V / at most 5% | 3.91 V / 3.4% | 3.22 V / 2.9% | 4.26 V / 4.3% |
| ENDED after the long contact / short separated flip | high / low | 5.00 / 0.00 V | 4.50 / 0.00 V | 5.20 / 0.00 V |
| largest Vgs / BOOT | 5.5 V / 10.5 V | 4.68 / 8.33 V | 4.02 / 7.08 V | 4.96 / 8.95 V |

The reset operating point of the whole circuit (bench op, schematic) draws 51.7 nA from the store at tt, 42.0 nA at slow_cold and 218 nA at fast_hot. That is a state in reset, not the quiescent current between flips that the iq row asks for.

## Simulation time

The whole-circuit benches are slow at transistor level, so their cost is tracked here. Every figure is one thread of ngspice 45 with its default solver, on the schematic.

| What | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| reset operating point of the whole circuit | 5.8 s, 56 Newton iterations | 7.0 s, 77 | 7.4 s, 63 | op deck, operating point alone |
| 20 µs of the flipping gain deck, tracker as transistors | 140 s | | | gain deck over 20 µs, maximum step 1 µs |
| the same, tracker in Icarus through d_cosim | 57 s | | | the same, with `.option xtrtol=7` |
| one 5 ms motion cycle with its two flips, tracker in Icarus | 420 s | | | gain.py's flipping deck, first cycle from reset, with an earlier driver whose flips were cut short |
| flip deck, one contact and one separated extremum | 506 s | | | make flip |
| detection deck, 20 ms at 1 Hz, one seed | 90 s | | | make slow, seed 0 |
| quiescent deck, 40 ms, tracker as transistors | 10.1 min | | | signoff sim, bench quiescent |
| overvoltage deck, five cycles | 431 s | | | ovp deck through benches/design.toml |
| cold start to power-good | 42 s | | | make coldstart |
| driver bench, three lanes over 850 µs | 5.6 min | 6.1 min | 5.6 min | signoff sim, bench driver |

KLU is not used: with `.option klu` the whole circuit's operating point fails into ngspice's transient start (doc/failures/tools-ngspice-klu-op.md).

## Set-up and use

The machine image provides ngspice 45, Yosys with read_slang, Icarus Verilog, the sky130A PDK under $PDK_ROOT and the sign-off command `signoff`. The project needs `signoff` as a tool: it runs the benches at the corners and judges every row, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

```
make all      # synthesise the tracker and build its co-simulation
make test     # the project's own tests (pytest)
make corners  # signoff run on the configuration
```

`make typ`, `make slow`, `make coldstart` and `make flip` run the whole-circuit gain, detection, cold-start and flip benches through benches/design.toml, which holds them until the whole circuit flips and a run fits the time of CI. The gain, detection, overvoltage and cold-start benches use circuits/fogflip_cosim.sp, which make writes from fogflip.sp with the tracker run in Icarus. `make flip-step` reruns the flip deck at a ten times finer step, which takes over an hour, so `make test` leaves it out. `.ci/run` builds everything, calls `make test`, runs `signoff run` on every configuration in signoff/ and prints signoff/pending and its own time. On a clean clone on this 8-core machine it took 639 s, most of it the quiescent bench at tt (about 10 minutes) running beside the driver bench at three corners (about 6 minutes each).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the top level fogflip.sp, and the tracker's co-simulation cell |
| logic/ | the flip-width tracker in SystemVerilog, its synthesis script, its co-simulation wrapper and its testbenches |
| benches/ | ngspice decks and the command benches of the sign-off configuration, the reset nodesets and the harvester bench model |
| scripts/ | the netlist writer for the synthesised tracker and the measurement functions of the benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's tests; tests/cases holds the decks they run, tests/faults the planted faults |
| doc/ | the design review table and a short note on each design failure met (doc/failures) |

## Status

The blocks exist as transistor circuits and pass their own benches at tt, slow_cold and fast_hot. The driver was rewritten after the review of the first landed circuit and meets its own rows at every corner in its bench. In the flip deck at tt the whole circuit now completes a contact flip with an efficiency of 0.8515, but the separated flip holds the switch past its half period, so the harvester rings back (doc/failures/whole-circuit-flip-cut-short.md), and every whole-circuit row but the quiescent current stands in signoff/pending. The real-number model, the layout and the tracker's flow are not built yet.
