driver held idle while detector edges of 4.7 V arrive in 3 ns at a 2 us maximum step
.lib /opt/pdk/sky130A/libs.tech/combined/continuous/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.include ../../circuits/bias.sp
.include ../../circuits/flipswitch.sp
.include ../../circuits/levelshift.sp
.include ../../circuits/driver.sp
.param vdd=5.0 vddl=1.8
.temp 27

vstore store 0 {vdd}
rstore store vs 1
cstore vs 0 22n

xbias vs 0 ib_deta ib_detb ib_ldo ib_sup ib_drv ib_dly vb_ls bias_ok bias
xrda ib_deta ib_deta 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdb ib_detb ib_detb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdl ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrds ib_sup ib_sup 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdd ib_dly ib_dly 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsa vs vb_ls 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=58 as=58 pd=30 ps=30
xlsb vs vb_ls 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=58 as=58 pd=30 ps=30
cbok bias_ok 0 50f
.nodeset v(xbias.vp)=4.058 v(xbias.vpc)=3.053 v(xbias.a)=0.635 v(xbias.c)=1.131 v(xbias.x)=0.073
+ v(xbias.nb)=0.373 v(xbias.v1)=4.152 v(xbias.d)=4.99 v(xbias.rd)=4.24 v(xbias.nd)=0.59

* harvester at contact ringing through the inductor, legs held by 1 Mohm
chv ha hb 5.5n
cpa ha 0 5p
cpb hb 0 5p
rha ha 0 1meg
rhb hb hb_src 1meg
vhb hb_src 0 {vdd}
lflip ha lxi 1m
rflip lxi lx 20
cwind ha lx 5p
cpadlx lx 0 5p
rsnub lx snub 10k
csnub snub 0 10p
xsw lx hb ha swg sws vs 0 flipswitch

* reset released at 100 us. with flip enable low both sides see armed edges that must be
* refused (a 120 us, 200 us, b 230 us, 320 us); with it high from 400 us the b edge at 500 us
* must flip once, 0.3 to 2 us later, until done at 503 us
vok ok_src 0 pwl(0 0 100u 0 100.01u {vdd})
rok ok_src ok 5k
vfa fa_src 0 pwl(0 0 120u 0 120.003u 4.7 170u 4.7 170.003u 0 200u 0 200.003u 4.7)
rfa fa_src fa 5k
vfb fb_src 0 pwl(0 0 230u 0 230.003u 4.7 280u 4.7 280.003u 0 320u 0 320.003u 4.7
+ 360u 4.7 360.003u 0 500u 0 500.003u 4.7)
rfb fb_src fb 5k
ven en_src 0 pwl(0 0 400u 0 400.005u {vdd})
ren en_src en 5k
vcl cl_src 0 0
rcl cl_src cl 5k
vdn dn_src 0 pwl(0 0 503u 0 503.002u {vdd} 503.01u {vdd} 503.012u 0)
rdn dn_src dn 5k
vdrv vs vs_drv 0
xdrv vs_drv 0 ib_drv fa fb en cl ok ok dn lx swg sws boot flip flipb start side ended strobe driver

vddl vddl_src 0 {vddl}
rvddl vddl_src vddl 10
xls1 start start_l vddl 0 ls_dn
xls2 side side_l vddl 0 ls_dn
xls3 ended ended_l vddl 0 ls_dn
xls4 strobe strobe_l vddl 0 ls_dn
cfl flip 0 30f
cfb flipb 0 30f

.csparam vdd={vdd}
.option method=gear klu
.control
save v(flip) v(fb) v(fa) v(swg) v(sws) v(strobe) i(vdrv)
tran 1u 560u 0 2u

* flip rises, the largest step taken, and the driver's store current while idle
let n = length(time)
let t_edge = time[1,n-1]
let up = v(flip) gt vdd/2
let rise = (up[1,n-1] - up[0,n-2]) gt 0.5
let flips = floor(mean(rise) * length(rise) + 0.5)
let refused = floor(mean(rise * (t_edge lt 400u)) * length(rise) + 0.5)
let step = time[1,n-1] - time[0,n-2]
let step_max_us = vecmax(step) * 1e6
meas tran t_fire when v(fb)={vdd/2} rise=1 td=499u
meas tran t_flip when v(flip)={vdd/2} rise=1 td=400u
meas tran t_done when v(flip)={vdd/2} fall=1 td=400u
let delay_ns = (t_flip - t_fire) * 1e9
let width_us = (t_done - t_flip) * 1e6
meas tran iq avg i(vdrv) from=420u to=495u
let iq_na = iq * 1e9
echo "flips = $&flips"
echo "flips_refused = $&refused"
echo "fire_to_flip_ns = $&delay_ns"
echo "flip_width_us = $&width_us"
echo "step_max_us = $&step_max_us"
echo "driver_iq_na = $&iq_na"
.endc
.end
