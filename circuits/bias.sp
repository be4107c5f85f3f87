.subckt bias VSTORE VSS IB_DETA IB_DETB IB_LDO IB_SUP IB_DRV IB_DLY VB_LS BIAS_OK

* core mirror
* Each leg is four w=16 l=20 devices in series, separate instances so that each draws its own mismatch.
* The outputs move by 8.5 percent for a millivolt on xpb's leg (4 and 2.6 percent on xpc's and xpa's),
* so each leg has 1280 um2 of gate. Every pmos whose current sets a ratio on vp is at least 8 um wide,
* because below that the kit's weak-inversion current per width rises steeply (w=1 carries 4.4 times the
* current per width of w=16 at tt, 2.7 to 6.5 times over the corners).
* The cascodes hold the branch ratios from a 1.5 V to a 5.5 V store.
xpa1 xpa_s1 vp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpa2 xpa_s2 vp xpa_s1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpa3 xpa_s3 vp xpa_s2 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpa4 na vp xpa_s3 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xqa a vpc na VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1 xpb_s1 vp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb2 xpb_s2 vp xpb_s1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb3 xpb_s3 vp xpb_s2 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb4 vp vp xpb_s3 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpc1 xpc_s1 vp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpc2 xpc_s2 vp xpc_s1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpc3 xpc_s3 vp xpc_s2 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpc4 nc vp xpc_s3 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xqc c vpc nc VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate, two diode drops below the store, fed with a fifth of branch a
xpv1 v1 v1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpv2 vpc vpc v1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnv vpc a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak-inversion pair, ratio 8 by width: ma is two w=10 l=20 devices in series (w/l 0.25), mb one w=40 l=20
* (w/l 2), 70 to 77 mV on x over the corners, so that the pair's offset (0.5 mV) is a small share of the drop
xma1 xma_s1 a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma2 a a xma_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb nb a x VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascode on c holds the drain of mb near 0.5 V whatever the store
xncb vp c nb VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* self-cascode load: mr sits in triode under the gate of the mc diode stack, both in moderate inversion,
* so the core settles where their inversion level matches the ptat drop on x.
* 35 minimum units in mc and 17 in mr set 2.55 nA a branch at tt. Near 1 nA a branch (21 units in mr) the
* core ran 7 percent higher at slow_cold than at fast_hot, so the driver's timers, whose charge follows the
* store, spread past their windows. At 2.55 nA it runs 7 percent lower, as the 1 nA core of a ratio-2 pair did.
xmr1 x c r1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2 r1 c r2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr3 r2 c r3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr4 r3 c r4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr5 r4 c r5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr6 r5 c r6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr7 r6 c r7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr8 r7 c r8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr9 r8 c r9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr10 r9 c r10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr11 r10 c r11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr12 r11 c r12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr13 r12 c r13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr14 r13 c r14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr15 r14 c r15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr16 r15 c r16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr17 r16 c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmc1 c c k1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2 k1 c k2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc3 k2 c k3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4 k3 c k4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc5 k4 c k5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc6 k5 c k6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc7 k6 c k7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc8 k7 c k8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc9 k8 c k9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc10 k9 c k10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc11 k10 c k11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc12 k11 c k12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc13 k12 c k13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc14 k13 c k14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc15 k14 c k15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc16 k15 c k16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc17 k16 c k17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc18 k17 c k18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc19 k18 c k19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc20 k19 c k20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc21 k20 c k21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc22 k21 c k22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc23 k22 c k23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc24 k23 c k24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc25 k24 c k25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc26 k25 c k26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc27 k26 c k27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc28 k27 c k28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc29 k28 c k29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc30 k29 c k30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc31 k30 c k31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc32 k31 c k32 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc33 k32 c k33 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc34 k33 c k34 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc35 k34 c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 5 nA sources, one w=8.3 l=20 device each, the w/l of 2.1 legs; the single device carries 1.8 times a
* leg's current, less than its w/l share
xpo_deta o_deta vp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xqo_deta IB_DETA vpc o_deta VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo_detb o_detb vp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xqo_detb IB_DETB vpc o_detb VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo_ldo o_ldo vp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xqo_ldo IB_LDO vpc o_ldo VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo_sup o_sup vp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xqo_sup IB_SUP vpc o_sup VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo_drv o_drv vp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xqo_drv IB_DRV vpc o_drv VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo_dly o_dly vp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8.3 l=20 ad=2.407 as=2.407 pd=17.18 ps=17.18
xqo_dly IB_DLY vpc o_dly VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core alive: d rises once a leg-sized pull-up (two w=8 devices in series) sources more than a fifth of branch a
xpd1 xpd_s1 vp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd2 d vp xpd_s1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd d a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* leaker keeps d low in the dead state
xnlk d VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.2 pF keeps d down through a fast store ramp
xcd d VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* c settled: one mc unit outruns five w=1 devices in series (about a quarter of a branch) only once c has
* risen near its final level
xpg1 g1 vp gs1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg2 gs1 vp gs2 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg3 gs2 vp gs3 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg4 gs3 vp gs4 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg5 gs4 vp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndet g1 c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long inverter, g1 moves slowly
xpgi g1b g1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngi g1b g1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up runs while s is high: nand of core alive and c settled, long devices for slow inputs
xps1 s d VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps2 s g1b VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns1 s d ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns2 ns g1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsb sb s VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsb sb s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up pulls the mirror gates down and charges c, whose mc, mr and ncb gates load it with about 2 pF
xms1 vp s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 vpc s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3 c sb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias_ok waits while four w=8 devices in series (about half a branch) charge u, so the load blocks see the kick currents die away first
xpul1 xpul_s1 vp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpul2 xpul_s2 vp xpul_s1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpul3 xpul_s3 vp xpul_s2 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpul4 nu vp xpul_s3 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpu u s nu VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnu u s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.35 pF sets the wait, about 50 us after a 10 us ramp at tt
xcu u VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xpub ub u VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnub ub u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output stage drives the ldo inputs and the wire
xpi2 BIAS_OK ub VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 BIAS_OK ub VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vb_ls replica
* twelve w=8 devices in series source about a fifth of a branch (0.47 nA at tt) into vb_ls
xpr1 VB_LS vp q1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr2 q1 vp q2 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr3 q2 vp q3 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr4 q3 vp q4 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr5 q4 vp q5 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr6 q5 vp q6 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr7 q6 vp q7 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr8 q7 vp q8 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr9 q8 vp q9 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr10 q9 vp q10 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr11 q10 vp q11 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr12 q11 vp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mrep is a 42 um slice of the bridge low-side device with its drain near the store, so each 200 um device leaks about five times the replica current
xmrep rd VB_LS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=42 l=0.5 ad=12.18 as=12.18 pd=84.58 ps=84.58
* mirror of the replica current back onto vb_ls, short pmos for a low drop on rd
xprd rd rd VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprc nd rd VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrd nd nd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrs VB_LS nd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 pF beside the 1.2 pF of bridge gates damps the kick from the legs
xcls VB_LS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* wire estimates
cw_ib_deta IB_DETA VSS 50f
cw_ib_detb IB_DETB VSS 50f
cw_ib_ldo IB_LDO VSS 50f
cw_ib_sup IB_SUP VSS 50f
cw_ib_drv IB_DRV VSS 50f
cw_ib_dly IB_DLY VSS 50f
cw_vb_ls VB_LS VSS 100f
cw_bias_ok BIAS_OK VSS 50f
cw_vp vp VSS 30f
cw_vpc vpc VSS 20f
cw_c c VSS 10f
.ends bias
