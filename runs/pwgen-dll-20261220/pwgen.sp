vupe pwgen bench: pulse width of vupe_pwgen over its 16 codes, on the bias of a locked vupe_pwdll
* Usage: signoff sim CONFIG pwgen --corner tt|slow|fast (signoff supplies the models, the temperature,
*   {vdd} and the cells vupe_txmux, vupe_pwgen, vupe_pwdll, vupe_txdrv and vupe_pad).
* Purpose: the pulse-width rows. PW of a UI is the time from the data edge at the UI's start to the
*   complement edge inside it, at out, at vdd/2. Four cases are measured for each code: UI0 (ck high)
*   and UI1 (ck low), each with bit 1 and with bit 0, each preceded by an equal bit (so that the data
*   edge exists) and by an unequal one before that. The deck prints
*     pw_min_pct      = max over the four cases of PW(code 0) / UI * 100
*     pw_max_pct      = min over the four cases of PW(code 15) / UI * 100
*     pw_max_step_pct = max over cases and codes c=1..15 of (PW(c) - PW(c-1)) / UI * 100
*     pw_min_step_pct = min over cases and codes c=1..15 of (PW(c) - PW(c-1)) / UI * 100
*     edge_errors     = codes whose out showed other than 20 edges in one 16-UI pattern period
*     asym_10_pct     = max over codes and both UIs of abs(PW(bit 1) - PW(bit 0)) / UI * 100
*     evenodd_pct     = max over codes and both bits of abs(PW(UI0) - PW(UI1)) / UI * 100
*     latency_ps      = ck edge to out data edge, UI0 bit 1, code 0
*     lock_ns         = lock run: last time vbn lies more than lockband from its final value
*     vbn_mv          = vbn at the end of the lock run (the bias every code run starts from)
*     ripple_mv       = peak-to-peak of vbn over the last lockavg of the lock run
*     ripple_delta_ps = ripple_mv times the delay line's slope, over 4 (delta spans a quarter of the
*                       locked period): how far the ripple moves delta
*     drift_mv        = largest change of vbn over a code run (the loop stays closed and locked)
*     fc_duty_min_pct, fc_duty_max_pct = the forwarded clock's out duty (1010 at q), high time over
*                       the period, smallest and largest over the codes: read on the data lane's
*                       alternating stretch, where q carries 1010 as the forwarded clock's q does
*   and echoes the PW table (code against the four cases, % of the UI) and the forwarded clock's duty.
*   A figure whose measure failed is not printed (the row then fails): every meas result is preset
*   to -1 and checked before use.
* Stimulus: ck and ckb from complementary 1 GHz pulse sources (40 ps edges) through one kit inv_8
*   each, which drive the clock pins of vupe_txmux, vupe_pwgen and vupe_pwdll. d0 and
*   d1 (1 Gb/s each) come from PWL sources through kit buf_2, launched dlaunch after each rising clock
*   edge of the source, repeating every 8 clock periods. vupe_txmux sends d1 of cycle k while ck is
*   low in cycle k and d0 of cycle k while ck is high in cycle k+1, so the serial pattern at q is
*     s = 0 1 0 1 0 1 1 1 0 0 0 0 1 1 1 0 (repeating),
*   with the measured cases n = 8 (UI0, 1), 10 (UI0, 0), 13 (UI1, 0), 15 (UI1, 1); the alternating
*   bits at n = 2..7 exercise the mux where out has no data edge and fix the edge grid; they are the
*   forwarded clock's 1010, whose duty is read there.
*   Each code bit comes from a DC source through a kit inv_1 (the source holds the bit's complement).
* Runs: first a lock run of tlock, the loop alone (full = 0: the lane is left out), starting from the
*   fast end as at power-up (vbn at vdd on its loop capacitor, the detector's start flag in its
*   power-up state); then one run of tcode per code with the lane in (full = 1), each starting from
*   the lock run's final vbn (.ic on the loop node, the start flag again in its power-up state), the
*   loop closed. alterparam and reset set the code and the start state for each run.
* Loads: q, qb and out carry the 5 fF wire estimates of vupe_tx; out drives vupe_txdrv with its
*   vupe_pad and 1 pF for the trace it sees. One generator is on the bias (the slice has two: the
*   data lane's and the forwarded clock's; a second one made each code run about three times as long).

* ---------------------------------------------------------------- Sources
.param tper = 1n          $ clock period (half-rate clock of the 2 Gb/s lane)
.param ui = 500p          $ unit interval
.param tedge = 40p        $ source edges, 10-90 %
.param tck0 = 200p        $ first edge of the clock sources (ck rises after it)
.param dlaunch = 90p      $ data source edge after tck0 + k*tper: d0/d1 change about 100 ps after ck rises
.param tlock = 200n       $ lock run (slow locks in about 135 ns from the fast end)
.param lockavg = 10n      $ end stretch of the lock run over which vbn is averaged and its ripple taken
.param lockband = 10m     $ lock: vbn within this of its final value from then on
.param tcode = 11n        $ code run: covers UI 16 plus the latency at every corner
.param tmax = 4p          $ largest time step of the code runs
.param tmaxlock = 10p     $ largest time step of the lock run
.param tcnt0 = 3n         $ start of the 16-UI window in which the edges at out are counted
.param tprobe = 3n        $ inside the stretch of out that carries the alternating UIs 2..7, at every corner
.param offgrid = 30p      $ a rising edge this far from the rising complement edges' grid is a data edge (PW < 94 %)
.param cwire = 5f         $ wire estimate on q, qb and out (as in vupe_tx)
.param cpad = 1p          $ load on each driver's pad
* start state: the lock run's (set again by alterparam for the code runs)
.param vstart = {vdd}     $ vbn at the start of a run
.param cb0 = 0 cb1 = 0 cb2 = 0 cb3 = 0   $ code bits
.param full = 0           $ 0: lock run (no drivers), 1: code runs

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
* clock sources: sa falls (ck rises) at tck0, sb is its complement
vsa sa 0 pulse({vdd} 0 {tck0} {tedge} {tedge} {tper/2-tedge} {tper})
vsb sb 0 pulse(0 {vdd} {tck0} {tedge} {tedge} {tper/2-tedge} {tper})
* data sources, one 8-cycle pattern each: d0 = 0 0 0 1 0 0 1 0, d1 = 1 1 1 0 1 0 1 1
vd0s d0s 0 pwl(0 {0} 3n {0} 3.04n {vdd} 4n {vdd} 4.04n {0} 6n {0} 6.04n {vdd} 7n {vdd} 7.04n {0} 8n {0}) r=0 td={tck0+dlaunch}
vd1s d1s 0 pwl(0 {vdd} 3n {vdd} 3.04n {0} 4n {0} 4.04n {vdd} 5n {vdd} 5.04n {0} 6n {0} 6.04n {vdd} 8n {vdd}) r=0 td={tck0+dlaunch}
* code sources: vcN holds not(pwN), the kit inverter restores pwN
vc0 c0 0 {vdd*(1-cb0)}
vc1 c1 0 {vdd*(1-cb1)}
vc2 c2 0 {vdd*(1-cb2)}
vc3 c3 0 {vdd*(1-cb3)}

* ---------------------------------------------------------------- Circuit
xick ck sa vdd 0 sg13g2_inv_8
xickb ckb sb vdd 0 sg13g2_inv_8
xbd0 d0 d0s vdd 0 sg13g2_buf_2
xbd1 d1 d1s vdd 0 sg13g2_buf_2
xk0 pw0 c0 vdd 0 sg13g2_inv_1
xk1 pw1 c1 vdd 0 sg13g2_inv_1
xk2 pw2 c2 vdd 0 sg13g2_inv_1
xk3 pw3 c3 vdd 0 sg13g2_inv_1
* the bias of the generator (one vupe_pwdll biases every generator of the slice)
xdll ck ckb vbn vbp vdd 0 vupe_pwdll
* the lanes (left out of the lock run, full = 0, which needs only the loop)
.if (full == 1)
* data lane
xmux d0 d1 ck ckb q qb vdd 0 vupe_txmux
xpw q qb ck ckb pw0 pw1 pw2 pw3 vbn vbp out vdd 0 vupe_pwgen
xcwq q 0 cparasitic c={cwire}
xcwqb qb 0 cparasitic c={cwire}
xcwo out 0 cparasitic c={cwire}
xdrv out pad vdd 0 vupe_txdrv
xpad pad vdd 0 vupe_pad
xcpad pad 0 cparasitic c={cpad}
.endif
* start state of each run: vbn on the loop capacitor; the detector's start flag in its power-up state (enb high) and
* both detector sides reset, as at power-up
.ic v(vbn)={vstart} v(xdll.enb)={vdd} v(xdll.en)=0 v(xdll.ar)=0 v(xdll.af)=0 v(xdll.qbr)={vdd} v(xdll.qbf)={vdd}

* ---------------------------------------------------------------- Analysis
.csparam tlock_v = {tlock}
.csparam lockavg_v = {lockavg}
.csparam lockband_v = {lockband}
.csparam tcode_v = {tcode}
.csparam tmax_v = {tmax}
.csparam tmaxlock_v = {tmaxlock}
.csparam ui_v = {ui}
.csparam tcnt0_v = {tcnt0}
.csparam tper_v = {tper}
.csparam vsup = {vdd}
.csparam tprobe_v = {tprobe}
.csparam offgrid_v = {offgrid}
.control
* vectors that outlive the runs are made here, in the const plot, before the first run
let nbad = 0
compose cn values 8 10 13 15
compose cbit values 1 0 0 1
let pwtab = vector(64)*0
let lattab = vector(64)*0
let nedges = vector(16)*0
let duty = vector(16)*0
let drift = vector(16)*0
let nedgebad = 0
let code = 0
let vbn_mv = 0
let lock_ns = 0
let ripple_mv = 0
let ripple_delta_ps = 0
let line_ps = 0
let kline = 0
let lock_s = -1
* ---- lock run (code 0, from the fast end)
tran $&tmaxlock_v $&tlock_v
* ---------------------------------------------------------------- Measures
let vh = vsup/2
let tavg0 = tlock_v - lockavg_v
let vlock = -1
let vlmax = -1
let vlmin = -1
meas tran vlock avg v(vbn) from=$&tavg0 to=$&tlock_v
meas tran vlmax max v(vbn) from=$&tavg0 to=$&tlock_v
meas tran vlmin min v(vbn) from=$&tavg0 to=$&tlock_v
if vlock < 0 | vlmax < 0 | vlmin < 0
  let nbad = nbad + 1
end
* lock time: the last sample of vbn outside vlock +- lockband (the run must end inside it)
let vb = v(vbn)
let tb = time
let outside = abs(vb - vlock) gt lockband_v
let nl = length(vb)
let lock_s = -1
let ilast = nl - 1
while ilast > 0
  if outside[ilast] > 0.5
    let lock_s = tb[ilast]
    let ilast = 0
  end
  let ilast = ilast - 1
end
if lock_s < 0 | lock_s > tavg0
  let nbad = nbad + 1
end
* slope of the line's delay against vbn: the replica line's rise-to-rise delay (r1 to r9) in the last
* cycle of the lock run, and at the last time vbn was 4 lockbands above its final value
let vabove = vlock + 4*lockband_v
let ta = -1
meas tran ta when v(vbn)=$&vabove fall=last
let d_end = -1
let d_a = -1
let va = -1
let tlast = tlock_v - 2*tper_v
if ta > 0
  let t1a = -1
  let t9a = -1
  meas tran t1a when v(xdll.r1)=$&vh rise=1 td=$&ta
  if t1a > 0
    let t9td = t1a + tper_v/2
    meas tran t9a when v(xdll.r9)=$&vh rise=1 td=$&t9td
    meas tran va find v(vbn) at=$&t1a
  end
  if t1a > 0 & t9a > 0
    let d_a = t9a - t1a
  end
end
let t1e = -1
let t9e = -1
meas tran t1e when v(xdll.r1)=$&vh rise=1 td=$&tlast
if t1e > 0
  let t9td = t1e + tper_v/2
  meas tran t9e when v(xdll.r9)=$&vh rise=1 td=$&t9td
end
if t1e > 0 & t9e > 0
  let d_end = t9e - t1e
end
let kline = 0
if ta > 0 & d_a > 0 & d_end > 0 & va > 0
  let kline = (d_a - d_end)/(va - vlock)
else
  let nbad = nbad + 1
end
let line_ps = d_end*1e12
let lock_ns = lock_s*1e9
let vbn_mv = vlock*1e3
let ripple_mv = (vlmax - vlmin)*1e3
* delta spans a quarter of the locked period: its share of the ripple's delay change
let ripple_delta_ps = abs((vlmax - vlmin)*kline/4)*1e12
echo "lock run: vbn = $&vbn_mv mV, line delay r1 to r9 = $&line_ps ps, lock at $&lock_ns ns"
* ---- code runs
alterparam vstart = $&vlock
alterparam full = 1
let code = 0
while code < 16
  let rest = code
  let b = 0
  while b < 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    set bs = "$&b"
    alterparam cb$bs = $&bit
    let b = b + 1
  end
  reset
  tran $&tmax_v $&tcode_v
  let vh = vsup/2
  * the loop stays locked: vbn's change over the run
  let vb0 = -1
  let vb1 = -1
  meas tran vb0 find v(vbn) at=1n
  meas tran vb1 find v(vbn) at=$&tcode_v
  set cs = "$&code"
  if vb0 > 0 & vb1 > 0
    let drift[$cs] = abs(vb1 - vb0)*1e3
  else
    let nbad = nbad + 1
  end
  * Anchor. UIs 2..7 alternate, so out has only complement edges there, its rising ones one every
  * clock period on a fixed grid (all from UIs of one parity, so the two UIs' difference does not
  * move them); UI 8 repeats bit 7 and brings the first data edge, rising, which lies off that grid
  * by UI - PW. The first rising edge after tprobe fixes the grid; the rising edges after it are
  * stepped through until one lies more than offgrid from the grid: that is the data edge of UI 8,
  * and latency = its time minus the clock edge that starts UI 8. Every case's data edge is then looked for
  * from 100 ps before t(n) + latency, where t(n) is the clock edge that starts UI n (the
  * (n/2+1)-th rising edge of ck for n even, the ((n+1)/2)-th falling edge for n odd).
  let tgrid = -1
  let t8 = -1
  meas tran tgrid when v(out)=$&vh rise=1 td=$&tprobe_v
  meas tran t8 when v(ck)=$&vh rise=5
  let lat = -1
  let k = 2
  while k < 9
    let te = -1
    if tgrid > 0
      meas tran te when v(out)=$&vh rise=$&k td=$&tprobe_v
    end
    if te > 0
      let ph = te - tgrid
      let r = ph - tper_v*floor(ph/tper_v + 0.5)
      if abs(r) > offgrid_v
        if t8 > 0
          let lat = te - t8
        end
        let k = 9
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
    if cbit[ci] > 0.5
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
    if lat > 0 & tde > 0 & tce > tde & abs(tde - tn - lat) < 50e-12 & tce - tde > 50e-12 & tce - tde < ui_v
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
  * the forwarded clock's duty: its 1010 at q is the data lane's alternating stretch, where out
  * has only complement edges: the rising edge after tprobe (the grid's), the falling edge and the
  * rising edge after it, one clock period (within offgrid) after the first (else the measure fails)
  let tfr = -1
  let tff = -1
  let tfr2 = -1
  if tgrid > 0
    meas tran tfr when v(out)=$&vh rise=1 td=$&tprobe_v
  end
  if tfr > 0
    meas tran tff when v(out)=$&vh fall=1 td=$&tfr
  end
  if tff > 0
    meas tran tfr2 when v(out)=$&vh rise=1 td=$&tff
  end
  let ongrid = 0
  if tfr > 0 & tff > tfr & tfr2 > tff
    if abs(tfr2 - tfr - tper_v) < offgrid_v
      let ongrid = 1
    end
  end
  if ongrid > 0.5
    let duty[$cs] = (tff - tfr)/(tfr2 - tfr)*100
  else
    let nbad = nbad + 1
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
print u0b1 u0b0 u1b0 u1b1 nedges duty drift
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
* asymmetries: bit 1 against bit 0 in the same UI; UI0 against UI1 with the same bit
let asym_10_pct = max(vecmax(abs(u0b1 - u0b0)), vecmax(abs(u1b1 - u1b0)))
let evenodd_pct = max(vecmax(abs(u0b1 - u1b1)), vecmax(abs(u0b0 - u1b0)))
let latency_ps = lattab[0]*1e12
let edge_errors = nedgebad
let fc_duty_min_pct = vecmin(duty)
let fc_duty_max_pct = vecmax(duty)
let drift_mv = vecmax(drift)
if nbad = 0
  echo "pw_min_pct = $&pw_min_pct"
  echo "pw_max_pct = $&pw_max_pct"
  echo "pw_max_step_pct = $&pw_max_step_pct"
  echo "pw_min_step_pct = $&pw_min_step_pct"
  echo "edge_errors = $&edge_errors"
  echo "asym_10_pct = $&asym_10_pct"
  echo "evenodd_pct = $&evenodd_pct"
  echo "latency_ps = $&latency_ps"
  echo "lock_ns = $&lock_ns"
  echo "vbn_mv = $&vbn_mv"
  echo "ripple_mv = $&ripple_mv"
  echo "ripple_delta_ps = $&ripple_delta_ps"
  echo "drift_mv = $&drift_mv"
  echo "fc_duty_min_pct = $&fc_duty_min_pct"
  echo "fc_duty_max_pct = $&fc_duty_max_pct"
else
  echo "pwgen bench: $&nbad measures failed; no figures printed"
end
.endc
.end
