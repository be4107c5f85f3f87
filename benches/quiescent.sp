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

.option method=gear klu
.save i(vstore) v(vstore_pin) v(xdut.flip) v(xdut.strobe) v(xdut.xbr.ga) v(xdut.xbr.gb) v(xdut.boot) v(xdut.sw_s) v(ha) v(hb) v(xdut.vddl)
.control
tran 10u 40m
wrdata quiescent.txt v(vstore_pin) v(xdut.flip) v(xdut.strobe)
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
