.subckt delayline VDDL VSS IB_DLY START SIDE CA0 CA1 CA2 CA3 CA4 CA5 CB0 CB1 CB2 CB3 CB4 CB5 DONE

* bias
xbias IB_DLY IB_DLY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of every sink and cancel device
xbias_hold IB_DLY VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, holds IB_DLY against what the cancellers leave
cw_ib_dly IB_DLY VSS 50f $ wire estimate, IB_DLY comes from the bias block

* side decode
xside_p SIDE_N SIDE VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic: pmos twice the nmos, minimum length
xside_n SIDE_N SIDE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* run enable, side a
xrun_a_nand_p1 RUN_A_N START VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_a_nand_p2 RUN_A_N SIDE_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_a_nand_n1 RUN_A_N START RUN_A_STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_a_nand_n2 RUN_A_STACK SIDE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_a_p RUN_A RUN_A_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_a_n RUN_A RUN_A_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* run enable, side b
xrun_b_nand_p1 RUN_B_N START VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_b_nand_p2 RUN_B_N SIDE VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_b_nand_n1 RUN_B_N START RUN_B_STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_b_nand_n2 RUN_B_STACK SIDE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_b_p RUN_B RUN_B_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_b_n RUN_B RUN_B_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp sinks
xsink_a SINK_A IB_DLY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 m=27 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 135 nA, sets the side a step with the unit capacitor
xsink_b SINK_B IB_DLY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 m=76 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 380 nA, 2.8 times side a for the side b step
xgate_a RAMP RUN_A SINK_A VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_b RAMP RUN_B SINK_B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias kick cancellation
* A sink leaving triode at start draws part of its channel charge from IB_DLY, which would
* raise the ramp current by tens of percent for tens of microseconds. Channels of the same unit
* are formed at that edge to return the charge, and removed at DONE when the sinks collapse.
xcancel_a_nand_p1 CANCEL_A START VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcancel_a_nand_p2 CANCEL_A SIDE_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcancel_a_nand_p3 CANCEL_A DONE_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcancel_a_nand_n1 CANCEL_A START CANCEL_A_STACK1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for the channel load
xcancel_a_nand_n2 CANCEL_A_STACK1 SIDE_N CANCEL_A_STACK2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcancel_a_nand_n3 CANCEL_A_STACK2 DONE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcancel_a CANCEL_A IB_DLY CANCEL_A VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trimmed in simulation to null the kick at tt
xcancel_a_trim CANCEL_A IB_DLY CANCEL_A VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine trim, about a quarter unit
xcancel_b_nand_p1 CANCEL_B START VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcancel_b_nand_p2 CANCEL_B SIDE VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcancel_b_nand_p3 CANCEL_B DONE_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcancel_b_nand_n1 CANCEL_B START CANCEL_B_STACK1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for the channel load
xcancel_b_nand_n2 CANCEL_B_STACK1 SIDE CANCEL_B_STACK2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcancel_b_nand_n3 CANCEL_B_STACK2 DONE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcancel_b CANCEL_B IB_DLY CANCEL_B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 m=23 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trimmed in simulation to null the kick at tt
xcancel_b_trim CANCEL_B IB_DLY CANCEL_B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fine trim, about a quarter unit

* precharge
xprecharge RAMP START VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so the refill after a flip is a few microamperes, not a spike on VDDL

* ramp capacitors
xcap_base RAMP VDDL sky130_fd_pr__cap_mim_m3_1 w=13.88 l=13.88 $ 0.40 pF, side b at code 0
xcap_side RAMP PLATE_SIDE sky130_fd_pr__cap_mim_m3_1 w=4.695 l=4.695 $ 47 fF more for side a at code 0
xswitch_side PLATE_SIDE SIDE VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap0 RAMP PLATE0 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95 m=1 $ unit of 19.6 fF, one cell repeated to keep the ratios
xcap1 RAMP PLATE1 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95 m=2
xcap2 RAMP PLATE2 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95 m=4
xcap3 RAMP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95 m=8
xcap4 RAMP PLATE4 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95 m=16
xcap5 RAMP PLATE5 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95 m=32
xswitch0 PLATE0 PICK_N0 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off plate floats and stays below VDDL
xswitch1 PLATE1 PICK_N1 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch2 PLATE2 PICK_N2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch3 PLATE3 PICK_N3 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch4 PLATE4 PICK_N4 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch5 PLATE5 PICK_N5 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* code select
xpick0_pa PICK0_TOP CA0 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick0_ps PICK0_TOP SIDE_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick0_pb PICK_N0 CB0 PICK0_TOP VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick0_pt PICK_N0 SIDE PICK0_TOP VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick0_na PICK_N0 CA0 PICK0_A VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick0_ns PICK0_A SIDE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick0_nb PICK_N0 CB0 PICK0_B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick0_nt PICK0_B SIDE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpick1_pa PICK1_TOP CA1 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick1_ps PICK1_TOP SIDE_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick1_pb PICK_N1 CB1 PICK1_TOP VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick1_pt PICK_N1 SIDE PICK1_TOP VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick1_na PICK_N1 CA1 PICK1_A VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick1_ns PICK1_A SIDE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick1_nb PICK_N1 CB1 PICK1_B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick1_nt PICK1_B SIDE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpick2_pa PICK2_TOP CA2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick2_ps PICK2_TOP SIDE_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick2_pb PICK_N2 CB2 PICK2_TOP VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick2_pt PICK_N2 SIDE PICK2_TOP VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick2_na PICK_N2 CA2 PICK2_A VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick2_ns PICK2_A SIDE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick2_nb PICK_N2 CB2 PICK2_B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick2_nt PICK2_B SIDE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpick3_pa PICK3_TOP CA3 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick3_ps PICK3_TOP SIDE_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick3_pb PICK_N3 CB3 PICK3_TOP VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick3_pt PICK_N3 SIDE PICK3_TOP VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick3_na PICK_N3 CA3 PICK3_A VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick3_ns PICK3_A SIDE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick3_nb PICK_N3 CB3 PICK3_B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick3_nt PICK3_B SIDE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpick4_pa PICK4_TOP CA4 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick4_ps PICK4_TOP SIDE_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick4_pb PICK_N4 CB4 PICK4_TOP VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick4_pt PICK_N4 SIDE PICK4_TOP VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick4_na PICK_N4 CA4 PICK4_A VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick4_ns PICK4_A SIDE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick4_nb PICK_N4 CB4 PICK4_B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick4_nt PICK4_B SIDE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpick5_pa PICK5_TOP CA5 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick5_ps PICK5_TOP SIDE_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick5_pb PICK_N5 CB5 PICK5_TOP VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick5_pt PICK_N5 SIDE PICK5_TOP VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpick5_na PICK_N5 CA5 PICK5_A VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick5_ns PICK5_A SIDE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick5_nb PICK_N5 CB5 PICK5_B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpick5_nt PICK5_B SIDE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold
xsense_p CROSS RAMP VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pmos puts the trip near 0.78 V
xsense_n CROSS RAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short and wide for current at the trip at slow_cold

* output and regeneration
xdone_nand_p1 DONE_N START VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone_nand_p2 DONE_N CROSS VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone_nand_n1 DONE_N START DONE_STACK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_nand_n2 DONE_STACK CROSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_p DONE DONE_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the shifter input and its wire
xdone_n DONE DONE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xregen RAMP DONE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the ramp to VSS once DONE rises, so DONE latches until START falls

* wire estimates
cw_ramp RAMP VSS 5f
cw_cross CROSS VSS 2f
cw_done DONE VSS 5f

.ends delayline
