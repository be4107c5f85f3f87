* flip-width tracker run in icarus from its synthesised netlist, behind kit cells on vddl
* Every deck that uses it defines the d_cosim model tracker_vvp, with sim_args naming
* $ROOT/build/logic/tracker_cosim.vvp (a cell's schematic gets no $ROOT) and a delay no
* shorter than the deck's maximum step, because an output that truncates a step can send
* ngspice back behind Icarus.
.subckt tracker_cosim strobe rst_n vddl_ok side ended code_a_0 code_a_1 code_a_2 code_a_3 code_a_4 code_a_5 code_b_0 code_b_1 code_b_2 code_b_3 code_b_4 code_b_5 VDDL VSS

* input cells
* Each pin sees an inv_1 and a MIM capacitor that together match the pin capacitance of the
* synthesised netlist's cells on that pin (Liberty, tt): strobe 26 fF, side 93 fF, ended 18 fF.
* Larger input cells would cost device evaluations in every whole-circuit deck.
xin_strobe strobe VSS VSS VDDL VDDL strobe_n sky130_fd_sc_hd__inv_1
xin_rst_n rst_n VSS VSS VDDL VDDL rst_n_n sky130_fd_sc_hd__inv_1
xin_vddl_ok vddl_ok VSS VSS VDDL VDDL vddl_ok_n sky130_fd_sc_hd__inv_1
xin_side side VSS VSS VDDL VDDL side_n sky130_fd_sc_hd__inv_1
xin_ended ended VSS VSS VDDL VDDL ended_n sky130_fd_sc_hd__inv_1
xld_strobe strobe VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xld_side side VSS sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
xld_ended ended VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* icarus
* The cells swing rail to rail on vddl, so a fixed 0.9 V threshold sits mid-swing at every
* corner, and equal in_low and in_high never pass an unknown to the flip-flops.
aadc [%vd(strobe_n VSS) %vd(rst_n_n VSS) %vd(vddl_ok_n VSS) %vd(side_n VSS) %vd(ended_n VSS)]
+ [strobe_d rst_n_d vddl_ok_d side_d ended_d] tracker_adc
atrk [strobe_d rst_n_d vddl_ok_d side_d ended_d]
+ [a0_d a1_d a2_d a3_d a4_d a5_d b0_d b1_d b2_d b3_d b4_d b5_d] tracker_vvp
adac [a0_d a1_d a2_d a3_d a4_d a5_d b0_d b1_d b2_d b3_d b4_d b5_d]
+ [%vd(a0_n VSS) %vd(a1_n VSS) %vd(a2_n VSS) %vd(a3_n VSS) %vd(a4_n VSS) %vd(a5_n VSS)
+ %vd(b0_n VSS) %vd(b1_n VSS) %vd(b2_n VSS) %vd(b3_n VSS) %vd(b4_n VSS) %vd(b5_n VSS)] tracker_dac
.model tracker_adc adc_bridge(in_low=0.9 in_high=0.9)
.model tracker_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0)

* output cells, the size of the flip-flops' output stage
xout_a0 a0_n VSS VSS VDDL VDDL code_a_0 sky130_fd_sc_hd__inv_1
xout_a1 a1_n VSS VSS VDDL VDDL code_a_1 sky130_fd_sc_hd__inv_1
xout_a2 a2_n VSS VSS VDDL VDDL code_a_2 sky130_fd_sc_hd__inv_1
xout_a3 a3_n VSS VSS VDDL VDDL code_a_3 sky130_fd_sc_hd__inv_1
xout_a4 a4_n VSS VSS VDDL VDDL code_a_4 sky130_fd_sc_hd__inv_1
xout_a5 a5_n VSS VSS VDDL VDDL code_a_5 sky130_fd_sc_hd__inv_1
xout_b0 b0_n VSS VSS VDDL VDDL code_b_0 sky130_fd_sc_hd__inv_1
xout_b1 b1_n VSS VSS VDDL VDDL code_b_1 sky130_fd_sc_hd__inv_1
xout_b2 b2_n VSS VSS VDDL VDDL code_b_2 sky130_fd_sc_hd__inv_1
xout_b3 b3_n VSS VSS VDDL VDDL code_b_3 sky130_fd_sc_hd__inv_1
xout_b4 b4_n VSS VSS VDDL VDDL code_b_4 sky130_fd_sc_hd__inv_1
xout_b5 b5_n VSS VSS VDDL VDDL code_b_5 sky130_fd_sc_hd__inv_1
.ends tracker_cosim
