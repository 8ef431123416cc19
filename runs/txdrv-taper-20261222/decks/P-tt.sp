* vupe_txdrv pulse deck (P)
* run at tt, 1.2 V, 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 25
.param vdd=1.2
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/vupe_pad.spice
.include bench/channel.spice
.include drivers.spice
vdd vddb 0 {vdd}
vmid vmid 0 {vdd/2}
vsrc src 0 pwl(0.000000e+00 0.0000 4.000000e-09 0.0000 4.040000e-09 1.2000 4.108433e-09 1.2000 4.148433e-09 0.0000 8.108433e-09 0.0000 8.148433e-09 1.2000 8.226867e-09 1.2000 8.266867e-09 0.0000 1.222687e-08 0.0000 1.226687e-08 1.2000 1.235030e-08 1.2000 1.239030e-08 0.0000 1.635030e-08 0.0000 1.639030e-08 1.2000 1.647873e-08 1.2000 1.651873e-08 0.0000 2.047873e-08 0.0000 2.051873e-08 1.2000 2.061717e-08 1.2000 2.065717e-08 0.0000 2.461717e-08 0.0000 2.465717e-08 1.2000 2.481560e-08 1.2000 2.485560e-08 0.0000 2.881560e-08 0.0000 2.885560e-08 1.2000 3.281560e-08 1.2000 3.285560e-08 0.0000 3.292765e-08 0.0000 3.296765e-08 1.2000 3.692765e-08 1.2000 3.696765e-08 0.0000 3.704970e-08 0.0000 3.708970e-08 1.2000 4.104970e-08 1.2000 4.108970e-08 0.0000 4.117675e-08 0.0000 4.121675e-08 1.2000 4.517675e-08 1.2000 4.521675e-08 0.0000 4.530880e-08 0.0000 4.534880e-08 1.2000 4.930880e-08 1.2000 4.934880e-08 0.0000 4.945085e-08 0.0000 4.949085e-08 1.2000 5.345085e-08 1.2000 5.349085e-08 0.0000 5.365290e-08 0.0000 5.369290e-08 1.2000 5.765290e-08 1.2000 5.769290e-08 0.0000 6.165290e-08 0.0000)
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
.tran 1p 6.165290e-08 0 2p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(src) v(in_cur_channel) v(pad_cur_channel) v(xd_cur_channel.n7) v(far_cur_channel) v(in_cur_p50) v(pad_cur_p50) v(xd_cur_p50.n7) v(in_new_channel) v(pad_new_channel) v(xd_new_channel.n9) v(far_new_channel) v(in_new_p50) v(pad_new_p50) v(xd_new_p50.n9)
.endc
.end
