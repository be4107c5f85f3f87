leg detector: thresholds, delay, idle current and device stress

.param slow=1 fast=0 leg_top={vdd+0.6}

* Gear integration is used because trapezoidal ringing puts tens of nanoamperes of false current on the store.
.option method=gear

* supplies
vstore VSTORE 0 {vdd}
vbias_supply BIAS_SUPPLY 0 5
vvddl VDDL_SOURCE 0 {vddl}
rvddl VDDL_SOURCE VDDL 100

* 5 nA into IB from a cascoded pmos mirror in place of the bias block
* The mirror devices are large so that their own mismatch stays near 3% in the mismatch runs.
iref REF_LOW 0 5n
xref_top REF_MID REF_MID BIAS_SUPPLY BIAS_SUPPLY sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_bottom REF_LOW REF_LOW REF_MID BIAS_SUPPLY sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_top OUT_MID REF_MID BIAS_SUPPLY BIAS_SUPPLY sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_bottom MIRROR REF_LOW OUT_MID BIAS_SUPPLY sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
vib MIRROR IB 0

* leg: harvester and bridge seen through 1 kOhm
* slow: high, fall from +0.3 V at 10 mV/ms, conduct at -0.3 V, rise at 10 mV/ms
* fast: flip to -0.6 V, conduct, rise at 20 mV/us, swing above the store, flip back
vslow SLOW 0 pwl(0 {vdd*slow} 4m {vdd*slow} 4.1m {0.3*slow} 6m {0.3*slow} 66m {-0.3*slow} 72m {-0.3*slow} 132m {0.3*slow})
vfast LEG_SOURCE SLOW pwl(0 {vdd*fast} 20u {vdd*fast} 22u {-0.6*fast} 150u {-0.6*fast} 230u {1.0*fast}
+ 240u {leg_top*fast} 300u {leg_top*fast} 305u {-0.6*fast} 400u {-0.6*fast})
rleg LEG_SOURCE LEG 1k
cleg LEG 0 2p

xdut LEG VSTORE 0 VDDL IB FIRE detector

* driver gate
cfire FIRE 0 5f

.save v(LEG) v(FIRE) v(VSTORE) v(VDDL) v(IB) i(vstore) i(vvddl) i(vib)
+ v(xdut.boost) v(xdut.clear) v(xdut.cut) v(xdut.feedback) v(xdut.latch) v(xdut.latch_b) v(xdut.reference) v(xdut.rise) v(xdut.sense) v(xdut.source) v(xdut.tap) v(xdut.top)

.control
* slow ramps
tran 1u 132m 0 20u
set slow_plot = $curplot
let half = v(VSTORE)[0]/2
meas tran fall_leg find v(LEG) when v(FIRE)=half fall=1
meas tran rise_leg find v(LEG) when v(FIRE)=half rise=1
let rise_mv = 1000*rise_leg
let fall_mv = 1000*fall_leg
echo rise_mv = $&rise_mv
echo fall_mv = $&fall_mv
set rise_at = $&rise_leg
set fall_at = $&fall_leg

* idle current from the store: directly, through vddl and through the bias mirror
let supply = -i(vstore) - i(vvddl) + i(vib)
let logic = -i(vvddl)
meas tran high_charge integ supply from=2m to=4m
meas tran low_charge integ supply from=68m to=72m
meas tran high_logic integ logic from=2m to=4m
meas tran low_logic integ logic from=68m to=72m
meas tran bias_charge integ i(vib) from=68m to=72m
let iq_high_na = high_charge/2m*1e9
let iq_low_na = low_charge/4m*1e9
let vddl_high_na = high_logic/2m*1e9
let vddl_low_na = low_logic/4m*1e9
let ib_na = bias_charge/4m*1e9
echo iq_high_na = $&iq_high_na
echo iq_low_na = $&iq_low_na
echo vddl_high_na = $&vddl_high_na
echo vddl_low_na = $&vddl_low_na
echo ib_na = $&ib_na

let high = v(FIRE) gt half
let last = length(high) - 1
let before = length(high) - 2
let edges_slow = mean(abs(high[1,last] - high[0,before]))*last
set slow_edges = $&edges_slow

* 200 Hz stroke
alterparam slow = 0
alterparam fast = 1
reset
tran 2n 400u 0 10n
set fast_plot = $curplot
let half = v(VSTORE)[0]/2
meas tran t_cross when v(LEG)=$rise_at rise=1 td=150u
meas tran t_fire when v(FIRE)=half rise=1 td=150u
meas tran t_drop when v(LEG)=$fall_at fall=1 td=300u
meas tran t_release when v(FIRE)=half fall=1 td=300u
let delay_us = (t_fire - t_cross)*1e6
let release_us = (t_release - t_drop)*1e6
echo delay_us = $&delay_us
echo release_us = $&release_us

* one edge per threshold crossing: two in the slow run, three in the stroke
let high = v(FIRE) gt half
let last = length(high) - 1
let before = length(high) - 2
let edges_fast = mean(abs(high[1,last] - high[0,before]))*last
let extra_edges = floor($slow_edges + edges_fast - 5 + 0.5)
echo extra_edges = $&extra_edges

* stress: gate to either channel end, and drain to source, over both runs
set gate_a = ( FIRE IB xdut.tap IB xdut.tap xdut.tap xdut.tap LEG VDDL VDDL VDDL VDDL VSTORE VSTORE ground ground ground ground ground ground xdut.boost xdut.boost xdut.clear xdut.clear xdut.cut xdut.cut xdut.feedback xdut.feedback xdut.feedback xdut.feedback xdut.latch xdut.reference )
set gate_b = ( xdut.latch_b xdut.tap ground xdut.reference xdut.rise xdut.sense xdut.source VDDL xdut.cut xdut.feedback xdut.reference xdut.source xdut.latch xdut.latch_b xdut.clear xdut.cut xdut.feedback xdut.latch_b xdut.sense xdut.top xdut.feedback xdut.reference xdut.cut xdut.latch xdut.feedback xdut.latch_b xdut.reference xdut.rise xdut.sense xdut.top xdut.latch_b xdut.top )
set channel_a = ( FIRE FIRE IB xdut.tap LEG VDDL VDDL VDDL VDDL VDDL VDDL VSTORE VSTORE ground ground ground ground ground xdut.tap xdut.boost xdut.rise xdut.rise xdut.sense xdut.sense )
set channel_b = ( VSTORE ground xdut.tap ground xdut.source xdut.boost xdut.clear xdut.cut xdut.feedback xdut.reference xdut.top xdut.latch xdut.latch_b xdut.clear xdut.cut xdut.feedback xdut.latch xdut.latch_b xdut.reference xdut.top xdut.sense xdut.source xdut.source xdut.top )
set vgs_worst = 0
set vds_worst = 0
foreach run $slow_plot $fast_plot
  setplot $run
  let ground = 0*v(LEG)
  let pair = 1
  while pair <= 32
    set node_a = $gate_a[$&pair]
    set node_b = $gate_b[$&pair]
    let across = vecmax(abs(v($node_a) - v($node_b)))
    if across > $vgs_worst
      set vgs_worst = $&across
    end
    let pair = pair + 1
  end
  let pair = 1
  while pair <= 24
    set node_a = $channel_a[$&pair]
    set node_b = $channel_b[$&pair]
    let across = vecmax(abs(v($node_a) - v($node_b)))
    if across > $vds_worst
      set vds_worst = $&across
    end
    let pair = pair + 1
  end
end
echo vgs_max_v = $vgs_worst
echo vds_max_v = $vds_worst
.endc

.end
