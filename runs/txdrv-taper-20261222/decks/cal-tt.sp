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
vsrc src 0 pwl(0.000000e+00 0.0000 4.000000e-09 0.0000 4.040000e-09 1.2000 4.110000e-09 1.2000 4.150000e-09 0.0000 8.110000e-09 0.0000 8.150000e-09 1.2000 8.230000e-09 1.2000 8.270000e-09 0.0000 1.223000e-08 0.0000 1.227000e-08 1.2000 1.235500e-08 1.2000 1.239500e-08 0.0000 1.635500e-08 0.0000 1.639500e-08 1.2000 1.648500e-08 1.2000 1.652500e-08 0.0000 2.048500e-08 0.0000 2.052500e-08 1.2000 2.062500e-08 1.2000 2.066500e-08 0.0000 2.462500e-08 0.0000 2.466500e-08 1.2000 2.482500e-08 1.2000 2.486500e-08 0.0000 2.882500e-08 0.0000 2.886500e-08 1.2000 3.282500e-08 1.2000 3.286500e-08 0.0000 3.293500e-08 0.0000 3.297500e-08 1.2000 3.693500e-08 1.2000 3.697500e-08 0.0000 3.705500e-08 0.0000 3.709500e-08 1.2000 4.105500e-08 1.2000 4.109500e-08 0.0000 4.118000e-08 0.0000 4.122000e-08 1.2000 4.518000e-08 1.2000 4.522000e-08 0.0000 4.531000e-08 0.0000 4.535000e-08 1.2000 4.931000e-08 1.2000 4.935000e-08 0.0000 4.945000e-08 0.0000 4.949000e-08 1.2000 5.345000e-08 1.2000 5.349000e-08 0.0000 5.365000e-08 0.0000 5.369000e-08 1.2000 5.765000e-08 1.2000 5.769000e-08 0.0000 6.165000e-08 0.0000)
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
.options klu
.tran 1p 6.165000e-08 0 2p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(src) v(in_cur_channel) v(pad_cur_channel) v(xd_cur_channel.n7) v(far_cur_channel) v(in_cur_p50) v(pad_cur_p50) v(xd_cur_p50.n7)
.endc
.end
