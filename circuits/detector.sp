* dc-coupled common-gate leg detector
.subckt detector LEG VSTORE VSS VDDL IB FIRE

* bias: two-diode stack
* The input pair's gates sit on tap, the wide lower diode, and the reference units across the upper
* one, so the pair gets about 110 mV less drive than the reference and both trips lie below ground.
* At 1 Hz the leg is still 0.2 V below ground when the motion reverses, and a trip above ground
* would start the flip too late.
* four upper units keep the mismatch that the reference current carries small
xbias1 IB IB tap VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.3 l=1 ad=0.96 as=0.96 pd=7.18 ps=7.18
xbias2 IB IB tap VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.3 l=1 ad=0.96 as=0.96 pd=7.18 ps=7.18
xbias3 IB IB tap VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.3 l=1 ad=0.96 as=0.96 pd=7.18 ps=7.18
xbias4 IB IB tap VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.3 l=1 ad=0.96 as=0.96 pd=7.18 ps=7.18

* thirty units, the same size and length as the input pair
xtap1 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap2 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap3 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap4 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap5 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap6 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap7 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap8 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap9 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap10 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap11 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap12 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap13 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap14 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap15 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap16 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap17 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap18 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap19 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap20 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap21 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap22 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap23 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap24 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap25 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap26 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap27 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap28 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap29 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xtap30 tap tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xhold tap VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, absorbs the input channel charge when the leg jumps

* eight narrow units; their tempco keeps both trips level over temperature
xreference1 reference IB tap VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreference2 reference IB tap VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreference3 reference IB tap VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreference4 reference IB tap VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreference5 reference IB tap VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreference6 reference IB tap VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreference7 reference IB tap VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreference8 reference IB tap VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreference_p reference reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of every pmos copy

* protection
xprotect LEG VDDL source VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source stops near vddl minus a threshold while the leg is high

* input pair
xfall sense tap source VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ alone against load and boost: falls at -141 mV
xrise rise tap source VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ with xfall against the load: rises at -71 mV
xarm sense feedback rise VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* load
xload1 top reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ seven units, about 2.4 nA
xload2 top reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3 top reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload4 top reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload5 top reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload6 top reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload7 top reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode sense VSS top VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the load drains off sense; gate at vss so the units stay saturated at slow_cold

* gain stage and hysteresis
* Everything up to the latch runs on vddl, so no gate here sees the store while the leg is 0.6 V below ground.
* Sense moves on nanoamperes, so the devices on sense and feedback are minimum size.
xgain feedback sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgain_load feedback reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_limit1 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fifteen units, about 6.5 nA
xboost_limit2 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_limit3 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_limit4 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_limit5 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_limit6 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_limit7 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_limit8 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_limit9 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_limit10 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_limit11 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_limit12 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_limit13 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_limit14 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_limit15 boost reference VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost top feedback boost VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ adds to the load once feedback falls, which regenerates both edges
xcut_p cut feedback VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcut_n cut feedback VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclear_p clear cut VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclear_n clear cut VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow fall holds latch low until latch_b is down, else latch undershoots

* level shift to the store
xset latch_b cut VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset latch clear VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_a latch_b latch VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so a 1.7 V gate on xset wins
xlatch_b latch latch_b VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output
xout_p FIRE latch_b VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n FIRE latch_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cw_sense sense VSS 1f
cw_feedback feedback VSS 1f
cw_source source VSS 2f
cw_ib IB VSS 50f
cw_tap tap VSS 20f
cw_fire FIRE VSS 30f
.ends detector
