* vupe_txdrv energy deck (T: PRBS7, bit for 0.0 ps of each UI)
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
vsrc src 0 pwl(0.000000e+00 0.0000 4.000000e-09 0.0000 4.030000e-09 1.2600 4.500000e-09 1.2600 4.530000e-09 0.0000 7.000000e-09 0.0000 7.030000e-09 1.2600 8.000000e-09 1.2600 8.030000e-09 0.0000 1.000000e-08 0.0000 1.003000e-08 1.2600 1.050000e-08 1.2600 1.053000e-08 0.0000 1.100000e-08 0.0000 1.103000e-08 1.2600 1.150000e-08 1.2600 1.153000e-08 0.0000 1.300000e-08 0.0000 1.303000e-08 1.2600 1.500000e-08 1.2600 1.503000e-08 0.0000 1.600000e-08 0.0000 1.603000e-08 1.2600 1.650000e-08 1.2600 1.653000e-08 0.0000 1.800000e-08 0.0000 1.803000e-08 1.2600 1.850000e-08 1.2600 1.853000e-08 0.0000 1.900000e-08 0.0000 1.903000e-08 1.2600 2.000000e-08 1.2600 2.003000e-08 0.0000 2.100000e-08 0.0000 2.103000e-08 1.2600 2.250000e-08 1.2600 2.253000e-08 0.0000 2.300000e-08 0.0000 2.303000e-08 1.2600 2.350000e-08 1.2600 2.353000e-08 0.0000 2.400000e-08 0.0000 2.403000e-08 1.2600 2.450000e-08 1.2600 2.453000e-08 0.0000 2.550000e-08 0.0000 2.553000e-08 1.2600 2.800000e-08 1.2600 2.803000e-08 0.0000 2.850000e-08 0.0000 2.853000e-08 1.2600 2.900000e-08 1.2600 2.903000e-08 0.0000 3.100000e-08 0.0000 3.103000e-08 1.2600 3.250000e-08 1.2600 3.253000e-08 0.0000 3.400000e-08 0.0000 3.403000e-08 1.2600 3.450000e-08 1.2600 3.453000e-08 0.0000 3.550000e-08 0.0000 3.553000e-08 1.2600 3.600000e-08 1.2600 3.603000e-08 0.0000 3.700000e-08 0.0000 3.703000e-08 1.2600 3.800000e-08 1.2600 3.803000e-08 0.0000 3.850000e-08 0.0000 3.853000e-08 1.2600 3.950000e-08 1.2600 3.953000e-08 0.0000 4.000000e-08 0.0000 4.003000e-08 1.2600 4.050000e-08 1.2600 4.053000e-08 0.0000 4.100000e-08 0.0000 4.103000e-08 1.2600 4.200000e-08 1.2600 4.203000e-08 0.0000 4.250000e-08 0.0000 4.253000e-08 1.2600 4.450000e-08 1.2600 4.453000e-08 0.0000 4.500000e-08 0.0000 4.503000e-08 1.2600 4.600000e-08 1.2600 4.603000e-08 0.0000 4.750000e-08 0.0000 4.753000e-08 1.2600 4.850000e-08 1.2600 4.853000e-08 0.0000 4.900000e-08 0.0000 4.903000e-08 1.2600 4.950000e-08 1.2600 4.953000e-08 0.0000 5.050000e-08 0.0000 5.053000e-08 1.2600 5.100000e-08 1.2600 5.103000e-08 0.0000 5.150000e-08 0.0000 5.153000e-08 1.2600 5.300000e-08 1.2600 5.303000e-08 0.0000 5.350000e-08 0.0000 5.353000e-08 1.2600 5.500000e-08 1.2600 5.503000e-08 0.0000 5.600000e-08 0.0000 5.603000e-08 1.2600 5.700000e-08 1.2600 5.703000e-08 0.0000 5.800000e-08 0.0000 5.803000e-08 1.2600 5.850000e-08 1.2600 5.853000e-08 0.0000 5.900000e-08 0.0000 5.903000e-08 1.2600 5.950000e-08 1.2600 5.953000e-08 0.0000 6.000000e-08 0.0000 6.003000e-08 1.2600 6.050000e-08 1.2600 6.053000e-08 0.0000 6.100000e-08 0.0000 6.103000e-08 1.2600 6.450000e-08 1.2600 6.453000e-08 0.0000 6.750000e-08 0.0000 6.753000e-08 1.2600 6.800000e-08 1.2600 6.803000e-08 0.0000 7.050000e-08 0.0000 7.053000e-08 1.2600 7.150000e-08 1.2600 7.153000e-08 0.0000 7.350000e-08 0.0000 7.353000e-08 1.2600 7.400000e-08 1.2600 7.403000e-08 0.0000 7.450000e-08 0.0000 7.453000e-08 1.2600 7.500000e-08 1.2600 7.503000e-08 0.0000 7.650000e-08 0.0000 7.653000e-08 1.2600 7.850000e-08 1.2600 7.853000e-08 0.0000 7.950000e-08 0.0000 7.953000e-08 1.2600 8.000000e-08 1.2600 8.003000e-08 0.0000 8.150000e-08 0.0000 8.153000e-08 1.2600 8.200000e-08 1.2600 8.203000e-08 0.0000 8.250000e-08 0.0000 8.253000e-08 1.2600 8.350000e-08 1.2600 8.353000e-08 0.0000 8.450000e-08 0.0000 8.453000e-08 1.2600 8.600000e-08 1.2600 8.603000e-08 0.0000 8.650000e-08 0.0000 8.653000e-08 1.2600 8.700000e-08 1.2600 8.703000e-08 0.0000 8.750000e-08 0.0000 8.753000e-08 1.2600 8.800000e-08 1.2600 8.803000e-08 0.0000 8.900000e-08 0.0000 8.903000e-08 1.2600 9.150000e-08 1.2600 9.153000e-08 0.0000 9.200000e-08 0.0000 9.203000e-08 1.2600 9.250000e-08 1.2600 9.253000e-08 0.0000 9.450000e-08 0.0000 9.453000e-08 1.2600 9.600000e-08 1.2600 9.603000e-08 0.0000 9.750000e-08 0.0000 9.753000e-08 1.2600 9.800000e-08 1.2600 9.803000e-08 0.0000 9.900000e-08 0.0000 9.903000e-08 1.2600 9.950000e-08 1.2600 9.953000e-08 0.0000 1.005000e-07 0.0000 1.005300e-07 1.2600 1.015000e-07 1.2600 1.015300e-07 0.0000 1.020000e-07 0.0000 1.020300e-07 1.2600 1.030000e-07 1.2600 1.030300e-07 0.0000 1.035000e-07 0.0000 1.035300e-07 1.2600 1.040000e-07 1.2600 1.040300e-07 0.0000 1.045000e-07 0.0000 1.045300e-07 1.2600 1.055000e-07 1.2600 1.055300e-07 0.0000 1.060000e-07 0.0000 1.060300e-07 1.2600 1.080000e-07 1.2600 1.080300e-07 0.0000 1.085000e-07 0.0000 1.085300e-07 1.2600 1.095000e-07 1.2600 1.095300e-07 0.0000 1.110000e-07 0.0000 1.110300e-07 1.2600 1.120000e-07 1.2600 1.120300e-07 0.0000 1.125000e-07 0.0000 1.125300e-07 1.2600 1.130000e-07 1.2600 1.130300e-07 0.0000 1.140000e-07 0.0000 1.140300e-07 1.2600 1.145000e-07 1.2600 1.145300e-07 0.0000 1.150000e-07 0.0000 1.150300e-07 1.2600 1.165000e-07 1.2600 1.165300e-07 0.0000 1.170000e-07 0.0000 1.170300e-07 1.2600 1.185000e-07 1.2600 1.185300e-07 0.0000 1.195000e-07 0.0000 1.195300e-07 1.2600 1.205000e-07 1.2600 1.205300e-07 0.0000 1.215000e-07 0.0000 1.215300e-07 1.2600 1.220000e-07 1.2600 1.220300e-07 0.0000 1.225000e-07 0.0000 1.225300e-07 1.2600 1.230000e-07 1.2600 1.230300e-07 0.0000 1.235000e-07 0.0000 1.235300e-07 1.2600 1.240000e-07 1.2600 1.240300e-07 0.0000 1.245000e-07 0.0000 1.245300e-07 1.2600 1.280000e-07 1.2600 1.280300e-07 0.0000 1.310000e-07 0.0000 1.310300e-07 1.2600 1.315000e-07 1.2600 1.315300e-07 0.0000 1.340000e-07 0.0000 1.340300e-07 1.2600 1.350000e-07 1.2600 1.350300e-07 0.0000 1.365000e-07 0.0000)
vs_cur vd_cur 0 {vdd}
xb_cur in_cur src vddb 0 sg13g2_buf_4
xd_cur in_cur pad_cur vd_cur 0 drv_cur
xpp_cur pad_cur vddb 0 vupe_pad
xcw_cur pad_cur 0 cparasitic c=15f
xch_cur pad_cur far_cur m1_cur m1f_cur m2_cur m2f_cur 0 channel_15mm
rm1_cur m1_cur 0 50
rm2_cur m2_cur 0 50
xpf_cur far_cur vddb 0 vupe_pad
xpm1_cur m1f_cur vddb 0 vupe_pad
xpm2_cur m2f_cur vddb 0 vupe_pad
vs_new vd_new 0 {vdd}
xb_new in_new src vddb 0 sg13g2_buf_4
xd_new in_new pad_new vd_new 0 drv_new
xpp_new pad_new vddb 0 vupe_pad
xcw_new pad_new 0 cparasitic c=15f
xch_new pad_new far_new m1_new m1f_new m2_new m2f_new 0 channel_15mm
rm1_new m1_new 0 50
rm2_new m2_new 0 50
xpf_new far_new vddb 0 vupe_pad
xpm1_new m1f_new vddb 0 vupe_pad
xpm2_new m2f_new vddb 0 vupe_pad
.options klu
.tran 2p 1.365000e-07 0 5p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata energy.txt i(vs_cur) v(far_cur) i(vs_new) v(far_new)
.endc
.end
