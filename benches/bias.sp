bias: the 5 nA outputs and the core's drop, each output into a receiving diode

* store through the board
vsup sup_src 0 dc {vdd}
rsup sup_src sup 1
csup sup 0 22n
xbias sup 0 ib_deta ib_detb ib_ldo ib_sup ib_drv ib_dly vb_ls bias_ok bias
cbok bias_ok 0 50f

* receiving diodes as in the blocks, two of them metered
vdrv ib_drv drv dc 0
vdly ib_dly dly dc 0
xdrv drv drv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly dly dly 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeta ib_deta ib_deta 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetb ib_detb ib_detb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldo ib_ldo ib_ldo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsup ib_sup ib_sup 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls sup vb_ls 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=58 as=58 pd=30 ps=30

.save i(vdrv) i(vdly) v(xbias.x)
.control
tran 10u 3m
meas tran idrv avg i(vdrv) from=2.5m to=3m
meas tran idly avg i(vdly) from=2.5m to=3m
meas tran vx avg v(xbias.x) from=2.5m to=3m
let idrv_na = idrv * 1e9
let idly_na = idly * 1e9
let core_drop_mv = vx * 1e3
echo "idrv_na = $&idrv_na"
echo "idly_na = $&idly_na"
echo "core_drop_mv = $&core_drop_mv"
.endc
.end
