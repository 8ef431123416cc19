vupe pwgen bench: pulse width of vupe_pwgen over its 16 codes, both UIs, both data values
* Usage: signoff sim CONFIG pwgen --corner tt|slow|fast (signoff supplies the models, the
*   temperature, {vdd} and the cells vupe_txmux, vupe_pwgen and, once they exist, vupe_txdrv
*   and vupe_pad).
* Purpose: the pulse-width rows. PW of a UI is the time from the data edge at the UI's start to
*   the complement edge inside it, at out, at vdd/2. Four cases are measured for each code:
*   UI0 (ck high) and UI1 (ck low), each with bit 1 and with bit 0, each preceded by an equal
*   bit (so that the data edge exists) and by an unequal one before that (so that no edge of
*   the same sense lies within a UI before the data edge). The deck prints
*     pw_min_pct      = max over the four cases of PW(code 0) / UI * 100
*     pw_max_pct      = min over the four cases of PW(code 15) / UI * 100
*     pw_max_step_pct = max over cases and codes c=1..15 of (PW(c) - PW(c-1)) / UI * 100
*     pw_min_step_pct = min over cases and codes c=1..15 of (PW(c) - PW(c-1)) / UI * 100
*     latency_ps      = ck edge to out data edge, UI0 bit 1, code 0 (for the neighbours)
*     edge_errors     = codes whose out showed other than 20 edges in one 16-UI pattern period
*                       (16 complement edges and 4 data edges: an extra edge is a glitch)
*   and echoes the PW table (code against the four cases, % of the UI) for the log.
* Stimulus: ck and ckb from complementary 1 GHz pulse sources (40 ps edges) through one kit
*   inv_8 each, which drives the clock pins of vupe_txmux and vupe_pwgen. The clock starts at
*   tck0 from rest, so the first edge at out is the complement edge that ends the UI before
*   the first clock edge's UI: it fixes where every later UI's complement edge falls (anchor).
*   d0 and d1 (1 Gb/s each) come from PWL sources through kit buf_2, launched dlaunch after
*   each rising clock edge of the source, repeating every 8 clock periods. vupe_txmux sends
*   d1 of cycle k while ck is low in cycle k and d0 of cycle k while ck is high in cycle k+1,
*   so the serial pattern at q (UI n: n even = ck high of cycle n/2, n odd = ck low) is
*     s = 0 1 0 1 0 1 1 1 0 0 0 0 1 1 1 0 (repeating),
*   with the measured cases n = 6 (UI0, 1), 9 (UI1, 0), 13 (UI1, 1), 16 (UI0, 0); the
*   alternating bits at n = 0..5 exercise the mux where out has no data edge.
*   Each code bit comes from a DC source through a kit inv_1 (the source holds the bit's
*   complement); a .control loop alters those sources for each code and reruns the transient.
* Loads: q, qb and out carry the 3 fF wire estimates of vupe_tx. out drives vupe_txdrv: until
*   spice/vupe_txdrv.spice exists the deck loads out with a kit inv_4 (the commented block
*   puts vupe_txdrv with a vupe_pad and 1 pF on its pad there instead).

* ---------------------------------------------------------------- Sources
.param tper = 1n          $ clock period (half-rate clock of the 2 Gb/s lane)
.param ui = 500p          $ unit interval
.param tedge = 40p        $ source edges, 10-90 %
.param tck0 = 200p        $ first edge of the clock sources (ck rises after it)
.param dlaunch = 90p      $ data source edge after tck0 + k*tper: d0/d1 change about 100 ps after ck rises
.param tstop = 10.2n      $ covers UI 16 plus the longest latency at the slow corner
.param tmax = 2p          $ largest time step
.param tcnt0 = 2n         $ start of the 16-UI window in which the edges at out are counted
.param tprobe = 3n        $ inside the stretch of out that carries the alternating UIs 2..7, at every corner
.param offgrid = 30p      $ an edge this far from the complement-edge grid is a data edge (PW < 94 %)
.param cwire = 3f         $ wire estimate on q, qb and out (as in vupe_tx)
.param cpad = 1p          $ load on the driver's pad once vupe_txdrv is in place

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
* clock sources: sa falls (ck rises) at tck0, sb is its complement
vsa sa 0 pulse({vdd} 0 {tck0} {tedge} {tedge} {tper/2-tedge} {tper})
vsb sb 0 pulse(0 {vdd} {tck0} {tedge} {tedge} {tper/2-tedge} {tper})
* data sources, one 8-cycle pattern each: d0 = 0 0 0 1 0 0 1 0, d1 = 1 1 1 0 1 0 1 1
vd0s d0s 0 pwl(0 {0} 3n {0} 3.04n {vdd} 4n {vdd} 4.04n {0} 6n {0} 6.04n {vdd} 7n {vdd} 7.04n {0} 8n {0}) r=0 td={tck0+dlaunch}
vd1s d1s 0 pwl(0 {vdd} 3n {vdd} 3.04n {0} 4n {0} 4.04n {vdd} 5n {vdd} 5.04n {0} 6n {0} 6.04n {vdd} 8n {vdd}) r=0 td={tck0+dlaunch}
* code sources: vcN holds not(pwN), the kit inverter restores pwN (start at code 0: all at vdd)
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}

* ---------------------------------------------------------------- Circuit
xick ck sa vdd 0 sg13g2_inv_8
xickb ckb sb vdd 0 sg13g2_inv_8
xbd0 d0 d0s vdd 0 sg13g2_buf_2
xbd1 d1 d1s vdd 0 sg13g2_buf_2
xk0 pw0 c0 vdd 0 sg13g2_inv_1
xk1 pw1 c1 vdd 0 sg13g2_inv_1
xk2 pw2 c2 vdd 0 sg13g2_inv_1
xk3 pw3 c3 vdd 0 sg13g2_inv_1

xmux d0 d1 ck ckb q qb vdd 0 vupe_txmux
xpw q qb ck ckb pw0 pw1 pw2 pw3 out vdd 0 vupe_pwgen
xcwq q 0 cparasitic c={cwire}
xcwqb qb 0 cparasitic c={cwire}
xcwo out 0 cparasitic c={cwire}

* load of out: the driver, its pad and about 1 pF for the trace it sees
xdrv out pad vdd 0 vupe_txdrv
xpad pad vdd 0 vupe_pad
xcpad pad 0 cparasitic c={cpad}

* ---------------------------------------------------------------- Analysis
.csparam tstop_v = {tstop}
.csparam tmax_v = {tmax}
.csparam ui_v = {ui}
.csparam tcnt0_v = {tcnt0}
.csparam tper_v = {tper}
.csparam vsup = {vdd}
.csparam tprobe_v = {tprobe}
.csparam offgrid_v = {offgrid}
.control
* the four cases: UI n of the pattern and its bit; the table index is 4*code + case
compose cn values 8 10 13 15
compose cb values 1 0 0 1
let pwtab = vector(64)*0
let lattab = vector(64)*0
let nedges = vector(16)*0
let nbad = 0
let nedgebad = 0
let code = 0
while code < 16
  * bit b of the code is floor(code/2^b) mod 2; its source holds vdd*(1 - bit)
  let rest = code
  let b = 0
  while b < 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let vset = vsup*(1 - bit)
    set bs = "$&b"
    alter vc$bs dc = $&vset
    let b = b + 1
  end
  tran $&tmax_v $&tstop_v
* ---------------------------------------------------------------- Measures
  let vh = v(vdd)[0]/2
  * Anchor. UIs 2..7 of the pattern alternate, so out has only complement edges there, one
  * every UI on a fixed grid; UI 8 repeats bit 7 and brings the first data edge, which lies off
  * that grid by UI - PW. The first edge after tprobe (inside the alternating stretch at every
  * corner) fixes the grid; the edges after it are stepped through until one lies more than
  * offgrid from the grid: that is the data edge of UI 8 (rising), and latency = its time minus
  * the clock edge that starts UI 8. Every case's data edge is then looked for from 100 ps
  * before t(n) + latency, where t(n) is the clock edge that starts UI n (the (n/2+1)-th rising
  * edge of ck for n even, the ((n+1)/2)-th falling edge for n odd).
  let tgrid = -1
  let t8 = -1
  meas tran tgrid when v(out)=$&vh cross=1 td=$&tprobe_v
  meas tran t8 when v(ck)=$&vh rise=5
  let lat = -1
  let k = 2
  while k < 16
    let te = -1
    if tgrid > 0
      meas tran te when v(out)=$&vh cross=$&k td=$&tprobe_v
    end
    if te > 0
      let ph = te - tgrid
      let r = ph - ui_v*floor(ph/ui_v + 0.5)
      if abs(r) > offgrid_v
        let tafter = te + 20e-12
        let vafter = -1
        meas tran vafter find v(out) at=$&tafter
        if vafter > vh & t8 > 0
          let lat = te - t8
        end
        let k = 16
      end
    end
    let k = k + 1
  end
  let ci = 0
  while ci < 4
    let idx = 4*code + ci
    set cs = "$&idx"
    let n = cn[ci]
    let nh = floor(n/2)
    let k1 = nh + 1
    let tn = -1
    if n - 2*nh > 0.5
      meas tran tn when v(ck)=$&vh fall=$&k1
    else
      meas tran tn when v(ck)=$&vh rise=$&k1
    end
    if cb[ci] > 0.5
      set dd = rise
      set dc = fall
    else
      set dd = fall
      set dc = rise
    end
    let tde = -1
    let tce = -1
    let ts = tn + lat - 100e-12
    if lat > 0 & tn > 0
      meas tran tde when v(out)=$&vh $dd=1 td=$&ts
      if tde > 0
        meas tran tce when v(out)=$&vh $dc=1 td=$&tde
      end
    end
    if lat > 0 & tde > 0 & tce > tde & abs(tde - tn - lat) < 50e-12 & tce - tde > 100e-12 & tce - tde < ui_v
      let pwtab[$cs] = tce - tde
      let lattab[$cs] = tde - tn
    else
      let nbad = nbad + 1
    end
    let ci = ci + 1
  end
  * edges at out in one pattern period (16 UIs = 8 clock periods): crossings of vdd/2
  set cs = "$&code"
  let ob = v(out) gt vh
  let np = length(ob)
  let tw = time[1,np-1]
  let dob = abs(ob[1,np-1] - ob[0,np-2])
  let win = (tw ge tcnt0_v) * (tw lt tcnt0_v + 8*tper_v)
  let nedg = mean(dob*win)*(np-1)
  let nedges[$cs] = nedg
  if abs(nedg - 20) > 0.5
    let nedgebad = nedgebad + 1
  end
  destroy all
  let code = code + 1
end
* PW table for the log (% of the UI): u0b1 = UI0 bit 1 (n=8), u0b0 (n=10), u1b0 (n=13), u1b1 (n=15)
let u0b1 = vector(16)*0
let u0b0 = vector(16)*0
let u1b0 = vector(16)*0
let u1b1 = vector(16)*0
let code = 0
while code < 16
  set cs = "$&code"
  let i0 = 4*code
  let i1 = 4*code + 1
  let i2 = 4*code + 2
  let i3 = 4*code + 3
  let u0b1[$cs] = pwtab[$&i0]/ui_v*100
  let u0b0[$cs] = pwtab[$&i1]/ui_v*100
  let u1b0[$cs] = pwtab[$&i2]/ui_v*100
  let u1b1[$cs] = pwtab[$&i3]/ui_v*100
  let code = code + 1
end
print u0b1 u0b0 u1b0 u1b1 nedges
* figures
let pw_min_pct = max(max(u0b1[0], u0b0[0]), max(u1b0[0], u1b1[0]))
let pw_max_pct = min(min(u0b1[15], u0b0[15]), min(u1b0[15], u1b1[15]))
let s1 = u0b1[1,15] - u0b1[0,14]
let s2 = u0b0[1,15] - u0b0[0,14]
let s3 = u1b0[1,15] - u1b0[0,14]
let s4 = u1b1[1,15] - u1b1[0,14]
let smax = vector(4)
let smin = vector(4)
let smax[0] = vecmax(s1)
let smax[1] = vecmax(s2)
let smax[2] = vecmax(s3)
let smax[3] = vecmax(s4)
let smin[0] = vecmin(s1)
let smin[1] = vecmin(s2)
let smin[2] = vecmin(s3)
let smin[3] = vecmin(s4)
let pw_max_step_pct = vecmax(smax)
let pw_min_step_pct = vecmin(smin)
let latency_ps = lattab[0]*1e12
let edge_errors = nedgebad
if nbad = 0
  echo "pw_min_pct = $&pw_min_pct"
  echo "pw_max_pct = $&pw_max_pct"
  echo "pw_max_step_pct = $&pw_max_step_pct"
  echo "pw_min_step_pct = $&pw_min_step_pct"
  echo "latency_ps = $&latency_ps"
  echo "edge_errors = $&edge_errors"
else
  echo "pwgen bench: $&nbad cases without a single consistent pulse; no figures printed"
end
.endc
.end
