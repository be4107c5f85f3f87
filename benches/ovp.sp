fogflip overvoltage: unloaded 22 nf store from 5.2 v under full 200 hz drive, five cycles from reset

.include $ROOT/circuits/fogflip_cosim.sp
.include $ROOT/benches/harvester.sp
.include $ROOT/benches/reset_state.sp

* icarus tracker, delayed by the maximum step so that its outputs never truncate a step
.model tracker_vvp d_cosim(simulation="ivlng" delay=10u sim_args=["$ROOT/build/logic/tracker_cosim.vvp"])

xharv ha hb harvester freq=200
lflip ha lxi 1m
rflip lxi lx 20
cwind ha lx 5p
rcore ha lx 1meg
cpadlx lx 0 5p
rsnub lx snub 10k
csnub snub 0 10p

* the store is only the off-chip capacitor, charged to 5.2 v and unloaded. the operating point
* holds it there with reset asserted, and reset is released at 4 us
cstore vstore_pin 0 22n
.ic v(vstore_pin)=5.2

vref vref_src 0 {vref}
rref vref_src vref 100k
ven en_src 0 {vddl}
ren en_src flip_en 10k
vrst rst_src 0 pwl(0 0 4u 0 4.1u {vddl})
rrst rst_src rst_n 10k

xdut ha hb lx vstore_pin 0 vref pg flip_en rst_n fogflip_cosim
cpg pg 0 1p

* xspice devices cut trtol to 1 unless xtrtol says otherwise
.option method=gear xtrtol=7
.save v(vstore_pin) v(xdut.xbr.ga) v(xdut.xbr.gb) v(xdut.boot) v(xdut.sw_s) v(xdut.sw_g) v(ha) v(hb) v(lx)
.control
tran 10u 25m
meas tran vstore_max_v max v(vstore_pin)
echo "vstore_max_v = $&vstore_max_v"

* largest voltages near the ratings, at the highest store
let top_vsg_a = v(vstore_pin) - v(xdut.xbr.ga)
let top_vsg_b = v(vstore_pin) - v(xdut.xbr.gb)
meas tran top_vsg_a_max_v max top_vsg_a
meas tran top_vsg_b_max_v max top_vsg_b
let boot_sws = v(xdut.boot) - v(xdut.sw_s)
meas tran boot_sws_max_v max boot_sws
meas tran boot_max_v max v(xdut.boot)
let switch_vgs = v(xdut.sw_g) - v(xdut.sw_s)
meas tran switch_vgs_max_v max switch_vgs
meas tran leg_a_max_v max v(ha)
meas tran leg_b_max_v max v(hb)
meas tran lx_max_v max v(lx)
echo "top_vsg_a_max_v = $&top_vsg_a_max_v"
echo "top_vsg_b_max_v = $&top_vsg_b_max_v"
echo "boot_max_v = $&boot_max_v"
echo "boot_sws_max_v = $&boot_sws_max_v"
echo "switch_vgs_max_v = $&switch_vgs_max_v"
echo "leg_a_max_v = $&leg_a_max_v"
echo "leg_b_max_v = $&leg_b_max_v"
echo "lx_max_v = $&lx_max_v"
.endc
.end
