* vupe_txdrv node deck
* run at ss, 1.14 V, 105 C, res wcs, cap wcs, hbt wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 105
.param vdd=1.14
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/vupe_pad.spice
.include bench/channel.spice
.include drivers.spice
vdd vddb 0 {vdd}
vmid vmid 0 {vdd/2}
vsrc src 0 pwl(0.000000e+00 0.0000 4.000000e-09 0.0000 4.040000e-09 1.1400 4.118617e-09 1.1400 4.158617e-09 0.0000 8.118617e-09 0.0000 8.158617e-09 1.1400 8.317233e-09 1.1400 8.357233e-09 0.0000 1.231723e-08 0.0000 1.235723e-08 1.1400 1.631723e-08 1.1400 1.635723e-08 0.0000 1.644048e-08 0.0000 1.648048e-08 1.1400 2.044048e-08 1.1400 2.048048e-08 0.0000 2.064373e-08 0.0000 2.068373e-08 1.1400 2.464373e-08 1.1400 2.468373e-08 0.0000 2.864373e-08 0.0000)
xa_cur a_cur src vddb 0 sg13g2_inv_2
xb_cur in_cur a_cur vddb 0 sg13g2_inv_2
xd_cur in_cur pad_cur vddb 0 drv_cur
xpp_cur pad_cur vddb 0 vupe_pad
rl_cur pad_cur vmid 50
cl_cur pad_cur vmid 1p
xa_new a_new src vddb 0 sg13g2_inv_2
xb_new in_new a_new vddb 0 sg13g2_inv_2
xd_new in_new pad_new vddb 0 drv_new
xpp_new pad_new vddb 0 vupe_pad
rl_new pad_new vmid 50
cl_new pad_new vmid 1p
.options klu
.tran 1p 2.864373e-08 0 2p
.control
run
set wr_singlescale
set wr_vecnames
wrdata node.txt v(in_cur) v(xd_cur.n1) v(xd_cur.n2) v(xd_cur.n3) v(xd_cur.n4) v(xd_cur.n5) v(xd_cur.n6) v(xd_cur.n7) v(xd_cur.dp) v(xd_cur.dn) v(pad_cur) v(in_new) v(xd_new.n1) v(xd_new.n2) v(xd_new.n3) v(xd_new.n4) v(xd_new.n5) v(xd_new.n6) v(xd_new.n7) v(xd_new.n8) v(xd_new.n9) v(xd_new.dp) v(xd_new.dn) v(pad_new)
.endc
.end
