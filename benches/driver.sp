driver: sequencer timers, gate drive over the longest flip, common-mode steps and refused triggers

* three copies of the driver, each with its flip switch and the harvester ringing through the
* off-chip inductor: c makes a contact flip as long as code 63, s a short separated flip,
* r meets detector edges that must be refused

* store and reference
vstore store 0 {vdd}
rstore store vs 1
cstore vs 0 22n

* bias block, with each unused output on its receiving diode
xbias vs 0 ib_deta ib_detb ib_ldo ib_r ib_c ib_s vb_ls bias_ok bias
xrda ib_deta ib_deta 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdb ib_detb ib_detb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdl ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsa vs vb_ls 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=58 as=58 pd=30 ps=30
xlsb vs vb_ls 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=58 as=58 pd=30 ps=30
cbok bias_ok 0 50f

* reset released at 100 us, after the bias has settled; all lanes share it
vok ok_src 0 pwl(0 0 100u 0 100.01u {vdd})
rok ok_src ok 5k

* lane c: contact flip of 12.5 us, longer than code 63 at any corner
.subckt board HA HB LX HA0=0 HB0=5 CH=5.5n
chv HA HB {CH}
cpa HA 0 5p
cpb HB 0 5p
rha HA ha_src 1meg
vha ha_src 0 {HA0}
rhb HB hb_src 1meg
vhb hb_src 0 {HB0}
lflip HA lxi 1m
rflip lxi LX 20
cwind HA LX 5p
cpadlx LX 0 5p
rsnub LX snub 10k
csnub snub 0 10p
.ends board

xbc ha_c hb_c lx_c board HA0=0 HB0={vdd} CH=5.5n
xswc lx_c hb_c ha_c swg_c sws_c vs 0 flipswitch
vfac fa_c_src 0 pwl(0 0 300u 0 300.005u {vdd})
rfac fa_c_src fa_c 5k
vfbc fb_c_src 0 0
rfbc fb_c_src fb_c 5k
* done as short as the delay line's shortest
vdnc dn_c_src 0 pwl(0 0 312.5u 0 312.502u {vdd} 312.51u {vdd} 312.512u 0)
rdnc dn_c_src dn_c 5k
ven_c en_c_src 0 {vdd}
ren_c en_c_src en_c 5k
vcl_c cl_c_src 0 0
rcl_c cl_c_src cl_c 5k
xdrv_c vs 0 ib_c fa_c fb_c en_c cl_c ok ok dn_c lx_c swg_c sws_c boot_c flip_c flipb_c start_c side_c ended_c strobe_c driver

* lane s: separated flip of 1.5 us, shorter than the 2.1 us half period, with hb starting low
xbs ha_s hb_s lx_s board HA0={vdd} HB0=0 CH=0.45n
xsws lx_s hb_s ha_s swg_s sws_s vs 0 flipswitch
vfas fa_s_src 0 0
rfas fa_s_src fa_s 5k
vfbs fb_s_src 0 pwl(0 0 300u 0 300.005u {vdd})
rfbs fb_s_src fb_s 5k
vdns dn_s_src 0 pwl(0 0 301.5u 0 301.505u {vdd} 302u {vdd} 302.005u 0)
rdns dn_s_src dn_s 5k
ven_s en_s_src 0 {vdd}
ren_s en_s_src en_s 5k
vcl_s cl_s_src 0 0
rcl_s cl_s_src cl_s 5k
xdrv_s vs 0 ib_s fa_s fb_s en_s cl_s ok ok dn_s lx_s swg_s sws_s boot_s flip_s flipb_s start_s side_s ended_s strobe_s driver

* lane r: flips accepted at 300 us and 760 us; refused edges at 110 us (not yet armed after reset),
* 330 us (blanked), 450 us (clamping), 650 us (flip enable low) and 810 us (low for only 10 us).
* rst_n falls after the second flip, before its strobe is due
xbr ha_r hb_r lx_r board HA0=0 HB0={vdd} CH=5.5n
xswr lx_r hb_r ha_r swg_r sws_r vs 0 flipswitch
vfar fa_r_src 0 pwl(0 {vdd} 200u {vdd} 200.005u 0 300u 0 300.005u {vdd} 400u {vdd} 400.005u 0
+ 450u 0 450.005u {vdd} 700u {vdd} 700.005u 0 760u 0 760.005u {vdd})
rfar fa_r_src fa_r 5k
vfbr fb_r_src 0 pwl(0 0 110u 0 110.005u {vdd} 200u {vdd} 200.005u 0 330u 0 330.005u {vdd}
+ 600u {vdd} 600.005u 0 650u 0 650.005u {vdd} 800u {vdd} 800.005u 0 810u 0 810.005u {vdd})
rfbr fb_r_src fb_r 5k
vdnr dn_r_src 0 pwl(0 0 307.4u 0 307.405u {vdd} 307.9u {vdd} 307.905u 0
+ 767.4u 0 767.405u {vdd} 767.9u {vdd} 767.905u 0)
rdnr dn_r_src dn_r 5k
ven_r en_r_src 0 pwl(0 {vdd} 630u {vdd} 630.005u 0 680u 0 680.005u {vdd})
ren_r en_r_src en_r 5k
vcl_r cl_r_src 0 pwl(0 0 430u 0 430.005u {vdd} 480u {vdd} 480.005u 0)
rcl_r cl_r_src cl_r 5k
vrsr rs_r_src 0 pwl(0 0 100u 0 100.01u {vdd} 767.6u {vdd} 767.61u 0 770u 0 770.01u {vdd})
rrsr rs_r_src rs_r 5k
xdrv_r vs 0 ib_r fa_r fb_r en_r cl_r ok rs_r dn_r lx_r swg_r sws_r boot_r flip_r flipb_r start_r side_r ended_r strobe_r driver

* loads: the level shifters down to the logic rail, and the bridge's gate control on flip
vddl vddl_src 0 {vddl}
rvddl vddl_src vddl 10
xlss_c start_c start_lc vddl 0 ls_dn
xlsd_c side_c side_lc vddl 0 ls_dn
xlse_c ended_c ended_lc vddl 0 ls_dn
xlsb_c strobe_c strobe_lc vddl 0 ls_dn
xlss_s start_s start_ls vddl 0 ls_dn
xlsd_s side_s side_ls vddl 0 ls_dn
xlse_s ended_s ended_ls vddl 0 ls_dn
xlsb_s strobe_s strobe_ls vddl 0 ls_dn
xlss_r start_r start_lr vddl 0 ls_dn
xlsd_r side_r side_lr vddl 0 ls_dn
xlse_r ended_r ended_lr vddl 0 ls_dn
xlsb_r strobe_r strobe_lr vddl 0 ls_dn
cfl_c flip_c 0 30f
cfb_c flipb_c 0 30f
cfl_s flip_s 0 30f
cfb_s flipb_s 0 30f
cfl_r flip_r 0 30f
cfb_r flipb_r 0 30f

* hardening networks alone, stepped through 1 kohm, for their time constants. the latch's own
* gates and drains add to the capacitor, so these read a little short
vhs hs_src 0 pwl(0 0 50u 0 50.001u {vdd})
rhs hs_src hs 1k
xhsd hs hside 0 drv_hold r=5000 c=12
xhen hs hended 0 drv_hold r=5000 c=14
xhfl hs hfloat 0 drv_hold r=8000 c=8.5

* the bias block's self-biased core, at its running point
.nodeset v(xbias.vp)=4.058 v(xbias.vpc)=3.053 v(xbias.a)=0.635 v(xbias.c)=1.131 v(xbias.x)=0.073
+ v(xbias.nb)=0.373 v(xbias.v1)=4.152 v(xbias.d)=4.99 v(xbias.rd)=4.24 v(xbias.nd)=0.59

.csparam vdd={vdd}

* the default charge tolerance (10 fC) exceeds the whole swing of a logic node, and the default
* truncation tolerance lets a timer edge run through several latches in one long step, where the
* solver can settle them in the wrong state. both are tightened so the step follows every gate
.option method=gear chgtol=1e-16 trtol=1
.control
save v(flip_c) v(start_c) v(strobe_c) v(ended_c) v(swg_c) v(sws_c) v(boot_c) v(lx_c)
+ v(fa_c) v(xdrv_c.setp) v(xdrv_c.twin) v(xdrv_c.armreq_a) v(xdrv_c.armin_a)
+ v(xdrv_c.blankb) v(xdrv_c.fire_da) v(xdrv_c.q) v(xdrv_c.qb) v(xdrv_c.vpass)
+ v(flip_s) v(ended_s) v(swg_s) v(sws_s) v(boot_s) v(xdrv_s.q) v(xdrv_s.qb) v(lx_s)
+ v(xdrv_s.vpass)
+ v(swg_r) v(sws_r) v(strobe_r)
+ v(xdrv_c.go) v(xdrv_c.flip_q) v(dn_c) v(xdrv_c.win) v(xdrv_c.ended_x) v(xdrv_c.arm_a)
+ v(xdrv_s.side_s) v(xdrv_s.side_x) v(hs) v(hside) v(hended) v(hfloat) v(strobe_s)
tran 500n 850u

* sequencer timers, lane c
meas tran t_arm trig v(xdrv_c.armin_a) val={vdd/2} rise=1 targ v(xdrv_c.armreq_a) val={vdd/2} rise=1
meas tran t_deglitch trig v(fa_c) val={vdd/2} rise=1 targ v(xdrv_c.fire_da) val={vdd/2} rise=1
meas tran t_fired trig v(xdrv_c.fire_da) val={vdd/2} rise=1 targ v(xdrv_c.arm_a) val={vdd/2} fall=1
meas tran t_flip_delay trig v(fa_c) val={vdd/2} rise=1 targ v(flip_c) val={vdd/2} rise=1
meas tran t_start trig v(flip_c) val={vdd/2} rise=1 targ v(start_c) val={vdd/2} rise=1
meas tran t_set trig v(xdrv_c.setp) val={vdd/2} rise=1 targ v(xdrv_c.setp) val={vdd/2} fall=1
meas tran t_window trig v(flip_c) val={vdd/2} fall=1 targ v(xdrv_c.twin) val={vdd/2} rise=1 td=300u
meas tran t_strobe_on trig v(flip_c) val={vdd/2} fall=1 targ v(strobe_c) val={vdd/2} rise=1
meas tran t_strobe_off trig v(flip_c) val={vdd/2} fall=1 targ v(strobe_c) val={vdd/2} fall=1
meas tran t_blank trig v(flip_c) val={vdd/2} fall=1 targ v(xdrv_c.blankb) val={vdd/2} rise=1 td=300u
meas tran t_ended_settle trig v(flip_c) val={vdd/2} fall=1 targ v(ended_c) val={vdd/2} rise=1

* gate drive 1 us into the flip and just before its end
let drive_c = v(swg_c) - v(sws_c)
meas tran t_switch_on trig v(flip_c) val={vdd/2} rise=1 targ drive_c val=2 rise=1
meas tran t_flip_c when v(flip_c)={vdd/2} rise=1
meas tran t_done_c when v(flip_c)={vdd/2} fall=1
meas tran drive_start find drive_c at=301.5u
meas tran drive_end find drive_c at=312.45u
let droop_pct = 100 * (1 - drive_end / drive_start)

* flips per lane, counted on rising edges; lane r counts switch closures
let n = length(time)
let t_edge = time[1,n-1]
let up = v(flip_c) gt vdd/2
let rise = (up[1,n-1] - up[0,n-2]) gt 0.5
let flips_c = floor(mean(rise) * length(rise) + 0.5)
let up = v(flip_s) gt vdd/2
let rise = (up[1,n-1] - up[0,n-2]) gt 0.5
let flips_s = floor(mean(rise) * length(rise) + 0.5)
let drive_r = v(swg_r) - v(sws_r)
let up = drive_r gt 2
let rise = (up[1,n-1] - up[0,n-2]) gt 0.5
let closures_r = floor(mean(rise) * length(rise) + 0.5)
let first_window = mean(rise * (t_edge gt 299u) * (t_edge lt 302u)) * length(rise)
let second_window = mean(rise * (t_edge gt 759u) * (t_edge lt 762u)) * length(rise)
let accepted = (first_window gt 0.5) + (second_window gt 0.5)
let refused = closures_r - accepted

* hardened latches: time for the written node to reach its switching point, against the pulse
* that writes it. the flip state is charged by go and emptied by done
meas tran flip_set_write trig v(xdrv_c.go) val={vdd/2} rise=1 targ v(xdrv_c.flip_q) val={vdd/2} rise=1
meas tran flip_set_pulse trig v(xdrv_c.go) val={vdd/2} rise=1 targ v(xdrv_c.go) val={vdd/2} fall=1
meas tran flip_clear_write trig v(dn_c) val={vdd/2} rise=1 targ v(xdrv_c.flip_q) val={vdd/2} fall=1
meas tran flip_clear_pulse trig v(dn_c) val={vdd/2} rise=1 targ v(dn_c) val={vdd/2} fall=1
meas tran flip_q_start find v(xdrv_c.flip_q) at=301u
meas tran flip_q_end find v(xdrv_c.flip_q) at=312.49u
meas tran side_write trig v(xdrv_s.side_s) val={vdd/2} rise=1 targ v(xdrv_s.side_x) val={vdd/2} rise=1
meas tran side_pulse trig v(xdrv_s.side_s) val={vdd/2} rise=1 targ v(xdrv_s.side_s) val={vdd/2} fall=1
meas tran ended_write trig v(xdrv_c.win) val={vdd/2} rise=1 targ v(xdrv_c.ended_x) val={vdd/2} rise=1
meas tran ended_pulse trig v(xdrv_c.win) val={vdd/2} rise=1 targ v(xdrv_c.win) val={vdd/2} fall=1
let qb_mid_c = v(xdrv_c.qb) - (v(boot_c) + v(sws_c)) / 2
meas tran float_write trig v(xdrv_c.setp) val={vdd/2} rise=1 targ qb_mid_c val=0 fall=1 td=299u
meas tran float_pulse trig v(xdrv_c.setp) val={vdd/2} rise=1 targ v(xdrv_c.setp) val={vdd/2} fall=1
meas tran tau_side trig v(hs) val={vdd/2} rise=1 targ v(hside) val={0.632*vdd} rise=1
meas tran tau_ended trig v(hs) val={vdd/2} rise=1 targ v(hended) val={0.632*vdd} rise=1
meas tran tau_float trig v(hs) val={vdd/2} rise=1 targ v(hfloat) val={0.632*vdd} rise=1
let flip_set_write_ns = flip_set_write * 1e9
let flip_set_pulse_ns = flip_set_pulse * 1e9
let flip_set_ratio = flip_set_write / flip_set_pulse
let flip_clear_write_ns = flip_clear_write * 1e9
let flip_clear_pulse_ns = flip_clear_pulse * 1e9
let flip_clear_ratio = flip_clear_write / flip_clear_pulse
let flip_droop = flip_q_start - flip_q_end
let side_write_ns = side_write * 1e9
let side_pulse_ns = side_pulse * 1e9
let side_ratio = side_write / side_pulse
let ended_write_ns = ended_write * 1e9
let ended_pulse_ns = ended_pulse * 1e9
let ended_ratio = ended_write / ended_pulse
let float_write_ns = float_write * 1e9
let float_pulse_ns = float_pulse * 1e9
let float_ratio = float_write / float_pulse
let side_tau_ns = tau_side * 1e9
let ended_tau_ns = tau_ended * 1e9
let float_tau_ns = tau_float * 1e9
let hardening_tau_ns = side_tau_ns
if ended_tau_ns lt hardening_tau_ns
  let hardening_tau_ns = ended_tau_ns
end
if float_tau_ns lt hardening_tau_ns
  let hardening_tau_ns = float_tau_ns
end

* no strobe while lane r is held in reset
let up = v(strobe_r) gt vdd/2
let rise = (up[1,n-1] - up[0,n-2]) gt 0.5
let strobes_reset = mean(rise * (t_edge gt 767.5u) * (t_edge lt 775u)) * length(rise)
let strobes_reset = floor(strobes_reset + 0.5)

* end sense: the contact flip outlasts its half period, so its current has ended; the separated
* flip is cut short, so its current has not. each must hold from the window's close until the
* strobe has fallen, after which ended is held low
meas tran t_ended_from when v(xdrv_c.twin)={vdd/2} rise=1 td=312.5u
meas tran t_ended_to when v(strobe_c)={vdd/2} fall=1 td=312.5u
meas tran t_ended_s_from when v(flip_s)={vdd/2} fall=1 td=300u
meas tran t_ended_s_to when v(strobe_s)={vdd/2} fall=1 td=300u
* an empty interval gives a failing figure
let held_c = (time ge t_ended_from) * (time le t_ended_to)
let ended_contact = vecmin(v(ended_c) * held_c + 10 * (1 - held_c))
if mean(held_c) * length(held_c) lt 2
  let ended_contact = -1
end
let held_s = (time ge t_ended_s_from) * (time le t_ended_s_to)
let ended_separated = vecmax(v(ended_s) * held_s - 10 * (1 - held_s))
if mean(held_s) * length(held_s) lt 2
  let ended_separated = 10
end

* the mirror step after the separated flip must leave the switch off
let drive_s = v(swg_s) - v(sws_s)
meas tran drive_s_on find drive_s at=301u
meas tran drive_s_after max drive_s from=301.6u to=850u
meas tran sws_s_step max v(sws_s) from=300u to=303u

* largest stresses on the floating side and on the end-sense pass device, both directions
let boot_sws_c = v(boot_c) - v(sws_c)
let boot_sws_s = v(boot_s) - v(sws_s)
let boot_qb_c = v(boot_c) - v(xdrv_c.qb)
let boot_q_c = v(boot_c) - v(xdrv_c.q)
let boot_qb_s = v(boot_s) - v(xdrv_s.qb)
let boot_q_s = v(boot_s) - v(xdrv_s.q)
let qb_under_c = v(sws_c) - v(xdrv_c.qb)
let q_under_c = v(sws_c) - v(xdrv_c.q)
let qb_under_s = v(sws_s) - v(xdrv_s.qb)
let q_under_s = v(sws_s) - v(xdrv_s.q)
let pass_c = v(xdrv_c.vpass) - v(lx_c)
let pass_s = v(xdrv_s.vpass) - v(lx_s)
meas tran m1 max boot_sws_c from=101u
meas tran m2 max boot_sws_s from=101u
meas tran m3 max boot_qb_c from=101u
meas tran m4 max boot_q_c from=101u
meas tran m5 max boot_qb_s from=101u
meas tran m6 max boot_q_s from=101u
meas tran m7 max drive_c from=101u
meas tran m8 max drive_s from=101u
meas tran m9 max pass_c from=101u
meas tran m10 max pass_s from=101u
meas tran u1 max qb_under_c from=101u
meas tran u2 max q_under_c from=101u
meas tran u3 max qb_under_s from=101u
meas tran u4 max q_under_s from=101u
meas tran boot_c_max max v(boot_c) from=101u
meas tran boot_s_max max v(boot_s) from=101u
let vgs = vector(10)
let vgs[0] = m1
let vgs[1] = m2
let vgs[2] = m3
let vgs[3] = m4
let vgs[4] = m5
let vgs[5] = m6
let vgs[6] = m7
let vgs[7] = m8
let vgs[8] = m9
let vgs[9] = m10
let vgs_max = vecmax(vgs)
let under = vector(4)
let under[0] = u1
let under[1] = u2
let under[2] = u3
let under[3] = u4
let under_max = vecmax(under)
let boot_max = boot_c_max
if boot_s_max gt boot_max
  let boot_max = boot_s_max
end

let t_arm_us = t_arm * 1e6
let t_blank_us = t_blank * 1e6
let t_deglitch_ns = t_deglitch * 1e9
let t_fired_ns = t_fired * 1e9
let t_flip_delay_ns = t_flip_delay * 1e9
let t_start_ns = t_start * 1e9
let t_set_ns = t_set * 1e9
let t_window_ns = t_window * 1e9
let t_strobe_on_ns = t_strobe_on * 1e9
let t_strobe_off_ns = t_strobe_off * 1e9
let t_ended_ns = t_ended_settle * 1e9
let t_switch_on_ns = t_switch_on * 1e9
let flip_width_us = (t_done_c - t_flip_c) * 1e6
echo "arm_us = $&t_arm_us"
echo "blank_us = $&t_blank_us"
echo "deglitch_ns = $&t_deglitch_ns"
echo "disarm_ns = $&t_fired_ns"
echo "fire_to_flip_ns = $&t_flip_delay_ns"
echo "start_ns = $&t_start_ns"
echo "set_pulse_ns = $&t_set_ns"
echo "flip_to_switch_ns = $&t_switch_on_ns"
echo "window_ns = $&t_window_ns"
echo "ended_settled_ns = $&t_ended_ns"
echo "strobe_on_ns = $&t_strobe_on_ns"
echo "strobe_off_ns = $&t_strobe_off_ns"
echo "flip_width_us = $&flip_width_us"
echo "flips_contact = $&flips_c"
echo "flips_separated = $&flips_s"
echo "drive_start_v = $&drive_start"
echo "drive_end_v = $&drive_end"
echo "drive_droop_pct = $&droop_pct"
echo "ended_contact_v = $&ended_contact"
echo "ended_separated_v = $&ended_separated"
echo "drive_separated_v = $&drive_s_on"
echo "drive_after_separated_v = $&drive_s_after"
echo "sws_step_v = $&sws_s_step"
echo "accepted_flips = $&accepted"
echo "refused_flips = $&refused"
echo "vgs_max_v = $&vgs_max"
echo "undershoot_max_v = $&under_max"
echo "boot_max_v = $&boot_max"
echo "flip_write_ns = $&flip_set_write_ns"
echo "flip_pulse_ns = $&flip_set_pulse_ns"
echo "flip_write_ratio = $&flip_set_ratio"
echo "flip_clear_write_ns = $&flip_clear_write_ns"
echo "flip_clear_pulse_ns = $&flip_clear_pulse_ns"
echo "flip_clear_ratio = $&flip_clear_ratio"
echo "flip_state_start_v = $&flip_q_start"
echo "flip_state_droop_v = $&flip_droop"
echo "side_write_ns = $&side_write_ns"
echo "side_pulse_ns = $&side_pulse_ns"
echo "side_write_ratio = $&side_ratio"
echo "ended_write_ns = $&ended_write_ns"
echo "ended_pulse_ns = $&ended_pulse_ns"
echo "ended_write_ratio = $&ended_ratio"
echo "float_write_ns = $&float_write_ns"
echo "float_pulse_ns = $&float_pulse_ns"
echo "float_write_ratio = $&float_ratio"
echo "side_tau_ns = $&side_tau_ns"
echo "float_tau_ns = $&float_tau_ns"
echo "ended_tau_ns = $&ended_tau_ns"
echo "hardening_tau_ns = $&hardening_tau_ns"
echo "strobes_in_reset = $&strobes_reset"
.endc
.end
