vupe pwgen history deck: the complement pulse widths at the data lane's out over runs of zeros around isolated ones
* Usage: signoff sim CONFIG pwhist --corner tt|slow|fast, with this deck as bench/pwhist.sp and a [[bench]] pwhist
*   (deck = "bench/pwhist.sp", cell = the pwgen bench's, may_fail = ["tr", "tf"]: the pulse search ends on
*   the first failed measure); signoff supplies the models, the temperature, {vdd} and the cells
*   vupe_txmux, vupe_pwgen, vupe_pwdll, vupe_txdrv, vupe_pad; the level spice/vupe_tx.spice is included.
*   The data lane's code is cb3..cb0 below (code 8; code 10: cb3 = 1, cb1 = 1).
* Purpose: does any node of vupe_pwgen hold a state over many UIs that moves a pulse edge? In a run of
*   zeros the data lane's out carries one high pulse a UI, from the UI's complement edge to the next
*   UI's data edge; its width should not drift over the run nor step across an isolated one.
* Stream at q (UI n, n even: ck high, UI0; n odd: UI1): n = 2..7 a preamble 0 1 1 1 0 1 (every window sees
*   a held 1), n = 8..37 zeros (30), n = 38 a one (UI0), n = 39..70 zeros (32), n = 71 a one (UI1), n =
*   72..101 zeros (30). d0 (k) = s(2k+2), d1 (k) = s(2k+3) through kit buf_2 as in the pwgen bench.
* Bias: a lock run of the loop with both lanes on it (the data lane on this deck's stream and code, the
*   forwarded clock's vupe_tx with d0 high, d1 low on code 8; 60 ns from 5 mV above the corner's recorded
*   loop-alone lock), then the history run with vbn held at the lock run's final average by a voltage source on the loop node (test
*   condition only: it keeps the loop's own settling and ripple, 1 to 5 mV over a run, out of the
*   figure; vbp from the loop's mirror), both lanes in.
* Measure: every high pulse at out (vdd/2 crossings, rising then the next falling) after tm0; a pulse
*   longer than 0.6 UI is an isolated one's (the zero before it, merged with the one's PW). Pulses are
*   indexed from each such one, L: the zero n-2 is L-1, n-3 is L-2, ...; n+1 is L+1, n+2 L+2. Printed:
*     hist_drift_ps = max over the two ones and both UIs of (largest - smallest width) over the 24
*                     zeros before the one (L-24 .. L-1, twelve of each UI)
*     hist_step_ps  = max over the two ones and both UIs of |w(first zero after, same UI) - w(last zero
*                     before, same UI)| (L+2 against L-1, L+1 against L-2)
*     hist_after_ps = max over the two ones and both UIs of (largest - smallest) over the 24 zeros after
*   and the table of widths. Known answer: the same routine on vref, a source with 60 pulses of 120 ps a
*   UI and one of 700 ps, one pulse (L-5) at 122 ps and L+2 at 121 ps, must give 2.0 / 1.0 / 1.0 ps
*   (ref_drift_ps, ref_step_ps, ref_after_ps); hist_ok = 1 only if it does.
.param tper = 1n
.param ui = 500p
.param tedge = 40p
.param tck0 = 200p
.param dlaunch = 90p
.param tlock = 60n
.param lockavg = 10n
.param tmaxlock = 10p
.param tmax = 8p
.options reltol=2e-3
.param cpad = 1p
.param vnear = {(vdd < 1.17 ? 0.6908 : (vdd > 1.23 ? 0.4903 : 0.5574)) + 0.005}
.param vstart = {vnear}
.param cb0 = 0 cb1 = 0 cb2 = 0 cb3 = 1
.param full = 0

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/vupe_tx.spice

vdd vdd 0 {vdd}
vsa sa 0 pulse({vdd} 0 {tck0} {tedge} {tedge} {tper/2-tedge} {tper})
vsb sb 0 pulse(0 {vdd} {tck0} {tedge} {tedge} {tper/2-tedge} {tper})
vd0s d0s 0 pwl(0n {0} 1n {0} 1.04n {vdd} 2n {vdd} 2.04n {0} 18n {0} 18.04n {vdd} 19n {vdd} 19.04n {0} 51n {0}) td={tck0+dlaunch}
vd1s d1s 0 pwl(0n {vdd} 3n {vdd} 3.04n {0} 34n {0} 34.04n {vdd} 35n {vdd} 35.04n {0} 51n {0}) td={tck0+dlaunch}
vc0 c0 0 {vdd*(1-cb0)}
vc1 c1 0 {vdd*(1-cb1)}
vc2 c2 0 {vdd*(1-cb2)}
vc3 c3 0 {vdd*(1-cb3)}
* known-answer source: 30 pulses of 120 ps every 500 ps (L-5 122 ps), one of 700 ps, 30 of 120 ps (L+2 121 ps);
* 10 ps edges, so each reads 10 ps longer at vdd/2, which no difference sees
vref vref 0 pwl(0 0 12.0000n 0 12.0100n {vdd} 12.1300n {vdd} 12.1400n 0 12.5000n 0 12.5100n {vdd} 12.6300n {vdd} 12.6400n 0 13.0000n 0 13.0100n {vdd} 13.1300n {vdd} 13.1400n 0 13.5000n 0 13.5100n {vdd} 13.6300n {vdd} 13.6400n 0 14.0000n 0 14.0100n {vdd} 14.1300n {vdd} 14.1400n 0 14.5000n 0 14.5100n {vdd} 14.6300n {vdd} 14.6400n 0 15.0000n 0 15.0100n {vdd} 15.1300n {vdd} 15.1400n 0 15.5000n 0 15.5100n {vdd} 15.6300n {vdd} 15.6400n 0 16.0000n 0 16.0100n {vdd} 16.1300n {vdd} 16.1400n 0 16.5000n 0 16.5100n {vdd} 16.6300n {vdd} 16.6400n 0 17.0000n 0 17.0100n {vdd} 17.1300n {vdd} 17.1400n 0 17.5000n 0 17.5100n {vdd} 17.6300n {vdd} 17.6400n 0 18.0000n 0 18.0100n {vdd} 18.1300n {vdd} 18.1400n 0 18.5000n 0 18.5100n {vdd} 18.6300n {vdd} 18.6400n 0 19.0000n 0 19.0100n {vdd} 19.1300n {vdd} 19.1400n 0 19.5000n 0 19.5100n {vdd} 19.6300n {vdd} 19.6400n 0 20.0000n 0 20.0100n {vdd} 20.1300n {vdd} 20.1400n 0 20.5000n 0 20.5100n {vdd} 20.6300n {vdd} 20.6400n 0 21.0000n 0 21.0100n {vdd} 21.1300n {vdd} 21.1400n 0 21.5000n 0 21.5100n {vdd} 21.6300n {vdd} 21.6400n 0 22.0000n 0 22.0100n {vdd} 22.1300n {vdd} 22.1400n 0 22.5000n 0 22.5100n {vdd} 22.6300n {vdd} 22.6400n 0 23.0000n 0 23.0100n {vdd} 23.1300n {vdd} 23.1400n 0 23.5000n 0 23.5100n {vdd} 23.6300n {vdd} 23.6400n 0 24.0000n 0 24.0100n {vdd} 24.1300n {vdd} 24.1400n 0 24.5000n 0 24.5100n {vdd} 24.6320n {vdd} 24.6420n 0 25.0000n 0 25.0100n {vdd} 25.1300n {vdd} 25.1400n 0 25.5000n 0 25.5100n {vdd} 25.6300n {vdd} 25.6400n 0 26.0000n 0 26.0100n {vdd} 26.1300n {vdd} 26.1400n 0 26.5000n 0 26.5100n {vdd} 26.6300n {vdd} 26.6400n 0 27.0000n 0 27.0100n {vdd} 27.7100n {vdd} 27.7200n 0 27.9000n 0 27.9100n {vdd} 28.0300n {vdd} 28.0400n 0 28.4000n 0 28.4100n {vdd} 28.5310n {vdd} 28.5410n 0 28.9000n 0 28.9100n {vdd} 29.0300n {vdd} 29.0400n 0 29.4000n 0 29.4100n {vdd} 29.5300n {vdd} 29.5400n 0 29.9000n 0 29.9100n {vdd} 30.0300n {vdd} 30.0400n 0 30.4000n 0 30.4100n {vdd} 30.5300n {vdd} 30.5400n 0 30.9000n 0 30.9100n {vdd} 31.0300n {vdd} 31.0400n 0 31.4000n 0 31.4100n {vdd} 31.5300n {vdd} 31.5400n 0 31.9000n 0 31.9100n {vdd} 32.0300n {vdd} 32.0400n 0 32.4000n 0 32.4100n {vdd} 32.5300n {vdd} 32.5400n 0 32.9000n 0 32.9100n {vdd} 33.0300n {vdd} 33.0400n 0 33.4000n 0 33.4100n {vdd} 33.5300n {vdd} 33.5400n 0 33.9000n 0 33.9100n {vdd} 34.0300n {vdd} 34.0400n 0 34.4000n 0 34.4100n {vdd} 34.5300n {vdd} 34.5400n 0 34.9000n 0 34.9100n {vdd} 35.0300n {vdd} 35.0400n 0 35.4000n 0 35.4100n {vdd} 35.5300n {vdd} 35.5400n 0 35.9000n 0 35.9100n {vdd} 36.0300n {vdd} 36.0400n 0 36.4000n 0 36.4100n {vdd} 36.5300n {vdd} 36.5400n 0 36.9000n 0 36.9100n {vdd} 37.0300n {vdd} 37.0400n 0 37.4000n 0 37.4100n {vdd} 37.5300n {vdd} 37.5400n 0 37.9000n 0 37.9100n {vdd} 38.0300n {vdd} 38.0400n 0 38.4000n 0 38.4100n {vdd} 38.5300n {vdd} 38.5400n 0 38.9000n 0 38.9100n {vdd} 39.0300n {vdd} 39.0400n 0 39.4000n 0 39.4100n {vdd} 39.5300n {vdd} 39.5400n 0 39.9000n 0 39.9100n {vdd} 40.0300n {vdd} 40.0400n 0 40.4000n 0 40.4100n {vdd} 40.5300n {vdd} 40.5400n 0 40.9000n 0 40.9100n {vdd} 41.0300n {vdd} 41.0400n 0 41.4000n 0 41.4100n {vdd} 41.5300n {vdd} 41.5400n 0 41.9000n 0 41.9100n {vdd} 42.0300n {vdd} 42.0400n 0 42.4000n 0 42.4100n {vdd} 42.5300n {vdd} 42.5400n 0)
xick ck sa vdd 0 sg13g2_inv_8
xickb ckb sb vdd 0 sg13g2_inv_8
xdll ck ckb vbn vbp vdd 0 vupe_pwdll
* both lanes in every run (the lock run carries both generators' load); vbn held only in the history run
.if (full == 1)
vhold vbn 0 {vstart}
.endif
xbd0 d0 d0s vdd 0 sg13g2_buf_2
xbd1 d1 d1s vdd 0 sg13g2_buf_2
xk0 pw0 c0 vdd 0 sg13g2_inv_1
xk1 pw1 c1 vdd 0 sg13g2_inv_1
xk2 pw2 c2 vdd 0 sg13g2_inv_1
xk3 pw3 c3 vdd 0 sg13g2_inv_1
xdat d0 d1 ck ckb pw0 pw1 pw2 pw3 vbn vbp pad vdd 0 vupe_tx
xcpad pad 0 cparasitic c={cpad}
* the forwarded clock's lane (d0 high, d1 low, code 8), a load on the bias as in the pwgen bench
vf0s f0s 0 {vdd}
vf1s f1s 0 0
vf0 fc0 0 {vdd}
vf1 fc1 0 {vdd}
vf2 fc2 0 {vdd}
vf3 fc3 0 0
xbf0 fd0 f0s vdd 0 sg13g2_buf_2
xbf1 fd1 f1s vdd 0 sg13g2_buf_2
xkf0 fpw0 fc0 vdd 0 sg13g2_inv_1
xkf1 fpw1 fc1 vdd 0 sg13g2_inv_1
xkf2 fpw2 fc2 vdd 0 sg13g2_inv_1
xkf3 fpw3 fc3 vdd 0 sg13g2_inv_1
xfc fd0 fd1 ck ckb fpw0 fpw1 fpw2 fpw3 vbn vbp fpad vdd 0 vupe_tx
xcfpad fpad 0 cparasitic c={cpad}
.ic v(vbn)={vstart} v(xdll.enb)={vdd} v(xdll.en)=0 v(xdll.ar)=0 v(xdll.af)=0 v(xdll.qbr)={vdd} v(xdll.qbf)={vdd}
.csparam tlock_v = {tlock}
.csparam lockavg_v = {lockavg}
.csparam tmaxlock_v = {tmaxlock}
.csparam tmax_v = {tmax}
.csparam ui_v = {ui}
.csparam vsup = {vdd}
.control
let vlock = -1
tran $&tmaxlock_v $&tlock_v
let tavg0 = tlock_v - lockavg_v
meas tran vlock avg v(vbn) from=$&tavg0 to=$&tlock_v
let vlock_mv = vlock*1e3
echo "history deck: lock run vbn = $&vlock_mv mV"
alterparam vstart = $&vlock
alterparam full = 1
reset
tran $&tmax_v 52.2n
let vh = vsup/2
let nsig = 0
let hist_ok = 1
foreach sig xdat.out vref
  let wt = vector(260)*0
  let tt0 = vector(260)*0
  let np = 0
  let k = 1
  let go = 1
  let tm0 = 3e-9
  while go > 0.5
    let tr = -1
    let tf = -1
    meas tran tr when v($sig)=$&vh rise=$&k td=$&tm0
    if tr > 0
      meas tran tf when v($sig)=$&vh fall=1 td=$&tr
    end
    if tr > 0 & tf > tr & np < 259
      set is = "$&np"
      let wt[$is] = tf - tr
      let tt0[$is] = tr
      let np = np + 1
      let k = k + 1
    else
      let go = 0
    end
  end
  echo "history deck: $sig: $&np high pulses after 3 ns"
  let dmax = -1
  let smax = -1
  let amax = -1
  let nl = 0
  let i = 0
  while i < np
    let wi = wt[$&i]
    let ti = tt0[$&i]
    if wi > 0.6*ui_v & ti > 10e-9 & i >= 25 & i + 25 < np
      let nl = nl + 1
      let tone = ti*1e9
      echo "history deck: $sig: isolated one's pulse at $&tone ns (pulse $&i)"
      * the 24 zeros before, by UI (same UI as the one: L-1, L-3, ..; the other: L-2, L-4, ..)
      let par = 0
      while par < 2
        let mx = -1
        let mn = 1
        let mxa = -1
        let mna = 1
        let j = 1 + par
        while j < 25
          let jb = i - j
          let ww = wt[$&jb]
          if ww > 0.6*ui_v
            let hist_ok = 0
          end
          let mx = max(mx, ww)
          let mn = min(mn, ww)
          let ja = i + j
          let wa = wt[$&ja]
          if wa > 0.6*ui_v
            let hist_ok = 0
          end
          let mxa = max(mxa, wa)
          let mna = min(mna, wa)
          let j = j + 2
        end
        let dmax = max(dmax, mx - mn)
        let amax = max(amax, mxa - mna)
        let par = par + 1
      end
      let ia = i + 2
      let ib = i - 1
      let st1 = abs(wt[$&ia] - wt[$&ib])
      let ia = i + 1
      let ib = i - 2
      let st2 = abs(wt[$&ia] - wt[$&ib])
      let smax = max(smax, max(st1, st2))
      * the table: widths from L-24 to L+24 in ps
      let jj = -24
      while jj < 25
        let ix = i + jj
        let wps = wt[$&ix]*1e12
        let tns = tt0[$&ix]*1e9
        echo "history deck: $sig: L$&jj at $&tns ns: $&wps ps"
        let jj = jj + 1
      end
      let i = i + 25
    end
    let i = i + 1
  end
  let d_ps = dmax*1e12
  let s_ps = smax*1e12
  let a_ps = amax*1e12
  if nsig = 0
    if nl = 2
      echo "hist_drift_ps = $&d_ps"
      echo "hist_step_ps = $&s_ps"
      echo "hist_after_ps = $&a_ps"
    else
      let hist_ok = 0
      echo "history deck: $&nl isolated ones found at out (2 expected); no figures"
    end
  else
    echo "ref_drift_ps = $&d_ps"
    echo "ref_step_ps = $&s_ps"
    echo "ref_after_ps = $&a_ps"
    if nl <> 1 | abs(d_ps - 2) > 0.01 | abs(s_ps - 1) > 0.01 | abs(a_ps - 1) > 0.01
      let hist_ok = 0
    end
  end
  let nsig = nsig + 1
end
echo "hist_ok = $&hist_ok"
.endc
.end
