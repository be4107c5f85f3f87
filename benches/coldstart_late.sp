fogflip cold start from an empty 22 nf store with the reference held at ground for 20 ms

.include $ROOT/circuits/fogflip_cosim.sp
.include $ROOT/benches/harvester.sp

* icarus tracker, delayed by the maximum step so that its outputs never truncate a step
.model tracker_vvp d_cosim(simulation="ivlng" delay=10u sim_args=["$ROOT/build/logic/tracker_cosim.vvp"])

* but the last few tenths of a millisecond before power-good, and no figure counts flips
xharv ha hb harvester freq=200
lflip ha lxi 1m
rflip lxi lx 20
cwind ha lx 5p
rcore ha lx 1meg
cpadlx lx 0 5p
rsnub lx snub 10k
csnub snub 0 10p

* the store is only the off-chip capacitor, empty at the start
cstore vstore_pin 0 22n
.ic v(vstore_pin)=0

* the reference source sits at ground, then steps to its level in 10 us
vref vref_src 0 pwl(0 0 20m 0 20.01m {vref})
rref vref_src vref 100k
ven en_src 0 pwl(0 0 1u {vddl})
ren en_src flip_en 10k
vrst rst_src 0 pwl(0 0 10u 0 11u {vddl})
rrst rst_src rst_n 10k

xdut ha hb lx vstore_pin 0 vref pg flip_en rst_n fogflip_cosim
cpg pg 0 1p

.option method=gear klu
.save v(vstore_pin) v(pg) v(xdut.vddl_ok) v(xdut.vddl) v(vref) v(xdut.clamping) v(xdut.flip) v(xdut.strobe)
.control
* the run stops at power-good, and gives it 60 ms from the reference's step
stop when v(pg) > 4.5
tran 10u 80m
wrdata coldstart_late.txt v(vstore_pin) v(pg) v(xdut.vddl_ok) v(xdut.vddl) v(vref) v(xdut.clamping) v(xdut.flip) v(xdut.strobe)
.endc
.end
