vupe slicer bench: offset-trim search, trimmed input-referred offset and clk-to-q of vupe_slicer
* Usage:   signoff sim CONFIG slicer --corner tt --samples 16   (also --corner slow, fast)
*          One run is one mismatch sample; signoff draws the kit's mismatch models and seeds them.
*          This deck sets no seed: the noise source below draws from the same seeded generator,
*          so a run repeats. The code changes between transients by `alter` of DC sources only,
*          so the circuit is never re-parsed and the sample's mismatch is kept.
* Purpose: figure trimmed_offset_mv = |input-referred offset| of the slicer after the trim code
*          has been searched as the link logic's calibration does it (successive approximation,
*          majority vote over ncyc clocks with in equal to ref, then a one-code comparison). Also
*          printed for the log (no row holds them): trim_code_sar (the successive approximation's
*          code), ones_sar / ones_next (ones-counts of that code and the next in the comparison),
*          trim_code (the code kept), untrimmed_offset_mv (signed, code 16),
*          trimmed_offset_signed_mv, sar_offset_signed_mv (at trim_code_sar), and clk-to-q at the
*          code kept: tcq_r20_ps / tcq_f20_ps (q rising / falling, in - ref = +-20 mV alternating),
*          tcq_r200_ps / tcq_f200_ps (+-200 mV), clk 50 % to q 50 %; q_tr20_ps / q_tf20_ps, q's
*          20-80 % rise and fall times at 20 mV (the D-pin transition for the flip-flop's tables).
*          Offset sign: q flips from 0 to 1 at in - ref = offset.
* Stimulus, in words:
*   in  - a DC source (vcm + vd), a seeded noise source and a toggle source in series, behind a
*         50 ohm kit poly resistor (rppd w=5u l=0.7u: body 36 ohm + two contact heads of 7 ohm
*         at tt; 53.6 ohm slow, 47.1 ohm fast: the driver's ~50 ohm source termination) and
*         150 fF of kit MIM capacitance at the node (the pad's load).
*         The noise source (trrandom, Gaussian, a new value at each multiple of tper, i.e. in
*         the low phase, 130 ps before the rising clk edge; in settles within 10 ps) stands for
*         the slicer's own input-referred noise, which ngspice's devices do not produce in a
*         transient: signoise = 0.2 mV rms (see "Noise" below). It is on during the trim search
*         and the comparison, off for the offset bisections and clk-to-q.
*         The toggle source is 0 except in the clk-to-q transients, where it alternates -vd, +vd
*         each clock (changing 700 ps after the source's rising edge, in the low phase).
*   ref - a DC source vcm behind 8 kohm of kit poly resistor with 7.8 pF of kit MIM decoupling:
*         the Thevenin resistance and the decoupling of the lane's mid-supply divider.
*   clk - a 1 GHz pulse, 40 ps edges, high 500 ps at mid-swing, through two kit inverters.
*   t0..t4 - DC levels (0 or vdd) through kit buffers; t4 is the MSB.
*   q, qb - q drives the D input of a kit flip-flop (sg13g2_dfrbpq_1) clocked by the slicer's own
*         clk, as the deserialiser reads q on the next rising edge; qb drives a kit inverter.
* Trim search: (1) successive approximation: for each bit from t4 to t0, set it, clock the slicer
*   ncyc times with vd = 0 and keep the bit if more than ncyc/2 of the q samples are 1 (the
*   threshold is still below the input, and a larger code raises it). Without noise this leaves
*   the threshold of the code found, c, below the input and that of c+1 above, so the residual
*   always falls one way. ncyc = 8: one slicer's share of the 16-bit word that the logic reads
*   at 125 MHz (two slicers, 8 bits each).
*   (2) comparison: clock c and then c+1 ncyc times each with vd = 0 and keep the code whose
*   ones-count is nearer ncyc/2 (the code whose threshold is nearer the input); on a tie, and
*   for c = 31, keep c. Without noise every clock of c gives 1 and every clock of c+1 gives 0,
*   a tie, and the search is the plain successive approximation.
*   Offset: bisection on vd, noise off, nbis clocks a trial, q of the last clock, until the
*   bracket is narrower than res.
* Noise: signoise = 0.2 mV rms is the input-referred noise of the input pair over the
*   integration phase, sigma = sqrt(S / (2 T)) (white noise integrated over a window T):
*   S, the pair's input-referred white noise density at 1 GHz, from a .noise run of the input
*   pair and tail at vupe_slicer's sizes, tail on, x and y held at vdd - 0.2 V through
*   (noiseless) inductors, in and ref at vdd/2; T, the time from clk at 50 % to op or on at
*   90 % of vdd with in - ref = 20 mV, where the cross-coupled pairs take over. Scratch runs
*   of the schematic, code 16: tt S = 3.36 nV/rtHz, T = 133 ps: 0.21 mV; slow 4.51, 190 ps:
*   0.23 mV; fast 2.54, 91 ps: 0.19 mV. One value serves the three corners; it leaves out the
*   latch's own noise. A noise set too low makes the comparison tie more often (the plain
*   search); the comparison can only choose between c and c+1.
* Limits of the method: the trial history moves the threshold (decision memory, up to 2.5 mV
*   at slow, see vupe_slicer's header), and at slow an input within about 2 mV of the threshold
*   does not resolve within a high phase, so the latch keeps the previous decision: near its
*   threshold a code's ones-count then follows the history, not only the noise. tstep 2p and
*   5p gave the same thresholds (hand runs before the wiring was added; not repeated).

.param vcm = {vdd/2}
.param tper = 1n tck_r = 40p tck_hi = 500p tdck = 100p tin = 700p
.param rin_w = 5u rin_l = 0.7u cin_w = 10u cin_l = 10u
.param rref_w = 0.5u rref_l = 15.4u cref_w = 72u cref_l = 72u
.param tstep = 5p tpre = 50p
.param ncyc = 8 nbis = 2
.param signoise = 0.2m
.param span_trim = 40m res_trim = 0.1m span_raw = 160m res_raw = 0.5m
.param vd_small = 20m vd_large = 200m

* Settings that the .control block reads as vectors
.csparam tstep = {tstep}
.csparam tper = {tper}
.csparam tdck = {tdck}
.csparam tin = {tin}
.csparam tpre = {tpre}
.csparam ncyc = {ncyc}
.csparam nbis = {nbis}
.csparam signoise = {signoise}
.csparam span_trim = {span_trim}
.csparam res_trim = {res_trim}
.csparam span_raw = {span_raw}
.csparam res_raw = {res_raw}
.csparam vd_small = {vd_small}
.csparam vd_large = {vd_large}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option interp
.save v(q) v(qb) v(clk) v(vdd) v(ref) v(in)

* ---- Sources ----
vdd vdd 0 {vdd}
vin vin_a 0 {vcm}
vnz vin_b vin_a dc 0 trrandom(2 {tper} 0 {signoise} 0)
vtog vin_s vin_b dc 0 pulse(0 0 {tdck + tin} 40p 40p {tper - 40p} {2*tper})
vref vref_s 0 {vcm}
vck ck_s 0 pulse(0 {vdd} {tdck} {tck_r} {tck_r} {tck_hi - tck_r} {tper})
vtc0 tc0 0 0
vtc1 tc1 0 0
vtc2 tc2 0 0
vtc3 tc3 0 0
vtc4 tc4 0 0

* ---- Circuit ----
* in: source termination and pad load
xrin vin_s in 0 rppd w={rin_w} l={rin_l}
xcin in 0 cap_cmim w={cin_w} l={cin_l}
* ref: divider resistance and decoupling
xrref vref_s ref 0 rppd w={rref_w} l={rref_l}
xcref ref 0 cap_cmim w={cref_w} l={cref_l}
* clock through kit inverters (a full-swing CMOS clock as the deskew line gives)
xck1 ck_b ck_s vdd 0 sg13g2_inv_2
xck2 clk ck_b vdd 0 sg13g2_inv_4
* trim code through kit buffers
xtb0 t0 tc0 vdd 0 sg13g2_buf_1
xtb1 t1 tc1 vdd 0 sg13g2_buf_1
xtb2 t2 tc2 vdd 0 sg13g2_buf_1
xtb3 t3 tc3 vdd 0 sg13g2_buf_1
xtb4 t4 tc4 vdd 0 sg13g2_buf_1
xdut in ref clk t0 t1 t2 t3 t4 q qb vdd 0 vupe_slicer
* next stage: the deserialiser's flip-flop on q, clocked by the slicer's own clk; an inverter on qb
xff q_r clk q vdd vdd 0 sg13g2_dfrbpq_1
xlqb qb_l qb vdd 0 sg13g2_inv_1

* ---- Analysis ----
.control
* supply and common mode from the operating point (vdd is not visible in .control)
op
let vh0 = v(vdd)/2
let vdd0 = v(vdd)
let vcm0 = v(ref)
set s_vh = "$&vh0"
set s_vdd = "$&vdd0"
set s_vcm = "$&vcm0"
destroy all
setplot const
let vh = $s_vh
let vddv = $s_vdd
let vcm = $s_vcm
let tstop_sar = tdck + ncyc*tper
let tstop_bis = tdck + nbis*tper
let tnz = tdck + tin

* (1) trim search by successive approximation from the MSB, in = ref, noise on
alter vin dc = $&vcm
let code = 0
foreach wb 16 8 4 2 1
  let trial = code + $wb
  foreach kb 0 1 2 3 4
    let lvl = vddv*(floor(trial/2^$kb) - 2*floor(trial/2^($kb + 1)))
    alter vtc$kb dc = $&lvl
  end
  tran $&tstep $&tstop_sar
  * ones = number of clocks whose q, sampled tpre before the next rising edge, is 1
  let ones = 0
  let kk = 1
  while kk le ncyc
    let ts = tdck + kk*tper - tpre
    let win = (time gt ts - 0.4*tstep)*(time lt ts + 0.4*tstep)
    let ones = ones + vecmax((v(q) gt vh)*win)
    let kk = kk + 1
  end
  set s_ones = "$&ones"
  destroy all
  setplot const
  let onesc = $s_ones
  if onesc gt ncyc/2
    let code = trial
  end
end
let code_sar = code

* (2) one-code comparison: ones-counts of code_sar and code_sar + 1, noise on; nearer ncyc/2 wins,
*     a tie keeps code_sar
let ones_sar = -1
let ones_next = -1
if code_sar lt 31
  foreach pass 1 2
    let ucode = code_sar + $pass - 1
    foreach kb 0 1 2 3 4
      let lvl = vddv*(floor(ucode/2^$kb) - 2*floor(ucode/2^($kb + 1)))
      alter vtc$kb dc = $&lvl
    end
    tran $&tstep $&tstop_sar
    let ones = 0
    let kk = 1
    while kk le ncyc
      let ts = tdck + kk*tper - tpre
      let win = (time gt ts - 0.4*tstep)*(time lt ts + 0.4*tstep)
      let ones = ones + vecmax((v(q) gt vh)*win)
      let kk = kk + 1
    end
    set s_ones = "$&ones"
    destroy all
    setplot const
    if $pass eq 1
      let ones_sar = $s_ones
    else
      let ones_next = $s_ones
    end
  end
  if abs(ones_next - ncyc/2) lt abs(ones_sar - ncyc/2)
    let code = code_sar + 1
  end
end

* (3) input-referred offsets, noise off: pass 1 the code kept, pass 2 code 16 (no trim),
*     pass 3 the successive approximation's code when the comparison moved it
alter @vnz[trrandom] = [ 2 $&tper 0 0 0 ]
foreach pass 1 2 3
  let dopass = 1
  if $pass eq 1
    let ucode = code
    let span = span_trim
    let res = res_trim
  end
  if $pass eq 2
    let ucode = 16
    let span = span_raw
    let res = res_raw
  end
  if $pass eq 3
    let ucode = code_sar
    let span = span_trim
    let res = res_trim
    if code_sar eq code
      let dopass = 0
    end
  end
  if dopass eq 1
    foreach kb 0 1 2 3 4
      let lvl = vddv*(floor(ucode/2^$kb) - 2*floor(ucode/2^($kb + 1)))
      alter vtc$kb dc = $&lvl
    end
    let lo = -span
    let hi = span
    while hi - lo gt res
      let mid = (lo + hi)/2
      let vinv = vcm + mid
      alter vin dc = $&vinv
      tran $&tstep $&tstop_bis
      let ts = tdck + nbis*tper - tpre
      let win = (time gt ts - 0.4*tstep)*(time lt ts + 0.4*tstep)
      let qhi = vecmax((v(q) gt vh)*win)
      set s_qhi = "$&qhi"
      destroy all
      setplot const
      let qhic = $s_qhi
      if qhic gt 0.5
        let hi = mid
      else
        let lo = mid
      end
    end
    if $pass eq 1
      let off_trim = (lo + hi)/2
      let trim_lo = lo
      let trim_hi = hi
    end
    if $pass eq 2
      let off_raw = (lo + hi)/2
      let raw_lo = lo
      let raw_hi = hi
    end
    if $pass eq 3
      let off_sar = (lo + hi)/2
    end
  end
end
if code_sar eq code
  let off_sar = off_trim
end

* (4) clk-to-q at the code kept, noise off, in = ref -+ vd alternating: decisions at rising edges
*     2 and 4 are +vd (q rises), at 3 and 5 -vd (q falls); edges 4 and 5 are measured
foreach kb 0 1 2 3 4
  let lvl = vddv*(floor(code/2^$kb) - 2*floor(code/2^($kb + 1)))
  alter vtc$kb dc = $&lvl
end
alter vin dc = $&vcm
let tstop_tcq = tdck + 4*tper + 0.9*tper
let tpw = tper - 40p
let tper2 = 2*tper
let v20 = 0.4*vh
let v80 = 1.6*vh
let tcq_ok = 1
foreach pass 1 2
  if $pass eq 1
    let vdt = vd_small
  else
    let vdt = vd_large
  end
  let vlo = -vdt
  alter @vtog[pulse] = [ $&vlo $&vdt $&tnz 40p 40p $&tpw $&tper2 ]
  tran $&tstep $&tstop_tcq
  let c4 = -1
  let c5 = -1
  meas tran c4 when v(clk)=$&vh rise=4
  meas tran c5 when v(clk)=$&vh rise=5
  let qr = -1
  let qf = -1
  let qr20 = -1
  let qr80 = -1
  let qf80 = -1
  let qf20 = -1
  if c4 gt 0 & c5 gt 0
    meas tran qr when v(q)=$&vh rise=1 td=$&c4
    meas tran qf when v(q)=$&vh fall=1 td=$&c5
    meas tran qr20 when v(q)=$&v20 rise=1 td=$&c4
    meas tran qr80 when v(q)=$&v80 rise=1 td=$&c4
    meas tran qf80 when v(q)=$&v80 fall=1 td=$&c5
    meas tran qf20 when v(q)=$&v20 fall=1 td=$&c5
  end
  * a valid pair: both q crossings found, each inside the period that follows its clock edge
  let okp = (c4 gt 0)*(c5 gt 0)*(qr gt c4)*(qr lt c4 + tper)*(qf gt c5)*(qf lt c5 + tper)
  let okp = okp*(qr80 gt qr20)*(qr20 gt c4)*(qf20 gt qf80)*(qf80 gt c5)
  let s1 = (qr - c4)*1e12
  let s2 = (qf - c5)*1e12
  let s3 = (qr80 - qr20)*1e12
  let s4 = (qf20 - qf80)*1e12
  set s_ok = "$&okp"
  set s_1 = "$&s1"
  set s_2 = "$&s2"
  set s_3 = "$&s3"
  set s_4 = "$&s4"
  destroy all
  setplot const
  let tcq_ok = tcq_ok*$s_ok
  if $pass eq 1
    let tcq_r20_ps = $s_1
    let tcq_f20_ps = $s_2
    let q_tr20_ps = $s_3
    let q_tf20_ps = $s_4
  else
    let tcq_r200_ps = $s_1
    let tcq_f200_ps = $s_2
  end
end

* ---- Measures ----
* offset = midpoint of the last bracket, within res; a bracket pinned at +-span means out of range
let trimmed_offset_mv = abs(off_trim)*1e3
let trimmed_offset_signed_mv = off_trim*1e3
let sar_offset_signed_mv = off_sar*1e3
let untrimmed_offset_mv = off_raw*1e3
let trim_in_range = abs(off_trim) lt (span_trim - 2*res_trim)
let raw_in_range = abs(off_raw) lt (span_raw - 2*res_raw)
echo "trim_code_sar = $&code_sar"
echo "ones_sar = $&ones_sar"
echo "ones_next = $&ones_next"
echo "trim_code = $&code"
echo "untrimmed_offset_mv = $&untrimmed_offset_mv"
echo "untrimmed_in_range = $&raw_in_range"
echo "sar_offset_signed_mv = $&sar_offset_signed_mv"
echo "trimmed_offset_signed_mv = $&trimmed_offset_signed_mv"
echo "trimmed_in_range = $&trim_in_range"
echo "trimmed_offset_mv = $&trimmed_offset_mv"
if tcq_ok eq 1
  echo "tcq_r20_ps = $&tcq_r20_ps"
  echo "tcq_f20_ps = $&tcq_f20_ps"
  echo "tcq_r200_ps = $&tcq_r200_ps"
  echo "tcq_f200_ps = $&tcq_f200_ps"
  echo "q_tr20_ps = $&q_tr20_ps"
  echo "q_tf20_ps = $&q_tf20_ps"
else
  echo "slicer bench: a clk-to-q crossing was not found; no clk-to-q figures printed"
end
.endc
.end
