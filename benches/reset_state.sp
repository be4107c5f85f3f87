* reset state of the whole circuit with the store at its dc value, for every whole-circuit deck.
* the deck names the legs ha, hb and lx

* bias core and its start-up, idle once the core runs
.nodeset v(xdut.xbias.a)=0.63 v(xdut.xbias.c)=1.13 v(xdut.xbias.x)=0.073 v(xdut.xbias.nb)=0.37
.nodeset v(xdut.xbias.vp)={vdd-0.94} v(xdut.xbias.vpc)={vdd-1.95} v(xdut.xbias.v1)={vdd-0.85}
.nodeset v(xdut.xbias.na)={vdd-0.78} v(xdut.xbias.nc)={vdd-0.78}
.nodeset v(xdut.xbias.d)={vdd} v(xdut.xbias.s)=0 v(xdut.xbias.sb)={vdd}
.nodeset v(xdut.xbias.g1)=0 v(xdut.xbias.g1b)={vdd} v(xdut.xbias.u)={vdd} v(xdut.xbias.ub)=0

* vb_ls replica loop
.nodeset v(xdut.xbias.rd)={vdd-0.76} v(xdut.xbias.nd)=0.59 v(xdut.vb_ls)=0.13

* ldo loop
.nodeset v(xdut.vddl)=1.81 v(xdut.xldo.gate)=2.8 v(xdut.xldo.tail)=0.45

* supervisor clamp loop. its tail follows the shunt current, which is nearly zero below the
* clamp threshold, so the loop has no stiffer solution to fall into
.nodeset v(xdut.xsup.amp_tail)=2.4 v(xdut.xsup.amp_mirror)=0.5 v(xdut.xsup.shunt_gate)=0.005
.nodeset v(xdut.xsup.follow)={vdd-0.55}

* detectors above their rise threshold, with the foot of each bias stack hinted: without it the
* reset operating point of the detection bench fell back to a transient start at one mismatch seed
.nodeset v(xdut.xdeta.tap)=0.35 v(xdut.xdetb.tap)=0.35
.nodeset v(xdut.xdeta.sense)={vddl} v(xdut.xdeta.top)={vddl} v(xdut.xdeta.feedback)=0
.nodeset v(xdut.xdetb.sense)={vddl} v(xdut.xdetb.top)={vddl} v(xdut.xdetb.feedback)=0

* legs at rest after a stroke into contact: ha low, hb at the store. the cross-coupled top pair
* holds either state, and the low leg sits where its detector's own current meets the low-side
* leak, above ground and so above its detector's rise threshold
.nodeset v(ha)=0.1 v(hb)={vdd} v(lx)=0.1

* boot is held only by the picoamperes through the driver's bootstrap diodes
.nodeset v(xdut.boot)={vdd-1.3}

* driver timers idle in reset, their timing gates charged to the store
.nodeset v(xdut.xdrv.xtaa.x)={vdd} v(xdut.xdrv.xtab.x)={vdd} v(xdut.xdrv.xtbl.x)={vdd}
