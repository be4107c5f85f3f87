* back-to-back nmos flip switch in an isolated p-well
.subckt flipswitch LX HB HA SW_G SW_S VSTORE VSS

* two 250 um devices give about 15 ohm at 4.2 v of bootstrapped drive, inside the 20 ohm target
xs1 LX SW_G SW_S SW_S sky130_fd_pr__nfet_g5v0d10v5 w=250 l=0.5 nf=10 ad=72.5 as=72.5 pd=60 ps=60
xs2 HB SW_G SW_S SW_S sky130_fd_pr__nfet_g5v0d10v5 w=250 l=0.5 nf=10 ad=72.5 as=72.5 pd=60 ps=60

* isolated p-well: p-well to deep n-well, deep n-well to substrate, 40 x 45 um
* the p-well junction is the drain junction of an off pmos with the same capacitance (0.36 pF at
* 5 V). the kit's pw2dn diode puts a sub-picoohm series resistance on sw_s, and the rounding
* noise it adds to the floating gate-drive island collapsed the transient step to femtoseconds
xdpw SW_S VSTORE VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=960 as=11.6 pd=140 ps=22
xdnw VSS VSTORE sky130_fd_pr__model__parasitic__diode_ps2dn area=2400 perim=200

* keeps the switch off while the driver is unpowered. 10 Mohm against the 30 pF bootstrap lets the
* gate drive droop less than 5% over a 12 us flip, with the low resistor corner at 70 C
xrgs SW_G SW_S SW_S sky130_fd_pr__res_high_po w=0.35 l=10000

* clamp diodes take the inductor current left at switch-off. a reset in the middle of a contact flip
* opens the switch near the ring's peak of about 13 mA, so each clamp is two drain junctions, which
* keep lx within 0.91 v below ground and 1.22 v above the store at 13 mA (tt). they are drain
* junctions of off devices, because the kit's pd2nw_11v0 diode stops ngspice's transient once it
* conducts and its pw2nd_11v0 diode stalls the step under tight tolerances
xdlo1 LX VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=100 as=11.6 pd=40 ps=22
xdlo2 LX VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=100 as=11.6 pd=40 ps=22
xdhi1 LX VSTORE VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=100 as=11.6 pd=40 ps=22
xdhi2 LX VSTORE VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=100 as=11.6 pd=40 ps=22

* dummy drain on ha matches the switch drain that hb carries
xdum HA VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=250 l=0.5 nf=10 ad=72.5 as=72.5 pd=60 ps=60

* wire estimates
cwlx LX VSS 40f
cwsg SW_G VSS 20f
cwss SW_S VSS 20f
.ends flipswitch
