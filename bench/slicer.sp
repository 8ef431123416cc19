vupe slicer bench: offset-trim search and trimmed input-referred offset of vupe_slicer
* Usage:   signoff sim CONFIG slicer --corner tt --samples 16   (also --corner slow, fast)
*          One run is one mismatch sample; signoff draws the kit's mismatch models and seeds them.
*          This deck sets no seed. The code changes between transients by `alter` of DC sources
*          only, so the circuit is never re-parsed and the sample's mismatch is kept.
* Purpose: figure trimmed_offset_mv = |input-referred offset| of the slicer after the trim code
*          has been searched as the link logic's calibration does it (successive approximation,
*          majority vote over several clocks, in equal to ref). Also printed for the log:
*          trim_code (the code found), untrimmed_offset_mv (signed, at code 16) and
*          trimmed_offset_signed_mv. Offset sign: q flips from 0 to 1 at in - ref = offset.
* Stimulus, in words:
*   in  - a DC source (vcm + vd) behind a 52 ohm kit poly resistor (the driver's source termination
*         seen through the trace) and 150 fF of kit MIM capacitance at the node (the pad's load).
*   ref - a DC source vcm behind 8 kohm of kit poly resistor with 7.8 pF of kit MIM decoupling:
*         the Thevenin resistance and the decoupling of the lane's mid-supply divider.
*   clk - a 1 GHz pulse, 40 ps edges, high 500 ps at mid-swing, through two kit inverters.
*   t0..t4 - DC levels (0 or vdd) through kit buffers; t4 is the MSB.
*   q, qb - loaded by a kit flip-flop's D input (q) and a kit inverter (qb), the next stage.
* Trim search: for each bit from t4 to t0, set it, clock the slicer ncyc times with vd = 0 and
*   keep the bit if the majority of the q samples is 1 (the threshold is still below the input,
*   and a larger code raises it), else clear it. Offset: bisection on vd, nbis clocks a trial,
*   q of the last clock, until the bracket is narrower than res.
* Limits of the method (hand runs): the trial history moves the threshold by up to about 1 mV
*   (decision memory 0.3..0.8 mV; at slow, |vd| below about 1.5 mV does not finish within a high
*   phase and the latch keeps the previous decision). tstep 2p and 5p gave the same thresholds.

.param vcm = {vdd/2}
.param tper = 1n tck_r = 40p tck_hi = 500p tdck = 100p
.param rin_w = 5u rin_l = 1u cin_w = 10u cin_l = 10u
.param rref_w = 0.5u rref_l = 15.4u cref_w = 72u cref_l = 72u
.param tstep = 5p tpre = 50p
.param ncyc = 4 nbis = 2
.param span_trim = 40m res_trim = 0.1m span_raw = 160m res_raw = 0.5m

* Settings that the .control block reads as vectors
.csparam tstep = {tstep}
.csparam tper = {tper}
.csparam tdck = {tdck}
.csparam tpre = {tpre}
.csparam ncyc = {ncyc}
.csparam nbis = {nbis}
.csparam span_trim = {span_trim}
.csparam res_trim = {res_trim}
.csparam span_raw = {span_raw}
.csparam res_raw = {res_raw}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option interp
.save v(q) v(qb) v(clk) v(vdd) v(ref) v(in)

* ---- Sources ----
vdd vdd 0 {vdd}
vin vin_s 0 {vcm}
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
* next stage: a retiming flip-flop on q (clocked on the falling clk edge), an inverter on qb
xff q_r ck_b q vdd vdd 0 sg13g2_dfrbpq_1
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

* (1) trim search by successive approximation from the MSB, in = ref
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

* (2) input-referred offset with the code found, then (for the log) at code 16
* pass 1: the code found; pass 2: code 16 (no trim)
foreach pass 1 2
  if $pass eq 1
    let ucode = code
    let span = span_trim
    let res = res_trim
  else
    let ucode = 16
    let span = span_raw
    let res = res_raw
  end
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
  else
    let off_raw = (lo + hi)/2
  end
end

* ---- Measures ----
* offset = midpoint of the last bracket, within res; a bracket pinned at +-span means out of range
let trimmed_offset_mv = abs(off_trim)*1e3
let trimmed_offset_signed_mv = off_trim*1e3
let untrimmed_offset_mv = off_raw*1e3
let trim_in_range = abs(off_trim) lt (span_trim - 2*res_trim)
let raw_in_range = abs(off_raw) lt (span_raw - 2*res_raw)
echo "trim_code = $&code"
echo "untrimmed_offset_mv = $&untrimmed_offset_mv"
echo "untrimmed_in_range = $&raw_in_range"
echo "trimmed_offset_signed_mv = $&trimmed_offset_signed_mv"
echo "trimmed_in_range = $&trim_in_range"
echo "trimmed_offset_mv = $&trimmed_offset_mv"
.endc
.end
