fogflip detection at a contact extremum of 1 hz motion, from 5 ms before it to 15 ms after

.include $ROOT/circuits/fogflip_cosim.sp
.include $ROOT/benches/harvester.sp
.include $ROOT/benches/reset_state.sp

* icarus tracker, delayed by the maximum step so that its outputs never truncate a step
.model tracker_vvp d_cosim(simulation="ivlng" delay=10u sim_args=["$ROOT/build/logic/tracker_cosim.vvp"])

* 1 hz motion, started 5 ms before contact, so the contact extremum falls at 5 ms
xharv ha hb harvester freq=1 delay=-0.995

lflip ha lxi 1m
rflip lxi lx 20
cwind ha lx 5p
rcore ha lx 1meg
cpadlx lx 0 5p
rsnub lx snub 10k
csnub snub 0 10p

* the stroke toward contact has been conducting: ha is the low leg and the harvester holds 0.8 v
* more than the bridge passes. it sheds most of that within 0.1 ms, and the leg then relaxes for
* milliseconds through the low-side device, as it does in a full cycle. at 5 ms before contact
* the gap is 2.467e-4, so the plate voltage x follows from vh = x + gap (200 + 11.22 x)
.param vh0 = {-(vdd + 0.8)}
.param xplate = {(vh0 - 0.04934) / 1.002768}
.ic v(ha)=-0.5 v(hb)={vdd + 0.3} v(xharv.mid)={-0.5 - xplate}

* store at its dc value, and reset held from the operating point until 4 us
vstore store 0 {vdd}
rstore store vstore_pin 1
cstore vstore_pin 0 22n

vref vref_src 0 {vref}
rref vref_src vref 100k
ven en_src 0 {vddl}
ren en_src flip_en 10k
vrst rst_src 0 pwl(0 0 4u 0 4.1u {vddl})
rrst rst_src rst_n 10k

xdut ha hb lx vstore_pin 0 vref pg flip_en rst_n fogflip_cosim
cpg pg 0 1p

.option method=gear klu
.save v(ha) v(hb) i(lflip) v(vstore_pin) v(xdut.fire_a) v(xdut.fire_b) v(xdut.flip) v(xdut.done_h)
+ v(xdut.strobe) v(xdut.ca0) v(xdut.ca1) v(xdut.ca2) v(xdut.ca3) v(xdut.ca4) v(xdut.ca5)
+ v(xdut.cb0) v(xdut.cb1) v(xdut.cb2) v(xdut.cb3) v(xdut.cb4) v(xdut.cb5)
.control
tran 10u 20m
wrdata detect.txt v(ha) v(hb) i(lflip) v(vstore_pin) v(xdut.fire_a) v(xdut.fire_b) v(xdut.flip)
+ v(xdut.done_h) v(xdut.strobe) v(xdut.ca0) v(xdut.ca1) v(xdut.ca2) v(xdut.ca3) v(xdut.ca4)
+ v(xdut.ca5) v(xdut.cb0) v(xdut.cb1) v(xdut.cb2) v(xdut.cb3) v(xdut.cb4) v(xdut.cb5)
.endc
.end
