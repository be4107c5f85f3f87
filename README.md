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
| startup | ready = 1 | 1 | 1 | 1 | `signoff sim`, bench startup (bias, LDO and both detectors, one leg conducting 300 nA) |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0, 0 | | | `signoff run`, bench logic (RTL and synthesised netlist in Icarus) |
| iq | at most 100 nA | 49.72 nA | | | `signoff sim`, bench quiescent (tracker as transistors, harvester still after one cycle) |
| iq_stretch (not gating) | at most 50 nA | 49.72 nA | | | the same |
| reset_op (own row) | no transient start | 0 | 0 | 0 | `signoff sim`, bench op |
| tracker_cosim_codes, tracker_codes (own rows) | 0 code bits differ | 0, 0 | 0, 0 | 0, 0 | `signoff run`, bench tracker_cosim |
| detector_rise (own row), 8 seeds | -110 to -40 mV | -77.3 to -64.9 mV | -69.3 to -57.1 mV | -85.4 to -72.5 mV | `signoff sim`, bench detector (the detector alone, fed 5 nA) |
| detector_fall (own row), 8 seeds | -220 to -100 mV | -145.2 to -140.0 mV | -132.2 to -127.0 mV | -156.3 to -150.7 mV | the same |
| detector_delay (own row), 8 seeds | at most 6 µs | 3.30 to 3.94 µs | 3.73 to 4.57 µs | 2.80 to 3.24 µs | the same, leg rising at 20 mV/µs |
| gain_typ, gain_corners, eta_contact, function_typ, function_corners | see the specification | no figure | no figure | no figure | `signoff sim`, bench gain: every run held a wrong solution (doc/failures/gain-wrong-solutions.md) |
| pg_time | within 60 ms | 6.006 ms | 8.824 ms | 4.996 ms | `signoff sim`, bench coldstart |
| vddl_at_pg (own row) | 1.6 to 1.95 V | 1.715 V | 1.750 V | 1.693 V | the same |
| coldstart_switch_before_ok (own row) | at most 1 mA | 0.101 mA | 0.108 mA | 0.080 mA | the same |
| detect_once, detect_drop, 8 seeds | 1 flip, at most 0.25 V | 1 flip, 0.164 to 0.196 V (7 seeds) | 1 flip, 0.164 to 0.206 V (4 seeds) | 1 flip, 0.094 to 0.106 V (6 seeds) | `signoff run` in CI, bench detect; six other seeds held wrong solutions and one had not finished after 40 minutes (signoff/pending) |
| ovp_peak | at most 5.5 V | not run | | | benches/ovp.py, not in the configuration: its 1 µs runs outlast CI (signoff/pending) |

The detector trips below ground, at about -70 mV on a rising leg and -140 mV on a falling one, where the plan put its trips at +40 and -30 mV: at 1 Hz the leg is still about 0.2 V below ground when the motion reverses, and a trip above ground started the flip 0.285 V too late (doc/failures/detector-trip-above-ground.md).

The driver bench (benches/driver.sp, schematic) runs three copies of the driver with their flip switches and the harvester ringing through the inductor. Its own rows, from `signoff run`:

| Figure | Row's bound | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| accepted / refused flips | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 |
| arming / blanking | 15 to 25 µs / 45 to 60 µs | 20.6 / 50.4 µs | 21.9 / 54.8 µs | 19.9 / 47.8 µs |
| detector deglitch | 300 to 1000 ns | 526 ns | 634 ns | 424 ns |
| disarm / start / set pulse | | 160 / 106 / 267 ns | 194 / 128 / 323 ns | 129 / 86 / 214 ns |
| FLIP to switch on | | 6.1 ns | 9.1 ns | 5.3 ns |
| end-sense window / strobe on to off | | 161 / 593 to 983 ns | 195 / 714 to 1185 ns | 130 / 478 to 793 ns |
| gate drive / droop over 12.5 µs | at least 3 V / at most 5% | 3.91 V / 3.4% | 3.22 V / 2.9% | 4.26 V / 4.3% |
| ENDED after the long contact / short separated flip | high / low | 5.00 / 0.00 V | 4.50 / 0.00 V | 5.20 / 0.00 V |
| largest Vgs / BOOT | 5.5 V / 10.5 V | 4.68 / 8.33 V | 4.02 / 7.08 V | 4.96 / 8.95 V |

The reset operating point of the whole circuit (bench op at tt, schematic) draws 56.6 nA from the store. That is a state in reset, not the quiescent current between flips that the iq row asks for.

## Simulation time

The whole-circuit benches are slow at transistor level, so their cost is tracked here. Every figure is one thread of ngspice 45 with its default solver, on the schematic.

| What | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| reset operating point of the whole circuit | 5.8 s, 56 Newton iterations | 7.0 s, 77 | 7.4 s, 63 | op deck, operating point alone |
| gain bench, eight motion cycles, flipping deck (reference deck in parallel) | 50 min (28 min) | 50 min (29 min) | 49 min (32 min) | `signoff sim`, bench gain, three corners at once beside two other decks on 8 cores (runs that held wrong solutions; the time is still the deck's) |
| the flipping deck alone, tracker in Icarus, before the step pacing | 25.6 min | | | bench gain at tt on a quieter machine |
| quiescent deck, 40 ms, tracker as transistors | 12.0 min | | | `signoff sim`, bench quiescent (no step pacing, because its legs rest near the thresholds) |
| cold start to power-good | 141 s | 177 s | 118 s | `signoff sim`, bench coldstart, before the step pacing |
| overvoltage bench, three runs at a 2 µs step | 19.4 min | 24.6 min | 22.0 min | benches/ovp.py, wall time with two runs at once, before its 1 µs step |
| detection bench, nominal seed | 3.7 min | | | `signoff sim`, bench detect --samples 0, alone; mismatch seeds took from 5 to over 10 minutes of one thread, and four of 24 did not finish in 40 minutes on a machine loaded fourfold |
| driver bench, three lanes over 850 µs | 5.6 min | 6.1 min | 5.6 min | `signoff sim`, bench driver |

The gain decks use a 2 µs maximum step, with the step pacing of benches/pacing.sp near the detector's rise trip, so a 5 ms motion cycle costs about 3 minutes of one thread at tt, three times the 60 s aimed at. A 5 µs maximum step saved little (one run at tt beside other decks, its reference deck 46 minutes against more than 47 at 2 µs), because most steps are set by the truncation error or the pacing, and that run held a wrong solution too. Their run time is the largest part of CI's.

KLU is not used: with `.option klu` the whole circuit's operating point fails into ngspice's transient start (doc/failures/tools-ngspice-klu-op.md).

## Set-up and use

The machine image provides ngspice 45, Yosys with read_slang, Icarus Verilog, the sky130A PDK under $PDK_ROOT and the sign-off command `signoff`. The project needs `signoff` as a tool: it runs the benches at the corners and judges every row, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

```
make all      # synthesise the tracker and build its co-simulation
make test     # the project's own tests (pytest)
make corners  # signoff run on the configuration
```

`make typ`, `make coldstart` and `make slow` run the gain, cold-start and detection benches of the sign-off configuration at tt (detection at the nominal mismatch seed). `make flip` runs the flip deck and `make imbalance` the gain bench's flipping deck with HB loaded 20% heavier than HA; both benches stand in the configuration with no row, so `signoff run` leaves them out. The gain, detection, overvoltage and cold-start benches use circuits/fogflip_cosim.sp, which make writes from fogflip.sp with the tracker run in Icarus. `make flip-step` reruns the flip deck at a ten times finer step, which takes over an hour, so `make test` leaves it out. `.ci/run` builds everything, calls `make test`, runs `signoff run` on every configuration in signoff/ and prints signoff/pending and its own time. On a clean clone on this 8-core machine it took 4048 s, most of it the gain bench's flipping decks at three corners (about 60 minutes each, in parallel) and the detection bench's slowest seeds, against the 30 minutes aimed at; 33 of 45 specification items passed and the rest stand in signoff/pending.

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

The detector now trips below ground, and at 1 Hz the flip starts 0.09 to 0.21 V below the clamp level wherever the detection bench gave a figure (limit 0.25 V), while seven of its 24 seeds held wrong solutions. Every whole-circuit bench but the overvoltage bench, whose runs at a 1 µs step outlast CI, runs from signoff/fogflip.toml. The gain bench now checks both of its decks for events without a cause, as the detection bench does, and every gain run with this detector held such a wrong solution: the driver's flip latch set within 3 ns of a detector edge, even in the reference deck, whose flips are disabled (doc/failures/gain-wrong-solutions.md). The gain runs of the previous detector held one as well, unseen. So no gain figure stands at present, and making the whole-circuit decks numerically sound at the detector's edge comes first. Earlier runs of the gain bench, before the check, gave a charge gain of 1.45 and a contact flip efficiency of 0.88 at each corner; they are not signed off. The real-number model, the layout and the tracker's flow are not built yet; all that is open stands in signoff/pending.
