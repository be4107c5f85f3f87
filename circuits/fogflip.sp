* fogflip: parallel-sshi bias-flip rectifier
.subckt fogflip HA HB LX VSTORE VSS VREF PG FLIP_EN RST_N

* references and supplies
xbias VSTORE VSS ib_deta ib_detb ib_ldo ib_sup ib_drv ib_dly vb_ls bias_ok bias
xldo VSTORE VSS VREF ib_ldo bias_ok vddl vddl_ok ldo
xsup VSTORE VSS VREF ib_sup vddl_ok PG clamping supervisor

* power path
xbr HA HB VSTORE VSS vb_ls flip flipb bridge
xsw LX HB HA sw_g sw_s VSTORE VSS flipswitch

* flip control
xdeta HA VSTORE VSS vddl ib_deta fire_a detector
xdetb HB VSTORE VSS vddl ib_detb fire_b detector
xdrv VSTORE VSS ib_drv fire_a fire_b flipen_h clamping vddl_ok rst_n_h done_h LX sw_g sw_s boot flip flipb start side ended strobe driver
xdly vddl VSS ib_dly start_l side_l ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5 done delayline
xtrk strobe_l rst_n_l vddl_ok_l side_l ended_l ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5 vddl VSS tracker

* level shifts
xlsen FLIP_EN flipen_h vddl VSTORE VSS ls_up
xlsrs_h RST_N rst_n_h vddl VSTORE VSS ls_up
xlsdn done done_h vddl VSTORE VSS ls_up
xlsst start start_l vddl VSS ls_dn
xlssd side side_l vddl VSS ls_dn
xlsed ended ended_l vddl VSS ls_dn
xlssb strobe strobe_l vddl VSS ls_dn
xlsok vddl_ok vddl_ok_l vddl VSS ls_dn
xlsrs RST_N rst_n_l vddl VSS ls_dn

* wire estimates for the nets that cross the core
cwvddl vddl VSS 100f
cwstart start_l VSS 20f
cwside side_l VSS 20f
cwdone done VSS 20f
cwstb strobe_l VSS 20f
cwrst rst_n_h VSS 20f
.ends fogflip
