* vupe_txdrv pulse deck (P)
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
vsrc src 0 pwl(0.000000e+00 0.0000 4.000000e-09 0.0000 4.040000e-09 1.1400 4.108617e-09 1.1400 4.148617e-09 0.0000 8.108617e-09 0.0000 8.148617e-09 1.1400 8.227233e-09 1.1400 8.267233e-09 0.0000 1.222723e-08 0.0000 1.226723e-08 1.1400 1.235085e-08 1.1400 1.239085e-08 0.0000 1.635085e-08 0.0000 1.639085e-08 1.1400 1.647947e-08 1.1400 1.651947e-08 0.0000 2.047947e-08 0.0000 2.051947e-08 1.1400 2.061808e-08 1.1400 2.065808e-08 0.0000 2.461808e-08 0.0000 2.465808e-08 1.1400 2.481670e-08 1.1400 2.485670e-08 0.0000 2.881670e-08 0.0000 2.885670e-08 1.1400 3.281670e-08 1.1400 3.285670e-08 0.0000 3.292995e-08 0.0000 3.296995e-08 1.1400 3.692995e-08 1.1400 3.696995e-08 0.0000 3.705320e-08 0.0000 3.709320e-08 1.1400 4.105320e-08 1.1400 4.109320e-08 0.0000 4.118145e-08 0.0000 4.122145e-08 1.1400 4.518145e-08 1.1400 4.522145e-08 0.0000 4.531470e-08 0.0000 4.535470e-08 1.1400 4.931470e-08 1.1400 4.935470e-08 0.0000 4.945795e-08 0.0000 4.949795e-08 1.1400 5.345795e-08 1.1400 5.349795e-08 0.0000 5.366120e-08 0.0000 5.370120e-08 1.1400 5.766120e-08 1.1400 5.770120e-08 0.0000 6.166120e-08 0.0000)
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
.tran 1p 6.166120e-08 0 2p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(src) v(in_cur_channel) v(pad_cur_channel) v(xd_cur_channel.n7) v(far_cur_channel) v(in_cur_p50) v(pad_cur_p50) v(xd_cur_p50.n7) v(in_new_channel) v(pad_new_channel) v(xd_new_channel.n9) v(far_new_channel) v(in_new_p50) v(pad_new_p50) v(xd_new_p50.n9)
.endc
.end
