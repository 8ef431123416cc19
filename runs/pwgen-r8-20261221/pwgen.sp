vupe pwgen bench: pulse width of vupe_pwgen over its 16 codes, both generators of the slice on one locked vupe_pwdll
* Usage: signoff sim CONFIG pwgen --corner tt|slow|fast (signoff supplies the models, the temperature,
*   {vdd} and the cells vupe_txmux, vupe_pwgen, vupe_pwdll, vupe_txdrv and vupe_pad; the deck includes the
*   level spice/vupe_tx.spice).
* Purpose: the pulse-width rows, with the slice's two generators on one bias: the data lane's, whose code
*   is swept, and the forwarded clock's (its vupe_tx with d0 tied high and d1 low, so that q carries
*   1010) on its own code FC_PW = 8. PW of a UI is the time from the data edge at the UI's start to the
*   complement edge inside it, at the data lane's out, at vdd/2. Eight cases are measured for each code:
*   UI0 (ck high) and UI1 (ck low), each with bit 1 and with bit 0, each preceded by an equal bit (so that
*   the data edge exists), and each in two pattern histories: the bit before that one unequal (h0, as in
*   0 1 1) or equal (h1, as in 1 1 1). The deck prints
*     pw_min_pct      = max over the eight cases of PW(code 0) / UI * 100
*     pw_max_pct      = min over the eight cases of PW(code 15) / UI * 100
*     pw_max_step_pct = max over cases and codes c=1..15 of (PW(c) - PW(c-1)) / UI * 100
*     pw_min_step_pct = min over cases and codes c=1..15 of (PW(c) - PW(c-1)) / UI * 100
*     edge_errors     = code runs in which either lane's out did not show its edge count in one pattern
*                       period (16 UIs) counted between two quiet instants (below): 24 at the data lane
*                       (16 complement edges and 8 data edges), 16 at the forwarded clock's; the PW
*                       figures above are printed only when it is 0
*     asym_10_pct     = max over codes, UIs and histories of abs(PW(bit 1) - PW(bit 0)) / UI * 100
*     evenodd_pct     = max over codes, bits and histories of abs(PW(UI0) - PW(UI1)) / UI * 100
*     history_pct     = max over codes, UIs and bits of abs(PW(h1) - PW(h0)) / UI * 100
*     latency_ps      = ck edge to the data lane's out data edge, UI0 bit 1 h0, code 0
*     relock_ns       = lock run: last time vbn lies more than lockband from its final value, from the
*                       start state vnear (not the power-up lock from the fast end, see Runs)
*     creep_mv        = lock run: vbn's average over its last lockavg minus that over the lockavg before
*                       (how far the loop still moved; at most creepmax)
*     vbn_mv          = vbn averaged over the last lockavg of the lock run (the bias every code run starts from)
*     ripple_mv       = peak-to-peak of vbn over the last lockavg of the lock run
*     ripple_delta_ps = ripple_mv times the replica line's slope (ps of its eight cells a mV), over 4:
*                       how far the ripple moves delta (delta spans a quarter of the locked period)
*     line_ps         = the locked replica line, r1 rising to r9 rising, in the lock run's last cycle
*     static_error_pct = (line_ps - 1000) / 1000 * 100: how much longer than the period the loop leaves
*                       its eight cells (every generator's cells with them)
*     drift_mv        = largest change of vbn over a code run (the loop stays closed and locked)
*     fc_duty_min_pct, fc_duty_max_pct = the forwarded clock's duty at its generator's out (FC_PW = 8,
*                       1010 at q): high time over four clock periods, smallest and largest over the
*                       sixteen code runs of the data lane
*   and echoes the PW table (code against the eight cases, % of the UI), each run's edge counts, duty and
*   drift. A figure whose measure failed is not printed (the row then fails): every meas result is preset
*   to -1 and checked before use.
* Stimulus: ck and ckb from complementary 1 GHz pulse sources (40 ps edges) through one kit inv_8 each,
*   which drive the clock pins of both vupe_tx and of vupe_pwdll. The data lane's d0 and d1 (1 Gb/s each)
*   come from PWL sources through kit buf_2, launched dlaunch after each rising clock edge of the source,
*   repeating every 8 clock periods; the forwarded clock's d0 and d1 from DC sources (high, low) through
*   kit buf_2. vupe_txmux sends d0 of cycle k while ck is high in cycle k+1 and d1 of cycle k while ck is
*   low in cycle k+1, so with d0 = 0 0 1 1 0 0 0 1 and d1 = 1 1 1 0 0 1 0 1 (cycles 0..7) the serial
*   pattern at q, UI n = 0..15 of each period (n even: ck high, UI0; n odd: UI1), is
*     s = 1 1 0 1 0 1 1 1 1 0 0 0 0 1 0 0
*   (d0(k) = s(2k+2), d1(k) = s(2k+3)). The measured cases (UI, bit, history) are n = 6 (UI0, 1, h0),
*   8 (UI0, 1, h1), 10 (UI0, 0, h0), 12 (UI0, 0, h1), 17 = 1 of the next period (UI1, 1, h0), 7 (UI1,
*   1, h1), 15 (UI1, 0, h0), 11 (UI1, 0, h1). UIs 2..5 alternate (out has complement edges only there);
*   UI 6 repeats bit 5 and brings the first data edge, rising, which fixes the latency.
*   Each code bit comes from a DC source through a kit inv_1 (the source holds the bit's complement);
*   the forwarded clock's code 8 the same way.
* Counting window: from tq = t(UI 2) + latency + ui/4 to tq + 16 UIs, in both lanes. UI 2 has no data
*   edge (bit 1 before it), so out's last edge before tq is UI 1's complement edge, at least 80 ps
*   before it (PW < 84 %), and its next one UI 2's complement edge, at least ui/4 after it (PW > 50 %);
*   tq + 16 UIs is the same instant of the next period. At the forwarded clock's out (one edge a UI, at
*   latency + PW(8) into it, about 65 % of the UI) the same instants lie about 200 ps from the edges. The
*   loop's drift over a run moves an edge by a few ps, so no edge can cross a window's end.
* Runs: first a lock run of tlock, the loop alone (full = 0: the lanes are left out), from the start
*   state vnear (vbn on its loop capacitor 5 mV above the loop-alone locked value recorded for the
*   corner, which the deck picks by {vdd}: 1.14 V slow, 1.26 V fast, else tt; the detector's start flag
*   in its power-up state), the loop closed: the run must end locked (relock before tlock - lockavg, and
*   vbn's average over the last lockavg within creepmax of that over the lockavg before it), else no loop
*   or pulse-width figure is printed: a netlist whose lock has moved from the recorded value fails here
*   until the value is updated. The power-up lock from the fast end (vbn at vdd, 40 to 160 ns) is not
*   run here (runs/pwgen-bench-20261221 gives it for this loop). Then one run of tcode per code with
*   both lanes in (full = 1), each starting from the lock run's final vbn (.ic on the loop node, the
*   start flag again in its power-up state), the loop closed, the code static from the operating point.
*   alterparam and reset set the code and the start state for each run. (All 16 codes in one transient,
*   the code pins switched between patterns, moved the figures by up to 1.3 % of the UI against these
*   runs: docs/failures/pwgen-bench-one-transient.md.) Cost (runs/pwgen-bench-20261221): 13.4 / 13.7 /
*   16.3 CPU minutes at tt / slow / fast, against 16.2 / 14.1 / 17.8 with the 200 ns lock from the fast
*   end and the default reltol, every figure within 0.1 % of the UI of those runs.
* Loads: both lanes are the level vupe_tx (its wire estimates on q, qb, out and pad); each out drives
*   vupe_txdrv with its vupe_pad, and each pad 1 pF for the trace it sees.

* ---------------------------------------------------------------- Sources
.param tper = 1n          $ clock period (half-rate clock of the 2 Gb/s lane)
.param ui = 500p          $ unit interval
.param tedge = 40p        $ source edges, 10-90 %
.param tck0 = 200p        $ first edge of the clock sources (ck rises after it)
.param dlaunch = 90p      $ data source edge after tck0 + k*tper: d0/d1 change about 100 ps after ck rises
.param tlock = 60n        $ lock run from vnear (5 mV off: vbn within 0.04 / 0.22 mV of the 200 ns run's at tt / slow)
.param lockavg = 10n      $ end stretch of the lock run over which vbn is averaged and its ripple taken
.param lockband = 2.5m    $ relock: vbn within this of its final value from then on (ripple up to 2 mV peak-to-peak)
.param creepmax = 1m      $ largest change of vbn's average from the lockavg before the last to the last (slow: 0.53 mV
*                           at 60 ns, 0.29 mV at 80 ns; 1 mV moves the replica line by 1 to 3.5 ps, delta by a quarter of that)
.param tcode = 11n        $ code run: covers the counting window (ends before 10.7 ns at every corner)
.param tmax = 8p          $ largest time step of the code runs (4p moved no edge by more than 0.5 ps, at 1.4 times the CPU)
.param tmaxlock = 10p     $ largest time step of the lock run
* Newton and truncation tolerance: reltol 2e-3 (the default 1e-3) moved no edge at either out by more than
* 0.14 ps in one code run (tt, code 15, scratch deck) and took 9 % fewer iterations
.options reltol=2e-3
.param tprobe = 2.7n      $ between UI 1's data edge and UI 4's complement edge at out, at every corner
.param offgrid = 30p      $ a rising edge this far from the rising complement edges' grid is a data edge (PW < 94 %)
.param cpad = 1p          $ load on each driver's pad
.param fcpw = 8           $ the forwarded clock's code (FC_PW register, reset 8)
* the lock run's start: the loop-alone locked vbn of the corner (vupe_pwdll's header, runs/pwgen-margin-20261221:
* 690.8 / 557.4 / 490.3 mV slow / tt / fast) plus 5 mV, on the fast side as at power-up
.param vnear = {(vdd < 1.17 ? 0.6908 : (vdd > 1.23 ? 0.4903 : 0.5574)) + 0.005}
* start state: the lock run's (set again by alterparam for the code runs)
.param vstart = {vnear}   $ vbn at the start of a run
.param cb0 = 0 cb1 = 0 cb2 = 0 cb3 = 0   $ data lane's code bits
.param full = 0           $ 0: lock run (no lanes), 1: code runs

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/vupe_tx.spice

vdd vdd 0 {vdd}
* clock sources: sa falls (ck rises) at tck0, sb is its complement
vsa sa 0 pulse({vdd} 0 {tck0} {tedge} {tedge} {tper/2-tedge} {tper})
vsb sb 0 pulse(0 {vdd} {tck0} {tedge} {tedge} {tper/2-tedge} {tper})
* the data lane's sources, one 8-cycle pattern each: d0 = 0 0 1 1 0 0 0 1, d1 = 1 1 1 0 0 1 0 1 (d0's
* first segment is the change from cycle 7 to cycle 0, so the pattern repeats without a step)
vd0s d0s 0 pwl(0 {vdd} 0.04n {0} 2n {0} 2.04n {vdd} 4n {vdd} 4.04n {0} 7n {0} 7.04n {vdd} 8n {vdd}) r=0 td={tck0+dlaunch}
vd1s d1s 0 pwl(0 {vdd} 3n {vdd} 3.04n {0} 5n {0} 5.04n {vdd} 6n {vdd} 6.04n {0} 7n {0} 7.04n {vdd} 8n {vdd}) r=0 td={tck0+dlaunch}
* the forwarded clock's d0 (high) and d1 (low)
vf0s f0s 0 {vdd}
vf1s f1s 0 0
* code sources: vcN holds not(pwN), the kit inverter restores pwN; vfN the same for the forwarded clock's code
vc0 c0 0 {vdd*(1-cb0)}
vc1 c1 0 {vdd*(1-cb1)}
vc2 c2 0 {vdd*(1-cb2)}
vc3 c3 0 {vdd*(1-cb3)}
vf0 fc0 0 {vdd*(1-(fcpw-2*floor(fcpw/2)))}
vf1 fc1 0 {vdd*(1-(floor(fcpw/2)-2*floor(fcpw/4)))}
vf2 fc2 0 {vdd*(1-(floor(fcpw/4)-2*floor(fcpw/8)))}
vf3 fc3 0 {vdd*(1-floor(fcpw/8))}

* ---------------------------------------------------------------- Circuit
xick ck sa vdd 0 sg13g2_inv_8
xickb ckb sb vdd 0 sg13g2_inv_8
* the bias of both generators (one vupe_pwdll biases every generator of the slice)
xdll ck ckb vbn vbp vdd 0 vupe_pwdll
* the lanes (left out of the lock run, full = 0, which needs only the loop)
.if (full == 1)
xbd0 d0 d0s vdd 0 sg13g2_buf_2
xbd1 d1 d1s vdd 0 sg13g2_buf_2
xk0 pw0 c0 vdd 0 sg13g2_inv_1
xk1 pw1 c1 vdd 0 sg13g2_inv_1
xk2 pw2 c2 vdd 0 sg13g2_inv_1
xk3 pw3 c3 vdd 0 sg13g2_inv_1
* data lane
xdat d0 d1 ck ckb pw0 pw1 pw2 pw3 vbn vbp pad vdd 0 vupe_tx
xcpad pad 0 cparasitic c={cpad}
* forwarded clock's lane
xbf0 fd0 f0s vdd 0 sg13g2_buf_2
xbf1 fd1 f1s vdd 0 sg13g2_buf_2
xkf0 fpw0 fc0 vdd 0 sg13g2_inv_1
xkf1 fpw1 fc1 vdd 0 sg13g2_inv_1
xkf2 fpw2 fc2 vdd 0 sg13g2_inv_1
xkf3 fpw3 fc3 vdd 0 sg13g2_inv_1
xfc fd0 fd1 ck ckb fpw0 fpw1 fpw2 fpw3 vbn vbp fpad vdd 0 vupe_tx
xcfpad fpad 0 cparasitic c={cpad}
.endif
* start state of each run: vbn on the loop capacitor; the detector's start flag in its power-up state (enb high) and
* both detector sides reset, as at power-up
.ic v(vbn)={vstart} v(xdll.enb)={vdd} v(xdll.en)=0 v(xdll.ar)=0 v(xdll.af)=0 v(xdll.qbr)={vdd} v(xdll.qbf)={vdd}

* ---------------------------------------------------------------- Analysis
.csparam tlock_v = {tlock}
.csparam lockavg_v = {lockavg}
.csparam lockband_v = {lockband}
.csparam creepmax_v = {creepmax}
.csparam tcode_v = {tcode}
.csparam tmax_v = {tmax}
.csparam tmaxlock_v = {tmaxlock}
.csparam ui_v = {ui}
.csparam tper_v = {tper}
.csparam vsup = {vdd}
.csparam tprobe_v = {tprobe}
.csparam offgrid_v = {offgrid}
.control
* vectors that outlive the runs are made here, in the const plot, before the first run
let nbad = 0
let nbadlock = 0
let nbadduty = 0
* the eight cases: UI index n in the pattern (17 = UI 1 of the second period), bit, UI (0: ck high), history
compose cn values 6 8 10 12 17 7 15 11
compose cbit values 1 1 0 0 1 1 0 0
compose cui values 0 0 0 0 1 1 1 1
compose chist values 0 1 0 1 0 1 0 1
let pwtab = vector(128)*0
let lattab = vector(128)*0
let nedges = vector(16)*0
let nfedges = vector(16)*0
let duty = vector(16)*0
let drift = vector(16)*0
let nedgebad = 0
let code = 0
let vbn_mv = 0
let relock_ns = 0
let creep_mv = 0
let ripple_mv = 0
let ripple_delta_ps = 0
let line_ps = 0
let static_error_pct = 0
let kline = 0
let lock_s = -1
* ---- lock run (from vnear)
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
  let nbadlock = nbadlock + 1
end
* the loop has settled: vbn's average over the last lockavg against that over the lockavg before it
let tavgm = tavg0 - lockavg_v
let vprev = -1
meas tran vprev avg v(vbn) from=$&tavgm to=$&tavg0
let creep_mv = 0
if vprev > 0 & vlock > 0
  let creep_mv = (vlock - vprev)*1e3
  if abs(vlock - vprev) > creepmax_v
    let nbadlock = nbadlock + 1
    echo "pwgen bench: the loop has not settled in the lock run (creep $&creep_mv mV)"
  end
else
  let nbadlock = nbadlock + 1
end
* lock time: the last sample of vbn outside vlock +- lockband (the run must end inside it)
let vb = v(vbn)
let tb = time
let outside = abs(vb - vlock) gt lockband_v
let nl = length(vb)
let lock_s = 0
let ilast = nl - 1
while ilast > 0
  if outside[ilast] > 0.5
    let lock_s = tb[ilast]
    let ilast = 0
  end
  let ilast = ilast - 1
end
if lock_s > tavg0
  let nbadlock = nbadlock + 1
end
* slope of the line's delay against vbn: the replica line's rise-to-rise delay (r1 to r9) in the last
* cycle of the lock run, and in its first cycle (vbn at vnear, 5 mV from the lock, before the pump acts)
let d_end = -1
let d_a = -1
let va = -1
let tlast = tlock_v - 2*tper_v
let t1a = -1
let t9a = -1
let tfirst = tper_v/2
meas tran t1a when v(xdll.r1)=$&vh rise=1 td=$&tfirst
if t1a > 0
  let t9td = t1a + tper_v/2
  meas tran t9a when v(xdll.r9)=$&vh rise=1 td=$&t9td
  meas tran va find v(vbn) at=$&t1a
end
if t1a > 0 & t9a > 0
  let d_a = t9a - t1a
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
if d_a > 0 & d_end > 0 & va > 0 & abs(va - vlock) > 2e-3
  let kline = (d_a - d_end)/(va - vlock)
else
  let nbadlock = nbadlock + 1
end
let line_ps = d_end*1e12
* static error of the loop: the locked line against the period, % of the period
let static_error_pct = (d_end - tper_v)/tper_v*100
let relock_ns = lock_s*1e9
let vbn_mv = vlock*1e3
let ripple_mv = (vlmax - vlmin)*1e3
* delta spans a quarter of the locked period: its share of the ripple's delay change
let ripple_delta_ps = abs((vlmax - vlmin)*kline/4)*1e12
let vbn_start_mv = vb[0]*1e3
echo "lock run: from vbn = $&vbn_start_mv mV; vbn = $&vbn_mv mV, line delay r1 to r9 = $&line_ps ps, relock at $&relock_ns ns, creep $&creep_mv mV"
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
  * Anchor. UIs 2..5 alternate, so the data lane's out has only complement edges there, its rising ones
  * one every clock period on a fixed grid (UIs 2 and 4, of one parity, so the two UIs' difference does
  * not move them); UI 6 repeats bit 5 and brings the first data edge, rising, which lies off that grid
  * by UI - PW. The first rising edge after tprobe fixes the grid; the rising edges after it are
  * stepped through until one lies more than offgrid from the grid: that is the data edge of UI 6, and
  * latency = its time minus the clock edge that starts UI 6 (the 4th rising edge of ck). Every case's
  * data edge is then looked for from 100 ps before t(n) + latency, where t(n) is the clock edge that
  * starts UI n (the (n/2+1)-th rising edge of ck for n even, the ((n+1)/2)-th falling edge for n odd).
  let tgrid = -1
  let t6 = -1
  meas tran tgrid when v(xdat.out)=$&vh rise=1 td=$&tprobe_v
  meas tran t6 when v(ck)=$&vh rise=4
  let lat = -1
  let k = 2
  while k < 7
    let te = -1
    if tgrid > 0
      meas tran te when v(xdat.out)=$&vh rise=$&k td=$&tprobe_v
    end
    if te > 0
      let ph = te - tgrid
      let r = ph - tper_v*floor(ph/tper_v + 0.5)
      if abs(r) > offgrid_v
        if t6 > 0
          let lat = te - t6
        end
        let k = 7
      end
    end
    let k = k + 1
  end
  let ci = 0
  while ci < 8
    let idx = 8*code + ci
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
      meas tran tde when v(xdat.out)=$&vh $dd=1 td=$&ts
      if tde > 0
        meas tran tce when v(xdat.out)=$&vh $dc=1 td=$&tde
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
  * edges in one pattern period (16 UIs = 8 clock periods) at each lane's out: crossings of vdd/2 from
  * tq = t(UI 2) + latency + ui/4 (a quiet instant, see the header) to tq + 8 clock periods
  set cs = "$&code"
  let t2 = -1
  meas tran t2 when v(ck)=$&vh rise=2
  let tq = -1
  if t2 > 0 & lat > 0
    let tq = t2 + lat + ui_v/4
  end
  if tq > 0 & tq + 8*tper_v < tcode_v
    let ob = v(xdat.out) gt vh
    let np = length(ob)
    let tw = time[1,np-1]
    let dob = abs(ob[1,np-1] - ob[0,np-2])
    let win = (tw ge tq) * (tw lt tq + 8*tper_v)
    let nedg = mean(dob*win)*(np-1)
    let ofb = v(xfc.out) gt vh
    let dofb = abs(ofb[1,np-1] - ofb[0,np-2])
    let nfedg = mean(dofb*win)*(np-1)
  else
    let nedg = -1
    let nfedg = -1
    let nbad = nbad + 1
  end
  let nedges[$cs] = nedg
  let nfedges[$cs] = nfedg
  if abs(nedg - 24) > 0.5 | abs(nfedg - 16) > 0.5
    let nedgebad = nedgebad + 1
  end
  * the forwarded clock's duty at its out: from its first rising edge after tq, high time over four
  * clock periods: sum of (fall_k - rise_k) over (rise_4 - rise_0), each fall after its rise
  let hsum = 0
  let tr0 = -1
  let tr4 = -1
  if tq > 0
    meas tran tr0 when v(xfc.out)=$&vh rise=1 td=$&tq
    meas tran tr4 when v(xfc.out)=$&vh rise=5 td=$&tq
  end
  let okd = 0
  if tr0 > 0 & tr4 > tr0
    if abs(tr4 - tr0 - 4*tper_v) < offgrid_v
      let okd = 1
    end
  end
  let kd = 1
  while kd < 5
    let trk = -1
    let tfk = -1
    meas tran trk when v(xfc.out)=$&vh rise=$&kd td=$&tq
    if trk > 0
      meas tran tfk when v(xfc.out)=$&vh fall=1 td=$&trk
    end
    if trk > 0 & tfk > trk
      let hsum = hsum + tfk - trk
    else
      let okd = 0
    end
    let kd = kd + 1
  end
  if okd > 0.5
    let duty[$cs] = hsum/(tr4 - tr0)*100
  else
    let nbadduty = nbadduty + 1
  end
  destroy all
  let code = code + 1
end
* PW table for the log (% of the UI), columns in the order of the cases above:
* u0b1h0 (n=6) u0b1h1 (8) u0b0h0 (10) u0b0h1 (12) u1b1h0 (17) u1b1h1 (7) u1b0h0 (15) u1b0h1 (11)
let u0b1h0 = vector(16)*0
let u0b1h1 = vector(16)*0
let u0b0h0 = vector(16)*0
let u0b0h1 = vector(16)*0
let u1b1h0 = vector(16)*0
let u1b1h1 = vector(16)*0
let u1b0h0 = vector(16)*0
let u1b0h1 = vector(16)*0
let code = 0
while code < 16
  set cs = "$&code"
  let i0 = 8*code
  let u0b1h0[$cs] = pwtab[$&i0]/ui_v*100
  let i0 = i0 + 1
  let u0b1h1[$cs] = pwtab[$&i0]/ui_v*100
  let i0 = i0 + 1
  let u0b0h0[$cs] = pwtab[$&i0]/ui_v*100
  let i0 = i0 + 1
  let u0b0h1[$cs] = pwtab[$&i0]/ui_v*100
  let i0 = i0 + 1
  let u1b1h0[$cs] = pwtab[$&i0]/ui_v*100
  let i0 = i0 + 1
  let u1b1h1[$cs] = pwtab[$&i0]/ui_v*100
  let i0 = i0 + 1
  let u1b0h0[$cs] = pwtab[$&i0]/ui_v*100
  let i0 = i0 + 1
  let u1b0h1[$cs] = pwtab[$&i0]/ui_v*100
  let code = code + 1
end
print u0b1h0 u0b1h1 u0b0h0 u0b0h1 u1b1h0 u1b1h1 u1b0h0 u1b0h1
print nedges nfedges duty drift
* figures: the eight cases' vectors side by side
let c0max = vector(8)
let c15min = vector(8)
let smax = vector(8)
let smin = vector(8)
let ic = 0
while ic < 8
  set vs = "u0b1h0"
  if ic = 1
    set vs = "u0b1h1"
  end
  if ic = 2
    set vs = "u0b0h0"
  end
  if ic = 3
    set vs = "u0b0h1"
  end
  if ic = 4
    set vs = "u1b1h0"
  end
  if ic = 5
    set vs = "u1b1h1"
  end
  if ic = 6
    set vs = "u1b0h0"
  end
  if ic = 7
    set vs = "u1b0h1"
  end
  let vv = $vs
  let st = vv[1,15] - vv[0,14]
  set is = "$&ic"
  let c0max[$is] = vv[0]
  let c15min[$is] = vv[15]
  let smax[$is] = vecmax(st)
  let smin[$is] = vecmin(st)
  let ic = ic + 1
end
let pw_min_pct = vecmax(c0max)
let pw_max_pct = vecmin(c15min)
let pw_max_step_pct = vecmax(smax)
let pw_min_step_pct = vecmin(smin)
* asymmetries: bit 1 against bit 0 in the same UI and history; UI0 against UI1 with the same bit and
* history; history h1 against h0 with the same UI and bit
let a1 = max(vecmax(abs(u0b1h0 - u0b0h0)), vecmax(abs(u0b1h1 - u0b0h1)))
let a2 = max(vecmax(abs(u1b1h0 - u1b0h0)), vecmax(abs(u1b1h1 - u1b0h1)))
let asym_10_pct = max(a1, a2)
let e1 = max(vecmax(abs(u0b1h0 - u1b1h0)), vecmax(abs(u0b1h1 - u1b1h1)))
let e2 = max(vecmax(abs(u0b0h0 - u1b0h0)), vecmax(abs(u0b0h1 - u1b0h1)))
let evenodd_pct = max(e1, e2)
let h1 = max(vecmax(abs(u0b1h1 - u0b1h0)), vecmax(abs(u0b0h1 - u0b0h0)))
let h2 = max(vecmax(abs(u1b1h1 - u1b1h0)), vecmax(abs(u1b0h1 - u1b0h0)))
let history_pct = max(h1, h2)
let latency_ps = lattab[0]*1e12
let edge_errors = nedgebad
let fc_duty_min_pct = vecmin(duty)
let fc_duty_max_pct = vecmax(duty)
let drift_mv = vecmax(drift)
echo "edge_errors = $&edge_errors"
* the loop's figures rest on the lock run alone, the duty on the forwarded clock's out alone
if nbadlock = 0
  echo "relock_ns = $&relock_ns"
  echo "creep_mv = $&creep_mv"
  echo "vbn_mv = $&vbn_mv"
  echo "ripple_mv = $&ripple_mv"
  echo "ripple_delta_ps = $&ripple_delta_ps"
  echo "line_ps = $&line_ps"
  echo "static_error_pct = $&static_error_pct"
else
  echo "pwgen bench: $&nbadlock lock-run measures failed; no loop figures printed"
end
if nbadduty = 0
  echo "fc_duty_min_pct = $&fc_duty_min_pct"
  echo "fc_duty_max_pct = $&fc_duty_max_pct"
else
  echo "pwgen bench: $&nbadduty duty measures failed; no duty figures printed"
end
* the pulse-width figures: every measure of every code run, and no edge error
if nbad = 0 & nbadlock = 0
  echo "drift_mv = $&drift_mv"
  echo "latency_ps = $&latency_ps"
  echo "asym_10_pct = $&asym_10_pct"
  echo "evenodd_pct = $&evenodd_pct"
  echo "history_pct = $&history_pct"
  if edge_errors = 0
    echo "pw_min_pct = $&pw_min_pct"
    echo "pw_max_pct = $&pw_max_pct"
    echo "pw_max_step_pct = $&pw_max_step_pct"
    echo "pw_min_step_pct = $&pw_min_step_pct"
  else
    echo "pwgen bench: $&edge_errors code runs with a wrong edge count; no pulse-width figures printed"
  end
else
  echo "pwgen bench: $&nbad code-run measures failed; no pulse-width figures printed"
end
.endc
.end
