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
* Sizes (L = 0.13 um unless stated; numbers from hand runs of this netlist, and from signoff's
*   16-sample mismatch runs of bench slicer at tt, slow and fast):
*   xminp/xminn W=8u (4 fingers): at in = ref = vdd/2 the pair is in moderate inversion (a kit
*     NMOS gives about 11 uA/um at Vgs 0.57 V, slow), so width buys discharge current: in a draft
*     4u -> 8u took the slow-corner decision of a 10 mV input from 510 ps to 350 ps. Untrimmed offset,
*     16 mismatch samples: sigma 4.7 (tt), 4.7 (slow), 5.0 (fast) mV, worst 9.8 mV.
*   xmtail W=4u (4 fingers): half the pair; cs falls to about 30 mV in evaluation; clk pin load
*     stays near 10 fF (charge per edge / vdd: 10.2 tt, 9.3 slow, 10.9 fast fF) against a 15 fF budget.
*   xmnp/xmnn, xmpp/xmpn W=1u: in a draft 2u each slowed the slow-corner decision (386 vs 350 ps
*     at 10 mV) by their own load on op/on; 0.7u/0.6u gained nothing.
*   xmrop/xmron W=0.8u, xmrx/xmry W=0.45u: op/on and x/y back at vdd within the 500 ps low
*     phase; the x/y width also sets the decision memory (threshold after a +50 mV decision minus
*     after a -50 mV one, a positive value favours a change of decision): 0.3u gave +9.8 mV,
*     0.5u -1.6 mV, 1.0u -3.0 mV at slow (ref through 5 kohm and 2 pF); 0.45u with 0.8u on
*     op/on gives +0.82 (tt), +0.29 (slow), +0.59 (fast) mV (ref through 8 kohm and 7.8 pF,
*     as in bench slicer).
*   Trim cells W=0.15u L=0.25u: LSB (mean step, code 0 to 31, no mismatch) 2.3 mV tt, 1.6 mV slow,
*     3.0 mV fast; range -34.7..+37.0 mV tt, -25.3..+24.1 mV slow, -44.6..+49.7 mV fast, i.e.
*     +-5 sigma of the untrimmed offset or more at every corner, and the LSB keeps the
*     residual after the search (about one LSB) well under 12 mV. L = 0.2u gave only
*     -22.8..+20.8 mV at slow (4.4 sigma). In a draft the trim cells added about 70 ps to the
*     slow-corner decision.
*   xmtb*/xmtp* 0.3u/0.5u per cell of the line: the MSB line (16 cells) gets m = 16.
*   xmsa/xmsb 0.5u/0.8u: a small, fixed load on op/on.
*   xmlqd/xmlpd 0.6u, xmlqu/xmlpu 0.8u; keeper 0.15u, L = 0.3u, weak enough to be overridden.
*   xmoq* 0.5u/0.8u: drive a flip-flop's D input (the bench loads q with sg13g2_dfrbpq_1).
* Timing (hand runs, clk 50 % to q/qb 50 %, input alternating +-vd around ref, code 16):
*   20 mV: tt q rise 295 / fall 331 ps; slow 414 / 470 ps; fast 204 / 222 ps.
*   200 mV: tt 175 / 303 ps; slow 243 / 431 ps; fast 129 / 200 ps (the falling decision is
*     slower: in is then far below vdd/2 and only the ref side conducts). The core (sa)
*     resolves 20 mV in 335 ps at slow, inside the 500 ps high phase; q then holds until the
*     next decision, one period later.
* Kickback (hand run, in through 52 ohm + 150 fF, ref through 8 kohm + 7.8 pF): in 7.8 mV pp,
*   ref 0.9 mV pp at tt.
* Not covered: |in - ref| of about 1.5 mV or less is not resolved by the end of the high phase
*   at slow (metastability; the latch then keeps the last decision). No layout, no wire loads.
* Ports: in ref (analog in, near vdd/2), clk (full-swing clock in), t0..t4 (static trim code in,
*   t4 the MSB), q qb (CMOS out), vdd vss
.subckt vupe_slicer in ref clk t0 t1 t2 t3 t4 q qb vdd vss

* -- StrongARM core: tail, input pair, cross-coupled pairs, clk-low reset of op/on and x/y --
xmtail cs clk vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xminp x in cs vss sg13_lv_nmos w=8u l=0.13u ng=4
xminn y ref cs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmnp op on x vss sg13_lv_nmos w=1u l=0.13u
xmnn on op y vss sg13_lv_nmos w=1u l=0.13u
xmpp op on vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpn on op vdd vdd sg13_lv_pmos w=1u l=0.13u
xmrop op clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmron on clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmrx x clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmry y clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u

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
.ends vupe_slicer
