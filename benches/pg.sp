supervisor: power-good thresholds, power-good low from 1 v with and without the bias, and power-good gated by vddl_ok

* store: 0 to 4.4 v in 10 ms, slowly to 5.0 v, then slowly down to 4.3 v
vramp RAMP 0 pwl(0 0 10m 4.4 70m 5.0 75m 5.0 145m 4.3)
rramp RAMP STORE 10

* reference through its source impedance
vref_source VREF_SOURCE 0 {vref}
rref VREF_SOURCE VREF 100k

* four supervisors, each fed 5 nA from its own cascoded pmos mirror on the store standing in for the bias block:
* early and rail have their bias from the start, late gets it when the store passes 3 v, none never gets it
iearly REF_EARLY 0 5n
ilate REF_LATE 0 pwl(0 0 6.8m 0 6.9m 5n)
irail REF_RAIL 0 5n
xearly_top MID_EARLY MID_EARLY STORE STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly_bottom REF_EARLY REF_EARLY MID_EARLY STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly_out_top OUT_EARLY MID_EARLY STORE STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly_out_bottom IB_EARLY REF_EARLY OUT_EARLY STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_top MID_LATE MID_LATE STORE STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_bottom REF_LATE REF_LATE MID_LATE STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_out_top OUT_LATE MID_LATE STORE STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_out_bottom IB_LATE REF_LATE OUT_LATE STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnone_top MID_NONE MID_NONE STORE STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnone_bottom REF_NONE REF_NONE MID_NONE STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnone_out_top OUT_NONE MID_NONE STORE STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnone_out_bottom IB_NONE REF_NONE OUT_NONE STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrail_top MID_RAIL MID_RAIL STORE STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrail_bottom REF_RAIL REF_RAIL MID_RAIL STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrail_out_top OUT_RAIL MID_RAIL STORE STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrail_out_bottom IB_RAIL REF_RAIL OUT_RAIL STORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vddl_ok as the ldo drives it, at the store: high from the start for three supervisors, and for rail
* only from 50 ms (store 4.8 v) until it drops at 100 ms (store 4.75 v)
vok OK_SOURCE 0 pwl(0 0 10m 4.4 70m 5.0 75m 5.0 145m 4.3)
rok OK_SOURCE VDDL_OK 10k
vok_rail OK_RAIL_SOURCE 0 pwl(0 0 50m 0 50.01m 4.8 70m 5.0 75m 5.0 100m 4.75 100.01m 0)
rok_rail OK_RAIL_SOURCE VDDL_OK_RAIL 10k

xearly STORE 0 VREF IB_EARLY VDDL_OK PG_EARLY CLAMPING_EARLY supervisor
xlate STORE 0 VREF IB_LATE VDDL_OK PG_LATE CLAMPING_LATE supervisor
xnone STORE 0 VREF IB_NONE VDDL_OK PG_NONE CLAMPING_NONE supervisor
xrail STORE 0 VREF IB_RAIL VDDL_OK_RAIL PG_RAIL CLAMPING_RAIL supervisor

* loads: the next logic input on each output
cpg_early PG_EARLY 0 10f
cpg_late PG_LATE 0 10f
cpg_none PG_NONE 0 10f
cclamping_early CLAMPING_EARLY 0 10f
cclamping_late CLAMPING_LATE 0 10f
cpg_rail PG_RAIL 0 10f
cclamping_none CLAMPING_NONE 0 10f
cclamping_rail CLAMPING_RAIL 0 10f

.save v(STORE) v(PG_EARLY) v(PG_LATE) v(PG_NONE) v(PG_RAIL)

.control
tran 20u 145m
let half = v(STORE)/2

* thresholds
meas tran t_one when v(STORE)=1 rise=1
meas tran pg_rise_v find v(STORE) when v(PG_EARLY)=half rise=1 td=$&t_one
meas tran pg_fall_v find v(STORE) when v(PG_EARLY)=half fall=1 td=$&t_one
meas tran pg_rise_late_bias_v find v(STORE) when v(PG_LATE)=half rise=1 td=$&t_one
echo "pg_rise_v = $&pg_rise_v"
echo "pg_fall_v = $&pg_fall_v"
echo "pg_rise_late_bias_v = $&pg_rise_late_bias_v"
let pg_hysteresis_mv = 1000*(pg_rise_v - pg_fall_v)
echo "pg_hysteresis_mv = $&pg_hysteresis_mv"

* power-good low from a 1 v store up to 4.6 v, with the bias early, late and missing
meas tran t_below when v(STORE)=4.6 rise=1
meas tran early_low_max max v(PG_EARLY) from=$&t_one to=$&t_below
meas tran late_low_max max v(PG_LATE) from=$&t_one to=$&t_below
meas tran none_max max v(PG_NONE) from=$&t_one to=145m
let pg_low_max_v = max(early_low_max, late_low_max)
echo "pg_low_max_v = $&pg_low_max_v"
echo "pg_no_bias_max_v = $&none_max"

* power-good held low by vddl_ok with the store above its threshold, and its answer to vddl_ok
meas tran rail_low_max max v(PG_RAIL) from=$&t_one to=49.9m
echo "pg_without_rail_max_v = $&rail_low_max"
meas tran t_rail_up when v(PG_RAIL)=half rise=1 td=$&t_one
meas tran t_rail_down when v(PG_RAIL)=half fall=1 td=75m
let pg_rail_rise_us = 1e6*(t_rail_up - 50m)
let pg_rail_fall_us = 1e6*(t_rail_down - 100m)
echo "pg_rail_rise_us = $&pg_rail_rise_us"
echo "pg_rail_fall_us = $&pg_rail_fall_us"

meas tran store_max max v(STORE)
echo "vgs_max_v = $&store_max"
echo "vds_max_v = $&store_max"
.endc
.end
