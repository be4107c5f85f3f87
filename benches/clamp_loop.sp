supervisor: shunt clamp loop gain by voltage injection at the store pin

* the store is held at its working point by a source through a very large inductor, which is open
* at every analysis frequency, so the loop closes only through the store capacitor
vhold HOLD 0 5.3
lfeed HOLD STORE 1e12
cstore STORE 0 22n

* probe: the loop gain is -v(STORE)/v(VSTORE) with the capacitor and inductor as the only load at STORE
vprobe STORE VSTORE dc 0 ac 1

* bias block on the store pin, its supervisor output metered
xbias VSTORE 0 ib_deta ib_detb ib_ldo ib_sup_out ib_drv ib_dly VB_LS BIAS_OK bias
vib ib_sup_out IB_SUP 0

* receiving diodes of the other blocks
xdeta ib_deta ib_deta 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetb ib_detb ib_detb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldo ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv ib_drv ib_drv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly ib_dly ib_dly 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bridge low-side pair on vb_ls, legs at the store
xlsa VSTORE VB_LS 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=29 as=29 pd=201 ps=201
xlsb VSTORE VB_LS 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=29 as=29 pd=201 ps=201

* ldo gates on bias_ok
xokp bias_ok_n BIAS_OK VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xokn bias_ok_n BIAS_OK 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reference through its source impedance
vref_source VREF_SOURCE 0 {vref}
rref VREF_SOURCE VREF 100k

xsup VSTORE 0 VREF IB_SUP VSTORE PG CLAMPING supervisor
cpg PG 0 10f
cclamping CLAMPING 0 10f

* the working points lie above the overvoltage and power-good thresholds; these hints keep the
* operating point off the unstable middle of the hysteresis
.nodeset v(xsup.over)=5.3 v(xsup.over_n)=0 v(xsup.low)=0 v(xsup.good)=5.3 v(xsup.no_bias)=0 v(xsup.bias_ok)=5.3 v(PG)=5.3 v(CLAMPING)=5.3
* the bias block's running state near 5.33 v, so that each operating point starts close to it
.nodeset v(xbias.vp)=4.39 v(xbias.vpc)=3.38 v(xbias.c)=1.13 v(xbias.a)=0.63 v(xbias.x)=0.073 v(xbias.s)=0 v(xbias.sb)=5.33
+ v(xbias.d)=5.32 v(xbias.g1)=0 v(xbias.g1b)=5.33 v(xbias.u)=5.33 v(xbias.ub)=0 v(BIAS_OK)=5.33 v(VB_LS)=0.13

.control
set worst = 360
foreach capacitance 22n 1u
  alter cstore c=$capacitance
  foreach current 100n 10u 200u

    * find the store voltage at which the shunt sinks the wanted current
    set low = 5.1
    set high = 5.6
    repeat 22
      let middle = ($low + $high)/2
      set middle = "$&middle"
      alter vhold dc=$middle
      op
      let shunt = @m.xsup.xsh.msky130_fd_pr__nfet_g5v0d10v5[id]
      if shunt > $current
        set high = "$middle"
      else
        set low = "$middle"
      end
      destroy all
    end
    alter vhold dc=$low
    op
    let shunt = @m.xsup.xsh.msky130_fd_pr__nfet_g5v0d10v5[id]
    let store = v(VSTORE)
    let bias = i(vib)
    echo "working point: $capacitance, shunt $&shunt A at $&store V, bias $&bias A"
    let bias_ok = (bias gt 5e-9/3) and (bias lt 3*5e-9)
    if not bias_ok
      echo "bias block off its operating point"
      let stop = no_bias
    end
    let miss = abs(shunt/$current - 1)
    if miss > 0.05
      echo "working point missed"
      let stop = no_working_point
    end

    ac dec 40 0.01 100meg
    let loop = -v(STORE)/v(VSTORE)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac crossing_first when loop_db=0 fall=1
    meas ac crossing_last when loop_db=0 fall=last
    meas ac phase_first find loop_phase at=crossing_first
    meas ac phase_last find loop_phase at=crossing_last
    let margin_first = 180 + phase_first
    let margin_last = 180 + phase_last
    let margin = min(margin_first, margin_last)
    echo "loop: $capacitance, $current, crossing $&crossing_first Hz, margin $&margin deg"
    if margin < $worst
      set worst = "$&margin"
    end
    destroy all
  end
end
echo "clamp_pm_deg = $worst"
.endc
.end
