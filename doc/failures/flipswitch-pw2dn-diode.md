# Flip switch: p-well junction model on the gate-drive island

With the new driver, every transient of the driver bench slowed to picosecond steps as soon as the switch conducted, and sometimes stayed there for minutes. BOOT, SW_S and the switch gate moved up and down together by millivolts from one time point to the next, while LX and HB stayed smooth. The kit's sky130_fd_pr__model__parasitic__diode_pw2dn model scales its series resistance by the junction area, which leaves about 0.5 pOhm between SW_S and the diode's inner node. Its current is then computed as a difference of two near-equal voltages across 2e12 S, so it carries rounding noise of about 2 mA (a DC sweep of the diode alone steps in multiples of 2^-9 A). That noise lands on an island with 0.5 pF to ground, and the solver shrinks the step to femtoseconds chasing it.

Fix: the isolated p-well's junction to the deep n-well is modelled by the drain junction of an off g5v0d10v5 PMOS (drain at SW_S, gate, source and n-well at the store) with the same capacitance, 0.36 pF at 5 V. The contact lane of the driver bench alone, with the bridge, at tt on the schematic, which had not finished in 10 minutes, now runs 330 µs in about 30 s. The substrate diode and the lower LX clamp keep the kit's models because their inner nodes sit on VSS.
