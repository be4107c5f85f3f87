delay line: delay per code and side, clean edges, idle current

.param code_a=0 code_b=63 side_level=0 start_width=16u
.param start_time=4u edge_time=2n

* Gear integration is used because trapezoidal ringing on the large capacitors puts
* nanoamperes of numerical current into the picoampere idle average and a false dip on DONE.
.option method=gear

* supplies
vvddl vddl_src 0 {vddl}
rvddl vddl_src VDDL 10
vstore store_src 0 {vdd}
rstore store_src STORE 1
cstore STORE 0 22n

* bias block on the store, each unused output on its receiving diode, and its delay-line output metered
xbias STORE 0 ib_deta ib_detb ib_ldo ib_sup ib_drv MIRROR vb_ls bias_ok bias
xrda ib_deta ib_deta 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdb ib_detb ib_detb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdl ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrds ib_sup ib_sup 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdd ib_drv ib_drv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsb STORE vb_ls 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=58 as=58 pd=30 ps=30
cbok bias_ok 0 50f
vib MIRROR IB_DLY 0

* start pulse
vstart START_SOURCE 0 pwl(0 0 {start_time} 0 {start_time+edge_time} {vddl} {start_time+start_width} {vddl} {start_time+start_width+edge_time} 0)
rstart START_SOURCE START 2k

* side, switched 150 ns before start from the other side
vside SIDE_SOURCE 0 pwl(0 {(1-side_level)*vddl} {start_time-150n} {(1-side_level)*vddl} {start_time-150n+edge_time} {side_level*vddl})
rside SIDE_SOURCE SIDE 2k

* codes
.param bit_a0={code_a-2*floor(code_a/2)} bit_a1={floor(code_a/2)-2*floor(code_a/4)} bit_a2={floor(code_a/4)-2*floor(code_a/8)}
.param bit_a3={floor(code_a/8)-2*floor(code_a/16)} bit_a4={floor(code_a/16)-2*floor(code_a/32)} bit_a5={floor(code_a/32)-2*floor(code_a/64)}
.param bit_b0={code_b-2*floor(code_b/2)} bit_b1={floor(code_b/2)-2*floor(code_b/4)} bit_b2={floor(code_b/4)-2*floor(code_b/8)}
.param bit_b3={floor(code_b/8)-2*floor(code_b/16)} bit_b4={floor(code_b/16)-2*floor(code_b/32)} bit_b5={floor(code_b/32)-2*floor(code_b/64)}
vca0 CA0_SOURCE 0 {bit_a0*vddl}
vca1 CA1_SOURCE 0 {bit_a1*vddl}
vca2 CA2_SOURCE 0 {bit_a2*vddl}
vca3 CA3_SOURCE 0 {bit_a3*vddl}
vca4 CA4_SOURCE 0 {bit_a4*vddl}
vca5 CA5_SOURCE 0 {bit_a5*vddl}
vcb0 CB0_SOURCE 0 {bit_b0*vddl}
vcb1 CB1_SOURCE 0 {bit_b1*vddl}
vcb2 CB2_SOURCE 0 {bit_b2*vddl}
vcb3 CB3_SOURCE 0 {bit_b3*vddl}
vcb4 CB4_SOURCE 0 {bit_b4*vddl}
vcb5 CB5_SOURCE 0 {bit_b5*vddl}
rca0 CA0_SOURCE CA0 2k
rca1 CA1_SOURCE CA1 2k
rca2 CA2_SOURCE CA2 2k
rca3 CA3_SOURCE CA3 2k
rca4 CA4_SOURCE CA4 2k
rca5 CA5_SOURCE CA5 2k
rcb0 CB0_SOURCE CB0 2k
rcb1 CB1_SOURCE CB1 2k
rcb2 CB2_SOURCE CB2 2k
rcb3 CB3_SOURCE CB3 2k
rcb4 CB4_SOURCE CB4 2k
rcb5 CB5_SOURCE CB5 2k

xdut VDDL 0 IB_DLY START SIDE CA0 CA1 CA2 CA3 CA4 CA5 CB0 CB1 CB2 CB3 CB4 CB5 DONE delayline

* shifter input and wire
cload DONE 0 10f
cwire DONE 0 40f

.save v(VDDL) v(START) v(DONE) v(IB_DLY) i(vvddl) i(vib)
+ v(xdut.ramp) v(xdut.cross) v(xdut.sink_a) v(xdut.sink_b) v(xdut.plate_side)
+ v(xdut.plate0) v(xdut.plate1) v(xdut.plate2) v(xdut.plate3) v(xdut.plate4) v(xdut.plate5)
+ v(xdut.cancel_a) v(xdut.cancel_b)

.control
let worst_glitch = 0
let worst_release = 0
let node_top = 0
let node_bottom = 0
let kick_max = 0
let peak_ua = 0
let all_monotonic = 1

foreach side_index 0 1
  if $side_index = 0
    set side = a
    set codes = ( 0 1 2 3 4 7 8 15 16 28 31 32 62 63 )
    alterparam side_level = 0
    alterparam start_width = 20u
    let stop_time = 26u
  else
    set side = b
    set codes = ( 0 1 2 3 4 7 8 15 16 25 31 32 62 63 )
    alterparam side_level = 1
    alterparam start_width = 6u
    let stop_time = 12u
  end
  let previous = 0
  let previous_code = -1
  let step_max = 0
  let step_min = 1

  foreach code $codes
    let other = 63 - $code
    if $side_index = 0
      alterparam code_a = $code
      alterparam code_b = $&other
    else
      alterparam code_b = $code
      alterparam code_a = $&other
    end
    reset
    tran 5n $&stop_time 0 10n
    let supply = v(VDDL)[0]
    let half = 0.5*supply

    * delay and release
    meas tran t_start when v(START)=half rise=1
    meas tran t_stop when v(START)=half fall=1
    meas tran t_done when v(DONE)=half rise=1
    meas tran t_release when v(DONE)=half fall=1
    let delay = (t_done - t_start)*1e6
    let release = (t_release - t_stop)*1e9
    echo delay_{$side}_{$code}_us = $&delay
    if release > worst_release
      let worst_release = release
    end

    * glitches and runts
    let early_end = t_done - 20n
    let high_begin = t_done + 50n
    let high_end = t_stop - 20n
    let late_begin = t_release + 50n
    meas tran early_peak max v(DONE) from=0 to=$&early_end
    meas tran high_dip min v(DONE) from=$&high_begin to=$&high_end
    meas tran late_peak max v(DONE) from=$&late_begin to=$&stop_time
    let glitch = early_peak
    if late_peak > glitch
      let glitch = late_peak
    end
    if supply - high_dip > glitch
      let glitch = supply - high_dip
    end
    if glitch > worst_glitch
      let worst_glitch = glitch
    end

    * bias disturbance during the ramp
    let before = t_start - 10n
    let settled = t_start + 300n
    meas tran bias_before find v(IB_DLY) at=$&before
    meas tran bias_settled find v(IB_DLY) at=$&settled
    let kick = abs(bias_settled - bias_before)*1000
    if kick > kick_max
      let kick_max = kick
    end

    * charge per delay, ramp and refill
    meas tran charge integ i(vvddl) from=0 to=$&stop_time
    meas tran draw_peak min i(vvddl)
    let charge_pc = -charge*1e12
    let draw_ua = -draw_peak*1e6
    if draw_ua > peak_ua
      let peak_ua = draw_ua
    end
    if $code = 28
      echo charge_a_28_pc = $&charge_pc
    end
    if $code = 25
      echo charge_b_25_pc = $&charge_pc
    end
    if $code = 63
      echo charge_{$side}_63_pc = $&charge_pc
    end

    * steps
    if previous_code >= 0
      let step = (delay - previous)/($code - previous_code)
      if delay <= previous
        let all_monotonic = 0
      end
      if step > step_max
        let step_max = step
      end
      if step < step_min
        let step_min = step
      end
    end
    let previous = delay
    let previous_code = $code

    * voltage stress
    foreach node xdut.ramp xdut.plate0 xdut.plate1 xdut.plate2 xdut.plate3 xdut.plate4 xdut.plate5 xdut.plate_side xdut.sink_a xdut.sink_b xdut.cross xdut.cancel_a xdut.cancel_b DONE IB_DLY VDDL
      if maximum(v($node)) > node_top
        let node_top = maximum(v($node))
      end
      if minimum(v($node)) < node_bottom
        let node_bottom = minimum(v($node))
      end
    end
  end

  echo step_max_{$side}_us = $&step_max
  echo step_min_{$side}_us = $&step_min
end
echo monotonic = $&all_monotonic

* idle: start held low after a full side a cycle
alterparam side_level = 0
alterparam code_a = 63
alterparam code_b = 0
alterparam start_width = 12u
reset
tran 5n 166u 0 100n
meas tran idle_charge integ i(vvddl) from=66u to=166u
meas tran bias_charge integ i(vib) from=66u to=166u
let idle_vddl_pa = -idle_charge/100u*1e12
let idle_bias_na = bias_charge/100u*1e9
echo idle_vddl_pa = $&idle_vddl_pa
echo idle_bias_na = $&idle_bias_na

echo done_glitch_v = $&worst_glitch
echo done_release_ns = $&worst_release
echo bias_kick_mv = $&kick_max
echo vddl_peak_ua = $&peak_ua
let stress = node_top - node_bottom
echo vgs_max_v = $&stress
echo vds_max_v = $&stress
.endc

.end
