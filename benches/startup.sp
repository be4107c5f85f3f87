startup: bias, ldo and detectors from an empty store, 10 us and 10 ms ramps

* one front end per ramp: store, bias, ldo, both detectors and the loads of their pins
.subckt frontend VSS trise=10u
vsup sup VSS dc 0 pwl(0 0 {trise} {vdd})
rsup sup VSTORE 10
cstore VSTORE VSS 22n
vref ref VSS dc {vref}
rref ref VREF 100k

xbias VSTORE VSS ib_deta ib_detb ib_ldo ib_sup ib_drv ib_dly VB_LS BIAS_OK bias
xldo VSTORE VSS VREF ib_ldo_in BIAS_OK VDDL VDDL_OK ldo
vldo ib_ldo ib_ldo_in dc 0

* detectors on vddl, each bias metered
vdeta ib_deta deta dc 0
vdetb ib_detb detb dc 0
xdeta LEGA VSTORE VSS VDDL deta FIRE_A detector
xdetb LEGB VSTORE VSS VDDL detb FIRE_B detector

* harvester in a slow stroke: leg a at the store through its top device, leg b conducting
* The harvester draws 300 nA out of leg b, a slow stroke's current, which the low-side device
* passes with the leg below ground. The detector's trips lie below ground, so a leg resting at
* ground reads as risen, and only a conducting leg shows that FIRE can start low.
xtop VSTORE LEGA VSS sky130_fd_pr__res_high_po w=0.35 l=20
iharvest LEGB VSS dc 300n
xlsa LEGA VB_LS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=29 as=29 pd=201 ps=201
xlsb LEGB VB_LS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=29 as=29 pd=201 ps=201
cwa LEGA VSS 60f
cwb LEGB VSS 60f

* driver inputs on fire
xfap fire_a_n FIRE_A VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfan fire_a_n FIRE_A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfbp fire_b_n FIRE_B VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbn fire_b_n FIRE_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* receiving diodes of the other blocks
vsup2 ib_sup supb dc 0
vdrv ib_drv drv dc 0
vdly ib_dly dly dc 0
xsup supb supb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv drv drv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly dly dly VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic on vddl, about 3 nA static at tt and 2 pF
vlog lg VSS dc 0.69
rlog lg lgate 100k
xlog VDDL lgate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclog VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends frontend

xfast 0 frontend trise=10u
xslow 0 frontend trise=10m

.control
tran 5u 20m

* settled window after both ramps
meas tran ib_deta_fast avg i(v.xfast.vdeta) from=19m to=20m
meas tran ib_detb_fast avg i(v.xfast.vdetb) from=19m to=20m
meas tran ib_ldo_fast avg i(v.xfast.vldo) from=19m to=20m
meas tran ib_sup_fast avg i(v.xfast.vsup2) from=19m to=20m
meas tran ib_drv_fast avg i(v.xfast.vdrv) from=19m to=20m
meas tran ib_dly_fast avg i(v.xfast.vdly) from=19m to=20m
meas tran bok_fast avg v(xfast.bias_ok) from=19m to=20m
meas tran okl_fast avg v(xfast.vddl_ok) from=19m to=20m
meas tran vddl_fast avg v(xfast.vddl) from=19m to=20m
meas tran peak_fast max v(xfast.vddl) from=0 to=20m
meas tran store_fast max v(xfast.vstore) from=0 to=20m
meas tran fire_a_fast avg v(xfast.fire_a) from=19m to=20m
meas tran fire_b_fast avg v(xfast.fire_b) from=19m to=20m
meas tran leg_b_fast avg v(xfast.legb) from=19m to=20m

meas tran ib_deta_slow avg i(v.xslow.vdeta) from=19m to=20m
meas tran ib_detb_slow avg i(v.xslow.vdetb) from=19m to=20m
meas tran ib_ldo_slow avg i(v.xslow.vldo) from=19m to=20m
meas tran ib_sup_slow avg i(v.xslow.vsup2) from=19m to=20m
meas tran ib_drv_slow avg i(v.xslow.vdrv) from=19m to=20m
meas tran ib_dly_slow avg i(v.xslow.vdly) from=19m to=20m
meas tran bok_slow avg v(xslow.bias_ok) from=19m to=20m
meas tran okl_slow avg v(xslow.vddl_ok) from=19m to=20m
meas tran vddl_slow avg v(xslow.vddl) from=19m to=20m
meas tran peak_slow max v(xslow.vddl) from=0 to=20m
meas tran store_slow max v(xslow.vstore) from=0 to=20m
meas tran fire_a_slow avg v(xslow.fire_a) from=19m to=20m
meas tran fire_b_slow avg v(xslow.fire_b) from=19m to=20m
meas tran leg_b_slow avg v(xslow.legb) from=19m to=20m

let bok_half = v(xslow.bias_ok) - 0.5*v(xslow.vstore)
meas tran vstore_bok find v(xslow.vstore) when bok_half=0 rise=1

* each condition is a 0/1 value and ready is their product, so further conditions multiply in
let ibtt = 5e-9
let cond_ib_fast = (ib_deta_fast gt ibtt/3) and (ib_deta_fast lt 3*ibtt) and (ib_detb_fast gt ibtt/3) and (ib_detb_fast lt 3*ibtt) and (ib_ldo_fast gt ibtt/3) and (ib_ldo_fast lt 3*ibtt) and (ib_sup_fast gt ibtt/3) and (ib_sup_fast lt 3*ibtt) and (ib_drv_fast gt ibtt/3) and (ib_drv_fast lt 3*ibtt) and (ib_dly_fast gt ibtt/3) and (ib_dly_fast lt 3*ibtt)
let cond_flags_fast = (bok_fast gt 0.9*store_fast) and (okl_fast gt 0.9*store_fast)
let cond_vddl_fast = (vddl_fast ge 1.6) and (vddl_fast le 1.95) and (peak_fast le 1.95)
let cond_ib_slow = (ib_deta_slow gt ibtt/3) and (ib_deta_slow lt 3*ibtt) and (ib_detb_slow gt ibtt/3) and (ib_detb_slow lt 3*ibtt) and (ib_ldo_slow gt ibtt/3) and (ib_ldo_slow lt 3*ibtt) and (ib_sup_slow gt ibtt/3) and (ib_sup_slow lt 3*ibtt) and (ib_drv_slow gt ibtt/3) and (ib_drv_slow lt 3*ibtt) and (ib_dly_slow gt ibtt/3) and (ib_dly_slow lt 3*ibtt)
let cond_flags_slow = (bok_slow gt 0.9*store_slow) and (okl_slow gt 0.9*store_slow)
let cond_vddl_slow = (vddl_slow ge 1.6) and (vddl_slow le 1.95) and (peak_slow le 1.95)
* fire at the store on the high leg, low on the leg that sits at ground and has not risen
let cond_fire_fast = (fire_a_fast gt 0.9*store_fast) and (fire_b_fast lt 0.1*store_fast)
let cond_fire_slow = (fire_a_slow gt 0.9*store_slow) and (fire_b_slow lt 0.1*store_slow)
let ready = cond_ib_fast * cond_flags_fast * cond_vddl_fast * cond_fire_fast * cond_ib_slow * cond_flags_slow * cond_vddl_slow * cond_fire_slow

echo "ready = $&ready"
echo "vddl_peak_fast_v = $&peak_fast"
echo "vddl_peak_slow_v = $&peak_slow"
echo "vddl_fast_v = $&vddl_fast"
echo "vddl_slow_v = $&vddl_slow"
echo "vstore_at_bias_ok_v = $&vstore_bok"
echo "fire_high_leg_fast_v = $&fire_a_fast"
echo "fire_low_leg_fast_v = $&fire_b_fast"
echo "fire_high_leg_slow_v = $&fire_a_slow"
echo "fire_low_leg_slow_v = $&fire_b_slow"
let leg_b_fast_mv = leg_b_fast*1e3
echo "low_leg_fast_mv = $&leg_b_fast_mv"
let leg_b_slow_mv = leg_b_slow*1e3
echo "low_leg_slow_mv = $&leg_b_slow_mv"
let ib_deta_fast_na = ib_deta_fast*1e9
echo "ib_deta_fast_na = $&ib_deta_fast_na"
let ib_detb_fast_na = ib_detb_fast*1e9
echo "ib_detb_fast_na = $&ib_detb_fast_na"
let ib_ldo_fast_na = ib_ldo_fast*1e9
echo "ib_ldo_fast_na = $&ib_ldo_fast_na"
let ib_sup_fast_na = ib_sup_fast*1e9
echo "ib_sup_fast_na = $&ib_sup_fast_na"
let ib_drv_fast_na = ib_drv_fast*1e9
echo "ib_drv_fast_na = $&ib_drv_fast_na"
let ib_dly_fast_na = ib_dly_fast*1e9
echo "ib_dly_fast_na = $&ib_dly_fast_na"
let ib_deta_slow_na = ib_deta_slow*1e9
echo "ib_deta_slow_na = $&ib_deta_slow_na"
let ib_detb_slow_na = ib_detb_slow*1e9
echo "ib_detb_slow_na = $&ib_detb_slow_na"
let ib_ldo_slow_na = ib_ldo_slow*1e9
echo "ib_ldo_slow_na = $&ib_ldo_slow_na"
let ib_sup_slow_na = ib_sup_slow*1e9
echo "ib_sup_slow_na = $&ib_sup_slow_na"
let ib_drv_slow_na = ib_drv_slow*1e9
echo "ib_drv_slow_na = $&ib_drv_slow_na"
let ib_dly_slow_na = ib_dly_slow*1e9
echo "ib_dly_slow_na = $&ib_dly_slow_na"

* every node of the blocks lies between vss and the store, so the store peak bounds each |vgs| and vds
let vmax = max(store_fast, store_slow)
echo "vgs_max_v = $&vmax"
echo "vds_max_v = $&vmax"
.endc
.end
