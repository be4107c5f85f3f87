# Cold start: power-good before the logic rail

From an empty 22 nF store the power-good output was gated only by the store comparator and the supervisor's own bias-present signal, so it said nothing about VDDL. In the cold-start deck at tt (bench coldstart, schematic, with `chgtol=1e-16 trtol=1`), PG rose at 4.62 ms with VDDL at 1.085 V.

The LDO was working as drawn. A rerun of the netlist from that run with the LDO's and the supervisor's internal nodes saved (plain ngspice, tt, schematic) gave the sequence below.

| Time | Store | Event |
|---|---|---|
| 1.04 ms | 3.38 V | BIAS_OK rises and the LDO releases the follower gate |
| 1.04 to 3.1 ms | 3.4 to 3.9 V | the gate climbs at about 0.7 V/ms on its start-up current of a few nA into 10 pF |
| 3.1 to 3.6 ms | 3.9 V | the gate stalls while the booster reference vbb (2 pF), which rides on the gate until the rail is good, takes that current |
| about 4.5 ms | 4.7 V | the store passes the power-good threshold |
| 4.6 ms | 5.08 V | PG rises, with the gate at 1.96 V and VDDL at 1.08 V |

The rail needs about 5 ms from BIAS_OK to reach its 1.6 V trip, while in this run the store went from the bias threshold to 4.7 V in 3.5 ms. At slow_cold the store comparator's output rose at 5.81 ms with VDDL at 0.75 V, so an ungated PG would have told the tag that power was good with its logic rail below half its value.

## Fix

VDDL_OK is now an input of the supervisor and the third input of the NAND ahead of the PG inverter, so PG rises only once the LDO reports the rail above its trip and falls when it stops doing so. A faster LDO start alone was not used, because it narrows the gap without closing it: a store that rises faster than the rail can still pass 4.7 V first.

The supervisor bench (benches/pg.sp, schematic) holds one supervisor's VDDL_OK low until 50 ms, with its store at 4.8 V by then, and drops it again at 100 ms. At every corner PG stayed below 75 nV until VDDL_OK rose, rose within 5 µs of the start of VDDL_OK's 10 µs edge, and fell 7.1 µs after the start of its falling edge.

## Results

Cold-start deck with the gated PG (bench coldstart at each corner, schematic, tracker in Icarus):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| t_pg_ms | 6.032 | 8.745 | 4.991 |
| vddl_at_pg_v | 1.715 | 1.754 | 1.693 |
| switch_peak_before_ok_ma | 0.101 | 0.108 | 0.080 |
| flips | 0 | 0 | 0 |

VDDL_OK rises 0.1 to 0.3 ms after VDDL passes 1.65 V, because the good-rail comparator runs on 0.5 nA, so VDDL is already near 1.7 V when PG rises.

The switch current before VDDL_OK was printed as 0 before this change, because the measurement took a flicker of the unpowered VDDL_OK output at the very start as its rise. It now takes the last rise before the end of the run. The 0.1 mA that it reads is inductor current during the first stroke from an empty store, which charges the junctions on LX and flows through the upper clamp junction into the store. In a 0.6 ms rerun of the tt netlist with the switch's drain current saved (plain ngspice, schematic), the switch itself carried at most 0.13 nA, so its gate stays tied down while the driver is unpowered.
