vupe deskew bench: delay from in to cke over the 64 codes of vupe_deskew
* Usage: signoff sim CONFIG deskew --corner tt|slow|fast (signoff supplies the models, the
*   temperature, {vdd} and the cells vupe_deskew, vupe_slicer and vupe_refdiv).
* Purpose: the deskew rows. For each code 0..63 the delay from in to cke at vdd/2 is measured on
*   a rising and on a falling edge; the deck prints
*     range_ui    = min over the two edges of (delay(63) - delay(0)) / UI
*     max_step_ps = max over edges and codes c=1..63 of (delay(c) - delay(c-1))
*     min_step_ps = min over edges and codes c=1..63 of (delay(c) - delay(c-1))
*   and echoes the delay table for the log.
* Stimulus: a 1 GHz clock, 0 to vdd with 40 ps edges, through two kit inverters (inv_4) into in,
*   as the forwarded-clock receiver's output would drive it. Each code bit comes from a DC source
*   through a kit inverter (inv_1), so the source holds the complement of the bit; a .control loop
*   alters those sources for each code and reruns the transient.
* Loads: cke and cko each drive the clock pin of one vupe_slicer (in and ref at vdd/2 from
*   vupe_refdiv, trim pins at code 16 through kit inverters) and 4 fF of wire.

* ---------------------------------------------------------------- Sources
.param tper = 1n          $ clock period (half-rate clock of the 2 Gb/s lane)
.param tedge = 40p        $ source edges, 10-90 %
.param tstart = 200p      $ first rising edge of the source
.param tstop = 4.6n       $ the second falling edge of in (1.75 ns) plus the longest delay at slow
.param tmax = 5p          $ largest time step (about 10 points on each edge)
.param ui = 500p          $ unit interval
.param cwire = 4f         $ wire from the deskew line to each slicer's clock pin (as in vupe_rx)

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
* code sources: vcN holds not(kN), the kit inverter restores kN (start at code 0: all at vdd)
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vc5 c5 0 {vdd}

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
* (4 fF each, deskew to slicer clock pin). Both slicers see in = ref = vdd/2 from vupe_refdiv (a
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
.csparam tstop_v = {tstop}
.csparam tmax_v = {tmax}
.csparam ui_v = {ui}
.control
op
let vsup0 = v(vdd)
set vsup = "$&vsup0"
destroy all
let vsup = $vsup
let vh = vsup/2
let dr = vector(64)*0
let df = vector(64)*0
let nbad = 0
let code = 0
while code < 64
  * bit b of the code is floor(code/2^b) mod 2; its source holds vdd*(1 - bit)
  let rest = code
  let b = 0
  while b < 6
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let vset = vsup*(1 - bit)
    set bs = "$&b"
    alter vc$bs dc = $&vset
    let b = b + 1
  end
  tran $&tmax_v $&tstop_v
* ---------------------------------------------------------------- Measures
* second rising and second falling edge of in against the second of the same sense at cke: cke
* rests low before the first edge, so edge n at cke answers edge n at in even when the delay is
* longer than a clock period
  let dre = -1
  let dfe = -1
  meas tran dre trig v(in) val=$&vh rise=2 targ v(cke) val=$&vh rise=2
  meas tran dfe trig v(in) val=$&vh fall=2 targ v(cke) val=$&vh fall=2
  set cs = "$&code"
  if dre > 0 & dfe > 0
    let dr[$cs] = dre
    let df[$cs] = dfe
  else
    let nbad = nbad + 1
  end
  destroy all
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
let rmin = vecmin(rr)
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
if nbad = 0
  echo "range_ui = $&range_ui"
  echo "max_step_ps = $&max_step_ps"
  echo "min_step_ps = $&min_step_ps"
  echo "delay0_rise_ps = $&delay0_rise_ps"
  echo "delay0_fall_ps = $&delay0_fall_ps"
  echo "delay63_rise_ps = $&delay63_rise_ps"
  echo "delay63_fall_ps = $&delay63_fall_ps"
else
  echo "deskew bench: $&nbad codes without a measured edge; no figures printed"
end
.endc
.end
