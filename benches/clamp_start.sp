supervisor: clamp on an empty unloaded 22 nF store under 90 nC strokes, with the bias on, late and missing

* stroke: 170 uA peak, 0.2 ms edges, 0.33 ms flat, so 90 nC every 2.5 ms (200 hz motion)
.param peak=170u

* reference through its source impedance
vref_source VREF_SOURCE 0 {vref}
rref VREF_SOURCE VREF 100k

* each supervisor has its own store and a 5 nA cascoded pmos mirror on that store standing in for the bias block:
* on after the first stroke, late (6 ms, the slow bias settling) and missing
ion 0 STORE_ON pulse(0 {peak} 0.5m 0.2m 0.2m 0.33m 2.5m)
ilate 0 STORE_LATE pulse(0 {peak} 0.5m 0.2m 0.2m 0.33m 2.5m)
inone 0 STORE_NONE pulse(0 {peak} 0.5m 0.2m 0.2m 0.33m 2.5m)
cstore_on STORE_ON 0 22n
cstore_late STORE_LATE 0 22n
cstore_none STORE_NONE 0 22n

iref_on REF_ON 0 pwl(0 0 1.3m 0 1.4m 5n)
iref_late REF_LATE 0 pwl(0 0 6m 0 6.1m 5n)
iref_none REF_NONE 0 0
xon_top MID_ON MID_ON STORE_ON STORE_ON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_bottom REF_ON REF_ON MID_ON STORE_ON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_out_top OUT_ON MID_ON STORE_ON STORE_ON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_out_bottom IB_ON REF_ON OUT_ON STORE_ON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_top MID_LATE MID_LATE STORE_LATE STORE_LATE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_bottom REF_LATE REF_LATE MID_LATE STORE_LATE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_out_top OUT_LATE MID_LATE STORE_LATE STORE_LATE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_out_bottom IB_LATE REF_LATE OUT_LATE STORE_LATE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnone_top MID_NONE MID_NONE STORE_NONE STORE_NONE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnone_bottom REF_NONE REF_NONE MID_NONE STORE_NONE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnone_out_top OUT_NONE MID_NONE STORE_NONE STORE_NONE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnone_out_bottom IB_NONE REF_NONE OUT_NONE STORE_NONE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

xon STORE_ON 0 VREF IB_ON STORE_ON PG_ON CLAMPING_ON supervisor
xlate STORE_LATE 0 VREF IB_LATE STORE_LATE PG_LATE CLAMPING_LATE supervisor
xnone STORE_NONE 0 VREF IB_NONE STORE_NONE PG_NONE CLAMPING_NONE supervisor

* loads: the next logic input on each output
cpg_on PG_ON 0 10f
cpg_late PG_LATE 0 10f
cpg_none PG_NONE 0 10f
cclamping_on CLAMPING_ON 0 10f
cclamping_late CLAMPING_LATE 0 10f
cclamping_none CLAMPING_NONE 0 10f

.save v(STORE_ON) v(STORE_LATE) v(STORE_NONE) v(CLAMPING_ON)

.control
tran 2u 15m
meas tran peak_on max v(STORE_ON)
meas tran peak_late max v(STORE_LATE)
meas tran peak_none max v(STORE_NONE)
echo "vstore_peak_v = $&peak_late"
echo "vstore_peak_bias_on_v = $&peak_on"
echo "vstore_peak_no_bias_v = $&peak_none"

* clamping delay on the second stroke, with the bias on
let half = v(STORE_ON)/2
meas tran t_over when v(STORE_ON)=5.24 rise=1
meas tran t_clamping when v(CLAMPING_ON)=half rise=1 td=$&t_over
let clamping_delay_us = 1e6*(t_clamping - t_over)
echo "clamping_delay_us = $&clamping_delay_us"

let highest = max(max(peak_on, peak_late), peak_none)
echo "vgs_max_v = $&highest"
echo "vds_max_v = $&highest"
.endc
.end
