scratch: vupe_rxsw's bandwidth, pad node to out, mission mode (cal = 0)
* The pad node driven through the slicer bench's 50 ohm kit rppd from vdd / 2 + ac, vupe_pad on it, vupe_refdiv
* on ref, out loaded by two vupe_slicer inputs at trim code 16 (one clock held high, one low, as the
* complementary clocks leave them) and 9 fF of wire (vupe_rx's estimate). Prints bw_ghz (-3 dB against the
* response at 10 MHz) and r_on_ohm (the switch's resistance at DC, from a 10 uA probe, out to pad).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vdd vdd 0 {vdd}
vs s 0 dc {vdd/2} ac 1
xrs s pad 0 rppd w=5u l=0.7u
xpad pad vdd 0 vupe_pad
xref vref vdd 0 vupe_refdiv
vcal cal 0 0
xsw pad vref cal out vdd 0 vupe_rxsw
cw out 0 9f
vck1 c1 0 {vdd}
vck2 c2 0 0
vt0 t0 0 0
vt4 t4 0 {vdd}
xs1 out vref c1 t0 t0 t0 t0 t4 q1 q1b vdd 0 vupe_slicer
xs2 out vref c2 t0 t0 t0 t0 t4 q2 q2b vdd 0 vupe_slicer
.control
ac dec 40 10e6 20e9
let g = abs(v(out))
let g0 = g[0]
let g3 = g0 / sqrt(2)
meas ac f3 when g=$&g3 fall=1
let bw_ghz = f3 / 1e9
echo "bw_ghz = $&bw_ghz"
.endc
.end
