.subckt ldo VSTORE VSS VREF IB_LDO BIAS_OK VDDL VDDL_OK

* bias mirrors
* receiving diode, the size the bias block expects
xnib IB_LDO IB_LDO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* five units in series take a fifth, about 1 nA of amplifier tail
xnt1 tail IB_LDO nt1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt2 nt1 IB_LDO nt2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt3 nt2 IB_LDO nt3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt4 nt3 IB_LDO nt4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt5 nt4 IB_LDO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two long minimum units, about 0.5 nA for the good-rail comparator
xntk1 tailok IB_LDO ntk VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xntk2 ntk IB_LDO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 3 nA for the overvoltage comparator, which is also the minimum rail load
xnto tailov IB_LDO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 0.5 nA reference for the booster and start-up mirrors
xntb1 pref IB_LDO ntb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xntb2 ntb IB_LDO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xppref pref pref VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* error amplifier
* weak-inversion pair, 16 um2 each for offset
xmi1 am1 VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2 gate fb tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long mirror for output resistance
xpm1 am1 am1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm2 gate am1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the dominant pole sits on the follower gate, and 10 pF puts the crossover below the no-load output pole
xca gate VSS sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* gate held at vss until the bias is alive
xhp bn BIAS_OK VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn bn BIAS_OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sinks microamps, far above the amplifier and start-up currents
xhold gate bn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up charge of the gate while the rail is below 1.6 V
* eight reference units, about 4 nA into the 10 pF gate
xpacc gacc pref VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpacs gate okp gacc VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass follower and decoupling
* nmos follower, so the rail answers a load step at once through the source; 20 um carries 20 uA with 1.4 V of gate drive
xmf VSTORE gate VDDL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 45 pF of the 50 pF allowance
xcout VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=150 l=150

* feedback divider
* about 2 kohm feeds the divider; it drops microvolts and is the point where the loop is probed
xrs VDDL div VSS sky130_fd_pr__res_high_po w=0.35 l=2
* equal diodes in their own wells divide by exactly three at about 1 nA
xd1 fb fb div div sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd2 tap tap fb fb sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3 VSS VSS tap tap sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* droop booster
* vbb holds the quiet rail plus one gate drop, so a fast droop turns mcg on, and its current above iy is mirrored into the rail
* four reference units in series, about 0.15 nA into vbb
xpir1 vbb pref pir1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpir2 pir1 pref pir2 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpir3 pir2 pref pir3 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpir4 pir3 pref VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one unit of the detector
xmr vbb vbb VDDL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 pF holds vbb through a 12 us droop
xcb vbb VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* eight units, about 1.2 nA when quiet and ten times that per 90 mV of droop
xmcg y vbb VDDL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* five reference units set the dead zone at about twice the quiet detector current
xpiy y pref VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror master, 80 copies in mbst give a few microamps at 150 mV of droop
xpyd y y VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbst VDDL y VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 m=80 ad=0.87 as=0.87 pd=6.58 ps=6.58
* booster off until the rail is good, and meanwhile vbb rides on the follower gate, which sits a similar gate drop above the rail
xpyo y BIAS_OK VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpyk y okp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpvg vbb okp gate VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* overvoltage discharge, trips at 1.89 to 1.91 V on the rail
* supplied from the rail, so its tail is also the minimum load that keeps the follower conducting at no load
* three units against one set the trip
xmo1 ao1 VREF tailov VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2 ovn fb tailov VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo1 ao1 ao1 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2 ovn ao1 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small inverter, little load on ovn
xpov ovp ovn VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnov ovp ovn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* tens of microamps at a 1.9 V rail
xmsh VDDL ovp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* good-rail comparator, trips at 1.61 to 1.65 V on the rail
* nine units against one set the trip
xmk1 ak1 VREF tailok VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rail floor without the reference: a copy of the vref unit on the bias diode keeps the rail from
* being good below 0.8 to 1.2 V whatever vref does; beside 1.2 V of vref it carries a few ppm of the tail
xmkf ak1 IB_LDO tailok VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk2 okn fb tailok VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk1 ak1 ak1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk2 okn ak1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* okn bottoms out near 0.5 V on the comparator tail, so the pull-down is a stacked pair to keep its leak small
xpok okp okn VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnok1 okp okn nok VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnok2 nok okn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reference present, trips at 1.02 to 1.09 V of vref
* The trip is the bias diode's drop plus that of the vref unit less that of the wide short device.
* That device sits deep in weak inversion, where the gate drop falls fastest with temperature, so
* the trip moves by 70 mV from slow_cold to fast_hot; a trip made of plain gate drops moves by 0.3 V
* and cannot tell 0.9 V from 1.2 V.
* six long minimum units in series, under 0.2 nA of tail
xrt1 rtail IB_LDO rt1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt2 rt1 IB_LDO rt2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt3 rt2 IB_LDO rt3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt4 rt3 IB_LDO rt4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt5 rt4 IB_LDO rt5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt6 rt5 IB_LDO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrc rm VREF rtail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd refok IB_LDO rtail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xrpm rm rm VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpo refok rm VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vddl_ok needs bias_ok and the reference as well, minimum nand
* refok sits between 0 and 0.7 V while vref is low, which the stacked pull-down tolerates
xpa1 okb okp VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa2 okb BIAS_OK VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa3 okb refok VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna1 okb okp na VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna2 na BIAS_OK nb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna3 nb refok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output stage drives the sequencer reset and the wire
xpout VDDL_OK okb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout VDDL_OK okb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_vddl VDDL VSS 100f
cw_vddl_ok VDDL_OK VSS 50f
cw_gate gate VSS 5f
cw_fb fb VSS 5f
cw_y y VSS 5f
cw_refok refok VSS 5f
.ends ldo
