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
* Sizes (L = 0.13 um unless stated). Runs: the scratch decks slicerdec.sp (decision time, in - ref
*   alternating +-vd a clock, code 16) and slicerthr.sp (the threshold from staircases of in - ref at
*   codes 0, 16, 31) of runs/receive-cold-20261223, in and ref each behind 50 ohm of kit rppd and 150 fF
*   of kit MIM (vupe_rx's matched paths), clk from kit inverters, no mismatch; and bench slicer (below).
*   The pair's gates sit at vdd / 2; at ss devices, 1.14 V and -20 C both thresholds are about 0.48 V,
*   so the pair runs about 90 mV over threshold with a quarter of tt's current per um, and the decision
*   rests on the pair's current against the capacitance on x and y (the failure note "Receive side at
*   ss, 1.14 V, -20 C" has the sweep).
*   xminp/xminn W=24u (4 fingers of 6 um): the 16u pair of 4 um fingers (the size before) gave no edge of
*     q at +-20 mV at ss, -20 C with any tail from 6u to 24u; 24u in 6 fingers of 4 um was slower than
*     in 4 of 6 um (more drain on x and y); 32u and 40u (20u and 24u tails) gained some 20 to 40 ps there
*     but kick their gates harder (vupe_rx's header: the reference path). Mismatch
*     sigma 3.9 mV at tt, slow and fast, 3.1 mV at ss, -20 C (bench, below; 4.1..4.2 with the 16u pair).
*   xmtail W=24u (6 fingers): at ss, -20 C the tail's own drop takes gate drive from the pair a
*     millivolt at a time (about 30 mV an e-fold of current there): with the 6u tail (the size before) a
*     24u pair (6 fingers) gave q no falling edge at +-20 mV there; with 24u, 438 / 512 ps (q rising /
*     falling, 4 fingers, trim cells 0.15u), and 32u gained 6 ps more. clk pin load (slicerdec.sp, charge
*     over an edge / vdd, rising / falling): 43.4 / 42.2 fF tt, 41.0 / 39.8 slow, 46.3 / 45.8 fast, 40.4 /
*     39.6 at ss, -20 C (16.9 / 17.0 fF at tt with the 6u tail and 16u pair).
*   xmnp/xmnn, xmpp/xmpn W=1u: in a draft 2u each slowed the decision by their own load on op/on;
*     1.5u (NMOS) moved the 20u pair's decision at ss, -20 C by under 5 ps.
*   xmrop/xmron W=0.8u: op/on back at vdd within the low phase (within 1 mV at the next edge, scratch,
*     slow).
*   xmrx/xmry W=1.5u: x and y fully back at vdd in the low phase; 1.0u left them below it and took most
*     of the trim's range with it (a 32u pair: code 4 for 2.3 mV at slow, bench without mismatch), as
*     0.45u and 1.0u did with the 16u pair, where the decision memory also grew (the failure note
*     "slicer: estimated wiring on x, y, op and on pushed the slow decision to the end of the high phase").
*   Trim cells W=0.25u L=0.25u: thresholds at codes 0 / 31 less code 16's (slicerthr.sp, the mean of the
*     rising and falling staircases): tt -27.0 / +26.5 mV, slow -19.5 / +18.5, fast -34.5 / +34.0, ss,
*     -20 C -14.5 / +14.0; code 16 within 0.5 mV of 0 at all four. With 0.15u cells: -20.5 / +19.5,
*     -15.5 / +14.5, -26.0 / +26.0, -11.5 / +10.5 mV, and the decision at ss, -20 C 30 to 37 ps faster
*     (+-20 mV 438 / 512 ps against 468 / 549). At 0.25u the range is 4.7 sigma at slow and 4.5 sigma at
*     ss, -20 C against the bench's sigma (the smaller side). The staircases' hysteresis
*     at code 16 (rising less falling) is 1 mV at tt and fast, 1 mV at slow and 6 mV at ss, -20 C.
*   xmtb*/xmtp* 0.3u/0.5u per cell of the line: the MSB line (16 cells) gets m = 16.
*   xmsa/xmsb 0.5u/0.8u: a small, fixed load on op/on.
*   xmlqd/xmlpd 0.6u, xmlqu/xmlpu 0.8u; keeper 0.15u, L = 0.3u, weak enough to be overridden; a latch
*     at 1.0u / 1.2u gained up to 16 ps at ss, -20 C.
*   xmoq* 0.5u/0.8u: drive a flip-flop's D input (the bench loads q with sg13g2_dfrbpq_1).
*   Wire estimates: cs 2.0 fF (12 um: the wider tail and pair), the rest as before the resize.
* Decision (slicerdec.sp; clk 50 % to q 50 %, q rising / falling; in - ref at the 5th and 6th edges):
*            +-20 mV      +-5 mV       slicer supply   (16u pair, 6u tail: +-20 mV, supply)
*   tt       242 / 252    290 / 294    165 uA          300 / 321, 123 uA
*   slow     347 / 360    420 / 422    152 uA          437 / 468, 116 uA
*   fast     169 / 173    199 / 203    179 uA          207 / 217, 132 uA
*   ss,-20C  468 / 549    562 / 587    144 uA          no edge of q
*   The falling decision is the slower: in is then below vdd / 2, the winning side is ref's device at
*   vdd / 2, and its time hardly depends on the input (at ss, -20 C 200 mV decides q falling 508..561
*   ps on the bench against 524..580 ps at 20 mV).
* Bench figures: signoff sim of bench slicer, 16 mismatch samples a corner (schematic, trim searched as
*   the logic does, clk-to-q at the code kept; min..max over the samples; 2026-12-23, before CI):
*          untrimmed (code 16), mV     trimmed |offset|  trim    clk-to-q, ps
*                                      worst, mV         code    20 mV rise/fall    200 mV rise/fall
*   tt     -7.8..+6.6, sigma 3.92      1.29              12..20  237..247/245..257  174..183/228..239
*   slow   -7.0..+7.4, sigma 3.90      1.05              10..22  338..354/348..367  248..262/323..341
*   fast   -7.8..+6.2, sigma 3.93      1.60              13..19  164..171/168..175  124..130/154..161
*   ss,-20C -6.2..+5.4, sigma 3.13     1.13              9..23   450..486/524..580  256..272/508..561
*   q's 20-80 % transition into the flip-flop's D: 17..18 ps tt, 22..24 slow, 13..14 fast, 20..30 at
*   ss, -20 C (20 mV).
* When it decides: not at clk's vdd/2 crossing but later, once the tail has pulled cs down and the pair
*   has integrated in - ref; the model's block runs measure the instant at each corner (deck aperture of
*   vupe/blocks.py), and the deskew code puts clk's crossing that much before the eye's centre. A
*   single-ended input against a static ref favours q = 1 for a large swing (a rising step may cross
*   later, a falling one must cross earlier); the model takes each polarity's lag at the lane's swing.
* Where the next stage takes q: q changes once a period, after each rising clk edge, and holds until
*   after the next. Per corner, from the bench: q is valid from the latest settling after its decision
*   edge (the largest 20 mV clk-to-q) until the earliest change after the next rising edge (the smallest
*   200 mV clk-to-q), a period (1000 ps) later: tt 257 .. 1000 + 174 ps, slow 367 .. 1000 + 248 ps, fast
*   175 .. 1000 + 124 ps, ss, -20 C 580 .. 1000 + 256 ps. A deserialiser flop on the next rising edge of
*   the slicer's own clk has setup margin 1000 - latest - t_setup and hold margin smallest - t_hold; the
*   kit's Liberty (sg13g2_dfrbpq_1, D pin, at its smallest transitions) gives setup 191 / 179 ps and hold
*   -98 / -49 ps (D rising / falling) in its slow corner (1.08 V, 125 C), 76 / 69 and -42 / -22 ps in
*   its fast corner (1.32 V, -40 C), 112 / 112 and -59 / -34 ps typical: setup margin 1000 - 367 - 191 =
*   442 ps at slow and 1000 - 580 - 191 = 229 ps at ss, -20 C (the slow Liberty, which the flop was not
*   characterised against at -20 C), hold 124 + 22 = 146 ps at fast.
* Not covered: inputs under 5 mV were not timed at ss, -20 C; there, an input that does not resolve
*   within the high phase keeps the previous decision. No layout: the wiring is estimated, not extracted.
* Ports: in ref (analog in, near vdd/2), clk (full-swing clock in), t0..t4 (static trim code in,
*   t4 the MSB), q qb (CMOS out), vdd vss
.subckt vupe_slicer in ref clk t0 t1 t2 t3 t4 q qb vdd vss

* -- StrongARM core: tail, input pair, cross-coupled pairs, clk-low reset of op/on and x/y --
xmtail cs clk vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xminp x in cs vss sg13_lv_nmos w=24u l=0.13u ng=4
xminn y ref cs vss sg13_lv_nmos w=24u l=0.13u ng=4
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
xmci0_0 tb0 x tb0 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr0_0 tp0 y tp0 vss sg13_lv_nmos w=0.25u l=0.25u
xmci1_0 tb1 x tb1 vss sg13_lv_nmos w=0.25u l=0.25u
xmci1_1 tb1 x tb1 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr1_0 tp1 y tp1 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr1_1 tp1 y tp1 vss sg13_lv_nmos w=0.25u l=0.25u
xmci2_0 tb2 x tb2 vss sg13_lv_nmos w=0.25u l=0.25u
xmci2_1 tb2 x tb2 vss sg13_lv_nmos w=0.25u l=0.25u
xmci2_2 tb2 x tb2 vss sg13_lv_nmos w=0.25u l=0.25u
xmci2_3 tb2 x tb2 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr2_0 tp2 y tp2 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr2_1 tp2 y tp2 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr2_2 tp2 y tp2 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr2_3 tp2 y tp2 vss sg13_lv_nmos w=0.25u l=0.25u
xmci3_0 tb3 x tb3 vss sg13_lv_nmos w=0.25u l=0.25u
xmci3_1 tb3 x tb3 vss sg13_lv_nmos w=0.25u l=0.25u
xmci3_2 tb3 x tb3 vss sg13_lv_nmos w=0.25u l=0.25u
xmci3_3 tb3 x tb3 vss sg13_lv_nmos w=0.25u l=0.25u
xmci3_4 tb3 x tb3 vss sg13_lv_nmos w=0.25u l=0.25u
xmci3_5 tb3 x tb3 vss sg13_lv_nmos w=0.25u l=0.25u
xmci3_6 tb3 x tb3 vss sg13_lv_nmos w=0.25u l=0.25u
xmci3_7 tb3 x tb3 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr3_0 tp3 y tp3 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr3_1 tp3 y tp3 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr3_2 tp3 y tp3 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr3_3 tp3 y tp3 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr3_4 tp3 y tp3 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr3_5 tp3 y tp3 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr3_6 tp3 y tp3 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr3_7 tp3 y tp3 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_0 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_1 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_2 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_3 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_4 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_5 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_6 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_7 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_8 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_9 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_10 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_11 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_12 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_13 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_14 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmci4_15 tb4 x tb4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_0 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_1 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_2 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_3 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_4 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_5 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_6 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_7 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_8 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_9 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_10 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_11 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_12 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_13 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_14 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcr4_15 tp4 y tp4 vss sg13_lv_nmos w=0.25u l=0.25u
xmcifix tfh x tfh vss sg13_lv_nmos w=0.25u l=0.25u
xmcrfix tfl y tfl vss sg13_lv_nmos w=0.25u l=0.25u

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
cwcs cs vss c={2.0f*cap_cpara}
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
