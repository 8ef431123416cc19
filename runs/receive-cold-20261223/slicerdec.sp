scratch: vupe_slicer's decision time, in - ref alternating +vd / -vd a clock, code 16, no mismatch
* in through a kit 50 ohm rppd with 150 fF of kit MIM (the bench slicer's source), ref through the same 50 ohm and 150 fF
* (vupe_rx's matched reference path), clk from a 40 ps pulse through kit inv_2 and inv_4, q into a kit flop on
* clk, qb into a kit inverter, the slicer on its own supply vdds. vd from --at (default 20 mV). Prints, for
* the 5th and 6th rising edges of clk (in = ref + vd, then ref - vd): tq_rise_ps, tq_fall_ps (clk at vdd / 2 to
* q at vdd / 2), is_ua (vdds's mean current over 4 periods), and clk_rise_ff / clk_fall_ff (the charge into the
* clock pin over its rising edge and its falling edge before the 6th rising one, over vdd: its load).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vd = 20m
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vin vin_s 0 pulse({vdd/2 + vd} {vdd/2 - vd} 0.8n 40p 40p 960p 2n)
xrin vin_s in 0 rppd w=5u l=0.7u
xcin in 0 cap_cmim w=10u l=10u
vref vref_s 0 {vdd/2}
xrref vref_s ref 0 rppd w=5u l=0.7u
xcref ref 0 cap_cmim w=10u l=10u
vck ck_s 0 pulse(0 {vdd} 0.1n 40p 40p 460p 1n)
xck1 ck_b ck_s vdd 0 sg13g2_inv_2
xck2 clk ck_b vdd 0 sg13g2_inv_4
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
vmclk clk clkd 0
xdut in ref clkd t0 t1 t2 t3 t4 q qb vdds 0 vupe_slicer
xff qf clk q rstn vdd 0 sg13g2_dfrbpq_1
xtie rstn vdd 0 sg13g2_tiehi
xiqb qbl qb vdd 0 sg13g2_inv_1
.control
tran 2p 8.2n 0 10p
let vh = v(vdd)[0] / 2
meas tran c5 when v(clk)=$&vh rise=5
meas tran c6 when v(clk)=$&vh rise=6
meas tran qr when v(q)=$&vh rise=1 td=$&c5
meas tran qf when v(q)=$&vh fall=1 td=$&c6
let tq_rise_ps = (qr - c5) * 1e12
let tq_fall_ps = (qf - c6) * 1e12
meas tran is avg i(vdds) from=4.1n to=8.1n
let is_ua = -is * 1e6
echo "tq_rise_ps = $&tq_rise_ps"
echo "tq_fall_ps = $&tq_fall_ps"
echo "is_ua = $&is_ua"
let t5a = c5 - 60p
let t5b = c5 + 200p
let t6a = c6 - 500p - 60p
let t6b = c6 - 500p + 200p
meas tran qclr integ i(vmclk) from=$&t5a to=$&t5b
meas tran qclf integ i(vmclk) from=$&t6a to=$&t6b
let clk_rise_ff = qclr / v(vdd)[0] * 1e15
let clk_fall_ff = -qclf / v(vdd)[0] * 1e15
echo "clk_rise_ff = $&clk_rise_ff"
echo "clk_fall_ff = $&clk_fall_ff"
.endc
.end
