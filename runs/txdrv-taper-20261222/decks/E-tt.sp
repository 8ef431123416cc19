* vupe_txdrv energy deck (T375)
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
vsrc src 0 pwl(0.000000e+00 0.0000 1.375000e-09 0.0000 1.405000e-09 1.2000 1.500000e-09 1.2000 1.530000e-09 0.0000 1.875000e-09 0.0000 1.905000e-09 1.2000 2.000000e-09 1.2000 2.030000e-09 0.0000 2.375000e-09 0.0000 2.405000e-09 1.2000 2.500000e-09 1.2000 2.530000e-09 0.0000 2.875000e-09 0.0000 2.905000e-09 1.2000 3.000000e-09 1.2000 3.030000e-09 0.0000 3.375000e-09 0.0000 3.405000e-09 1.2000 3.500000e-09 1.2000 3.530000e-09 0.0000 3.875000e-09 0.0000 3.905000e-09 1.2000 4.375000e-09 1.2000 4.405000e-09 0.0000 4.875000e-09 0.0000 4.905000e-09 1.2000 5.000000e-09 1.2000 5.030000e-09 0.0000 5.375000e-09 0.0000 5.405000e-09 1.2000 5.500000e-09 1.2000 5.530000e-09 0.0000 5.875000e-09 0.0000 5.905000e-09 1.2000 6.000000e-09 1.2000 6.030000e-09 0.0000 6.375000e-09 0.0000 6.405000e-09 1.2000 6.500000e-09 1.2000 6.530000e-09 0.0000 6.875000e-09 0.0000 6.905000e-09 1.2000 7.375000e-09 1.2000 7.405000e-09 0.0000 7.500000e-09 0.0000 7.530000e-09 1.2000 7.875000e-09 1.2000 7.905000e-09 0.0000 8.375000e-09 0.0000 8.405000e-09 1.2000 8.500000e-09 1.2000 8.530000e-09 0.0000 8.875000e-09 0.0000 8.905000e-09 1.2000 9.000000e-09 1.2000 9.030000e-09 0.0000 9.375000e-09 0.0000 9.405000e-09 1.2000 9.500000e-09 1.2000 9.530000e-09 0.0000 9.875000e-09 0.0000 9.905000e-09 1.2000 1.037500e-08 1.2000 1.040500e-08 0.0000 1.087500e-08 0.0000 1.090500e-08 1.2000 1.137500e-08 1.2000 1.140500e-08 0.0000 1.187500e-08 0.0000 1.190500e-08 1.2000 1.200000e-08 1.2000 1.203000e-08 0.0000 1.237500e-08 0.0000 1.240500e-08 1.2000 1.250000e-08 1.2000 1.253000e-08 0.0000 1.287500e-08 0.0000 1.290500e-08 1.2000 1.337500e-08 1.2000 1.340500e-08 0.0000 1.350000e-08 0.0000 1.353000e-08 1.2000 1.387500e-08 1.2000 1.390500e-08 0.0000 1.400000e-08 0.0000 1.403000e-08 1.2000 1.437500e-08 1.2000 1.440500e-08 0.0000 1.450000e-08 0.0000 1.453000e-08 1.2000 1.487500e-08 1.2000 1.490500e-08 0.0000 1.537500e-08 0.0000 1.540500e-08 1.2000 1.550000e-08 1.2000 1.553000e-08 0.0000 1.587500e-08 0.0000 1.590500e-08 1.2000 1.637500e-08 1.2000 1.640500e-08 0.0000 1.687500e-08 0.0000 1.690500e-08 1.2000 1.700000e-08 1.2000 1.703000e-08 0.0000 1.737500e-08 0.0000 1.740500e-08 1.2000 1.750000e-08 1.2000 1.753000e-08 0.0000 1.787500e-08 0.0000 1.790500e-08 1.2000 1.837500e-08 1.2000 1.840500e-08 0.0000 1.887500e-08 0.0000 1.890500e-08 1.2000 1.937500e-08 1.2000 1.940500e-08 0.0000 1.950000e-08 0.0000 1.953000e-08 1.2000 1.987500e-08 1.2000 1.990500e-08 0.0000 2.037500e-08 0.0000 2.040500e-08 1.2000 2.050000e-08 1.2000 2.053000e-08 0.0000 2.087500e-08 0.0000 2.090500e-08 1.2000 2.137500e-08 1.2000 2.140500e-08 0.0000 2.150000e-08 0.0000 2.153000e-08 1.2000 2.187500e-08 1.2000 2.190500e-08 0.0000 2.200000e-08 0.0000 2.203000e-08 1.2000 2.237500e-08 1.2000 2.240500e-08 0.0000 2.287500e-08 0.0000 2.290500e-08 1.2000 2.337500e-08 1.2000 2.340500e-08 0.0000 2.387500e-08 0.0000 2.390500e-08 1.2000 2.437500e-08 1.2000 2.440500e-08 0.0000 2.487500e-08 0.0000 2.490500e-08 1.2000 2.500000e-08 1.2000 2.503000e-08 0.0000 2.537500e-08 0.0000 2.540500e-08 1.2000 2.587500e-08 1.2000 2.590500e-08 0.0000 2.600000e-08 0.0000 2.603000e-08 1.2000 2.637500e-08 1.2000 2.640500e-08 0.0000 2.650000e-08 0.0000 2.653000e-08 1.2000 2.687500e-08 1.2000 2.690500e-08 0.0000 2.700000e-08 0.0000 2.703000e-08 1.2000 2.737500e-08 1.2000 2.740500e-08 0.0000 2.750000e-08 0.0000 2.753000e-08 1.2000 2.787500e-08 1.2000 2.790500e-08 0.0000 2.837500e-08 0.0000 2.840500e-08 1.2000 2.887500e-08 1.2000 2.890500e-08 0.0000 2.937500e-08 0.0000 2.940500e-08 1.2000 2.950000e-08 1.2000 2.953000e-08 0.0000 2.987500e-08 0.0000 2.990500e-08 1.2000 3.000000e-08 1.2000 3.003000e-08 0.0000 3.037500e-08 0.0000 3.040500e-08 1.2000 3.050000e-08 1.2000 3.053000e-08 0.0000 3.087500e-08 0.0000 3.090500e-08 1.2000 3.137500e-08 1.2000 3.140500e-08 0.0000 3.150000e-08 0.0000 3.153000e-08 1.2000 3.187500e-08 1.2000 3.190500e-08 0.0000 3.200000e-08 0.0000 3.203000e-08 1.2000 3.237500e-08 1.2000 3.240500e-08 0.0000 3.287500e-08 0.0000 3.290500e-08 1.2000 3.300000e-08 1.2000 3.303000e-08 0.0000 3.337500e-08 0.0000 3.340500e-08 1.2000 3.350000e-08 1.2000 3.353000e-08 0.0000 3.387500e-08 0.0000 3.390500e-08 1.2000 3.437500e-08 1.2000 3.440500e-08 0.0000 3.487500e-08 0.0000 3.490500e-08 1.2000 3.500000e-08 1.2000 3.503000e-08 0.0000 3.537500e-08 0.0000 3.540500e-08 1.2000 3.587500e-08 1.2000 3.590500e-08 0.0000 3.637500e-08 0.0000 3.640500e-08 1.2000 3.650000e-08 1.2000 3.653000e-08 0.0000 3.687500e-08 0.0000 3.690500e-08 1.2000 3.737500e-08 1.2000 3.740500e-08 0.0000 3.750000e-08 0.0000 3.753000e-08 1.2000 3.787500e-08 1.2000 3.790500e-08 0.0000 3.837500e-08 0.0000 3.840500e-08 1.2000 3.887500e-08 1.2000 3.890500e-08 0.0000 3.900000e-08 0.0000 3.903000e-08 1.2000 3.937500e-08 1.2000 3.940500e-08 0.0000 3.987500e-08 0.0000 3.990500e-08 1.2000 4.037500e-08 1.2000 4.040500e-08 0.0000 4.087500e-08 0.0000 4.090500e-08 1.2000 4.137500e-08 1.2000 4.140500e-08 0.0000 4.150000e-08 0.0000 4.153000e-08 1.2000 4.187500e-08 1.2000 4.190500e-08 0.0000 4.237500e-08 0.0000 4.240500e-08 1.2000 4.287500e-08 1.2000 4.290500e-08 0.0000 4.300000e-08 0.0000 4.303000e-08 1.2000 4.337500e-08 1.2000 4.340500e-08 0.0000 4.350000e-08 0.0000 4.353000e-08 1.2000 4.387500e-08 1.2000 4.390500e-08 0.0000 4.400000e-08 0.0000 4.403000e-08 1.2000 4.437500e-08 1.2000 4.440500e-08 0.0000 4.487500e-08 0.0000 4.490500e-08 1.2000 4.537500e-08 1.2000 4.540500e-08 0.0000 4.550000e-08 0.0000 4.553000e-08 1.2000 4.587500e-08 1.2000 4.590500e-08 0.0000 4.637500e-08 0.0000 4.640500e-08 1.2000 4.650000e-08 1.2000 4.653000e-08 0.0000 4.687500e-08 0.0000 4.690500e-08 1.2000 4.700000e-08 1.2000 4.703000e-08 0.0000 4.737500e-08 0.0000 4.740500e-08 1.2000 4.787500e-08 1.2000 4.790500e-08 0.0000 4.800000e-08 0.0000 4.803000e-08 1.2000 4.837500e-08 1.2000 4.840500e-08 0.0000 4.887500e-08 0.0000 4.890500e-08 1.2000 4.937500e-08 1.2000 4.940500e-08 0.0000 4.987500e-08 0.0000 4.990500e-08 1.2000 5.000000e-08 1.2000 5.003000e-08 0.0000 5.037500e-08 0.0000 5.040500e-08 1.2000 5.087500e-08 1.2000 5.090500e-08 0.0000 5.137500e-08 0.0000 5.140500e-08 1.2000 5.187500e-08 1.2000 5.190500e-08 0.0000 5.200000e-08 0.0000 5.203000e-08 1.2000 5.237500e-08 1.2000 5.240500e-08 0.0000 5.250000e-08 0.0000 5.253000e-08 1.2000 5.287500e-08 1.2000 5.290500e-08 0.0000 5.337500e-08 0.0000 5.340500e-08 1.2000 5.387500e-08 1.2000 5.390500e-08 0.0000 5.400000e-08 0.0000 5.403000e-08 1.2000 5.437500e-08 1.2000 5.440500e-08 0.0000 5.450000e-08 0.0000 5.453000e-08 1.2000 5.487500e-08 1.2000 5.490500e-08 0.0000 5.537500e-08 0.0000 5.540500e-08 1.2000 5.550000e-08 1.2000 5.553000e-08 0.0000 5.587500e-08 0.0000 5.590500e-08 1.2000 5.637500e-08 1.2000 5.640500e-08 0.0000 5.650000e-08 0.0000 5.653000e-08 1.2000 5.687500e-08 1.2000 5.690500e-08 0.0000 5.737500e-08 0.0000 5.740500e-08 1.2000 5.750000e-08 1.2000 5.753000e-08 0.0000 5.787500e-08 0.0000 5.790500e-08 1.2000 5.837500e-08 1.2000 5.840500e-08 0.0000 5.887500e-08 0.0000 5.890500e-08 1.2000 5.937500e-08 1.2000 5.940500e-08 0.0000 5.987500e-08 0.0000 5.990500e-08 1.2000 6.037500e-08 1.2000 6.040500e-08 0.0000 6.087500e-08 0.0000 6.090500e-08 1.2000 6.137500e-08 1.2000 6.140500e-08 0.0000 6.150000e-08 0.0000 6.153000e-08 1.2000 6.187500e-08 1.2000 6.190500e-08 0.0000 6.200000e-08 0.0000 6.203000e-08 1.2000 6.237500e-08 1.2000 6.240500e-08 0.0000 6.250000e-08 0.0000 6.253000e-08 1.2000 6.287500e-08 1.2000 6.290500e-08 0.0000 6.300000e-08 0.0000 6.303000e-08 1.2000 6.337500e-08 1.2000 6.340500e-08 0.0000 6.350000e-08 0.0000 6.353000e-08 1.2000 6.387500e-08 1.2000 6.390500e-08 0.0000 6.400000e-08 0.0000 6.403000e-08 1.2000 6.437500e-08 1.2000 6.440500e-08 0.0000 6.487500e-08 0.0000 6.490500e-08 1.2000 6.500000e-08 1.2000 6.503000e-08 0.0000 6.537500e-08 0.0000 6.540500e-08 1.2000 6.550000e-08 1.2000 6.553000e-08 0.0000 6.587500e-08 0.0000 6.590500e-08 1.2000 6.600000e-08 1.2000 6.603000e-08 0.0000 6.637500e-08 0.0000 6.640500e-08 1.2000 6.650000e-08 1.2000 6.653000e-08 0.0000 6.687500e-08 0.0000 6.690500e-08 1.2000 6.700000e-08 1.2000 6.703000e-08 0.0000 6.737500e-08 0.0000 6.740500e-08 1.2000 6.787500e-08 1.2000 6.790500e-08 0.0000 6.837500e-08 0.0000 6.840500e-08 1.2000 6.850000e-08 1.2000 6.853000e-08 0.0000 6.887500e-08 0.0000 6.890500e-08 1.2000 6.900000e-08 1.2000 6.903000e-08 0.0000 6.937500e-08 0.0000 6.940500e-08 1.2000 6.950000e-08 1.2000 6.953000e-08 0.0000 6.987500e-08 0.0000 6.990500e-08 1.2000 7.000000e-08 1.2000 7.003000e-08 0.0000 7.037500e-08 0.0000 7.040500e-08 1.2000 7.087500e-08 1.2000 7.090500e-08 0.0000 7.100000e-08 0.0000 7.103000e-08 1.2000 7.137500e-08 1.2000 7.140500e-08 0.0000 7.187500e-08 0.0000 7.190500e-08 1.2000 7.200000e-08 1.2000 7.203000e-08 0.0000 7.237500e-08 0.0000 7.240500e-08 1.2000 7.250000e-08 1.2000 7.253000e-08 0.0000 7.287500e-08 0.0000 7.290500e-08 1.2000 7.300000e-08 1.2000 7.303000e-08 0.0000 7.337500e-08 0.0000 7.340500e-08 1.2000 7.387500e-08 1.2000 7.390500e-08 0.0000 7.437500e-08 0.0000 7.440500e-08 1.2000 7.487500e-08 1.2000 7.490500e-08 0.0000 7.537500e-08 0.0000 7.540500e-08 1.2000 7.550000e-08 1.2000 7.553000e-08 0.0000 7.587500e-08 0.0000 7.590500e-08 1.2000 7.600000e-08 1.2000 7.603000e-08 0.0000 7.637500e-08 0.0000 7.640500e-08 1.2000 7.687500e-08 1.2000 7.690500e-08 0.0000 7.700000e-08 0.0000 7.703000e-08 1.2000 7.737500e-08 1.2000 7.740500e-08 0.0000 7.750000e-08 0.0000 7.753000e-08 1.2000 7.787500e-08 1.2000 7.790500e-08 0.0000 7.800000e-08 0.0000 7.803000e-08 1.2000 7.837500e-08 1.2000 7.840500e-08 0.0000 7.887500e-08 0.0000 7.890500e-08 1.2000 7.900000e-08 1.2000 7.903000e-08 0.0000 7.937500e-08 0.0000 7.940500e-08 1.2000 7.987500e-08 1.2000 7.990500e-08 0.0000 8.037500e-08 0.0000 8.040500e-08 1.2000 8.050000e-08 1.2000 8.053000e-08 0.0000 8.087500e-08 0.0000 8.090500e-08 1.2000 8.100000e-08 1.2000 8.103000e-08 0.0000 8.137500e-08 0.0000 8.140500e-08 1.2000 8.187500e-08 1.2000 8.190500e-08 0.0000 8.237500e-08 0.0000 8.240500e-08 1.2000 8.287500e-08 1.2000 8.290500e-08 0.0000 8.300000e-08 0.0000 8.303000e-08 1.2000 8.337500e-08 1.2000 8.340500e-08 0.0000 8.387500e-08 0.0000 8.390500e-08 1.2000 8.400000e-08 1.2000 8.403000e-08 0.0000 8.437500e-08 0.0000 8.440500e-08 1.2000 8.487500e-08 1.2000 8.490500e-08 0.0000 8.500000e-08 0.0000 8.503000e-08 1.2000 8.537500e-08 1.2000 8.540500e-08 0.0000 8.550000e-08 0.0000 8.553000e-08 1.2000 8.587500e-08 1.2000 8.590500e-08 0.0000 8.637500e-08 0.0000 8.640500e-08 1.2000 8.687500e-08 1.2000 8.690500e-08 0.0000 8.737500e-08 0.0000 8.740500e-08 1.2000 8.787500e-08 1.2000 8.790500e-08 0.0000 8.837500e-08 0.0000 8.840500e-08 1.2000 8.850000e-08 1.2000 8.853000e-08 0.0000 8.887500e-08 0.0000 8.890500e-08 1.2000 8.937500e-08 1.2000 8.940500e-08 0.0000 8.950000e-08 0.0000 8.953000e-08 1.2000 8.987500e-08 1.2000 8.990500e-08 0.0000 9.000000e-08 0.0000 9.003000e-08 1.2000 9.037500e-08 1.2000 9.040500e-08 0.0000 9.050000e-08 0.0000 9.053000e-08 1.2000 9.087500e-08 1.2000 9.090500e-08 0.0000 9.100000e-08 0.0000 9.103000e-08 1.2000 9.137500e-08 1.2000 9.140500e-08 0.0000 9.187500e-08 0.0000 9.190500e-08 1.2000 9.237500e-08 1.2000 9.240500e-08 0.0000 9.287500e-08 0.0000 9.290500e-08 1.2000 9.300000e-08 1.2000 9.303000e-08 0.0000 9.337500e-08 0.0000 9.340500e-08 1.2000 9.350000e-08 1.2000 9.353000e-08 0.0000 9.387500e-08 0.0000 9.390500e-08 1.2000 9.400000e-08 1.2000 9.403000e-08 0.0000 9.437500e-08 0.0000 9.440500e-08 1.2000 9.487500e-08 1.2000 9.490500e-08 0.0000 9.500000e-08 0.0000 9.503000e-08 1.2000 9.537500e-08 1.2000 9.540500e-08 0.0000 9.550000e-08 0.0000 9.553000e-08 1.2000 9.587500e-08 1.2000 9.590500e-08 0.0000 9.637500e-08 0.0000 9.640500e-08 1.2000 9.650000e-08 1.2000 9.653000e-08 0.0000 9.687500e-08 0.0000 9.690500e-08 1.2000 9.700000e-08 1.2000 9.703000e-08 0.0000 9.737500e-08 0.0000 9.740500e-08 1.2000 9.787500e-08 1.2000 9.790500e-08 0.0000 9.837500e-08 0.0000 9.840500e-08 1.2000 9.850000e-08 1.2000 9.853000e-08 0.0000 9.887500e-08 0.0000 9.890500e-08 1.2000 9.937500e-08 1.2000 9.940500e-08 0.0000 9.987500e-08 0.0000 9.990500e-08 1.2000 1.000000e-07 1.2000 1.000300e-07 0.0000 1.003750e-07 0.0000 1.004050e-07 1.2000 1.008750e-07 1.2000 1.009050e-07 0.0000 1.010000e-07 0.0000 1.010300e-07 1.2000 1.013750e-07 1.2000 1.014050e-07 0.0000 1.018750e-07 0.0000 1.019050e-07 1.2000 1.023750e-07 1.2000 1.024050e-07 0.0000 1.025000e-07 0.0000 1.025300e-07 1.2000 1.028750e-07 1.2000 1.029050e-07 0.0000 1.033750e-07 0.0000 1.034050e-07 1.2000 1.038750e-07 1.2000 1.039050e-07 0.0000 1.043750e-07 0.0000 1.044050e-07 1.2000 1.048750e-07 1.2000 1.049050e-07 0.0000 1.050000e-07 0.0000 1.050300e-07 1.2000 1.053750e-07 1.2000 1.054050e-07 0.0000 1.058750e-07 0.0000 1.059050e-07 1.2000 1.063750e-07 1.2000 1.064050e-07 0.0000 1.065000e-07 0.0000 1.065300e-07 1.2000 1.068750e-07 1.2000 1.069050e-07 0.0000 1.070000e-07 0.0000 1.070300e-07 1.2000 1.073750e-07 1.2000 1.074050e-07 0.0000 1.075000e-07 0.0000 1.075300e-07 1.2000 1.078750e-07 1.2000 1.079050e-07 0.0000 1.083750e-07 0.0000 1.084050e-07 1.2000 1.088750e-07 1.2000 1.089050e-07 0.0000 1.090000e-07 0.0000 1.090300e-07 1.2000 1.093750e-07 1.2000 1.094050e-07 0.0000 1.098750e-07 0.0000 1.099050e-07 1.2000 1.100000e-07 1.2000 1.100300e-07 0.0000 1.103750e-07 0.0000 1.104050e-07 1.2000 1.105000e-07 1.2000 1.105300e-07 0.0000 1.108750e-07 0.0000 1.109050e-07 1.2000 1.113750e-07 1.2000 1.114050e-07 0.0000 1.115000e-07 0.0000 1.115300e-07 1.2000 1.118750e-07 1.2000 1.119050e-07 0.0000 1.123750e-07 0.0000 1.124050e-07 1.2000 1.128750e-07 1.2000 1.129050e-07 0.0000 1.133750e-07 0.0000 1.134050e-07 1.2000 1.135000e-07 1.2000 1.135300e-07 0.0000 1.138750e-07 0.0000 1.139050e-07 1.2000 1.143750e-07 1.2000 1.144050e-07 0.0000 1.148750e-07 0.0000 1.149050e-07 1.2000 1.153750e-07 1.2000 1.154050e-07 0.0000 1.155000e-07 0.0000 1.155300e-07 1.2000 1.158750e-07 1.2000 1.159050e-07 0.0000 1.160000e-07 0.0000 1.160300e-07 1.2000 1.163750e-07 1.2000 1.164050e-07 0.0000 1.168750e-07 0.0000 1.169050e-07 1.2000 1.173750e-07 1.2000 1.174050e-07 0.0000 1.175000e-07 0.0000 1.175300e-07 1.2000 1.178750e-07 1.2000 1.179050e-07 0.0000 1.180000e-07 0.0000 1.180300e-07 1.2000 1.183750e-07 1.2000 1.184050e-07 0.0000 1.188750e-07 0.0000 1.189050e-07 1.2000 1.190000e-07 1.2000 1.190300e-07 0.0000 1.193750e-07 0.0000 1.194050e-07 1.2000 1.198750e-07 1.2000 1.199050e-07 0.0000 1.200000e-07 0.0000 1.200300e-07 1.2000 1.203750e-07 1.2000 1.204050e-07 0.0000 1.208750e-07 0.0000 1.209050e-07 1.2000 1.210000e-07 1.2000 1.210300e-07 0.0000 1.213750e-07 0.0000 1.214050e-07 1.2000 1.218750e-07 1.2000 1.219050e-07 0.0000 1.223750e-07 0.0000 1.224050e-07 1.2000 1.228750e-07 1.2000 1.229050e-07 0.0000 1.233750e-07 0.0000 1.234050e-07 1.2000 1.238750e-07 1.2000 1.239050e-07 0.0000 1.243750e-07 0.0000 1.244050e-07 1.2000 1.248750e-07 1.2000 1.249050e-07 0.0000 1.250000e-07 0.0000 1.250300e-07 1.2000 1.253750e-07 1.2000 1.254050e-07 0.0000 1.255000e-07 0.0000 1.255300e-07 1.2000 1.258750e-07 1.2000 1.259050e-07 0.0000 1.260000e-07 0.0000 1.260300e-07 1.2000 1.263750e-07 1.2000 1.264050e-07 0.0000 1.265000e-07 0.0000 1.265300e-07 1.2000 1.268750e-07 1.2000 1.269050e-07 0.0000 1.270000e-07 0.0000 1.270300e-07 1.2000 1.273750e-07 1.2000 1.274050e-07 0.0000 1.275000e-07 0.0000 1.275300e-07 1.2000 1.278750e-07 1.2000 1.279050e-07 0.0000 1.283750e-07 0.0000 1.284050e-07 1.2000 1.285000e-07 1.2000 1.285300e-07 0.0000 1.288750e-07 0.0000 1.289050e-07 1.2000 1.290000e-07 1.2000 1.290300e-07 0.0000 1.293750e-07 0.0000 1.294050e-07 1.2000 1.295000e-07 1.2000 1.295300e-07 0.0000 1.298750e-07 0.0000 1.299050e-07 1.2000 1.300000e-07 1.2000 1.300300e-07 0.0000 1.303750e-07 0.0000 1.304050e-07 1.2000 1.305000e-07 1.2000 1.305300e-07 0.0000 1.308750e-07 0.0000 1.309050e-07 1.2000 1.313750e-07 1.2000 1.314050e-07 0.0000 1.318750e-07 0.0000 1.319050e-07 1.2000 1.320000e-07 1.2000 1.320300e-07 0.0000 1.323750e-07 0.0000 1.324050e-07 1.2000 1.325000e-07 1.2000 1.325300e-07 0.0000 1.328750e-07 0.0000 1.329050e-07 1.2000 1.330000e-07 1.2000 1.330300e-07 0.0000 1.333750e-07 0.0000 1.334050e-07 1.2000 1.335000e-07 1.2000 1.335300e-07 0.0000 1.338750e-07 0.0000 1.339050e-07 1.2000 1.343750e-07 1.2000 1.344050e-07 0.0000 1.345000e-07 0.0000 1.345300e-07 1.2000 1.348750e-07 1.2000 1.349050e-07 0.0000 1.353750e-07 0.0000 1.354050e-07 1.2000 1.355000e-07 1.2000 1.355300e-07 0.0000 1.358750e-07 0.0000 1.359050e-07 1.2000 1.365000e-07 1.2000)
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
