vupe slicer bench: offset-trim search, trimmed input-referred offset and clk-to-q of vupe_slicer
* Usage:   signoff sim CONFIG slicer --corner tt --samples 16   (also --corner slow, fast)
*          One run is one mismatch sample; signoff draws the kit's mismatch models and seeds them.
*          This deck sets no seed: the noise source below draws from the same seeded generator,
*          so a run repeats. The code and vd change by `alter` of the sources' values between
*          transients and by their pulse edges inside one (the comparison's and the offset search's
*          windows), so the circuit is never re-parsed and the sample's mismatch is kept.
* Purpose: figure trimmed_offset_mv = |input-referred offset| of the slicer after the trim code
*          has been searched as the link logic's calibration does it (successive approximation,
*          majority vote over ncyc clocks with in equal to ref, then a one-code comparison). Also
*          printed for the log (no row holds them): trim_code_sar (the successive approximation's
*          code), ones_sar / ones_next (ones-counts of that code and the next in the comparison),
*          trim_code (the code kept), untrimmed_offset_mv (signed, code 16),
*          trimmed_offset_signed_mv, sar_offset_signed_mv (at trim_code_sar), trimmed_in_range /
*          untrimmed_in_range (1 when both ends of the last bracket are trials' vd, see Brackets),
*          and clk-to-q at the code kept: tcq_r20_ps / tcq_f20_ps (q rising / falling, in - ref =
*          +-20 mV alternating), tcq_r200_ps / tcq_f200_ps (+-200 mV), clk 50 % to q 50 %;
*          q_tr20_ps / q_tf20_ps, q's 20-80 % rise and fall times at 20 mV (the D-pin transition
*          for the flip-flop's tables).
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
*   ref - a DC source vcm behind the same 50 ohm kit rppd and 150 fF of kit MIM as in: vupe_rx gives
*         the slicers' ref a path matched to in's (a second vupe_rxsw from the mid-supply divider), so
*         that the slicer's kickback meets equal impedances on both inputs; behind 8 kohm and 7.8 pF (the
*         divider alone, as before that path) the kick left +7.4 / +12.5 mV of offset at code 16 at tt /
*         fast with a 40u pair tried on the way (no mismatch; 0.35 mV with this source; scratch runs,
*         2026-12-23; the failure note "Receive side at ss, 1.14 V, -20 C").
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
*   a tie, and the search is the plain successive approximation. One transient of 2 ncyc
*   clocks: the code steps from c to c+1 tsw before the (ncyc+1)th edge, in the low phase, as
*   the logic steps it between two trials while the slicer keeps clocking.
*   Offset: bisection on vd, noise off, nbis clocks a trial, q of the last clock, until the
*   bracket is narrower than res: at the code kept (pass 1), at code 16 (pass 2) and at the
*   successive approximation's code when the comparison moved it (pass 3). The three bisections
*   run side by side: a transient holds one trial of each still open, one after the other, each a
*   window of nbis clocks at its own code and vd (both step tsw before the window's first edge).
*   The read decision follows a decision at the same code and vd, as in a transient of its own;
*   the window's first decision follows the previous window's last one instead of the operating
*   point (pass 1, always the first window while open, follows the operating point).
* Brackets: each bisection starts from the part of its wide bracket (+-span_trim = 20 mV at a
*   searched code, +-span_raw = 40 mV at code 16, the brackets before) that the search leaves:
*   - passes 1 and 3, when c is inside 1..30: +-span_res = 5 mV. The search stopped between a code
*     whose votes gave 1 and the next, whose votes gave 0, one step apart (mean LSB 1.2 / 1.7 / 2.2 /
*     0.9 mV at slow / tt / fast / ss, -20 C: vupe_slicer's trim range over 31 steps); a vote errs only
*     where the threshold is within the noise (0.2 mV rms), the band that does not resolve in the high
*     phase, or the decision's memory (the staircases' hysteresis in vupe_slicer's header, 1 mV at tt,
*     slow and fast and 6 mV at ss, -20 C): one step and that band, under 5 mV but for the memory at
*     -20 C, where the bracket's check below still holds (16 samples, every one in range, 2026-12-23).
*     The worst residuals of the runs before this bracket (signoff sim, 16 samples, 2026-12-21, the
*     16u pair) were 1.29 / 1.60 / 1.45 mV at the code kept and 1.52 / 1.60 / 1.45 mV at c, tt / slow /
*     fast. The 10 mV bracket lies on the
*     40 mV one's grid, so it ends on the same 0.078 mV in 7 trials, not 9. At c = 0 or 31 the
*     residual is unbounded: the wide bracket.
*   - pass 2: the search's first vote was code 16 at vd = 0, which bounds the sign of the threshold
*     there: the side it excludes is cut to span_raw_near = 10 mV ([-40, +10] mV when the vote set
*     t4, else [-10, +40] mV; the vote cannot err by 10 mV). 50 mV ends within res_raw = 0.5 mV in
*     7 trials (0.39 mV), one fewer than +-40 mV (8 trials, 0.31 mV).
*   So the three end together after 7 transients, not 9. None of this is taken on trust: a bisection
*   closes only when both ends of its bracket are trials' vd (q = 0 at the low end, 1 at the high
*   end), so the bracket holds the threshold. An end that no trial has set moves out to the wide
*   bracket's end and the bisection goes on; where that end is still no trial's, the threshold lies
*   beyond the wide bracket, trimmed_in_range = 0 and trimmed_offset_mv is not printed, so the row
*   fails (printing the midpoint, as before, gives about 20 mV; under a narrowed bracket it would
*   give about 5 mV and pass). Scratch runs of tt sample 1 (ngspice on the bench's deck, 2026-12-21):
*   with span_res = 0.15 mV and code 16's bracket [+0.5, +40] mV, the three excluded ends moved out
*   and the code kept's offset came out at -0.192 mV (-0.195 mV with the wide brackets); with
*   span_trim = 0.15 mV its threshold lay outside, trimmed_in_range = 0 and the figure was withheld.
* Time steps: the largest step is tmax = 20 ps in the search (votes), tmax_bis = 10 ps in the
*   offset bisections and tmax_tcq = 5 ps in the clk-to-q transients (it was 5 ps everywhere: the
*   print step, as ngspice caps the step at it when no largest step is given). q is read as its
*   largest sample within +-tmax of the reading instant (it is flat there; a window without a time
*   point withholds the figure). No `.option interp`: with a largest step above the print step its
*   interpolated output was wrong (clk at 3.0 V, op at 6.7 V where the transient's own points were
*   right; scratch runs, tt). Scratch runs of the bench's samples at tt (same seeds): sample 1 gave
*   every code, ones-count and threshold the same with 5, 10 and 20 ps everywhere; sample 7's
*   threshold at the code kept was -0.430 mV with 5 ps and with 20 / 10 ps (search / offsets), but
*   +0.039 mV with 20 ps in the offsets too, hence 10 ps there. At 20 ps clk-to-q moved by up to
*   1.6 ps and q's 20-80 % times read 23.0 / 26.5 ps against 18.2 / 21.1 ps (the step is as long as
*   the edge), hence 5 ps there.
* Noise: signoise = 0.2 mV rms is the input-referred noise of the input pair over the
*   integration phase, sigma = sqrt(S / (2 T)) (white noise integrated over a window T):
*   S, the pair's input-referred white noise density at 1 GHz, from a .noise run of the input
*   pair and tail at vupe_slicer's sizes, tail on, x and y held at vdd - 0.2 V through
*   (noiseless) inductors, in and ref at vdd/2; T, the time from clk at 50 % to op or on at
*   90 % of vdd with in - ref = 20 mV, where the cross-coupled pairs take over. Scratch runs
*   of the schematic, code 16: tt S = 3.36 nV/rtHz, T = 133 ps: 0.21 mV; slow 4.51, 190 ps:
*   0.23 mV; fast 2.54, 91 ps: 0.19 mV. One value serves the three corners; it leaves out the
*   latch's own noise. These runs were of the 16u pair (the size before the 24u pair of 2026-12-23)
*   and were not repeated on it. A noise set too low makes the comparison tie more often (the plain
*   search); the comparison can only choose between c and c+1.
* Cost: 16 samples at tt took 46.2 CPU min with one transient a trial and every step capped at
*   5 ps, 19.1 CPU min with the steps by phase and the wide brackets (signoff sim, 2026-12-20, the
*   machine shared, so within some 10 %); slow 17.3, fast 16.3 CPU min then. Narrowed brackets: 7
*   offset transients a sample, not 9, and the offsets' 28 to 42 clocks, not 34 to 52. signoff sim
*   signoff/vupe.toml slicer --corner C, 16 samples, 2026-12-21, CPU min (user + system of signoff
*   and its ngspice runs, `time` around `taskset -c 6,7 signoff sim ... -j 2`; the other
*   cores busy with other work, so two runs of one deck differ by up to 12 %):
*          wide brackets   narrowed     time points of all analyses (no load moves them)
*   tt     21.3, 21.6      19.5, 18.0   179315 -> 164843 (-8.1 %)
*   slow   19.4            19.0, 16.9   174944 -> 161452 (-7.7 %)
*   fast   19.9            18.6, 18.1   176057 -> 162565 (-7.7 %)
*   Where it goes: about 0.5 CPU s an operating point and 0.7 / 0.95 / 1.6 CPU s a simulated ns at
*   20 / 10 / 5 ps (tt, scratch); the search's 56 clocks, the offsets' 28 to 42 and clk-to-q's 10
*   (a sample's time points at tt: search 4073, offsets 3605 to 5299, 4387 to 6571 with the wide
*   brackets, clk-to-q 2200). A ramp of vd through the threshold instead of a
*   bisection was not taken: at the bisection's 0.078 mV it needs 512 clocks over +-20 mV, the
*   bisection 18 (two a trial).
* Limits of the method: the trial history moves the threshold (decision memory, up to 2.5 mV
*   at slow, see vupe_slicer's header), and at slow an input within about 2 mV of the threshold
*   does not resolve within a high phase, so the latch keeps the previous decision: near its
*   threshold a code's ones-count then follows the history, not only the noise. tstep 2p and
*   5p gave the same thresholds (hand runs before the wiring was added; not repeated).
*   Passes 2 and 3 (code 16 and c, printed for the log) follow another pass's window, so their
*   thresholds carry that window's decisions. With the narrowed brackets, whose trials are others,
*   code 16's offset moved by up to 0.51 / 0.82 / 0.51 mV and c's by up to 0.23 / 1.95 / 0.08 mV at
*   tt / slow / fast (the two bisections' grids alone allow 0.35 and 0.08 mV), while the code
*   kept's (the first window; the row's figure) came out the same in every sample but one at slow
*   (0.273 -> 0.195 mV, one step of 0.078 mV), and so did every code, ones-count and clk-to-q (the
*   runs in the table under Cost). At slow c's figure is more the history's than the threshold's:
*   with the wide brackets, sample 6's c (15) read +0.508 mV, the same as the code kept (16).

.param vcm = {vdd/2}
.param tper = 1n tck_r = 40p tck_hi = 500p tdck = 100p tin = 700p tsw = 450p
.param rin_w = 5u rin_l = 0.7u cin_w = 10u cin_l = 10u
.param rref_w = 5u rref_l = 0.7u cref_w = 10u cref_l = 10u
.param tstep = 5p tmax = 20p tmax_bis = 10p tmax_tcq = 5p tpre = 50p
.param ncyc = 8 nbis = 2
.param signoise = 0.2m
.param span_trim = 20m res_trim = 0.1m span_raw = 40m res_raw = 0.5m
.param span_res = 5m span_raw_near = 10m
.param vd_small = 20m vd_large = 200m

* Settings that the .control block reads as vectors
.csparam tstep = {tstep}
.csparam tmax = {tmax}
.csparam tmax_tcq = {tmax_tcq}
.csparam tmax_bis = {tmax_bis}
.csparam tper = {tper}
.csparam tdck = {tdck}
.csparam tin = {tin}
.csparam tsw = {tsw}
.csparam tpre = {tpre}
.csparam ncyc = {ncyc}
.csparam nbis = {nbis}
.csparam signoise = {signoise}
.csparam span_trim = {span_trim}
.csparam res_trim = {res_trim}
.csparam span_raw = {span_raw}
.csparam res_raw = {res_raw}
.csparam span_res = {span_res}
.csparam span_raw_near = {span_raw_near}
.csparam vd_small = {vd_small}
.csparam vd_large = {vd_large}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.save v(q) v(qb) v(clk) v(vdd) v(ref) v(in)

* ---- Sources ----
vdd vdd 0 {vdd}
vin vin_a 0 {vcm}
vnz vin_b vin_a dc 0 trrandom(2 {tper} 0 {signoise} 0)
vtog vin_w1 vin_b dc 0 pulse(0 0 {tdck + tin} 40p 40p {tper - 40p} {2*tper})
* the offset search's windows: vd of window 1 until its end, of windows 2 and 3 from their starts
vw1 vin_w2 vin_w1 dc 0 pulse(0 0 1u 40p 40p 1u 2u)
vw2 vin_w3 vin_w2 dc 0 pulse(0 0 1u 40p 40p 1u 2u)
vw3 vin_s vin_w3 dc 0 pulse(0 0 1u 40p 40p 1u 2u)
vref vref_s 0 {vcm}
vck ck_s 0 pulse(0 {vdd} {tdck} {tck_r} {tck_r} {tck_hi - tck_r} {tper})
vtc0 tc0 0 dc 0 pulse(0 0 1u 40p 40p 1u 2u)
vtc1 tc1 0 dc 0 pulse(0 0 1u 40p 40p 1u 2u)
vtc2 tc2 0 dc 0 pulse(0 0 1u 40p 40p 1u 2u)
vtc3 tc3 0 dc 0 pulse(0 0 1u 40p 40p 1u 2u)
vtc4 tc4 0 dc 0 pulse(0 0 1u 40p 40p 1u 2u)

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
let tstop_cmp = tdck + 2*ncyc*tper
let tnz = tdck + tin
let tfar = 1u
let tfar2 = 2u
let tedge = 40p
let rdok = 1

* (1) trim search by successive approximation from the MSB, in = ref, noise on: one transient a bit
*     (the next bit's trial depends on this one's vote)
alter vin dc = $&vcm
let code = 0
foreach wb 16 8 4 2 1
  let trial = code + $wb
  foreach kb 0 1 2 3 4
    let lvl = vddv*(floor(trial/2^$kb) - 2*floor(trial/2^($kb + 1)))
    alter vtc$kb pulse = [ $&lvl $&lvl $&tfar $&tedge $&tedge $&tfar $&tfar2 ]
  end
  tran $&tstep $&tstop_sar 0 $&tmax
  * ones = number of clocks whose q, sampled tpre before the next rising edge, is 1 (q is flat there: it
  * changes only after the next edge; the window of +-tmax holds at least one time point, rd checks it)
  let rd = 1
  let ones = 0
  let kk = 1
  while kk le ncyc
    let ts = tdck + kk*tper - tpre
    let win = (time gt ts - tmax)*(time lt ts + tmax)
    let rd = rd*vecmax(win)
    let ones = ones + vecmax((v(q) gt vh)*win)
    let kk = kk + 1
  end
  set s_ones = "$&ones"
  set s_rd = "$&rd"
  destroy all
  setplot const
  let onesc = $s_ones
  let rdok = rdok*$s_rd
  if onesc gt ncyc/2
    let code = trial
  end
end
let code_sar = code

* (2) one-code comparison, noise on, in one transient of 2 ncyc clocks: code_sar for the first ncyc,
*     code_sar + 1 for the next ncyc (the code steps tsw before the first of them, in the low phase, as
*     the logic steps it between its trials); nearer ncyc/2 wins, a tie keeps code_sar
let ones_sar = -1
let ones_next = -1
if code_sar lt 31
  let tcs = tdck + ncyc*tper - tsw
  let cnext = code_sar + 1
  foreach kb 0 1 2 3 4
    let la = vddv*(floor(code_sar/2^$kb) - 2*floor(code_sar/2^($kb + 1)))
    let lb = vddv*(floor(cnext/2^$kb) - 2*floor(cnext/2^($kb + 1)))
    alter vtc$kb pulse = [ $&la $&lb $&tcs $&tedge $&tedge $&tfar $&tfar2 ]
  end
  tran $&tstep $&tstop_cmp 0 $&tmax
  let rd = 1
  let ones1 = 0
  let ones2 = 0
  let kk = 1
  while kk le 2*ncyc
    let ts = tdck + kk*tper - tpre
    let win = (time gt ts - tmax)*(time lt ts + tmax)
    let rd = rd*vecmax(win)
    if kk le ncyc
      let ones1 = ones1 + vecmax((v(q) gt vh)*win)
    else
      let ones2 = ones2 + vecmax((v(q) gt vh)*win)
    end
    let kk = kk + 1
  end
  set s_o1 = "$&ones1"
  set s_o2 = "$&ones2"
  set s_rd = "$&rd"
  destroy all
  setplot const
  let rdok = rdok*$s_rd
  let ones_sar = $s_o1
  let ones_next = $s_o2
  if abs(ones_next - ncyc/2) lt abs(ones_sar - ncyc/2)
    let code = code_sar + 1
  end
end

* (3) input-referred offsets, noise off, by bisection on vd: pass 1 the code kept, pass 2 code 16
*     (no trim), pass 3 the successive approximation's code when the comparison moved it. The passes
*     run side by side: each transient holds one trial of every pass still open, a window of nbis
*     clocks each at that pass's code and vd (both step tsw before the window's first edge, in the
*     low phase), q read after the window's last decision
alter @vnz[trrandom] = [ 2 $&tper 0 0 0 ]
let ucode1 = code
let ucode2 = 16
let ucode3 = code_sar
* brackets: the wide ones (lw, hw: +-span_trim, +-span_raw) and, where the search bounds the threshold,
* the narrowed ones that the bisections start from. Codes kept (passes 1 and 3) strictly inside 1..30:
* +-span_res, the residual of a search that stopped between two codes (one step and the votes'
* uncertain band, see the header); at 0 or 31 the residual is unbounded, so the wide bracket.
* Code 16 (pass 2): the search's first vote was this very trial at vd = 0, so the side it excludes is
* cut to span_raw_near
let lw1 = -span_trim
let hw1 = span_trim
let lw2 = -span_raw
let hw2 = span_raw
let lw3 = -span_trim
let hw3 = span_trim
let lo1 = lw1
let hi1 = hw1
if (code_sar gt 0) and (code_sar lt 31)
  let lo1 = -span_res
  let hi1 = span_res
end
let lo3 = lo1
let hi3 = hi1
if code_sar ge 16
  let lo2 = lw2
  let hi2 = span_raw_near
else
  let lo2 = -span_raw_near
  let hi2 = hw2
end
let res1 = res_trim
let res2 = res_raw
let res3 = res_trim
* lt, ht: the bracket's low / high end is a trial's vd (q was 0 there / 1 there), not a starting end
let lt1 = 0
let lt2 = 0
let lt3 = 0
let ht1 = 0
let ht2 = 0
let ht3 = 0
let open1 = 1
let open2 = 1
let open3 = code_sar ne code
while open1 + open2 + open3 gt 0
  * the windows of this transient: w1..w3 the passes in them, in order; nw of them
  let nw = 0
  let wp1 = 0
  let wp2 = 0
  let wp3 = 0
  foreach p 1 2 3
    if open$p
      let nw = nw + 1
      if nw eq 1
        let wp1 = $p
      end
      if nw eq 2
        let wp2 = $p
      end
      if nw eq 3
        let wp3 = $p
      end
    end
  end
  * codes and vd of each window (a window not used repeats the last one)
  let c1 = 0
  let c2 = 0
  let c3 = 0
  let m1 = 0
  let m2 = 0
  let m3 = 0
  foreach w 1 2 3
    let pw = wp$w
    if pw eq 0
      let pw = wp1
      if nw ge 2
        let pw = wp2
      end
    end
    foreach p 1 2 3
      if pw eq $p
        let c$w = ucode$p
        let m$w = (lo$p + hi$p)/2
      end
    end
  end
  let t2 = tdck + nbis*tper - tsw
  let t3 = tdck + 2*nbis*tper - tsw
  let len2 = t3 - t2 - tedge
  foreach kb 0 1 2 3 4
    let b1 = floor(c1/2^$kb) - 2*floor(c1/2^($kb + 1))
    let b2 = floor(c2/2^$kb) - 2*floor(c2/2^($kb + 1))
    let b3 = floor(c3/2^$kb) - 2*floor(c3/2^($kb + 1))
    * the bit's levels b1, b2, b3 over the three windows as one pulse: at most two changes, and two only
    * when window 3 returns to window 1's level
    let la = vddv*b1
    let lb = vddv*(1 - b1)
    let td = tfar
    let wd = tfar
    if b2 ne b1
      let td = t2
      if b3 eq b1
        let wd = len2
      end
    else
      if b3 ne b1
        let td = t3
      end
    end
    alter vtc$kb pulse = [ $&la $&lb $&td $&tedge $&tedge $&wd $&tfar2 ]
  end
  let vinv = vcm + m1
  alter vin dc = $&vinv
  let d2 = m2 - m1
  let d3 = m3 - m2
  alter @vw1[pulse] = [ 0 0 $&tfar $&tedge $&tedge $&tfar $&tfar2 ]
  alter @vw2[pulse] = [ 0 $&d2 $&t2 $&tedge $&tedge $&tfar $&tfar2 ]
  alter @vw3[pulse] = [ 0 $&d3 $&t3 $&tedge $&tedge $&tfar $&tfar2 ]
  let tstop_bis = tdck + nw*nbis*tper
  tran $&tstep $&tstop_bis 0 $&tmax_bis
  let rd = 1
  foreach w 1 2 3
    let ts = tdck + $w*nbis*tper - tpre
    let win = (time gt ts - tmax_bis)*(time lt ts + tmax_bis)
    if $w le nw
      let rd = rd*vecmax(win)
    end
    let qw$w = vecmax((v(q) gt vh)*win)
  end
  set s_q1 = "$&qw1"
  set s_q2 = "$&qw2"
  set s_q3 = "$&qw3"
  set s_rd = "$&rd"
  destroy all
  setplot const
  let rdok = rdok*$s_rd
  let qv1 = $s_q1
  let qv2 = $s_q2
  let qv3 = $s_q3
  foreach w 1 2 3
    foreach p 1 2 3
      if (wp$w eq $p) and ($w le nw)
        let mid = (lo$p + hi$p)/2
        if qv$w gt 0.5
          let hi$p = mid
          let ht$p = 1
        else
          let lo$p = mid
          let lt$p = 1
        end
        * narrow enough: closed if both ends are trials' vd (the threshold lies between them); an end
        * that no trial set moves out to the wide bracket's end and the bisection goes on; an end
        * already there stays (the threshold is outside the wide bracket: see the Measures)
        if hi$p - lo$p le res$p
          if (lt$p eq 0) and (lo$p gt lw$p)
            let lo$p = lw$p
          else
            if (ht$p eq 0) and (hi$p lt hw$p)
              let hi$p = hw$p
            else
              let open$p = 0
            end
          end
        end
      end
    end
  end
end
let off_trim = (lo1 + hi1)/2
let trim_lo = lo1
let trim_hi = hi1
let off_raw = (lo2 + hi2)/2
let raw_lo = lo2
let raw_hi = hi2
let off_sar = (lo3 + hi3)/2
if code_sar eq code
  let off_sar = off_trim
end
alter vin dc = $&vcm
alter @vw2[pulse] = [ 0 0 $&tfar $&tedge $&tedge $&tfar $&tfar2 ]
alter @vw3[pulse] = [ 0 0 $&tfar $&tedge $&tedge $&tfar $&tfar2 ]

* (4) clk-to-q at the code kept, noise off, in = ref -+ vd alternating: decisions at rising edges
*     2 and 4 are +vd (q rises), at 3 and 5 -vd (q falls); edges 4 and 5 are measured
foreach kb 0 1 2 3 4
  let lvl = vddv*(floor(code/2^$kb) - 2*floor(code/2^($kb + 1)))
  alter vtc$kb pulse = [ $&lvl $&lvl $&tfar $&tedge $&tedge $&tfar $&tfar2 ]
end
* ends 50 ps short of the next whole ns: the noise source (off here) keeps a breakpoint every tper, and
* one at the stop time itself failed two of 16 fast samples (timestep too small at 5.0 ns)
let tstop_tcq = tdck + 4*tper + 0.85*tper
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
  tran $&tstep $&tstop_tcq 0 $&tmax_tcq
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
* offset = midpoint of the last bracket, within res. In range: both ends of that bracket are trials'
* vd (q = 0 at the low end, 1 at the high end), so it holds the threshold; else the threshold lies
* beyond the wide bracket (+-span_trim, +-span_raw) and trimmed_offset_mv is not printed (the row fails)
let trimmed_offset_mv = abs(off_trim)*1e3
let trimmed_offset_signed_mv = off_trim*1e3
let sar_offset_signed_mv = off_sar*1e3
let untrimmed_offset_mv = off_raw*1e3
let trim_in_range = lt1*ht1
let raw_in_range = lt2*ht2
echo "trim_code_sar = $&code_sar"
echo "ones_sar = $&ones_sar"
echo "ones_next = $&ones_next"
echo "trim_code = $&code"
echo "untrimmed_offset_mv = $&untrimmed_offset_mv"
echo "untrimmed_in_range = $&raw_in_range"
echo "sar_offset_signed_mv = $&sar_offset_signed_mv"
echo "trimmed_offset_signed_mv = $&trimmed_offset_signed_mv"
echo "trimmed_in_range = $&trim_in_range"
if rdok eq 1
  if trim_in_range eq 1
    echo "trimmed_offset_mv = $&trimmed_offset_mv"
  else
    echo "slicer bench: the threshold at the code kept lies outside +-span_trim; trimmed_offset_mv not printed"
  end
else
  echo "slicer bench: a q reading window held no time point; trimmed_offset_mv not printed"
end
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
