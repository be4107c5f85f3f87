supervisor: shunt clamp onset and clamping thresholds from a slow store sweep

* the store follows a slow ramp through 10 ohm: 5.0 v for 10 ms, up to 5.5 v in 100 ms and back
vramp RAMP 0 pwl(0 5.0 10m 5.0 110m 5.5 210m 5.0)
rramp RAMP STORE 10
vsense STORE VSTORE 0

* bias block on the store, its supervisor output metered
xbias STORE 0 ib_deta ib_detb ib_ldo ib_sup_out ib_drv ib_dly VB_LS BIAS_OK bias
vib ib_sup_out IB_SUP 0

* receiving diodes of the other blocks
xdeta ib_deta ib_deta 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetb ib_detb ib_detb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldo ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv ib_drv ib_drv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly ib_dly ib_dly 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bridge low-side pair on vb_ls, legs at the store
xlsa STORE VB_LS 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=29 as=29 pd=201 ps=201
xlsb STORE VB_LS 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=29 as=29 pd=201 ps=201

* ldo gates on bias_ok
xokp bias_ok_n BIAS_OK STORE STORE sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xokn bias_ok_n BIAS_OK 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reference through its source impedance
vref_source VREF_SOURCE 0 {vref}
rref VREF_SOURCE VREF 100k

xsup VSTORE 0 VREF IB_SUP VSTORE PG CLAMPING supervisor

* loads: the next logic input on each output
cpg PG 0 10f
cclamping CLAMPING 0 10f

.save v(STORE) i(vsense) i(vib) v(CLAMPING) v(PG) v(xsup.sense_n) @m.xsup.xsh.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
tran 20u 210m
let ishunt = @m.xsup.xsh.msky130_fd_pr__nfet_g5v0d10v5[id]
let istore = i(vsense)

* idle current of the supervisor at 5.0 v, without the bias current that IB_SUP brings in
meas tran iq avg istore from=5m to=10m
let iq_na = iq*1e9
echo "iq_na = $&iq_na"
meas tran ib avg i(vib) from=5m to=10m
let ib_sup_na = ib*1e9
echo "ib_sup_na = $&ib_sup_na"

* onset and full shunt on the rising sweep
* The onset is printed only with the bias current within a factor of three of 5 nA, because a dead
* bias block leaves the supervisor clamping on its no-bias path.
meas tran onset find v(STORE) when ishunt=100n rise=1
meas tran full_v find v(STORE) when ishunt=300u rise=1
let bias_ok = (ib gt 5e-9/3) and (ib lt 3*5e-9)
if bias_ok
  echo "onset_v = $&onset"
else
  echo "bias block off its operating point, no onset"
end
echo "shunt_300ua_v = $&full_v"

* clamping by voltage: rises before the shunt conducts, falls on the way down
let half = v(STORE)/2
meas tran clamping_rise_v find v(STORE) when v(CLAMPING)=half rise=1
meas tran clamping_fall_v find v(STORE) when v(CLAMPING)=half fall=1
echo "clamping_rise_v = $&clamping_rise_v"
echo "clamping_fall_v = $&clamping_fall_v"

* clamping by current: the sense output of the shunt-current comparator
meas tran t_sense_on when v(xsup.sense_n)=half fall=1
meas tran t_sense_off when v(xsup.sense_n)=half rise=1
meas tran sense_on find ishunt at=t_sense_on
meas tran sense_off find ishunt at=t_sense_off
let sense_on_ua = sense_on*1e6
let sense_off_ua = sense_off*1e6
echo "clamping_sense_on_ua = $&sense_on_ua"
echo "clamping_sense_off_ua = $&sense_off_ua"

* every node of the block lies between VSS and the store
meas tran store_max max v(STORE)
echo "vgs_max_v = $&store_max"
echo "vds_max_v = $&store_max"
.endc
.end
