* flip driver: sequencer, bootstrap, floating latch and end sense

* store-domain gates
.subckt drv_inv A Y VDD VSS wn=0.42 wp=1 l=0.5
xp Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
cwy Y VSS 2f
.ends drv_inv

.subckt drv_nand2 A B Y VDD VSS
xp1 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 Y A n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 n1 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwy Y VSS 2f
.ends drv_nand2

.subckt drv_nor2 A B Y VDD VSS
xp1 n1 A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 Y B n1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 Y B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwy Y VSS 2f
.ends drv_nor2

.subckt drv_nand3 A B C Y VDD VSS
xp1 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 Y C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 Y A n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn2 n1 B n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn3 n2 C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
cwy Y VSS 2f
.ends drv_nand3

.subckt drv_nor3 A B C Y VDD VSS
xp1 n1 A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 n2 B n1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3 Y C n2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 Y B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 Y C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwy Y VSS 2f
.ends drv_nor3

* long timer: OUT rises once the timing node has been discharged by k x 5 nA, and falls at once.
* the timing capacitor is an nmos gate held in inversion, because a mim capacitor would add the
* kit's capacitor corner (1.78 to 2.23 fF/um2) to every delay
.subckt drv_dlyr IN OUT VDD VSS NB k=1 cw=1 cl=1
xp x IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn x IN s VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs s NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={k} l=8 ad={0.29*k} as={0.29*k} pd={2*k+0.58} ps={2*k+0.58}
xc VSS x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={cw} l={cl} ad={0.29*cw} as={0.29*cw} pd={2*cw+0.58} ps={2*cw+0.58}
* long first inverter keeps the crossbar current small while the node ramps
xi1 x xb VDD VSS drv_inv wn=0.42 wp=0.42 l=4
xi2 xb xc VDD VSS drv_inv
xi3 xc OUT VDD VSS drv_inv
cwx x VSS 2f
.ends drv_dlyr

* short timer: OUT rises about 0.7 r c after IN, through a kit poly resistor, and falls at once
.subckt drv_rc IN OUT VDD VSS r=300 c=16
xi0 IN inb VDD VSS drv_inv
xp top inb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr top x VSS sky130_fd_pr__res_high_po w=0.35 l={r}
xn x inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc x VSS sky130_fd_pr__cap_mim_m3_1 w={c} l={c}
xi1 x xb VDD VSS drv_inv
xi2 xb OUT VDD VSS drv_inv
cwx x VSS 2f
.ends drv_rc

* hardening: a kit poly resistor into a mim capacitor between a latch's own feedback and its state
* node. ref is the capacitor's bottom plate and the resistor body
.subckt drv_hold DRV X REF r=1000 c=12
xr DRV X REF sky130_fd_pr__res_high_po w=0.35 l={r}
xc X REF sky130_fd_pr__cap_mim_m3_1 w={c} l={c}
.ends drv_hold

.subckt driver VSTORE VSS IB FIRE_A FIRE_B FLIPEN CLAMPING VDDL_OK RST_N DONE LX SW_G SW_S BOOT FLIP FLIPB START SIDE ENDED STROBE

* 5 nA reference for the long timers; 1 pF holds it against the kick of a starting sink
xnb IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnb IB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* reset until the logic rail is good and rst_n is released, as the tracker is
xir0 VDDL_OK RST_N rst VSTORE VSS drv_nand2
xir1 rst rstn VSTORE VSS drv_inv

* detector deglitch: an edge counts once it has held for 0.5 us, so a glitch on fire from a leg
* that the other leg or the switch drags is dropped
xdga FIRE_A fire_da VSTORE VSS drv_rc r=780 c=22
xdgb FIRE_B fire_db VSTORE VSS drv_rc r=780 c=22

* arming: a side is armed once its detector has been low for 20 us out of reset
xaia fire_da rst armin_a VSTORE VSS drv_nor2
xaib fire_db rst armin_b VSTORE VSS drv_nor2
xtaa armin_a armreq_a VSTORE VSS IB drv_dlyr k=1.54 cw=3.8 cl=3.8
xtab armin_b armreq_b VSTORE VSS IB drv_dlyr k=1.54 cw=3.8 cl=3.8

* arm outlasts its request by 150 ns, so the edge that drops the request still finds its side armed
* and a refused edge is dropped. no latch, so arm follows the timers at any step
xqra armreq_a armreq_a_n VSTORE VSS drv_inv
xqrb armreq_b armreq_b_n VSTORE VSS drv_inv
xtfa armreq_a_n disarm_a VSTORE VSS drv_rc r=440 c=16
xtfb armreq_b_n disarm_b VSTORE VSS drv_rc r=440 c=16
xala disarm_a arm_a VSTORE VSS drv_inv
xalb disarm_b arm_b VSTORE VSS drv_inv

* trigger pulse: an armed side's detector edge, until it disarms
xtra fire_da arm_a trig_a_n VSTORE VSS drv_nand2
xtrb fire_db arm_b trig_b_n VSTORE VSS drv_nand2
xtrg trig_a_n trig_b_n trig VSTORE VSS drv_nand2

* blanking: 50 us from the fall of flip, and from reset release. it starts 20 ns after flip rises,
* which lets go and the side pulse write their states well past the switching point
xfll FLIP flip_late VSTORE VSS drv_rc r=60 c=16
xflb flip_late flip_late_n VSTORE VSS drv_inv
xbli flip_late_n rstn blank_in_n VSTORE VSS drv_nand2
xblv blank_in_n blank_in VSTORE VSS drv_inv
xtbl blank_in blankb VSTORE VSS IB drv_dlyr k=1.28 cw=5.8 cl=5.8

* enable: flips allowed, store not clamping, not blanked, out of reset
xicl CLAMPING clamp_n VSTORE VSS drv_inv
xen1 FLIPEN blankb en1_n VSTORE VSS drv_nand2
xen2 clamp_n rstn en2_n VSTORE VSS drv_nand2
xen3 en1_n en2_n en VSTORE VSS drv_nor2
xien en en_n VSTORE VSS drv_inv
xgo0 trig en go_n VSTORE VSS drv_nand2
xgo1 go_n go VSTORE VSS drv_inv

* flip state on a capacitor with no feedback: go charges it, done or reset empties it, and a 5 nA
* leg drains it, so idle is its only dc state. flip rising blanks en, which ends go
xfsp flip_q go_n VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsd flip_q DONE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfsr flip_q rst VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfsk flip_q IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfsc flip_q VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xfb0 flip_q FLIPB VSTORE VSS drv_inv wn=2 wp=4
xfb1 FLIPB FLIP VSTORE VSS drv_inv wn=2 wp=4

* busy from an accepted edge until the strobe has fallen
xbz0 tstb2 tstb2_n VSTORE VSS drv_inv
xbz1 go FLIP tstb2_n idle VSTORE VSS drv_nor3

* side, written at each accepted edge and held while busy, side a while idle
xss0 trig_b_n en_n side_s VSTORE VSS drv_nor2
xss1 trig_a_n en_n side_r VSTORE VSS drv_nor2
xss2 side_s side_s_n VSTORE VSS drv_inv
xsdp side_x side_s_n VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdn side_x side_r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdi side_x idle VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshd SIDE side_x VSS drv_hold r=5000 c=12
xsb0 side_x sideb VSTORE VSS drv_inv
xsb1 sideb SIDE VSTORE VSS drv_inv

* delay line start 100 ns after the flip, once side has settled
xtst FLIP START VSTORE VSS drv_rc r=290 c=16

* set pulse for the first 250 ns of the flip
xtse FLIP setoff VSTORE VSS drv_rc r=730 c=16
xsp0 FLIPB setoff setp VSTORE VSS drv_nor2

* after the flip: end-sense window 150 ns, then strobe from about 600 ns to 1 us
xtwn FLIPB twin VSTORE VSS drv_rc r=440 c=16
xts1 twin tstb1 VSTORE VSS drv_rc r=640 c=22
xts2 tstb1 tstb2 VSTORE VSS drv_rc r=580 c=22
xts3 tstb1 tstb1_n VSTORE VSS drv_inv
* no strobe in reset
xstb tstb1_n tstb2 rst STROBE VSTORE VSS drv_nor3

* floating latch between boot and sw_s. the pull-downs are matched and cascoded, so a common-mode
* step of sw_s injects alike into both sides. reset is held whenever flip is low.
* the latch nmos outdrive the long pull-downs, so neither side is dragged far below sw_s.
* qb rises only through the hardening network, whose capacitor and resistor body sit on sw_s so
* that qb follows the switch's common-mode steps. q's pull-up is long so that the reset wins it
* while qb is still low
xl1p qbd q BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl1n qb q SW_S SW_S sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlhd qbd qb SW_S drv_hold r=8000 c=8.5
xl2p q qb BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl2n q qb SW_S SW_S sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcq q SW_S sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xscn qb VSTORE sc VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbn sc setp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrcn q VSTORE rc VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbn rc FLIPB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate driver: a small pull-up turns the switch on over about 20 ns, which keeps the inrush into lx
* and the common-mode step of sw_s soft; the pull-down turns it off in a few ns. it reads q, which
* the reset pulls down at once, because qb follows the reset only through the hardening resistor
xqdp qd q BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqdn qd q SW_S SW_S sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdp SW_G qd BOOT BOOT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdn SW_G qd SW_S SW_S sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bootstrap: 30 pF against the switch gate and the keeper resistor; three diode drops from the
* store keep boot within 4.5 V of sw_s up to a 5.5 V store. each n-well sits on the boot side of
* its diode, so that no junction conducts back to the store while boot rides 5 V above it
xcb BOOT SW_S sky130_fd_pr__cap_mim_m3_1 w=122 l=122
xdb1 bd1 bd1 VSTORE bd1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb2 bd2 bd2 bd1 bd2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb3 BOOT BOOT bd2 BOOT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sw_s hold, weak so that it slews sw_s down over about 100 ns after a separated flip
xhold SW_S twin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* end sense, powered while flipping and while the window is open
xse0 FLIPB twin sens VSTORE VSS drv_nand2
xse1 sens sens_n VSTORE VSS drv_inv
* lx reaches the sense gate through a pass device whose gate sits two diodes below the store, so
* neither device sees more than 5.5 V with lx 0.6 V below ground. the sense inverter is skewed low
* because lxs tops out near 3 V
xpv1 pv1 pv1 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpv2 vpass vpass pv1 pv1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 5 nA keeps the diodes conducting; with no current the pass gate floats up to the store
xpvs vpass IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpv vpass VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xlxp LX vpass lxs VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlhp n1 sens_n VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlip lxhb lxs n1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlin lxhb lxs n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlfn n2 sens VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpd lxhb sens_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlxh lxhb lxhigh VSTORE VSS drv_inv

* current ended: lx flew high after a contact flip, or low after a separated one
xxo1 lxhigh SIDE xo1 VSTORE VSS drv_nand2
xxo2 lxhigh xo1 xo2 VSTORE VSS drv_nand2
xxo3 SIDE xo1 xo3 VSTORE VSS drv_nand2
xxo4 xo2 xo3 raw VSTORE VSS drv_nand2

* ended, written while the window is open and held until the strobe has fallen; low otherwise
xtwi twin twin_n VSTORE VSS drv_inv
xwin FLIPB twin_n win_n VSTORE VSS drv_nand2
xwi1 win_n win VSTORE VSS drv_inv
xels raw win els_n VSTORE VSS drv_nand2
xelr raw win_n elr VSTORE VSS drv_nor2
xelc FLIPB tstb2_n rstn eclr VSTORE VSS drv_nand3
xedp ended_x els_n VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xedn ended_x elr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xedc ended_x eclr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xehd ENDED ended_x VSS drv_hold r=5000 c=14
xeb0 ended_x ended_n VSTORE VSS drv_inv
xeb1 ended_n ENDED VSTORE VSS drv_inv

* wire estimates, and the bootstrap capacitor's bottom plate over the substrate
cwboot BOOT VSS 30f
cwbp SW_S VSS 0.5p
cwlxs lxs VSS 2f
cwq q VSS 2f
cwqb qb VSS 2f
cwqd qd VSS 2f
.ends driver
