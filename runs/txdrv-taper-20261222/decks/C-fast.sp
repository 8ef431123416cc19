* vupe_txdrv input capacitance deck (C)
* run at ff, 1.26 V, -20 C, res bcs, cap bcs, hbt bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp -20
.param vdd=1.26
.include drivers.spice
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vin_cur in_cur 0 dc 0 ac 1 pwl(0 0 1n 0 1.04n {vdd} 3n {vdd} 3.04n 0 5n 0)
xd_cur in_cur pad_cur vdd 0 drv_cur
rl_cur pad_cur vmid 50
vin_new in_new 0 dc 0 ac 1 pwl(0 0 1n 0 1.04n {vdd} 3n {vdd} 3.04n 0 5n 0)
xd_new in_new pad_new vdd 0 drv_new
rl_new pad_new vmid 50
.control
op
ac lin 1 1e6 1e6
let c_cur = imag(-i(vin_cur)) / (2 * pi * 1e6) * 1e15
echo "CSS cur $&c_cur"
let c_new = imag(-i(vin_new)) / (2 * pi * 1e6) * 1e15
echo "CSS new $&c_new"
tran 0.5p 5n
meas tran qr_cur integ i(vin_cur) from=0.99n to=2.9n
meas tran qf_cur integ i(vin_cur) from=2.99n to=4.9n
echo "CQ cur $&qr_cur $&qf_cur"
meas tran qr_new integ i(vin_new) from=0.99n to=2.9n
meas tran qf_new integ i(vin_new) from=2.99n to=4.9n
echo "CQ new $&qr_new $&qf_new"
.endc
.end
