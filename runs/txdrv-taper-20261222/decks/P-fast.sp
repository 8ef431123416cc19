* vupe_txdrv pulse deck (P)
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
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/vupe_pad.spice
.include bench/channel.spice
.include drivers.spice
vdd vddb 0 {vdd}
vmid vmid 0 {vdd/2}
vsrc src 0 pwl(0.000000e+00 0.0000 4.000000e-09 0.0000 4.040000e-09 1.2600 4.109300e-09 1.2600 4.149300e-09 0.0000 8.109300e-09 0.0000 8.149300e-09 1.2600 8.228600e-09 1.2600 8.268600e-09 0.0000 1.222860e-08 0.0000 1.226860e-08 1.2600 1.235290e-08 1.2600 1.239290e-08 0.0000 1.635290e-08 0.0000 1.639290e-08 1.2600 1.648220e-08 1.2600 1.652220e-08 0.0000 2.048220e-08 0.0000 2.052220e-08 1.2600 2.062150e-08 1.2600 2.066150e-08 0.0000 2.462150e-08 0.0000 2.466150e-08 1.2600 2.482080e-08 1.2600 2.486080e-08 0.0000 2.882080e-08 0.0000 2.886080e-08 1.2600 3.282080e-08 1.2600 3.286080e-08 0.0000 3.293157e-08 0.0000 3.297157e-08 1.2600 3.693157e-08 1.2600 3.697157e-08 0.0000 3.705233e-08 0.0000 3.709233e-08 1.2600 4.105233e-08 1.2600 4.109233e-08 0.0000 4.117810e-08 0.0000 4.121810e-08 1.2600 4.517810e-08 1.2600 4.521810e-08 0.0000 4.530887e-08 0.0000 4.534887e-08 1.2600 4.930887e-08 1.2600 4.934887e-08 0.0000 4.944963e-08 0.0000 4.948963e-08 1.2600 5.344963e-08 1.2600 5.348963e-08 0.0000 5.365040e-08 0.0000 5.369040e-08 1.2600 5.765040e-08 1.2600 5.769040e-08 0.0000 6.165040e-08 0.0000)
xa_cur_channel a_cur_channel src vddb 0 sg13g2_inv_2
xb_cur_channel in_cur_channel a_cur_channel vddb 0 sg13g2_inv_2
xd_cur_channel in_cur_channel pad_cur_channel vddb 0 drv_cur
xpp_cur_channel pad_cur_channel vddb 0 vupe_pad
xcw_cur_channel pad_cur_channel 0 cparasitic c=15f
xch_cur_channel pad_cur_channel far_cur_channel m1_cur_channel m1f_cur_channel m2_cur_channel m2f_cur_channel 0 channel_15mm
rm1_cur_channel m1_cur_channel 0 50
rm2_cur_channel m2_cur_channel 0 50
xpf_cur_channel far_cur_channel vddb 0 vupe_pad
xpm1_cur_channel m1f_cur_channel vddb 0 vupe_pad
xpm2_cur_channel m2f_cur_channel vddb 0 vupe_pad
xa_cur_p50 a_cur_p50 src vddb 0 sg13g2_inv_2
xb_cur_p50 in_cur_p50 a_cur_p50 vddb 0 sg13g2_inv_2
xd_cur_p50 in_cur_p50 pad_cur_p50 vddb 0 drv_cur
xpp_cur_p50 pad_cur_p50 vddb 0 vupe_pad
rl_cur_p50 pad_cur_p50 vmid 50
cl_cur_p50 pad_cur_p50 vmid 1p
xa_new_channel a_new_channel src vddb 0 sg13g2_inv_2
xb_new_channel in_new_channel a_new_channel vddb 0 sg13g2_inv_2
xd_new_channel in_new_channel pad_new_channel vddb 0 drv_new
xpp_new_channel pad_new_channel vddb 0 vupe_pad
xcw_new_channel pad_new_channel 0 cparasitic c=15f
xch_new_channel pad_new_channel far_new_channel m1_new_channel m1f_new_channel m2_new_channel m2f_new_channel 0 channel_15mm
rm1_new_channel m1_new_channel 0 50
rm2_new_channel m2_new_channel 0 50
xpf_new_channel far_new_channel vddb 0 vupe_pad
xpm1_new_channel m1f_new_channel vddb 0 vupe_pad
xpm2_new_channel m2f_new_channel vddb 0 vupe_pad
xa_new_p50 a_new_p50 src vddb 0 sg13g2_inv_2
xb_new_p50 in_new_p50 a_new_p50 vddb 0 sg13g2_inv_2
xd_new_p50 in_new_p50 pad_new_p50 vddb 0 drv_new
xpp_new_p50 pad_new_p50 vddb 0 vupe_pad
rl_new_p50 pad_new_p50 vmid 50
cl_new_p50 pad_new_p50 vmid 1p
.options klu
.tran 1p 6.165040e-08 0 2p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(src) v(in_cur_channel) v(pad_cur_channel) v(xd_cur_channel.n7) v(far_cur_channel) v(in_cur_p50) v(pad_cur_p50) v(xd_cur_p50.n7) v(in_new_channel) v(pad_new_channel) v(xd_new_channel.n9) v(far_new_channel) v(in_new_p50) v(pad_new_p50) v(xd_new_p50.n9)
.endc
.end
