* vupe_txdrv impedance deck (Z)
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
.include drivers.spice
vdd vdd 0 {vdd}
vhi inhi 0 {vdd}
vlo inlo 0 0
xd_cur_up inhi pad_cur_up vdd 0 drv_cur
vp_cur_up pad_cur_up 0 dc {vdd/2} ac 1
xd_cur_dn inlo pad_cur_dn vdd 0 drv_cur
vp_cur_dn pad_cur_dn 0 dc {vdd/2} ac 1
xd_new_up inhi pad_new_up vdd 0 drv_new
vp_new_up pad_new_up 0 dc {vdd/2} ac 1
xd_new_dn inlo pad_new_dn vdd 0 drv_new
vp_new_dn pad_new_dn 0 dc {vdd/2} ac 1
.control
set num_threads=1
op
let i_cur_up = abs(i(vp_cur_up))
let r_cur_up = 0.57 / i_cur_up
let rm_cur_up = abs(v(xd_cur_up.dp) - 1.14) / i_cur_up
echo "Z cur up large $&r_cur_up mos $&rm_cur_up"
let i_cur_dn = abs(i(vp_cur_dn))
let r_cur_dn = 0.57 / i_cur_dn
let rm_cur_dn = abs(v(xd_cur_dn.dn) - 0) / i_cur_dn
echo "Z cur dn large $&r_cur_dn mos $&rm_cur_dn"
let i_new_up = abs(i(vp_new_up))
let r_new_up = 0.57 / i_new_up
let rm_new_up = abs(v(xd_new_up.dp) - 1.14) / i_new_up
echo "Z new up large $&r_new_up mos $&rm_new_up"
let i_new_dn = abs(i(vp_new_dn))
let r_new_dn = 0.57 / i_new_dn
let rm_new_dn = abs(v(xd_new_dn.dn) - 0) / i_new_dn
echo "Z new dn large $&r_new_dn mos $&rm_new_dn"
ac lin 1 1e6 1e6
let zs_cur_up = 1 / mag(i(vp_cur_up))
let zm_cur_up = mag(v(xd_cur_up.dp)) / mag(i(vp_cur_up))
echo "Z cur up small $&zs_cur_up mos $&zm_cur_up"
let zs_cur_dn = 1 / mag(i(vp_cur_dn))
let zm_cur_dn = mag(v(xd_cur_dn.dn)) / mag(i(vp_cur_dn))
echo "Z cur dn small $&zs_cur_dn mos $&zm_cur_dn"
let zs_new_up = 1 / mag(i(vp_new_up))
let zm_new_up = mag(v(xd_new_up.dp)) / mag(i(vp_new_up))
echo "Z new up small $&zs_new_up mos $&zm_new_up"
let zs_new_dn = 1 / mag(i(vp_new_dn))
let zm_new_dn = mag(v(xd_new_dn.dn)) / mag(i(vp_new_dn))
echo "Z new dn small $&zs_new_dn mos $&zm_new_dn"
.endc
.end
