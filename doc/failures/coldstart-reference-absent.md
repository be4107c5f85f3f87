# Cold start: power-good without a reference

The good-rail comparator in the LDO and the power-good comparator in the supervisor both judge against VREF, and so do the LDO's regulation and the shunt clamp. The review of the finished first circuit (Design review of the architecture, section "Review of the finished first circuit", F16) replaced the reference source by its 100 kΩ to ground in the cold-start deck at tt: CLAMPING was high from the first step, the shunt held the store at 0.68 to 1.00 V, and PG and VDDL_OK followed the store from 2.4 ms while VDDL was 12 mV.

## Cause

With VREF at 0 V the reference unit of the good-rail comparator carries no current, so the nine feedback units win at any rail voltage and VDDL_OK reports a good rail. PG is gated by VDDL_OK and BIAS_OK, both of which were high. With VREF at 0.9 V the LDO regulates VDDL to 1.36 to 1.44 V and the good-rail trip falls to about 1.22 V, so VDDL_OK rises on a rail below its 1.6 V good level. A bias and LDO probe (plain ngspice, tt, schematic, store at 5.0 V, VREF stepped through its 100 kΩ) showed VDDL_OK at the store in both cases.

VREF cannot be replaced by a level made of device voltages. The gate drop of a long minimum NMOS at 0.5 nA is 0.759 V at slow_cold and 0.568 V at fast_hot, so such a level spreads by a third of its value, more than the 0.2 V between the good level and the rail, or the 0.3 V between a far-low reference of 0.9 V and its 1.2 V.

## Fix

VREF keeps setting the rail and every threshold that judges it. Two checks in the LDO hold VDDL_OK low without it, and PG follows through its VDDL_OK gate. The supervisor is unchanged.

| Check | Built from | Trip at slow_cold / tt / fast_hot | Added current at tt |
|---|---|---|---|
| Reference present | comparator of VREF against the LDO's bias diode, 0.2 nA tail | VREF 1.089 / 1.062 / 1.018 V | 0.21 nA |
| Rail floor | a copy of the reference unit of the good-rail comparator, gated by the bias diode | VDDL 1.18 / 0.98 / 0.78 V | none |

The presence comparator's trip is the bias diode's drop plus the gate drop of its VREF unit (w = 1 µm, l = 2 µm) less that of a wide short device (w = 20 µm, l = 0.5 µm). That device sits deep in weak inversion, where the gate drop falls fastest with temperature, so subtracting it cancels most of the drift of the other two and the trip moves by 71 mV between the corners. A trip of plain gate drops would move by about 0.3 V. The trip keeps 111 mV below 1.2 V at slow_cold and 118 mV above 0.9 V at fast_hot. Its output is the third input of the NAND ahead of the VDDL_OK stage.

The floor unit sits beside the VREF unit of the good-rail comparator with its gate on the bias diode, so the rail never counts as good below its trip whatever VREF does. At 1.2 V of VREF it carries a few ppm of the reference unit's current and leaves the 1.61 to 1.65 V trip where it was.

The trips and currents come from the same probe at each corner, with VREF ramped from 0 to 1.2 V over 20 ms for the presence trip and the rail of a second LDO, its VREF at ground, ramped from 0 to 1.8 V over 60 ms for the floor. The LDO draws 11.695 nA at tt against 11.482 nA before.

With VREF absent the clamp's amplifier sinks its whole tail on the reference side and the shunt holds the store below about 1 V. That is kept, because the store cannot be judged without a reference. Once VREF arrives the shunt lets go and the start proceeds as from an empty store.

A reference between the presence trip and 1.2 V is taken as present, and scales the rail and its trip with it. When the probe ramped VREF from 0 to 1.2 V over 20 ms, VDDL_OK rose at tt with VREF at 1.06 V and VDDL at 1.45 V, which is the good-rail trip for that reference. The cold-start benches step the reference through its 100 kΩ, as a source does.

## Results

Benches coldstart_late (VREF held at 0 V for 20 ms, then stepped to 1.2 V in 10 µs through its 100 kΩ, stopped at power-good) and coldstart_low (VREF at 0.9 V for 20 ms), schematic, tracker in Icarus, `signoff sim` at each corner. Both run without step pacing, because VDDL_OK holds the driver in reset throughout, or until a few tenths of a millisecond before power-good, and neither counts flips. PG and VDDL_OK count as high above half the store once the store is at 0.5 V or more, and as early while VDDL is below 1.6 V or VREF below 1.1 V.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| late: PG early (ms) | 0 | 0 | 0 |
| late: VDDL_OK early (ms) | 0 | 0 | 0 |
| late: store when VREF arrives (V) | 0.887 | 0.949 | 0.819 |
| late: power-good after VREF arrives (ms) | 5.596 | 8.646 | 4.492 |
| late: VDDL at power-good (V) | 1.716 | 1.756 | 1.685 |
| low: PG early (ms) | 0 | 0 | 0 |
| low: VDDL_OK early (ms) | 0 | 0 | 0 |
| low: highest store (V) | 4.085 | 4.079 | 4.091 |
| low: highest VDDL (V) | 1.374 | 1.458 | 1.368 |

In the run with VREF at 0.9 V at tt the store settles on the clamp at 4.05 V by 5 ms and VDDL at 1.36 V by 10 ms, above the 1.22 V at which the good-rail comparator alone would have reported it good.

While VREF was absent the store sat at 0.77 to 1.06 V at slow_cold and 0.59 to 0.94 V at fast_hot, with PG and VDDL_OK at 0 V. CLAMPING fell 0.43 to 0.46 ms after VREF arrived, and VDDL_OK rose 0.2 to 0.5 ms after VDDL passed 1.6 V. Each late run took 8 to 15 minutes of one thread and each low run 11 to 15 minutes, on a loaded machine.

The blocks and benches that the change could reach were rerun with it (`signoff sim` at each corner, schematic). Only the figures that hinge on the LDO moved, and those by little.

| Figure | tt | slow_cold | fast_hot | Before, tt / slow_cold / fast_hot |
|---|---|---|---|---|
| clamp_onset (V) | 5.334 | 5.330 | 5.351 | 5.334 / 5.330 / 5.351 |
| clamp_stability (deg) | 87.7 | 87.6 | 87.7 | 87.7 / 87.6 / 87.7 |
| ldo_stability (deg) | 73.6 | 50.4 | 90.7 | 73.6 / 50.4 / 90.7 |
| startup ready | 1 | 1 | 1 | 1 / 1 / 1 |
| pg_time (ms) | 6.007 | 8.825 | 4.990 | 6.006 / 8.824 / 4.996 |
| vddl_at_pg (V) | 1.716 | 1.752 | 1.695 | 1.715 / 1.750 / 1.693 |
| iq (nA) | 49.986 | | | 49.72 |

The quiescent bench's average rose by 0.27 nA, the presence comparator's tail.
