* vupe_slicer: StrongARM slicer with a capacitive offset-trim DAC and a set-reset output latch
* Function: q = (in > ref) decided at each rising edge of clk, held until the next decision
*   (one clock period); qb = not q. Trim code t4..t0 (t4 the MSB), 0..31; 16 = no trim.
*   Direction: a LARGER code RAISES the threshold (in must be higher to give q = 1); each
*   step moves it by one LSB the same way.
* Operation:
*   clk low (reset): xmrop/xmron pull op/on to vdd and xmrx/xmry pull x/y to vdd; xmtail is off.
*     sa = not op and sb = not on are both 0, so the output latch holds the last decision.
*   clk high (evaluate): xmtail pulls cs down; the input pair discharges x and y at rates set by
*     in - ref; xmnp/xmnn then carry the discharge to op/on, and the cross-coupled NMOS/PMOS
*     pairs regenerate until one of op/on is at vss and the other back at vdd. in > ref makes op fall.
*   op falling raises sa, which pulls qn low (q = 1), while op low pulls pn high (qb = 0);
*     on falling does the mirror image. The keeper holds qn/pn through the next reset.
* Topology (device: role):
*   xmtail: clocked tail. xminp (in) / xminn (ref): input pair; drains x / y.
*   xmnp/xmnn: cross-coupled NMOS, sources on x/y; xmpp/xmpn: cross-coupled PMOS on op/on.
*   xmrop/xmron/xmrx/xmry: PMOS reset of op, on, x, y (all four, so no decision leaks into the
*     next; without the x/y reset a hand run of a draft showed about 30 mV of hysteresis at slow).
*   Trim DAC: binary-weighted MOS capacitors on x and y. A unit cell is an NMOS whose gate is
*     x (or y) and whose source and drain sit on a code line: line low = inverted channel = unit
*     on; line high = no channel = unit off. Extra capacitance on x slows the in side, so the
*     threshold rises. Bit K has 2^K cells on each side: in side on line tbK = not tK (on when the
*     bit is 1), ref side on line tpK = tK (on when the bit is 0), so the on-cells are code on the
*     in side and 31 - code on the ref side; the fixed cells (xmcrfix on, xmcifix off) make that
*     code against 32 - code, equal at code 16. One cell a line so each draws its own mismatch,
*     as unit cells of a layout do.
*   xmtbK/xmtpK: two inverters a bit, m = 2^K so every line bounces by the same amount per cell
*     when x/y swing (in an earlier current-steering trim, equal drivers let the heavy MSB line
*     bounce more and gave -16 mV of systematic offset at code 16). xmtfh/xmtfl: unit drivers of
*     the fixed lines, for the same reason.
*   xmsa/xmsb: isolation inverters, so the load on op/on does not depend on the held decision
*     (a NAND latch straight on op/on gave 2 mV of offset that moved with the output load).
*   xmlqd/xmlqu/xmlpd/xmlpu: output latch after Nikolic et al., "Improved Sense-Amplifier-Based
*     Flip-Flop: Design and Measurements" (set/reset drive of both outputs at once); xmk*: keeper.
*   xmoq*: output inverters, q = not qn, qb = not pn.
*   cw*: estimated wiring of a compact layout (no layout exists): every inner net, from a stated
*     length at 0.17 fF/um, the Metal2 figure of the kit's OpenROAD platform (setRC.tcl,
*     1.69e-4 pF/um; Metal3 1.83e-4), written c={C*cap_cpara} as the kit's cparasitic is.
*     x and y carry the most (6.8 fF each: the pair's drains, the cross-coupled sources, the reset
*     drain and the trim array, 40 um); op/on 3.4 fF (20 um); the lengths are on the lines below.
* Sizes (L = 0.13 um unless stated). "Scratch" figures are hand ngspice runs of this schematic in
*   the bench slicer's circuit (in through 50 ohm + 150 fF, ref through 8 kohm + 7.8 pF, code 16,
*   no mismatch, clk 50 % to node 50 %); "bench" figures name their signoff sim run.
*   The wiring above changed three sizes; the rest are as before it:
*   xminp/xminn W=16u (4 fingers): with the wiring and the 8u pair, a 20 mV decision at slow took
*     sa/sb 440/489 ps (q 538/690 ps), against 337/374 ps without the wiring: the end of the
*     500 ps high phase. With x/y fully reset (below) the 8u pair no longer finished (sa 508 ps).
*     Scratch, slow, 20 mV, sa/sb: pair 10u tail 6u 413/459 ps; 12u/8u 360/396 ps; 16u/6u
*     349/376 ps; 16u/8u 326/349 ps. The wider pair also lowers the mismatch sigma (4.1..4.2 mV,
*     bench below, against 4.7..5.0 mV with 8u) and the decision memory (10u/6u: -9.5 mV;
*     16u/6u: -2.5 mV at slow, scratch).
*   xmtail W=6u (4 fingers): 8u gained 23..27 ps at slow (above) for about 3 fF more on clk
*     (scratch, 12u pair).
*     clk pin load (charge over an edge / vdd, scratch, rising / falling): 17.8 / 17.2 fF tt,
*     16.7 / 16.0 fF slow, 18.8 / 18.2 fF fast (10.7 fF tt before the wiring and resizing).
*   xmnp/xmnn, xmpp/xmpn W=1u: in a draft 2u each slowed the slow-corner decision (386 vs 350 ps
*     at 10 mV) by their own load on op/on; 0.7u/0.6u gained nothing.
*   xmrop/xmron W=0.8u: op/on back at vdd within the low phase (within 1 mV at the next edge,
*     scratch, slow).
*   xmrx/xmry W=1.5u: with the wiring on x/y, 0.45u no longer recharged them in the 500 ps low
*     phase: at slow, code 0, y stood 0.31 V below vdd at the next rising edge, by an amount set
*     by the trim code and the last decision; the trim range collapsed (pair 10u: -7.7..+6.2 mV,
*     code 0..31) and the decision memory reached -16.8 mV (8u pair). 1.0u left y 40 mV short
*     (range -15.7..+17.6 mV, 16u pair); 1.5u leaves x/y within 10 mV of vdd (scratch, slow).
*     Full reset costs speed: the decision now starts from vdd (pair 10u: +65..75 ps at slow).
*     Decision memory (threshold after a +50 mV decision minus after a -50 mV one, a positive
*     value favours a change of decision; scratch): +0.16 mV tt, -2.5 mV slow, +0.39 mV fast.
*   Trim cells W=0.15u L=0.25u: threshold at code 0 / 16 / 31 (scratch, no mismatch):
*     tt -20.8 / +1.7 / +23.9 mV, LSB (mean step) 1.44 mV; slow -18.9 / +1.8 / +19.6 mV, LSB
*     1.24 mV; fast -25.0 / +2.9 / +30.8 mV, LSB 1.80 mV. The wiring and the wider pair add
*     fixed capacitance on x/y, so range and LSB are smaller than before them (tt -34.9 mV at
*     code 0 then); see the bench figures below for the range against the mismatch.
*     L = 0.2u gave only -22.8..+20.8 mV at slow (4.4 sigma) before the wiring.
*   xmtb*/xmtp* 0.3u/0.5u per cell of the line: the MSB line (16 cells) gets m = 16.
*   xmsa/xmsb 0.5u/0.8u: a small, fixed load on op/on.
*   xmlqd/xmlpd 0.6u, xmlqu/xmlpu 0.8u; keeper 0.15u, L = 0.3u, weak enough to be overridden.
*   xmoq* 0.5u/0.8u: drive a flip-flop's D input (the bench loads q with sg13g2_dfrbpq_1).
* Kickback (scratch, in - ref = +20 mV held, code 16): in 12.0 mV pp, ref 1.7 mV pp at tt
*   (8.2 / 1.4 slow, 17.5 / 2.2 fast); 6.3 / 0.9 mV pp at tt before the resizing.
* Bench figures: signoff sim signoff/vupe.toml slicer --corner C --samples 16 (schematic, one
*   mismatch sample a run, trim searched as the logic does, clk-to-q at the code kept; ranges are
*   min..max over the 16 samples; the bench as of 2026-12-20, runs of that day):
*          untrimmed offset (code 16)  trimmed |offset|  trim    clk-to-q (clk 50 % to q 50 %), ps
*          mV                          worst, mV         code    20 mV rise/fall    200 mV rise/fall
*   tt     -7.3..+8.6, sigma 4.15      1.29              10..21  290..305/312..326  195..205/279..293
*   slow   -7.3..+7.3, sigma 3.94      1.60              9..23   420..444/455..481  278..295/408..432
*   fast   -5.8..+9.8, sigma 4.21      1.45              10..19  200..208/211..219  141..148/186..194
*   (the falling decision is slower: in is then below vdd/2 and the pair's total current lower).
*   The one-code comparison after the successive approximation moved the code in 4 of 16 samples
*   at tt, 2 at slow and 2 at fast: worst |residual| 1.52 -> 1.29 mV tt, 1.60 -> 1.60 slow,
*   1.52 -> 1.45 mV fast; mean |residual| 0.51 mV tt, 0.83 slow, 0.84 fast. At slow the code c+1 is
*   counted right after c's eight clocks, and an input within about 2 mV of the threshold that does
*   not resolve keeps the previous decision, so c+1 counted 8 of 8 in 9 of 16 samples (a tie: c kept).
*   The bench before 2026-12-20 (one transient a trial) gave worst 1.13 / 1.60 / 1.45 mV and
*   untrimmed sigma 4.14 / 4.17 / 4.16 mV at tt / slow / fast.
*   Trim range against the mismatch: the code-16 threshold to code 0 / 31 (scratch above) is
*   -22.5 / +22.2 mV tt (5.4 sigma), -20.7 / +17.9 mV slow (4.5 sigma on the positive side),
*   -27.9 / +27.9 mV fast (6.6 sigma); the wiring and resizing took the slow range from about
*   5 sigma to 4.3 sigma. q's 20-80 % transition into the flip-flop's D: 17..21 ps tt,
*   23..30 ps slow, 13..16 ps fast (bench, 20 mV).
* When it decides: not at clk's vdd/2 crossing but later, once the tail has pulled cs down and the
*   pair has integrated in - ref. A +-100 mV step at in through the lane's source impedance flips the
*   decision when in crosses ref 62 / 51 ps (rising / falling step) after clk's crossing at fast,
*   98 / 73 ps at tt and 143 / 98 ps at slow (deck aperture of vupe/blocks.py, scratch signoff sim
*   runs of 2026-12-19). The model's sampling instants add the mean of the two; a deskew code must
*   put clk's crossing that much before the eye's centre.
*   The split between the polarities is the input stage's, not the latch's: in swings against a ref
*   held at DC and the pair's current rises faster than linearly in its gate drive, so a large swing
*   favours q = 1 (a rising step may cross later, a falling one must cross earlier). It grows with the
*   step while the mean holds: +-20 / 50 / 100 mV steps, rising / falling, 84.4 / 88.0, 90.4 / 80.8,
*   98.2 / 73.3 ps at tt and 119.3 / 116.4, 131.2 / 110.0, 143.0 / 97.7 ps at slow (means 86.2, 85.6,
*   85.8 and 117.9, 120.6, 120.4 ps); the flip-flop and the inverter swapped between q and qb moved
*   neither lag by 0.1 ps (scratch runs of the aperture deck, 2026-12-20). No size or load of this
*   topology balances it (a differential input or a complementary pair would): the model must take
*   each polarity's lag at the lane's swing.
* Where the next stage takes q: q changes once a period, after each rising clk edge, and holds
*   until after the next. Per corner, q is valid from the latest settling after its decision edge
*   (20 mV input, the largest clk-to-q above) until the earliest change after the next rising
*   edge (200 mV input, the smallest clk-to-q), a period (1000 ps) later:
*     tt   326 ps .. 1000 + 194 ps;  slow 481 ps .. 1000 + 277 ps;  fast 219 ps .. 1000 + 140 ps.
*   A deserialiser flip-flop (sg13g2_dfrbpq_1) on the next rising edge of the slicer's own clk,
*   with no skew between the two clocks, has setup margin = 1000 - latest - t_setup and hold
*   margin = smallest clk-to-q - t_hold. The kit's Liberty (sg13g2_stdcell_*.lib, D pin,
*   setup_rising / hold_rising tables at their smallest transitions, 18.6 ps on D and CLK, close
*   to the 13..30 ps of q and the 21..36 ps of the bench's clk, 20-80 %, scratch):
*     slow (1.08 V, 125 C): setup 191 ps (D rising) / 179 ps (D falling), hold -98 / -49 ps;
*     fast (1.32 V, -40 C): setup 76 / 69 ps, hold -42 / -22 ps;
*     typical (1.20 V, 25 C): setup 112 / 112 ps, hold -59 / -34 ps.
*   Margins, taking the larger setup and the larger hold of the two D edges:
*     slow: setup 1000 - 481 - 191 = 328 ps, hold 277 + 49 = 326 ps (slow Liberty);
*     fast: setup 1000 - 219 - 76 = 705 ps, hold 140 + 22 = 162 ps (fast Liberty);
*     tt:   setup 1000 - 326 - 112 = 562 ps, hold 194 + 34 = 228 ps (typical Liberty).
*   The Liberty corners lie beyond the slice's (1.14 V, 105 C; 1.26 V, -20 C); the flip-flop was
*   not characterised at the slice's corners. The worst setup margin is slow, the worst hold fast.
* Not covered: at slow, |in - ref| of about 2 mV does not resolve within the high phase (scratch,
*   code 16: 2 mV gave no q edge, 3 mV gave q at 580 / 537 ps, 5 mV at 534 / 517 ps); the latch
*   then keeps the last decision. No layout: the wiring is estimated, not extracted.
* Ports: in ref (analog in, near vdd/2), clk (full-swing clock in), t0..t4 (static trim code in,
*   t4 the MSB), q qb (CMOS out), vdd vss
.subckt vupe_slicer in ref clk t0 t1 t2 t3 t4 q qb vdd vss

* -- StrongARM core: tail, input pair, cross-coupled pairs, clk-low reset of op/on and x/y --
xmtail cs clk vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xminp x in cs vss sg13_lv_nmos w=16u l=0.13u ng=4
xminn y ref cs vss sg13_lv_nmos w=16u l=0.13u ng=4
xmnp op on x vss sg13_lv_nmos w=1u l=0.13u
xmnn on op y vss sg13_lv_nmos w=1u l=0.13u
xmpp op on vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpn on op vdd vdd sg13_lv_pmos w=1u l=0.13u
xmrop op clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmron on clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmrx x clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmry y clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* -- trim code drivers: tbK = not tK (in-side lines), tpK = not tbK (ref-side lines), sized 2^K --
xmtbn0 tb0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xmtbp0 tb0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=1
xmtpn0 tp0 tb0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xmtpp0 tp0 tb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=1
xmtbn1 tb1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xmtbp1 tb1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=2
xmtpn1 tp1 tb1 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xmtpp1 tp1 tb1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=2
xmtbn2 tb2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xmtbp2 tb2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xmtpn2 tp2 tb2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xmtpp2 tp2 tb2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=4
xmtbn3 tb3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xmtbp3 tb3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=8
xmtpn3 tp3 tb3 vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xmtpp3 tp3 tb3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=8
xmtbn4 tb4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u m=16
xmtbp4 tb4 t4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=16
xmtpn4 tp4 tb4 vss vss sg13_lv_nmos w=0.3u l=0.13u m=16
xmtpp4 tp4 tb4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=16

* -- fixed lines: tfh high (in-side fixed unit off), tfl low (ref-side fixed unit on), unit drivers --
xmtfhn tfh vss vss vss sg13_lv_nmos w=0.3u l=0.13u
xmtfhp tfh vss vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmtfln tfl vdd vss vss sg13_lv_nmos w=0.3u l=0.13u
xmtflp tfl vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* -- trim capacitor array: one unit cell a line, gate on x (in side) or y (ref side),
*    source and drain on the code line, body vss; 2^K cells on line K; one fixed cell a side --
xmci0_0 tb0 x tb0 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr0_0 tp0 y tp0 vss sg13_lv_nmos w=0.15u l=0.25u
xmci1_0 tb1 x tb1 vss sg13_lv_nmos w=0.15u l=0.25u
xmci1_1 tb1 x tb1 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr1_0 tp1 y tp1 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr1_1 tp1 y tp1 vss sg13_lv_nmos w=0.15u l=0.25u
xmci2_0 tb2 x tb2 vss sg13_lv_nmos w=0.15u l=0.25u
xmci2_1 tb2 x tb2 vss sg13_lv_nmos w=0.15u l=0.25u
xmci2_2 tb2 x tb2 vss sg13_lv_nmos w=0.15u l=0.25u
xmci2_3 tb2 x tb2 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr2_0 tp2 y tp2 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr2_1 tp2 y tp2 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr2_2 tp2 y tp2 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr2_3 tp2 y tp2 vss sg13_lv_nmos w=0.15u l=0.25u
xmci3_0 tb3 x tb3 vss sg13_lv_nmos w=0.15u l=0.25u
xmci3_1 tb3 x tb3 vss sg13_lv_nmos w=0.15u l=0.25u
xmci3_2 tb3 x tb3 vss sg13_lv_nmos w=0.15u l=0.25u
xmci3_3 tb3 x tb3 vss sg13_lv_nmos w=0.15u l=0.25u
xmci3_4 tb3 x tb3 vss sg13_lv_nmos w=0.15u l=0.25u
xmci3_5 tb3 x tb3 vss sg13_lv_nmos w=0.15u l=0.25u
xmci3_6 tb3 x tb3 vss sg13_lv_nmos w=0.15u l=0.25u
xmci3_7 tb3 x tb3 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr3_0 tp3 y tp3 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr3_1 tp3 y tp3 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr3_2 tp3 y tp3 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr3_3 tp3 y tp3 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr3_4 tp3 y tp3 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr3_5 tp3 y tp3 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr3_6 tp3 y tp3 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr3_7 tp3 y tp3 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_0 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_1 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_2 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_3 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_4 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_5 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_6 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_7 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_8 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_9 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_10 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_11 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_12 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_13 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_14 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmci4_15 tb4 x tb4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_0 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_1 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_2 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_3 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_4 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_5 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_6 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_7 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_8 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_9 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_10 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_11 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_12 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_13 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_14 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcr4_15 tp4 y tp4 vss sg13_lv_nmos w=0.15u l=0.25u
xmcifix tfh x tfh vss sg13_lv_nmos w=0.15u l=0.25u
xmcrfix tfl y tfl vss sg13_lv_nmos w=0.15u l=0.25u

* -- isolation inverters: sa = not op, sb = not on (both 0 in reset, whatever was decided) --
xmsan sa op vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsap sa op vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmsbn sb on vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsbp sb on vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* -- output latch: qn down by sa, up by on; pn down by sb, up by op; weak keeper between qn/pn --
xmlqd qn sa vss vss sg13_lv_nmos w=0.6u l=0.13u
xmlqu qn on vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmlpd pn sb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmlpu pn op vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmkqn qn pn vss vss sg13_lv_nmos w=0.15u l=0.3u
xmkqp qn pn vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xmkpn pn qn vss vss sg13_lv_nmos w=0.15u l=0.3u
xmkpp pn qn vdd vdd sg13_lv_pmos w=0.15u l=0.3u

* -- output inverters: q = not qn, qb = not pn --
xmoqn q qn vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoqp q qn vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmoqbn qb pn vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoqbp qb pn vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* -- estimated wiring: the kit's cparasitic equation (c * cap_cpara) as plain capacitors, since
*    signoff's cell reader refuses cparasitic inside a listed cell; 0.17 fF/um, length in brackets --
* x, y: input-pair drain, cross-coupled NMOS source, reset drain and the 33-cell trim array (40 um)
cwx x vss c={6.8f*cap_cpara}
cwy y vss c={6.8f*cap_cpara}
* op, on: cross-coupled drains and gates, reset drain, isolation and latch PMOS gates (20 um)
cwop op vss c={3.4f*cap_cpara}
cwon on vss c={3.4f*cap_cpara}
* cs: tail drain to the pair's sources (8 um); sa, sb: to the latch pull-downs (8 um);
* qn, pn: latch to keeper and output inverter (8 um)
cwcs cs vss c={1.4f*cap_cpara}
cwsa sa vss c={1.4f*cap_cpara}
cwsb sb vss c={1.4f*cap_cpara}
cwqn qn vss c={1.4f*cap_cpara}
cwpn pn vss c={1.4f*cap_cpara}
* trim lines: 5 um from the driver plus about 0.6 um a cell (bit 0..4: 6, 6, 8, 10, 15 um);
* fixed lines 6 um
cwtb0 tb0 vss c={1.0f*cap_cpara}
cwtp0 tp0 vss c={1.0f*cap_cpara}
cwtb1 tb1 vss c={1.0f*cap_cpara}
cwtp1 tp1 vss c={1.0f*cap_cpara}
cwtb2 tb2 vss c={1.4f*cap_cpara}
cwtp2 tp2 vss c={1.4f*cap_cpara}
cwtb3 tb3 vss c={1.7f*cap_cpara}
cwtp3 tp3 vss c={1.7f*cap_cpara}
cwtb4 tb4 vss c={2.6f*cap_cpara}
cwtp4 tp4 vss c={2.6f*cap_cpara}
cwtfh tfh vss c={1.0f*cap_cpara}
cwtfl tfl vss c={1.0f*cap_cpara}
.ends vupe_slicer
