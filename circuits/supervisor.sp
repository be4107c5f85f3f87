* supervisor: store dividers, power-good comparator, shunt clamp
.subckt supervisor VSTORE VSS VREF IB_SUP VDDL_OK PG CLAMPING

* bias in: 5 nA into the diode, 1 nA per unit mirror
xnbd IB_SUP IB_SUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.6 ps=10.6
xnbp bias_p IB_SUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbd bias_p bias_p VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp divider, 13 units, tap c3 at 3/13 of the store (5.2 v for vref); the units are wide so that
* they still carry a few pA at slow_cold, where 0.4 v per unit is far below threshold
xcd1 VSS VSS c1 c1 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
xcd2 c1 c1 c2 c2 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
xcd3 c2 c2 c3 c3 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
xcd4 c3 c3 c4 c4 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
xcd5 c4 c4 c5 c5 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
xcd6 c5 c5 c6 c6 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
xcd7 c6 c6 c7 c7 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
xcd8 c7 c7 c8 c8 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
xcd9 c8 c8 c9 c9 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
xcd10 c9 c9 c10 c10 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
xcd11 c10 c10 c11 c11 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
xcd12 c11 c11 c12 c12 sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103
xcd13 c12 c12 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103

* the divider carries well under 1 nA, so mim caps in the same 3:10 ratio set the tap above a few hz;
* they are large because the amplifier couples its own tail and mirror swings back into the tap
xcct VSTORE c3 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xccb c3 VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* power-good divider, 8 units, tap p2 at 1/4 of the store (4.8 v for vref); narrow units keep it near 0.5 nA at tt
xpd1 VSS VSS p1 p1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2 p1 p1 p2 p2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd3 p2 p2 p3 p3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd4 p3 p3 p4 p4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd5 p4 p4 p5 p5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd6 p5 p5 p6 p6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd7 p6 p6 p7 p7 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd8 p7 p7 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mim caps in the same 1:3 ratio
xpct VSTORE p2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpcb p2 VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* clamp amplifier: pmos pair 7:3, so the shunt starts about 30 mV of tap above vref (5.33 v)
xat1 amp_mirror c3 amp_tail VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xat2 amp_mirror c3 amp_tail VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xat3 amp_mirror c3 amp_tail VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xat4 amp_mirror c3 amp_tail VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xat5 amp_mirror c3 amp_tail VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xat6 amp_mirror c3 amp_tail VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xat7 amp_mirror c3 amp_tail VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xar1 shunt_gate VREF amp_tail VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xar2 shunt_gate VREF amp_tail VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xar3 shunt_gate VREF amp_tail VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamd amp_mirror amp_mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamo shunt_gate amp_mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier tail: 3 nA from the bias, and the divider current copied from the top unit, which needs no bias
xatb amp_tail bias_p VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xatd amp_tail c12 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=103 ps=103

* and 1/30 to 1/150 of the shunt current (narrow copy, 4:1 mirror), which keeps the gate pole
* well above the loop crossover at every shunt current
xfs follow shunt_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfd follow follow VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xft amp_tail follow VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* above the overvoltage threshold the tail gets about 40 nA more, so the gate reaches the shunt threshold quickly
xab boost bias_p VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xas amp_tail over_n boost VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 2 pF from the store feeds the slope of a stroke into the tail (15 nA at 7.7 V/ms), so the clamp
* wakes on a fast stroke even before the bias is up
xaff VSTORE amp_tail sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* shunt: 300 uA near 1 v of gate; kept small because its gate charge sets the wake-up time
xsh VSTORE shunt_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2

* overvoltage comparator: nmos pair 5:8, so it trips about 16 mV of tap above vref (5.27 v); a narrow
* long finger joins the tap side while over is high for store hysteresis; 1.5 nA tail, 1 nA second stage.
* At 7:8 (5.23 v) the divider's mismatch (the tap spread 1.196 to 1.208 V over 8 seeds at a 5.2 V store)
* left 2 of 8 seeds at fast_hot clamping at 5.2 V, the top of the store's range
xot over_first c3 over_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
xoh over_first c3 over_switch VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xos over_switch over over_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xor over_mirror VREF over_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.6 ps=20.6
* the mirror runs in weak inversion, where its offset moves the threshold one for one: 120 um2 each gives
* 1.1 mV of threshold mismatch against 6 mV at w=1 l=4
xomd over_mirror over_mirror VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xomo over_first over_mirror VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xotb over_tail IB_SUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xo2p over over_first VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2n over IB_SUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-good comparator: tap side 3:2 rising (4.7 v), 7.6:2 falling (4.5 v); 1.5 nA tail, 1 nA second stage
xgt good_mirror p2 good_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
xgh good_mirror p2 good_switch VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=4 nf=5 ad=1.33 as=1.33 pd=12.1 ps=12.1
xgs good_switch good good_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgr good_first VREF good_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xgmd good_mirror good_mirror VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgmo good_first good_mirror VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgtb good_tail IB_SUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg2p low good_first VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n low IB_SUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shunt current sense: about 1/16 of the follower current against 2 nA, doubled once sensing for hysteresis
xssp shunt_sense follow VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssh sense_hold follow VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsss shunt_sense sense_n sense_hold VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssn shunt_sense IB_SUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias present: the bias mirror against a bias-free trickle of a few pA set by vref across three
* stacked devices, so a leaking bias pin never passes for a bias
xvt trickle VREF trickle_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvm trickle_1 trickle_1 trickle_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvb trickle_2 trickle_2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvd trickle trickle VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvo no_bias trickle VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvn no_bias IB_SUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvc VSTORE no_bias sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbop bias_ok no_bias VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbon bias_ok no_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the comparator outputs move at nA, so each first gate is starved (1 nA for power-good, 5 nA for clamping);
* otherwise a store sitting at a threshold feeds microamps of crossover current
xop1 over_n bias_p over_lp VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.6 ps=10.6
xop2 over_lp over VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon1 over_n over over_ln VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2 over_ln IB_SUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.6 ps=10.6
xgp1 good bias_p good_lp VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2 good_lp low VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn1 good low good_ln VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn2 good_ln IB_SUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 sense_n bias_p sense_lp VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsp2 sense_lp shunt_sense VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 sense_n shunt_sense sense_ln VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 sense_ln IB_SUP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.6 ps=10.6

* power-good output, held low until the bias is present
* vddl_ok gates it too, because from an empty store the ldo brings vddl up milliseconds after the
* store has passed 4.7 v
xn1a pg_n good VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1b pg_n bias_ok VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1e pg_n VDDL_OK VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1c pg_n good pg_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1d pg_stack bias_ok pg_rail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1f pg_rail VDDL_OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p PG pg_n VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n PG pg_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamping output: overvoltage, shunt current, or no bias yet
xr1a clamp_x over_n VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1b clamp_x sense_n VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1c clamp_x bias_ok VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1d clamp_x over_n clamp_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1e clamp_s1 sense_n clamp_s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1f clamp_s2 bias_ok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5p clamp_n clamp_x VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5n clamp_n clamp_x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p CLAMPING clamp_n VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n CLAMPING clamp_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_c3 c3 VSS 5f
cw_p2 p2 VSS 3f
cw_shunt_gate shunt_gate VSS 5f
cw_amp_tail amp_tail VSS 3f
cw_follow follow VSS 3f
cw_pg PG VSS 30f
cw_vddl_ok VDDL_OK VSS 20f
cw_clamping CLAMPING VSS 30f
cw_vref VREF VSS 30f
cw_ib_sup IB_SUP VSS 20f
.ends supervisor
