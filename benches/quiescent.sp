fogflip quiescent current from the store, harvester still after one motion cycle

.include $ROOT/circuits/fogflip.sp
.include $ROOT/benches/harvester.sp
.include $ROOT/benches/reset_state.sp

* harvester stops at contact after one 200 Hz cycle, off-chip inductor and board parts on lx
xharv ha hb harvester freq=200 cycles=1
lflip ha lxi 1m
rflip lxi lx 20
cwind ha lx 5p
rcore ha lx 1meg
cpadlx lx 0 5p
rsnub lx snub 10k
csnub snub 0 10p

* store held at the corner's voltage through the board, reset held from the operating point
* until 4 us
vstore store 0 {vdd}
rstore store vstore_pin 1
cstore vstore_pin 0 22n

vref vref_src 0 {vref}
rref vref_src vref 100k
ven en_src 0 {vddl}
ren en_src flip_en 10k
vrst rst_src 0 pwl(0 0 4u 0 4.1u {vddl})
rrst rst_src rst_n 10k

xdut ha hb lx vstore_pin 0 vref pg flip_en rst_n fogflip
cpg pg 0 1p

* harvester at contact, so HA low. The top devices of the bridge form a bistable pair, and from the
* nodesets alone the operating point could settle both legs near 4.45 V
.ic v(ha)=0.1 v(hb)={vdd}

* the tracker runs in transistors, so that its leakage counts. Its flip-flops hold their state by
* feedback alone, and at the default charge tolerance ngspice moved its codes with no strobe and once
* left a bit between the rails, drawing 14 uA; the flip deck's tolerances and a 2 us step keep them
.option method=gear klu chgtol=1e-16 trtol=1
.save i(vstore) v(vstore_pin) v(xdut.flip) v(xdut.strobe) v(xdut.xbr.ga) v(xdut.xbr.gb) v(xdut.boot) v(xdut.sw_s) v(ha) v(hb) v(xdut.vddl)
+ v(xdut.ca0) v(xdut.ca1) v(xdut.ca2) v(xdut.ca3) v(xdut.ca4) v(xdut.ca5) v(xdut.cb0) v(xdut.cb1) v(xdut.cb2) v(xdut.cb3) v(xdut.cb4) v(xdut.cb5)
.control
tran 10u 40m 0 2u
wrdata quiescent.txt v(vstore_pin) v(xdut.flip) v(xdut.strobe) v(xdut.vddl) v(xdut.ca0) v(xdut.ca1) v(xdut.ca2) v(xdut.ca3) v(xdut.ca4) v(xdut.ca5) v(xdut.cb0) v(xdut.cb1) v(xdut.cb2) v(xdut.cb3) v(xdut.cb4) v(xdut.cb5)
* the last 15 ms: the harvester has been still for 20 ms and every timer has run out
meas tran istore avg i(vstore) from=25m to=40m
let iq_na = -istore * 1e9
echo "iq_na = $&iq_na"

* largest voltages near the ratings
let top_vsg_a = v(vstore_pin) - v(xdut.xbr.ga)
let top_vsg_b = v(vstore_pin) - v(xdut.xbr.gb)
meas tran top_vsg_a_max_v max top_vsg_a
meas tran top_vsg_b_max_v max top_vsg_b
let boot_sws = v(xdut.boot) - v(xdut.sw_s)
meas tran boot_sws_max_v max boot_sws
meas tran boot_max_v max v(xdut.boot)
meas tran vddl_max_v max v(xdut.vddl)
echo "top_vsg_a_max_v = $&top_vsg_a_max_v"
echo "top_vsg_b_max_v = $&top_vsg_b_max_v"
echo "boot_max_v = $&boot_max_v"
echo "boot_sws_max_v = $&boot_sws_max_v"
echo "vddl_max_v = $&vddl_max_v"
.endc
.end
