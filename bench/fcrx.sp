vupe fcrx bench: the forwarded-clock receiver at the far end of the package trace, into a lane's deskew line
* Usage: signoff sim CONFIG fcrx --corner tt|slow|fast [--at temp=-20] (signoff supplies the models, the
*   temperature, {vdd} and the cells vupe_txdrv, vupe_pad, vupe_refdiv, vupe_clkrx, vupe_rxsw,
*   vupe_deskew and vupe_slicer; the deck includes the levels spice/vupe_fcrx.spice and spice/vupe_rx.spice
*   and the trace bench/channel.spice).
* Purpose: the forwarded clock as the slice receives it: a 1 GHz clock sent by vupe_txdrv through vupe_pad
*   and channel_15mm into vupe_fcrx, whose ck drives a data lane's vupe_rx (its deskew line at code 32 and
*   both slicers). Figures, over the window twin (twin0 to twin0 + twin, 20 clock periods):
*     ck_periods  = the number of the window's 20 periods (1 ns slices from twin0) in which ck (vupe_fcrx's
*                   output) rises above 0.9 vdd and falls below 0.1 vdd: 20 when ck swings through both
*                   every period, fewer when a period is lost or ck does not reach the rails' 10 %;
*     cke_periods = the same for cke (the deskew line's output, the even slicer's clock pin);
*     ck_duty_pct, cke_duty_pct = the share of the window that ck, cke spend above vdd / 2 (for the log);
*     pad_min_v, pad_max_v = the received clock's extremes at vupe_fcrx's pad (for the log).
*   The figures are taken on the transient put on the even grid of its output step tlin (linearize); a
*   1 ns slice holds one whole cycle of the 1 GHz clock whatever its phase, so no edge is lost or counted
*   twice at a slice's ends.
* Stimulus: a 1 GHz pulse source with 40 ps edges through kit inverters (inv_2, then inv_8) into the
*   clock lane's vupe_txdrv: the transmitter's pulse-width shaping of 1010 is a 50 % square wave at any
*   code (each UI's bit for PW, then its complement, which is the next UI's bit), so kit inverters stand
*   for vupe_tx's generator; the clock lane's two neighbour lines held low by vupe_txdrv (inputs from a
*   kit tie cell), each ending in vupe_pad, as in bench lane's deck.
* Loads: ck into vupe_rx's ckin (its 10 fF of wire, the deskew line at code 32 and both slicers' clock
*   pins, trims at 16, cal low); the rx lane's pad on a 50 ohm kit resistor (rppd) to a vdd / 2 source,
*   so that its slicers see a steady input; qe, qo into kit flops (sg13g2_dfrbpq_1) on cke, cko, as the
*   deserialiser takes them. ckb carries vupe_fcrx's own dummy load.

.param tper = 1n          $ clock period (the half-rate clock of the 2 Gb/s lane)
.param tedge = 40p        $ source edges, 10-90 %
.param tck0 = 200p        $ first rising edge of the source
.param twin0 = 10n        $ start of the counted window: 10 periods for the pad's mean and the line to settle
.param twin = 20n         $ the counted window, 20 periods
.param tlin = 1.3p        $ the transient's output step, on which linearize puts the waveforms: not a
*                           divisor of tper, so that the duty's share is not quantized by whole steps
.param tmaxs = 10p        $ largest time step
.csparam twin0 = {twin0}
.csparam twin = {twin}
.csparam tlin = {tlin}
.csparam tmaxs = {tmaxs}
.csparam tper = {tper}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/vupe_fcrx.spice
.include spice/vupe_rx.spice
.include bench/channel.spice

* ---------------------------------------------------------------- Sources
vdd vdd 0 {vdd}
vck cks 0 pulse(0 {vdd} {tck0} {tedge} {tedge} {tper/2 - tedge} {tper})
vmid mid 0 {vdd/2}

* ---------------------------------------------------------------- Circuit
* the clock lane's transmitter: kit inverters into vupe_txdrv and its pad
xck1 ckb1 cks vdd 0 sg13g2_inv_2
xck2 cktx ckb1 vdd 0 sg13g2_inv_8
xdrv cktx padtx vdd 0 vupe_txdrv
xptx padtx vdd 0 vupe_pad
* the trace, its neighbour lines held low at the near end, padded at the far end
xch padtx padrx n1tx n1rx n2tx n2rx 0 channel_15mm
xtlo lo vdd 0 sg13g2_tielo
xn1d lo n1tx vdd 0 vupe_txdrv
xn1p n1tx vdd 0 vupe_pad
xn1r n1rx vdd 0 vupe_pad
xn2d lo n2tx vdd 0 vupe_txdrv
xn2p n2tx vdd 0 vupe_pad
xn2r n2rx vdd 0 vupe_pad
* the receiver and its next stage, a data lane's vupe_rx: deskew code 32 (k5 high), trims 16 (t4 high),
* cal low
xfc padrx ck ckb vdd 0 vupe_fcrx
xthi hi vdd 0 sg13g2_tiehi
xrp mid padd 0 rppd w=5u l=0.7u
xrx padd ck lo lo lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi qe qo cke cko vdd 0 vupe_rx
xqef qef cke qe hi vdd 0 sg13g2_dfrbpq_1
xqof qof cko qo hi vdd 0 sg13g2_dfrbpq_1

* ---------------------------------------------------------------- Analysis
.save v(ck) v(cke) v(padrx) v(vdd)
.control
let tstop = twin0 + twin + 0.5n
tran $&tlin $&tstop 0 $&tmaxs
let vh = v(vdd)[0] / 2
let v90 = 0.9 * v(vdd)[0]
let v10 = 0.1 * v(vdd)[0]
let t1 = twin0 + twin
let nper = twin / tper
meas tran pad_min_v min v(padrx) from=$&twin0 to=$&t1
meas tran pad_max_v max v(padrx) from=$&twin0 to=$&t1
* linearize makes a new plot: the window's and thresholds' values go along as shell variables
set sw0 = "$&twin0"
set sw1 = "$&t1"
set svh = "$&vh"
set sv90 = "$&v90"
set sv10 = "$&v10"
set stp = "$&tper"
set snp = "$&nper"
linearize v(ck) v(cke)
let n = length(time)
let tk = time[1,n-1]
let win = (tk ge $sw0) and (tk lt $sw1)
* a period counts when the signal rises above 0.9 vdd and falls below 0.1 vdd within it: each 1 ns slice
* [twin0 + k tper, twin0 + (k + 1) tper) holds one whole cycle of a 1 GHz clock whatever its phase; hi1 and
* lo1 start each slice at failing values, so a waveform that cannot be read counts no period
let ck_periods = 0
let cke_periods = 0
let k = 0
while k lt $snp
  let ta = $sw0 + k * $stp
  let m = (tk ge ta) and (tk lt (ta + $stp))
  let hi1 = 0
  let lo1 = 10
  let hi1 = vecmax(v(ck)[1,n-1] * m - 10 * (1 - m))
  let lo1 = vecmin(v(ck)[1,n-1] * m + 10 * (1 - m))
  if (hi1 gt $sv90) and (lo1 lt $sv10)
    let ck_periods = ck_periods + 1
  end
  let hi1 = 0
  let lo1 = 10
  let hi1 = vecmax(v(cke)[1,n-1] * m - 10 * (1 - m))
  let lo1 = vecmin(v(cke)[1,n-1] * m + 10 * (1 - m))
  if (hi1 gt $sv90) and (lo1 lt $sv10)
    let cke_periods = cke_periods + 1
  end
  let k = k + 1
end
let ck_duty_pct = 100 * mean((v(ck)[1,n-1] gt $svh) and win) / mean(win)
let cke_duty_pct = 100 * mean((v(cke)[1,n-1] gt $svh) and win) / mean(win)
echo "ck_periods = $&ck_periods"
echo "cke_periods = $&cke_periods"
echo "ck_duty_pct = $&ck_duty_pct"
echo "cke_duty_pct = $&cke_duty_pct"
.endc
.end
