scratch: vupe_clkrx alone, a 1 GHz sine through 50 ohm into vupe_pad, vref from vupe_refdiv
* amp (the sine's amplitude, V) and offs (the sine's mean minus vdd / 2, V) from --at; ck and ckb each on a
* 2u / 4u inverter and 10 fF; the receiver on its own supply vddr. From the operating point with the sine at
* its mean (0 V of ac at t = 0: the sine starts at its mean, rising). Prints, over the periods from 10 to 20 ns:
*   ck_duty_pct, delay_ps (the pad rising through its mean to ck rising through vdd / 2, the mean over the
*   periods), irx_ua (vddr's mean current); and ck_duty_early_pct over 3 to 6 ns (the start).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param amp = 0.48
.param offs = 0
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vs s 0 sin({vdd/2 + offs} {amp} 1e9 0 0 0)
xrs s pad 0 rppd w=5u l=0.7u
xpad pad vdd 0 vupe_pad
xref vref vdd 0 vupe_refdiv
xdut pad vref ck ckb vddr 0 vupe_clkrx
xl1n ckl ck 0 0 sg13_lv_nmos w=2u l=0.13u
xl1p ckl ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xl2n ckbl ckb 0 0 sg13_lv_nmos w=2u l=0.13u
xl2p ckbl ckb vdd vdd sg13_lv_pmos w=4u l=0.13u
cl1 ck 0 10f
cl2 ckb 0 10f
.control
tran 1.3p 20.2n 0 5p
let vh = v(vdd)[0] / 2
let pm = v(vdd)[0] / 2
meas tran padmean avg v(pad) from=10n to=20n
meas tran irx avg i(vddr) from=10n to=20n
let irx_ua = -irx * 1e6
meas tran tp1 when v(pad)=$&padmean rise=11
meas tran tc1 when v(ck)=$&vh rise=1 td=$&tp1
let delay_ps = (tc1 - tp1) * 1e12
echo "delay_ps = $&delay_ps"
echo "irx_ua = $&irx_ua"
linearize v(ck)
let n = length(time)
let tk = time
let w = (tk ge 10n) and (tk lt 20n)
let ck_duty_pct = 100 * mean((v(ck) gt $&tran1.vh) and w) / mean(w)
let w2 = (tk ge 3n) and (tk lt 6n)
let ck_duty_early_pct = 100 * mean((v(ck) gt $&tran1.vh) and w2) / mean(w2)
echo "ck_duty_pct = $&ck_duty_pct"
echo "ck_duty_early_pct = $&ck_duty_early_pct"
.endc
.end
