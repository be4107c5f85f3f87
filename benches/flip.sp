fogflip flips at one contact and one separated extremum of 200 hz motion, from the reset operating point

.include $ROOT/circuits/fogflip.sp
.include $ROOT/benches/harvester.sp
.include $ROOT/benches/reset_state.sp

* The tracker stays in transistors here. Icarus is not started again after the reset between the
* two runs, so a co-simulated tracker would leave the second run with its codes stuck.

* run settings. side 0 places the harvester before a contact extremum, side 1 before a separated
* one, and the control block runs both. the free leg crosses its detector threshold about 90 us
* after a contact extremum and 190 us after a separated one at tt
.param max_step=50n
.param side=0
.param reset_at=1
.param extremum=80u
.param stop_time={extremum + 110u + side * 140u}

* harvester placement
* The stroke into the extremum has been conducting, so the harvester holds 0.8 V more than the
* bridge passes and sheds it within microseconds. From the gap g at t = 0 the plate voltage x
* follows from vh = x + g (200 + 11.22 x), as in the harvester model.
.param phase0={1 - side / 2 - 200 * extremum}
.param gap0={0.5 * (1 - cos(6.283185307 * phase0))}
.param vh0={(2 * side - 1) * (vdd + 0.8)}
.param xplate={(vh0 - 200 * gap0) / (1 + (5.5 / 0.45 - 1) * gap0)}
.param ha0={-0.5 + side * (vdd + 0.8)}
.param hb0={vdd + 0.3 - side * (vdd + 0.8)}
xharv ha hb harvester freq=200 delay={extremum - (1 - side / 2) / 200}
.ic v(ha)={ha0} v(hb)={hb0} v(lx)={ha0} v(xharv.mid)={ha0 - xplate}

* off-chip inductor, its winding capacitance and a board snubber on lx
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

* reference and logic inputs through real source impedances, reset released at 4 us and, in the
* third run, asserted again in the middle of the contact flip
vref vref_src 0 {vref}
rref vref_src vref 100k
ven en_src 0 {vddl}
ren en_src flip_en 10k
vrst rst_src 0 pwl(0 0 4u 0 4.1u {vddl} {reset_at} {vddl} {reset_at + 0.1u} 0)
rrst rst_src rst_n 10k

xdut ha hb lx vstore_pin 0 vref pg flip_en rst_n fogflip
cpg pg 0 1p

* default solver: with klu and the tracker in transistors, the operating point of this deck fell
* back to a transient start. the tracker's kit flip-flops hold their state by feedback alone, and
* at the default charge tolerance their codes moved with no strobe, so this deck keeps a tight one
.option method=gear chgtol=1e-16 trtol=1
.tran {max_step} {stop_time}
.save v(ha) v(hb) v(lx) i(lflip) v(xdut.boot) v(xdut.sw_s) v(xdut.sw_g) v(xdut.vddl)
+ v(xdut.flip) v(xdut.strobe) v(rst_n) v(vstore_pin)
+ v(xdut.ca0) v(xdut.ca1) v(xdut.ca2) v(xdut.ca3) v(xdut.ca4) v(xdut.ca5)
+ v(xdut.cb0) v(xdut.cb1) v(xdut.cb2) v(xdut.cb3) v(xdut.cb4) v(xdut.cb5)
.control
run
wrdata flip_contact.txt v(ha) v(hb) v(lx) i(lflip) v(xdut.boot) v(xdut.sw_s) v(xdut.sw_g)
let half = v(xdut.vddl)[length(v(xdut.vddl)) - 1] / 2
let last = length(v(xdut.ca0)) - 1
let code_a = (v(xdut.ca0)[last] gt half) + 2 * (v(xdut.ca1)[last] gt half) + 4 * (v(xdut.ca2)[last] gt half)
+ + 8 * (v(xdut.ca3)[last] gt half) + 16 * (v(xdut.ca4)[last] gt half) + 32 * (v(xdut.ca5)[last] gt half)
echo "code_a = $&code_a"
* the reset run pulls rst_n low near the peak of the contact flip's inductor current, a quarter of
* its ring after flip rises
meas tran flip_rise when v(xdut.flip)=2.5 rise=1
let reset_time = flip_rise + 3.7u
set reset_time = $&reset_time

alterparam side=1
reset
run
wrdata flip_separated.txt v(ha) v(hb) v(lx) i(lflip) v(xdut.boot) v(xdut.sw_s) v(xdut.sw_g)
let half = v(xdut.vddl)[length(v(xdut.vddl)) - 1] / 2
let last = length(v(xdut.cb0)) - 1
let code_b = (v(xdut.cb0)[last] gt half) + 2 * (v(xdut.cb1)[last] gt half) + 4 * (v(xdut.cb2)[last] gt half)
+ + 8 * (v(xdut.cb3)[last] gt half) + 16 * (v(xdut.cb4)[last] gt half) + 32 * (v(xdut.cb5)[last] gt half)
echo "code_b = $&code_b"

alterparam side=0
alterparam reset_at=$reset_time
reset
run
wrdata flip_reset.txt v(ha) v(hb) v(lx) i(lflip) v(xdut.boot) v(xdut.sw_s) v(xdut.sw_g) v(xdut.strobe)
+ v(rst_n) v(xdut.flip) v(vstore_pin)
let reset_at_us = $reset_time * 1e6
echo "reset_at_us = $&reset_at_us"
.endc
.end
