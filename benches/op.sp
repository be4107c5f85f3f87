fogflip operating point in reset, store held at its dc value

.include $ROOT/circuits/fogflip.sp
.include $ROOT/benches/harvester.sp
.include $ROOT/benches/reset_state.sp

* overvoltage comparator's output below its threshold: without these this bench's operating point fell
* back to a transient start at fast_hot. They stay out of the shared reset state, where they left
* detection seeds at fast_hot unconverged instead
.nodeset v(xdut.xsup.over)=0 v(xdut.xsup.over_n)={vdd}

* harvester at rest at contact, off-chip inductor and board parts on lx
xharv ha hb harvester freq=200 cycles=0
lflip ha lxi 1m
rflip lxi lx 20
cwind ha lx 5p
rcore ha lx 1meg
cpadlx lx 0 5p
rsnub lx snub 10k
csnub snub 0 10p

* store at its dc value through the board
vstore store 0 {vdd}
rstore store vstore_pin 1
cstore vstore_pin 0 22n

* reference and logic inputs through real source impedances, reset held
vref vref_src 0 {vref}
rref vref_src vref 100k
ven en_src 0 {vddl}
ren en_src flip_en 10k
vrst rst_src 0 0
rrst rst_src rst_n 10k

xdut ha hb lx vstore_pin 0 vref pg flip_en rst_n fogflip
cpg pg 0 1p

.option method=gear
.control
op
let iq_op_na = -i(vstore) * 1e9
let vddl_v = v(xdut.vddl)
let flip_v = v(xdut.flip)
let q_v = v(xdut.xdrv.q) - v(xdut.sw_s)
let qb_v = v(xdut.xdrv.qb) - v(xdut.sw_s)
let clamping_v = v(xdut.clamping)
let pg_v = v(pg)
let fire_a_v = v(xdut.fire_a)
let fire_b_v = v(xdut.fire_b)
let side_v = v(xdut.side)
let ended_v = v(xdut.ended)
echo "iq_op_na = $&iq_op_na"
echo "vddl_v = $&vddl_v"
echo "flip_v = $&flip_v"
echo "q_v = $&q_v"
echo "qb_v = $&qb_v"
echo "clamping_v = $&clamping_v"
echo "pg_v = $&pg_v"
echo "fire_a_v = $&fire_a_v"
echo "fire_b_v = $&fire_b_v"
echo "side_v = $&side_v"
echo "ended_v = $&ended_v"

* tracker codes, and how close the weakest bit comes to mid-rail
let bits_a = vector(6)
let bits_b = vector(6)
let bits_a[0] = v(xdut.ca0)
let bits_a[1] = v(xdut.ca1)
let bits_a[2] = v(xdut.ca2)
let bits_a[3] = v(xdut.ca3)
let bits_a[4] = v(xdut.ca4)
let bits_a[5] = v(xdut.ca5)
let bits_b[0] = v(xdut.cb0)
let bits_b[1] = v(xdut.cb1)
let bits_b[2] = v(xdut.cb2)
let bits_b[3] = v(xdut.cb3)
let bits_b[4] = v(xdut.cb4)
let bits_b[5] = v(xdut.cb5)
let weights = vector(6)
let weights = 2 ^ weights
let code_a = 6 * mean((bits_a gt vddl_v / 2) * weights)
let code_b = 6 * mean((bits_b gt vddl_v / 2) * weights)
let margin_a = vecmin(abs(bits_a - vddl_v / 2))
let margin_b = vecmin(abs(bits_b - vddl_v / 2))
let code_margin_v = (margin_a + margin_b - abs(margin_a - margin_b)) / 2
echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "code_margin_v = $&code_margin_v"

* nothing may move after the operating point
save i(vstore) v(xdut.vddl) v(xdut.flip) v(ha) v(hb)
tran 100n 5u
meas tran istore avg i(vstore) from=0 to=5u
meas tran vddl_min min v(xdut.vddl)
meas tran vddl_max max v(xdut.vddl)
meas tran ha_min min v(ha)
meas tran ha_max max v(ha)
meas tran hb_min min v(hb)
meas tran hb_max max v(hb)
meas tran flip_max max v(xdut.flip)
let iq_tran_na = -istore * 1e9
let vddl_drift_mv = (vddl_max - vddl_min) * 1e3
let leg_drift_mv = max(ha_max - ha_min, hb_max - hb_min) * 1e3
echo "iq_tran_na = $&iq_tran_na"
echo "vddl_drift_mv = $&vddl_drift_mv"
echo "leg_drift_mv = $&leg_drift_mv"
echo "flip_tran_max_v = $&flip_max"
.endc
.end
