vupe deskew bench: delay from in to cke over the 64 codes of vupe_deskew, all codes in one transient
* Usage: signoff sim CONFIG deskew --corner tt|slow|fast (signoff supplies the models, the
*   temperature, {vdd} and the cells vupe_deskew, vupe_slicer and vupe_refdiv).
* Purpose: the deskew rows, and the clock shape that the slicers see. For each code 0..63 the
*   delay from in to cke at vdd/2 is measured on one rising and one falling edge; the deck prints
*     range_ui    = min over the two edges of (delay(63) - delay(0)) / UI
*     max_step_ps = max over edges and codes c=1..63 of (delay(c) - delay(c-1))
*     min_step_ps = min over edges and codes c=1..63 of (delay(c) - delay(c-1))
*   and, for the log (no row holds them):
*     cke_duty_pct      = (cke fall - cke rise) / tper * 100 at code 0; in_duty_pct the same for in
*     cke_duty_worst_pct = the code's cke duty farthest from 50 %, worst_duty_code its code
*     cke_cko_ps        = cko rise - cke rise at code 0 (the odd slicer's sampling edge after the
*                         even one's); cke_cko_dev_ps = cke_cko_ps - tper/2
*     cke_cko_dev_worst_ps = the deviation of largest magnitude over the codes (signed),
*                         worst_cko_code its code
*   and the delay table (ps).
* Stimulus: in is driven through two kit inverters (inv_4) from a pulse source, 0 to vdd with
*   40 ps edges, as the forwarded-clock receiver's output would drive it. One transient, the
*   circuit parsed once, is cut into 64 slots of length tslot, one a code: slot n holds code n,
*   and in makes one rising edge tcode after the slot's start and one falling edge tper/2 later
*   (the high phase of the 1 GHz clock). Each code bit comes from a pulse source through a kit
*   inverter (inv_1), so the source holds the complement of the bit; bit b changes every 2^b
*   slots, at the slots' starts, when no edge is inside the line's loaded stages.
*   tslot is set at each corner from a first short transient at code 63 (the longest delay):
*   tslot = the later of cke's fall and cko's rise in that transient (from its start) + tmargin,
*   rounded up to 10 ps, so every edge of a code has reached cke and cko before the next code.
*   tcode = 500 ps lets the code lines settle after a change (16u/32u line drivers behind a
*   1u/2u input inverter): with 150 ps the rising edge of code 4 (three bits changing) came
*   5 ps early at tt (scratch run, codes 0..7); 400 ps and 500 ps agreed with the earlier bench
*   of one transient a code within 0.1 ps at tt. (These comparisons, and those below, were run
*   before vupe_deskew carried its estimated wiring, up to 27 fF on a code line; not rerun since.)
*   tmax = 8 ps: against 5 ps (scratch, tt, codes 0..7) every delay was 0.7..0.9 ps longer and
*   every step within 0.1 ps; 20 ps moved steps by 1 ps and is not used.
*   Against the earlier bench (one transient a code, the second edges of a running 1 GHz clock,
*   tmax 5 ps; scratch runs with this deck's loads at codes 0, 3, 4, 31, 32, 63), this deck's
*   delays were 0.0..0.7 ps longer at slow and 0.3..1.3 ps longer at fast, the steps 3 -> 4 and
*   31 -> 32 within 0.25 ps, cke's duty within 0.03 % and the cke-to-cko spacing within 0.35 ps.
* Cost (signoff sim, one corner a command, on 8 cores shared with other heavy runs, 2026-12-20,
*   with vupe_deskew's wiring): tt 7.9 min wall and 6.8 min of CPU, slow 9.4 and 8.3, fast 7.1 and
*   6.5. The earlier bench took about 20 min a corner.
* Loads: cke and cko each drive the clock pin of one vupe_slicer (in and ref at vdd/2 from
*   vupe_refdiv, trim pins at code 16 through kit inverters) and 7 fF of wire.

* ---------------------------------------------------------------- Sources
.param tper = 1n          $ clock period (half-rate clock of the 2 Gb/s lane); in is high tper/2
.param tedge = 40p        $ source edges, 10-90 %
.param tcode = 500p       $ from a slot's start (code change) to in's rising source edge
.param tmargin = 50p      $ from code 63's last cke/cko edge to the next code change
.param tprobe = 4n        $ length of the code-63 transient (covers a delay up to about 2.9 ns)
.param tmax = 8p          $ largest time step (4 to 8 points on each edge of cke; see Stimulus)
.param ui = 500p          $ unit interval
.param cwire = 7f         $ wire from the deskew line to each slicer's clock pin (as in vupe_rx)

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
* in's source and the code sources: a single pulse and code 63 for the first transient; the
*   .control block sets the 64-slot pulses once tslot is known
vsrc src 0 pulse(0 {vdd} {tcode} {tedge} {tedge} {tper/2-tedge} 1u)
* code sources: vcN holds not(kN), the kit inverter restores kN
vc0 c0 0 pulse(0 0 0 {tedge} {tedge} 1u 2u)
vc1 c1 0 pulse(0 0 0 {tedge} {tedge} 1u 2u)
vc2 c2 0 pulse(0 0 0 {tedge} {tedge} 1u 2u)
vc3 c3 0 pulse(0 0 0 {tedge} {tedge} 1u 2u)
vc4 c4 0 pulse(0 0 0 {tedge} {tedge} 1u 2u)
vc5 c5 0 pulse(0 0 0 {tedge} {tedge} 1u 2u)

* ---------------------------------------------------------------- Circuit
* clock path: source -> inv_4 -> inv_4 -> in
xb1 srcb src vdd 0 sg13g2_inv_4
xb2 in srcb vdd 0 sg13g2_inv_4
* code drivers
xk0 k0 c0 vdd 0 sg13g2_inv_1
xk1 k1 c1 vdd 0 sg13g2_inv_1
xk2 k2 c2 vdd 0 sg13g2_inv_1
xk3 k3 c3 vdd 0 sg13g2_inv_1
xk4 k4 c4 vdd 0 sg13g2_inv_1
xk5 k5 c5 vdd 0 sg13g2_inv_1

xdut in k0 k1 k2 k3 k4 k5 cke cko vdd 0 vupe_deskew

* loads: the clock pins of the even (cke) and odd (cko) slicers, with vupe_rx's wire estimate
* (7 fF each, deskew to slicer clock pin). Both slicers see in = ref = vdd/2 from vupe_refdiv (a
* kit-resistor divider with kit decoupling); trim code 16 (t4 high, t0..t3 low) from kit inverters.
xref mid vdd 0 vupe_refdiv
xtlo tlo vdd vdd 0 sg13g2_inv_1
xthi thi 0 vdd 0 sg13g2_inv_1
xse mid mid cke tlo tlo tlo tlo thi qe qeb vdd 0 vupe_slicer
xso mid mid cko tlo tlo tlo tlo thi qo qob vdd 0 vupe_slicer
xce cke 0 cparasitic c={cwire}
xco cko 0 cparasitic c={cwire}

* ---------------------------------------------------------------- Analysis
* the settings as vectors for the .control block
.csparam tper_v = {tper}
.csparam tedge_v = {tedge}
.csparam tcode_v = {tcode}
.csparam tmargin_v = {tmargin}
.csparam tprobe_v = {tprobe}
.csparam tmax_v = {tmax}
.csparam ui_v = {ui}
.control
op
let vsup0 = v(vdd)
set vsup = "$&vsup0"
destroy all
let vsup = $vsup
let vh = vsup/2
let nbad = 0
* (1) code 63 alone (all code sources low), one rising and one falling edge of in
tran $&tmax_v $&tprobe_v
let p63r = -1
let p63f = -1
let p63cf = -1
let p63ko = -1
meas tran p63r trig v(in) val=$&vh rise=1 targ v(cke) val=$&vh rise=1
meas tran p63f trig v(in) val=$&vh fall=1 targ v(cke) val=$&vh fall=1
meas tran p63cf when v(cke)=$&vh fall=1
meas tran p63ko when v(cko)=$&vh rise=1
set s_p63r = "$&p63r"
set s_p63f = "$&p63f"
set s_p63cf = "$&p63cf"
set s_p63ko = "$&p63ko"
destroy all
let p63r = $s_p63r
let p63f = $s_p63f
let p63cf = $s_p63cf
let p63ko = $s_p63ko
* the slot ends tmargin after the later of cke's fall and cko's rise at code 63 (times from the
* slot's start, so the source-to-in delay is included), rounded up to 10 ps
if p63r > 0 & p63f > 0 & p63cf > 0 & p63ko > 0
  let tlast = p63cf
  if p63ko > p63cf
    let tlast = p63ko
  end
else
  let nbad = nbad + 1
  let tlast = tprobe_v
end
let tslot = 1e-11*ceil((tlast + tmargin_v)/1e-11)
let tstop = 64*tslot
let thi = tper_v/2 - tedge_v
* (2) the 64 codes: in pulses once a slot; bit b of the slot's number on source vcb
alter @vsrc[pulse] = [ 0 $&vsup $&tcode_v $&tedge_v $&tedge_v $&thi $&tslot ]
* (the six alters are written out: ngspice reads "$x[...]" as an index into a variable)
let tb0 = tslot
let tb1 = 2*tslot
let tb2 = 4*tslot
let tb3 = 8*tslot
let tb4 = 16*tslot
let tb5 = 32*tslot
let pw0 = tb0 - tedge_v
let pw1 = tb1 - tedge_v
let pw2 = tb2 - tedge_v
let pw3 = tb3 - tedge_v
let pw4 = tb4 - tedge_v
let pw5 = tb5 - tedge_v
let pe0 = 2*tb0
let pe1 = 2*tb1
let pe2 = 2*tb2
let pe3 = 2*tb3
let pe4 = 2*tb4
let pe5 = 2*tb5
alter @vc0[pulse] = [ $&vsup 0 $&tb0 $&tedge_v $&tedge_v $&pw0 $&pe0 ]
alter @vc1[pulse] = [ $&vsup 0 $&tb1 $&tedge_v $&tedge_v $&pw1 $&pe1 ]
alter @vc2[pulse] = [ $&vsup 0 $&tb2 $&tedge_v $&tedge_v $&pw2 $&pe2 ]
alter @vc3[pulse] = [ $&vsup 0 $&tb3 $&tedge_v $&tedge_v $&pw3 $&pe3 ]
alter @vc4[pulse] = [ $&vsup 0 $&tb4 $&tedge_v $&tedge_v $&pw4 $&pe4 ]
alter @vc5[pulse] = [ $&vsup 0 $&tb5 $&tedge_v $&tedge_v $&pw5 $&pe5 ]
tran $&tmax_v $&tstop
* ---------------------------------------------------------------- Measures
* slot n starts at n*tslot; its edges are the first of each sense after that time
let dr = vector(64)*0
let df = vector(64)*0
let duty = vector(64)*0
let dcko = vector(64)*0
let induty = vector(64)*0
let code = 0
while code < 64
  let t0 = code*tslot
  let t1 = t0 + tslot
  let ir = -1
  let ifl = -1
  let cr = -1
  let cf = -1
  let ko = -1
  meas tran ir when v(in)=$&vh rise=1 td=$&t0
  meas tran ifl when v(in)=$&vh fall=1 td=$&t0
  meas tran cr when v(cke)=$&vh rise=1 td=$&t0
  meas tran cf when v(cke)=$&vh fall=1 td=$&t0
  meas tran ko when v(cko)=$&vh rise=1 td=$&t0
  set cs = "$&code"
  * a code counts only with all five crossings found, in order, inside its own slot
  if ir > t0 & ifl > ir & cr > ir & cf > cr & cf > ifl & ko > cr & cf < t1 & ko < t1
    let dr[$cs] = cr - ir
    let df[$cs] = cf - ifl
    let duty[$cs] = (cf - cr)/tper_v*100
    let induty[$cs] = (ifl - ir)/tper_v*100
    let dcko[$cs] = ko - cr
  else
    let nbad = nbad + 1
  end
  let code = code + 1
end
* delay table for the log (ps)
let dr_ps = dr*1e12
let df_ps = df*1e12
print dr_ps df_ps
* steps between adjacent codes, both edges
let sr = dr[1,63] - dr[0,62]
let sf = df[1,63] - df[0,62]
let rr = (dr[63] - dr[0])/ui_v
let rf = (df[63] - df[0])/ui_v
let rmin = rr
if rf < rr
  let rmin = rf
end
let range_ui = rmin
let smax = vecmax(sr)
if vecmax(sf) > smax
  let smax = vecmax(sf)
end
let smin = vecmin(sr)
if vecmin(sf) < smin
  let smin = vecmin(sf)
end
let max_step_ps = smax*1e12
let min_step_ps = smin*1e12
let delay0_rise_ps = dr[0]*1e12
let delay0_fall_ps = df[0]*1e12
let delay63_rise_ps = dr[63]*1e12
let delay63_fall_ps = df[63]*1e12
let probe63_rise_ps = p63r*1e12
let probe63_fall_ps = p63f*1e12
let tslot_ps = tslot*1e12
* duty and cke-to-cko spacing: code 0 and the code farthest from 50 % / from tper/2
let cke_duty_pct = duty[0]
let in_duty_pct = induty[0]
let cke_cko_ps = dcko[0]*1e12
let cke_cko_dev_ps = (dcko[0] - tper_v/2)*1e12
let ddev = abs(duty - 50)
let cdev = abs(dcko - tper_v/2)
let wd = 0
let wc = 0
let code = 1
while code < 64
  set cs = "$&code"
  set ws = "$&wd"
  set wcs = "$&wc"
  if ddev[$cs] > ddev[$ws]
    let wd = code
  end
  if cdev[$cs] > cdev[$wcs]
    let wc = code
  end
  let code = code + 1
end
set ws = "$&wd"
set wcs = "$&wc"
let cke_duty_worst_pct = duty[$ws]
let worst_duty_code = wd
let cke_cko_dev_worst_ps = (dcko[$wcs] - tper_v/2)*1e12
let worst_cko_code = wc
if nbad = 0
  echo "range_ui = $&range_ui"
  echo "max_step_ps = $&max_step_ps"
  echo "min_step_ps = $&min_step_ps"
  echo "delay0_rise_ps = $&delay0_rise_ps"
  echo "delay0_fall_ps = $&delay0_fall_ps"
  echo "delay63_rise_ps = $&delay63_rise_ps"
  echo "delay63_fall_ps = $&delay63_fall_ps"
  echo "probe63_rise_ps = $&probe63_rise_ps"
  echo "probe63_fall_ps = $&probe63_fall_ps"
  echo "tslot_ps = $&tslot_ps"
  echo "in_duty_pct = $&in_duty_pct"
  echo "cke_duty_pct = $&cke_duty_pct"
  echo "cke_duty_worst_pct = $&cke_duty_worst_pct"
  echo "worst_duty_code = $&worst_duty_code"
  echo "cke_cko_ps = $&cke_cko_ps"
  echo "cke_cko_dev_ps = $&cke_cko_dev_ps"
  echo "cke_cko_dev_worst_ps = $&cke_cko_dev_worst_ps"
  echo "worst_cko_code = $&worst_cko_code"
else
  echo "deskew bench: $&nbad codes without a measured edge; no figures printed"
end
.endc
.end
