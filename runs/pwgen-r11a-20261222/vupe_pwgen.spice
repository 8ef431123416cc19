* vupe_pwgen: pulse-width pre-emphasis, eleventh round (r11a): round 9's two copies of one delay line,
*   each UI timed by its own line's rising-clock wave, with the held bits folded into the taps' last
*   gates, so that no held bit sits in a stack of the select stage
* Function: out = q for the first PW of each UI, then not q until the UI ends, for both UIs of the
*   half-rate clock (UI0 while ck is high, UI1 while ck is low). PW is set by a 4-bit switched-capacitor
*   bank (pw3 the MSB, a larger code a longer PW) in current-starved delay cells biased by vbn/vbp from
*   vupe_pwdll, which locks eight such cells to the 1 ns clock period.
* Topology (line X = a on ck for UI0, b on ckb for UI1; the two lines are copies):
*   - lines, taps and bank as in runs/pwgen-r9-20261222: ck (ckb) -> input inverter Xc0 -> cell Xn0 (the
*     split point) -> side cell Xs (tap 1) and Xn0 -> Xn2 -> Xn3 (both banked) -> Xn4 (tap 2). On the
*     rising edge of the line's own clock both taps fall, so PW = t(Xn4) - t(Xs) = fall(Xn2) + rise(Xn3)
*     + [fall(Xn4) - fall(Xs)] + the bank's share, about one rise plus one fall of a locked cell;
*   - each tap -> two restoring inverters (_r, _a) -> splitter: an inverter branch to tXk_b1 (rising at
*     the tap's edge) and a pass-gate branch to tXk_b2 (falling), each followed by round 8's last
*     inverters to tXki (falling) and tXkp (rising) with weak cross-coupled inverters between them;
*     tXkp/tXki now only clock the latches and gate the holders;
*   - gated selects, the held bit folded into the last gate of each tap, beside the splitter's last
*     inverters (one gate depth after the splitter nodes, as tXkp/tXki):
*       openings  o0 = ta1p.d0 = nor(ta1_b2, d0b), o1 = ta2p.d0b = nor(ta2_b2, d0),
*                 o2 = tb1p.d1 = nor(tb1_b2, d1b), o3 = tb2p.d1b = nor(tb2_b2, d1)
*                 (rise at the tap's edge when the window is the held bit's; the bit's PMOS at vdd);
*       closings  c0 = ta2i + d0b = nand(ta2_b1, d0), c1 = tb1i + d0 = nand(tb1_b1, d0b),
*                 c2 = tb2i + d1b = nand(tb2_b1, d1), c3 = ta1i + d1 = nand(ta1_b1, d1b)
*                 (fall at the tap's edge when the window is the held bit's; the bit's NMOS at vss);
*   - windows: UI0's bit W0 (o0 .. c0: ta1 to ta2), UI0's complement W1 (o1 .. c1: ta2 to tb1), UI1's bit
*     W2 (o2 .. c2: tb1 to tb2), UI1's complement W3 (o3 .. c3: tb2 to the next ta1); a window whose held
*     bit does not select it keeps its opening low and its closing high: it never moves;
*   - select: x0 = not(o0.c0 + o1.c1): two-high NMOS stacks, the gated opening on top, the gated closing
*     at the bottom (high before every opening, so the stack node is at vss whatever the data: no
*     clamp); the pull-up one PMOS per gated closing, so every rising x is one PMOS switching at vdd;
*     two holders, (d0b, ta1p) and (d0, ta2p), each two 0.3u PMOS in series, keep x0 driven high where no
*     window of UI0 is open and no closing PMOS is on (d0 = 1: from ta1p's fall to the next W0; d0 = 0:
*     from tb1i's rise to W1's opening). x1 = not(o2.c2 + o3.c3) the same for UI1, its holders (d1b,
*     tb1p) and (d1, tb2p). out = nand(x0, x1), NMOS in two legs, one with each input on top, as round 9.
*     Two stages from the gated selects to out, as round 9's AOI33 and NAND2, with no stack higher than
*     two and no held bit in a timing stack;
*   - held bits: static transmission-gate latches as round 9 (d0 transparent while tb1p is high, d1
*     while ta1p is high), inverters N 1.2u / P 2.4u: each latch output now drives two gated-select
*     gates and a holder; none needs an .ic;
*   - bank (on Xn2 and Xn3 of both lines): round 9's structure (cap_cmim to a bottom plate, NMOS switch
*     0.5u/3u x m to vss when the bit is 1, a 0.3u/0.3u transmission gate from the plate to the node when
*     it is 0); groups bit 0 1 unit on n3, bit 1 1 / 1, bit 2 1 / 3, bit 3 3 / 4 (n2 / n3); pw0b..pw3b
*     from four small inverters.
* Which edges time which window, and why the two UIs are alike: UI0 is timed from ck's rising edge
*   alone (tap ta1 opens W0 through o0 and closes W3 through c3; tap ta2 closes W0 through c0 and opens
*   W1 through o1), UI1 from ckb's rising edge alone (tb1: o2, c1; tb2: c2, o3). Both edges of a UI cross
*   the same input inverter and cell Xn0 in the same direction and differ by Xn2, Xn3 with the bank,
*   Xn4 against Xs, then copies of one restoring chain, splitter and gated gate. UI1's path is a copy of
*   UI0's with the same edge directions at every node, so PW(UI0) and PW(UI1) differ by mismatch only.
*   The lines' falling waves (from the other clock edge) time nothing: each gated select's falling-wave
*   edge comes where its window is already closed. Every timing node's load is the same whatever the
*   data: each splitter node drives the switching input of its gated gate (one NMOS and one PMOS
*   gate) and its last inverter; each gated select
*   drives one stack input (o) or one stack input and one PMOS (c) of its x; the held bits move only
*   while the other UI is selected. Not data-independent: x's level before an opening, held by the
*   0.3u holders only, carries the previous UI's bit (the history step below).
*   Bit 1 against bit 0: UI0's bit 1 is opened by o0 (nor rise, x0 fall, out rise) and closed by c0 (nand
*   fall, x0 rise, out fall); its bit 0's data edge is W3 closing through c3 and its complement edge W1
*   opening through o1: the same devices in the other order, so PW(bit 1) - PW(bit 0) is twice the
*   closing path's delay minus the opening path's (from the tap's restoring inverter a to out); the
*   splitter's inverter b sets that balance (below).
* Sizes (schematic with the kit's junction areas and estimated wire loads; no extraction; slow, ss hot
*   1.14 V, sized first, then tt and fast checked; scratch runs q1 to q13 of the README of
*   runs/pwgen-r11a-20261222):
*   - input inverters, delay cells, restoring inverters and the splitters' pass gates and cross-coupling:
*     round 9's (vupe_pwdll's replica cell; cap_cmim 2.6u on Xn0 and Xn4, 2.0u on the banked Xn2/Xn3);
*   - side cell Xs cap_cmim 2.7u x 2.7u (round 9: 3.0u): code 0 about 9 ps up (slow, scratch runs q3 ->
*     q5), so that code 15 reaches pw_max at fast;
*   - bank unit cap_cmim 1.84u x 1.84u for bits 2 and 3 and 1.97u x 1.97u for bits 0 and 1 (round 9:
*     1.96u / 2.1u): the range at the cells 130 / 114 ps at slow / fast; switches and plate gates as round 9;
*   - splitter inverter b (to tXk_b1, the closing path's driver) N 3u / P 7.5u (round 9: 2u / 5u): it
*     sets bit 1 against bit 0 (2u / 5u left the closing 6 ps slow at slow, 3u / 7.5u with x's NMOS
*     3u 11 ps fast; note pwgen-r11a-slow-x-fall.md); the splitter's last inverters: to tXki
*     round 9's N 3u / P 6u, to tXkp N 1u / P 2u (round 9: 3u / 6u); they clock the latches and gate the
*     holders only;
*   - gated openings (NOR2): PMOS 5u + 5u (the held bit's at vdd), switch NMOS 1.2u, the bit's NMOS 0.5u
*     (it only holds o low while the window is not the bit's); each drives one 4.5u stack input;
*   - gated closings (NAND2): NMOS 4.5u + 4.5u (the held bit's at vss), switch PMOS 1.5u, the bit's PMOS
*     1.5u: c1 and c3 follow their bit alone when it changes (their tap's select is low then) and must
*     be settled before the other UI's next opening (0.5u left bit 1 2.4 % of the UI dependent on the bit
*     before it at slow, note pwgen-r11a-held-bit-settle.md); each drives one 4.5u stack input and one
*     6.5u PMOS;
*   - x0/x1: NMOS 4.5u in each two-high stack, closing PMOS 6.5u, holders 0.3u: with 3u NMOS x fell in
*     103 ps at slow and bit 0's complement (a low pulse of x) was lost at code 15 once balanced
*     (note pwgen-r11a-slow-x-fall.md); with 4.5u it falls in 74 to 82 ps and rises in 78 to 79 ps at slow;
*   - latches: gates N 0.5u / P 0.5u, inverters N 1.2u / P 2.4u (round 9: 0.6u / 1.2u; each output now
*     drives a NOR2 and a NAND2 input and a holder);
*   - output NAND2: NMOS 2.5u in each leg, PMOS 5u (round 9's); N 2u / P 4.5u moved bit 1 against bit 0
*     by 7 % of the UI at slow (run q7-slow); it drives vupe_txdrv's input and the wires.
* What an off bank unit adds: its plate's junctions (the switch's drain, 0.5u x m, and the shorting
*   gate's two 0.3u junctions) and the gate's channel, charged with the node; the cap itself holds no
*   charge (round 9's bank).
* Device count: 232 MOS (lines 2 x 20, bank 2 x 21 and 8 for the code complements, taps 4 x 16,
*   latches 2 x 8, gated selects 8 x 4, x0/x1 2 x 10, output 6, input inverters 4), 24 cap_cmim, 25 wire
*   estimates. Round 9: 220 MOS (select stage 2 x 20 with clamps); the gated gates add 32 and the stage
*   loses 20.
* Measured (the pwgen bench of runs/pwgen-r11a-20261222 through signoff sim, schematic, 2026-12-22, runs
*   r11a-tt / r11a-slow / r11a-fast: both generators of the slice on one vupe_pwdll, the data lane's code
*   swept, each out loaded by vupe_txdrv, vupe_pad and 1 pF; pw_min / pw_max / largest / smallest step in
*   % of the UI; 0 edge errors at every corner):
*   - tt 52.83 / 79.20 / 2.46 / 1.13; asym_10 1.45, evenodd 0.32, history 0.58; UIs 503.8..506.5 and
*     494.6..496.5 ps; complement error 2.28 %, shortest complement at code 15 88.5 ps;
*   - slow 53.06 / 80.62 / 4.91 / 0.88 (the largest step over the row's 4: bit 0, code 14 -> 15); every
*     code kept (round 9 lost 12 to 15); asym_10 8.17 (1.5 at code 0: bit 0 reads long at the top codes,
*     where its complement, a low pulse of x, does not complete at out; note
*     pwgen-r11a-slow-top-step.md), evenodd 1.08, history 1.14; UIs 499.4..510.2 and 489.3..497.6 ps;
*     complement error 5.50 %, shortest complement at code 15 46.9 ps (bit 0; bit 1's 90.5 to 98.7);
*   - fast 53.35 / 75.76 / 2.22 / 0.67; asym_10 0.78, evenodd 0.99, history 0.72; UIs 504.0..504.6 and
*     495.6..496.0 ps; complement error 1.51 %, shortest complement at code 15 110.8 ps;
*   - the forwarded clock's duty at its out (code 8) 49.18..49.20 / 49.06 / 49.27..49.30 % at tt / slow
*     / fast; latency ck to out 567.2 / 683.7 / 497.6 ps;
*   - history deck (runs/pwgen-r9-20261222's pwhist.sp, code 8, runs h11a-tt / h11a-slow / h11a-fast):
*     drift before an isolated one 0.36 / 0.37 / 0.57 ps, but the first zero after a one reads 4.1 / 7.0
*     / 2.5 ps short at tt / slow / fast (round 9: at most 0.34 ps): note pwgen-r11a-history-step.md;
* Ports: q qb (data and complement from vupe_txmux; qb is not used, the held bits' complements come
*   from the latches, and qb stays in the port list of the block list), ck ckb (1 GHz half-rate clock:
*   ck starts line a, ckb line b), pw0..pw3 (code, static), vbn vbp (delay-cell bias from vupe_pwdll),
*   out (to vupe_txdrv), vdd vss
.subckt vupe_pwgen q qb ck ckb pw0 pw1 pw2 pw3 vbn vbp out vdd vss
* code complements (the bank's plate-shorting gates)
xmnpw0 pw0b pw0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmppw0 pw0b pw0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnpw1 pw1b pw1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmppw1 pw1b pw1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnpw2 pw2b pw2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmppw2 pw2b pw2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnpw3 pw3b pw3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmppw3 pw3b pw3 vdd vdd sg13_lv_pmos w=1u l=0.13u
* line a (from ck)
xmnac0 ac0 ck vss vss sg13_lv_nmos w=2u l=0.13u
xmpac0 ac0 ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xman0ps an0_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xman0pw an0 ac0 an0_pa vdd sg13_lv_pmos w=4u l=0.13u
xman0nw an0 ac0 an0_na vss sg13_lv_nmos w=2u l=0.13u
xman0ns an0_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcan0 an0 vss cap_cmim w=2.6u l=2.6u
xmasps as_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmaspw as an0 as_pa vdd sg13_lv_pmos w=4u l=0.13u
xmasnw as an0 as_na vss sg13_lv_nmos w=2u l=0.13u
xmasns as_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcas as vss cap_cmim w=2.7u l=2.7u
xman2ps an2_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xman2pw an2 an0 an2_pa vdd sg13_lv_pmos w=4u l=0.13u
xman2nw an2 an0 an2_na vss sg13_lv_nmos w=2u l=0.13u
xman2ns an2_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcan2 an2 vss cap_cmim w=2.0u l=2.0u
xman3ps an3_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xman3pw an3 an2 an3_pa vdd sg13_lv_pmos w=4u l=0.13u
xman3nw an3 an2 an3_na vss sg13_lv_nmos w=2u l=0.13u
xman3ns an3_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcan3 an3 vss cap_cmim w=2.0u l=2.0u
xman4ps an4_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xman4pw an4 an3 an4_pa vdd sg13_lv_pmos w=4u l=0.13u
xman4nw an4 an3 an4_na vss sg13_lv_nmos w=2u l=0.13u
xman4ns an4_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcan4 an4 vss cap_cmim w=2.6u l=2.6u
* bank of line a: bottom-plate switch to vss when the bit is 1, plates shorted by a transmission gate when it is 0
xmasw1n2 abk1n2 pw1 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcab1n2 an2 abk1n2 cap_cmim w=1.97u l=1.97u m=1
xmatn1n2 abk1n2 pw1b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp1n2 abk1n2 pw1 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw2n2 abk2n2 pw2 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcab2n2 an2 abk2n2 cap_cmim w=1.84u l=1.84u m=1
xmatn2n2 abk2n2 pw2b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp2n2 abk2n2 pw2 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw3n2 abk3n2 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=3
xcab3n2 an2 abk3n2 cap_cmim w=1.84u l=1.84u m=3
xmatn3n2 abk3n2 pw3b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp3n2 abk3n2 pw3 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw0n3 abk0n3 pw0 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcab0n3 an3 abk0n3 cap_cmim w=1.97u l=1.97u m=1
xmatn0n3 abk0n3 pw0b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp0n3 abk0n3 pw0 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw1n3 abk1n3 pw1 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcab1n3 an3 abk1n3 cap_cmim w=1.97u l=1.97u m=1
xmatn1n3 abk1n3 pw1b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp1n3 abk1n3 pw1 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw2n3 abk2n3 pw2 vss vss sg13_lv_nmos w=0.5u l=3u m=3
xcab2n3 an3 abk2n3 cap_cmim w=1.84u l=1.84u m=3
xmatn2n3 abk2n3 pw2b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp2n3 abk2n3 pw2 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw3n3 abk3n3 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=4
xcab3n3 an3 abk3n3 cap_cmim w=1.84u l=1.84u m=4
xmatn3n3 abk3n3 pw3b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp3n3 abk3n3 pw3 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
* tap ta1: restoring inverters and splitter (ta1p rises at the tap's edge, ta1i falls)
xmnta1r ta1_r as vss vss sg13_lv_nmos w=1.25u l=0.13u
xmpta1r ta1_r as vdd vdd sg13_lv_pmos w=1.75u l=0.13u
xmnta1a ta1_a ta1_r vss vss sg13_lv_nmos w=2u l=0.13u
xmpta1a ta1_a ta1_r vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnta1b ta1_b1 ta1_a vss vss sg13_lv_nmos w=3u l=0.13u
xmpta1b ta1_b1 ta1_a vdd vdd sg13_lv_pmos w=7.5u l=0.13u
xmnta1g ta1_a vdd ta1_b2 vss sg13_lv_nmos w=2.4u l=0.13u
xmpta1g ta1_a vss ta1_b2 vdd sg13_lv_pmos w=4.8u l=0.13u
xmnta1c ta1i ta1_b1 vss vss sg13_lv_nmos w=3u l=0.13u
xmpta1c ta1i ta1_b1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmnta1d ta1p ta1_b2 vss vss sg13_lv_nmos w=1u l=0.13u
xmpta1d ta1p ta1_b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnta1xa ta1i ta1p vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpta1xa ta1i ta1p vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnta1xb ta1p ta1i vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpta1xb ta1p ta1i vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* tap ta2: restoring inverters and splitter (ta2p rises at the tap's edge, ta2i falls)
xmnta2r ta2_r an4 vss vss sg13_lv_nmos w=1.25u l=0.13u
xmpta2r ta2_r an4 vdd vdd sg13_lv_pmos w=1.75u l=0.13u
xmnta2a ta2_a ta2_r vss vss sg13_lv_nmos w=2u l=0.13u
xmpta2a ta2_a ta2_r vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnta2b ta2_b1 ta2_a vss vss sg13_lv_nmos w=3u l=0.13u
xmpta2b ta2_b1 ta2_a vdd vdd sg13_lv_pmos w=7.5u l=0.13u
xmnta2g ta2_a vdd ta2_b2 vss sg13_lv_nmos w=2.4u l=0.13u
xmpta2g ta2_a vss ta2_b2 vdd sg13_lv_pmos w=4.8u l=0.13u
xmnta2c ta2i ta2_b1 vss vss sg13_lv_nmos w=3u l=0.13u
xmpta2c ta2i ta2_b1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmnta2d ta2p ta2_b2 vss vss sg13_lv_nmos w=1u l=0.13u
xmpta2d ta2p ta2_b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnta2xa ta2i ta2p vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpta2xa ta2i ta2p vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnta2xb ta2p ta2i vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpta2xb ta2p ta2i vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* line b (from ckb)
xmnbc0 bc0 ckb vss vss sg13_lv_nmos w=2u l=0.13u
xmpbc0 bc0 ckb vdd vdd sg13_lv_pmos w=4u l=0.13u
xmbn0ps bn0_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmbn0pw bn0 bc0 bn0_pa vdd sg13_lv_pmos w=4u l=0.13u
xmbn0nw bn0 bc0 bn0_na vss sg13_lv_nmos w=2u l=0.13u
xmbn0ns bn0_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcbn0 bn0 vss cap_cmim w=2.6u l=2.6u
xmbsps bs_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmbspw bs bn0 bs_pa vdd sg13_lv_pmos w=4u l=0.13u
xmbsnw bs bn0 bs_na vss sg13_lv_nmos w=2u l=0.13u
xmbsns bs_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcbs bs vss cap_cmim w=2.7u l=2.7u
xmbn2ps bn2_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmbn2pw bn2 bn0 bn2_pa vdd sg13_lv_pmos w=4u l=0.13u
xmbn2nw bn2 bn0 bn2_na vss sg13_lv_nmos w=2u l=0.13u
xmbn2ns bn2_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcbn2 bn2 vss cap_cmim w=2.0u l=2.0u
xmbn3ps bn3_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmbn3pw bn3 bn2 bn3_pa vdd sg13_lv_pmos w=4u l=0.13u
xmbn3nw bn3 bn2 bn3_na vss sg13_lv_nmos w=2u l=0.13u
xmbn3ns bn3_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcbn3 bn3 vss cap_cmim w=2.0u l=2.0u
xmbn4ps bn4_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmbn4pw bn4 bn3 bn4_pa vdd sg13_lv_pmos w=4u l=0.13u
xmbn4nw bn4 bn3 bn4_na vss sg13_lv_nmos w=2u l=0.13u
xmbn4ns bn4_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcbn4 bn4 vss cap_cmim w=2.6u l=2.6u
* bank of line b: bottom-plate switch to vss when the bit is 1, plates shorted by a transmission gate when it is 0
xmbsw1n2 bbk1n2 pw1 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcbb1n2 bn2 bbk1n2 cap_cmim w=1.97u l=1.97u m=1
xmbtn1n2 bbk1n2 pw1b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp1n2 bbk1n2 pw1 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw2n2 bbk2n2 pw2 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcbb2n2 bn2 bbk2n2 cap_cmim w=1.84u l=1.84u m=1
xmbtn2n2 bbk2n2 pw2b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp2n2 bbk2n2 pw2 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw3n2 bbk3n2 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=3
xcbb3n2 bn2 bbk3n2 cap_cmim w=1.84u l=1.84u m=3
xmbtn3n2 bbk3n2 pw3b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp3n2 bbk3n2 pw3 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw0n3 bbk0n3 pw0 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcbb0n3 bn3 bbk0n3 cap_cmim w=1.97u l=1.97u m=1
xmbtn0n3 bbk0n3 pw0b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp0n3 bbk0n3 pw0 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw1n3 bbk1n3 pw1 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcbb1n3 bn3 bbk1n3 cap_cmim w=1.97u l=1.97u m=1
xmbtn1n3 bbk1n3 pw1b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp1n3 bbk1n3 pw1 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw2n3 bbk2n3 pw2 vss vss sg13_lv_nmos w=0.5u l=3u m=3
xcbb2n3 bn3 bbk2n3 cap_cmim w=1.84u l=1.84u m=3
xmbtn2n3 bbk2n3 pw2b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp2n3 bbk2n3 pw2 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw3n3 bbk3n3 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=4
xcbb3n3 bn3 bbk3n3 cap_cmim w=1.84u l=1.84u m=4
xmbtn3n3 bbk3n3 pw3b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp3n3 bbk3n3 pw3 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
* tap tb1: restoring inverters and splitter (tb1p rises at the tap's edge, tb1i falls)
xmntb1r tb1_r bs vss vss sg13_lv_nmos w=1.25u l=0.13u
xmptb1r tb1_r bs vdd vdd sg13_lv_pmos w=1.75u l=0.13u
xmntb1a tb1_a tb1_r vss vss sg13_lv_nmos w=2u l=0.13u
xmptb1a tb1_a tb1_r vdd vdd sg13_lv_pmos w=4u l=0.13u
xmntb1b tb1_b1 tb1_a vss vss sg13_lv_nmos w=3u l=0.13u
xmptb1b tb1_b1 tb1_a vdd vdd sg13_lv_pmos w=7.5u l=0.13u
xmntb1g tb1_a vdd tb1_b2 vss sg13_lv_nmos w=2.4u l=0.13u
xmptb1g tb1_a vss tb1_b2 vdd sg13_lv_pmos w=4.8u l=0.13u
xmntb1c tb1i tb1_b1 vss vss sg13_lv_nmos w=3u l=0.13u
xmptb1c tb1i tb1_b1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmntb1d tb1p tb1_b2 vss vss sg13_lv_nmos w=1u l=0.13u
xmptb1d tb1p tb1_b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmntb1xa tb1i tb1p vss vss sg13_lv_nmos w=0.6u l=0.13u
xmptb1xa tb1i tb1p vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmntb1xb tb1p tb1i vss vss sg13_lv_nmos w=0.6u l=0.13u
xmptb1xb tb1p tb1i vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* tap tb2: restoring inverters and splitter (tb2p rises at the tap's edge, tb2i falls)
xmntb2r tb2_r bn4 vss vss sg13_lv_nmos w=1.25u l=0.13u
xmptb2r tb2_r bn4 vdd vdd sg13_lv_pmos w=1.75u l=0.13u
xmntb2a tb2_a tb2_r vss vss sg13_lv_nmos w=2u l=0.13u
xmptb2a tb2_a tb2_r vdd vdd sg13_lv_pmos w=4u l=0.13u
xmntb2b tb2_b1 tb2_a vss vss sg13_lv_nmos w=3u l=0.13u
xmptb2b tb2_b1 tb2_a vdd vdd sg13_lv_pmos w=7.5u l=0.13u
xmntb2g tb2_a vdd tb2_b2 vss sg13_lv_nmos w=2.4u l=0.13u
xmptb2g tb2_a vss tb2_b2 vdd sg13_lv_pmos w=4.8u l=0.13u
xmntb2c tb2i tb2_b1 vss vss sg13_lv_nmos w=3u l=0.13u
xmptb2c tb2i tb2_b1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmntb2d tb2p tb2_b2 vss vss sg13_lv_nmos w=1u l=0.13u
xmptb2d tb2p tb2_b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmntb2xa tb2i tb2p vss vss sg13_lv_nmos w=0.6u l=0.13u
xmptb2xa tb2i tb2p vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmntb2xb tb2p tb2i vss vss sg13_lv_nmos w=0.6u l=0.13u
xmptb2xb tb2p tb2i vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* static latch d0: transparent while tb1p is high
xmnd0i d0_s tb1p q vss sg13_lv_nmos w=0.5u l=0.13u
xmpd0i d0_s tb1i q vdd sg13_lv_pmos w=0.5u l=0.13u
xmnd0a d0b d0_s vss vss sg13_lv_nmos w=1.2u l=0.13u
xmpd0a d0b d0_s vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmnd0b d0 d0b vss vss sg13_lv_nmos w=1.2u l=0.13u
xmpd0b d0 d0b vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmnd0f d0_s tb1i d0 vss sg13_lv_nmos w=0.5u l=0.13u
xmpd0f d0_s tb1p d0 vdd sg13_lv_pmos w=0.5u l=0.13u
* static latch d1: transparent while ta1p is high
xmnd1i d1_s ta1p q vss sg13_lv_nmos w=0.5u l=0.13u
xmpd1i d1_s ta1i q vdd sg13_lv_pmos w=0.5u l=0.13u
xmnd1a d1b d1_s vss vss sg13_lv_nmos w=1.2u l=0.13u
xmpd1a d1b d1_s vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmnd1b d1 d1b vss vss sg13_lv_nmos w=1.2u l=0.13u
xmpd1b d1 d1b vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmnd1f d1_s ta1i d1 vss sg13_lv_nmos w=0.5u l=0.13u
xmpd1f d1_s ta1p d1 vdd sg13_lv_pmos w=0.5u l=0.13u
* gated selects (the held bit folded into each tap's last gate, in parallel with the splitter's last
* inverters): openings o0 = ta1p.d0, o1 = ta2p.d0b, o2 = tb1p.d1, o3 = tb2p.d1b, NOR2s on the taps'
* pass-gate nodes (falling at the tap's edge) with the held bit's complement at vdd; closings
* c0 = ta2i + d0b, c1 = tb1i + d0, c2 = tb2i + d1b, c3 = ta1i + d1, NAND2s on the taps' inverter nodes
* (rising at the tap's edge) with the held bit at vss
xmpo0h o0_m d0b vdd vdd sg13_lv_pmos w=5u l=0.13u
xmpo0l o0 ta1_b2 o0_m vdd sg13_lv_pmos w=5u l=0.13u
xmno0t o0 ta1_b2 vss vss sg13_lv_nmos w=1.2u l=0.13u
xmno0b o0 d0b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpo1h o1_m d0 vdd vdd sg13_lv_pmos w=5u l=0.13u
xmpo1l o1 ta2_b2 o1_m vdd sg13_lv_pmos w=5u l=0.13u
xmno1t o1 ta2_b2 vss vss sg13_lv_nmos w=1.2u l=0.13u
xmno1b o1 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpo2h o2_m d1b vdd vdd sg13_lv_pmos w=5u l=0.13u
xmpo2l o2 tb1_b2 o2_m vdd sg13_lv_pmos w=5u l=0.13u
xmno2t o2 tb1_b2 vss vss sg13_lv_nmos w=1.2u l=0.13u
xmno2b o2 d1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpo3h o3_m d1 vdd vdd sg13_lv_pmos w=5u l=0.13u
xmpo3l o3 tb2_b2 o3_m vdd sg13_lv_pmos w=5u l=0.13u
xmno3t o3 tb2_b2 vss vss sg13_lv_nmos w=1.2u l=0.13u
xmno3b o3 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnc0l c0_m d0 vss vss sg13_lv_nmos w=4.5u l=0.13u
xmnc0h c0 ta2_b1 c0_m vss sg13_lv_nmos w=4.5u l=0.13u
xmpc0t c0 ta2_b1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmpc0b c0 d0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnc1l c1_m d0b vss vss sg13_lv_nmos w=4.5u l=0.13u
xmnc1h c1 tb1_b1 c1_m vss sg13_lv_nmos w=4.5u l=0.13u
xmpc1t c1 tb1_b1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmpc1b c1 d0b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnc2l c2_m d1 vss vss sg13_lv_nmos w=4.5u l=0.13u
xmnc2h c2 tb2_b1 c2_m vss sg13_lv_nmos w=4.5u l=0.13u
xmpc2t c2 tb2_b1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmpc2b c2 d1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnc3l c3_m d1b vss vss sg13_lv_nmos w=4.5u l=0.13u
xmnc3h c3 ta1_b1 c3_m vss sg13_lv_nmos w=4.5u l=0.13u
xmpc3t c3 ta1_b1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmpc3b c3 d1b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
* x0 = not(o0.c0 + o1.c1): opening on top, closing at the bottom; pull-up one PMOS per closing, and
* holders (d0b, ta1p) and (d0, ta2p) for the stretches where no window of UI0 is open or closing
xmnx0a x0 o0 x0_1 vss sg13_lv_nmos w=4.5u l=0.13u
xmnx0b x0_1 c0 vss vss sg13_lv_nmos w=4.5u l=0.13u
xmnx0c x0 o1 x0_2 vss sg13_lv_nmos w=4.5u l=0.13u
xmnx0d x0_2 c1 vss vss sg13_lv_nmos w=4.5u l=0.13u
xmpx0a x0 c0 vdd vdd sg13_lv_pmos w=6.5u l=0.13u
xmpx0b x0 c1 vdd vdd sg13_lv_pmos w=6.5u l=0.13u
xmpx0c x0_h1 d0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpx0d x0 ta1p x0_h1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmpx0e x0_h2 d0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpx0f x0 ta2p x0_h2 vdd sg13_lv_pmos w=0.3u l=0.13u
* x1 = not(o2.c2 + o3.c3), the same for UI1
xmnx1a x1 o2 x1_1 vss sg13_lv_nmos w=4.5u l=0.13u
xmnx1b x1_1 c2 vss vss sg13_lv_nmos w=4.5u l=0.13u
xmnx1c x1 o3 x1_2 vss sg13_lv_nmos w=4.5u l=0.13u
xmnx1d x1_2 c3 vss vss sg13_lv_nmos w=4.5u l=0.13u
xmpx1a x1 c2 vdd vdd sg13_lv_pmos w=6.5u l=0.13u
xmpx1b x1 c3 vdd vdd sg13_lv_pmos w=6.5u l=0.13u
xmpx1c x1_h1 d1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpx1d x1 tb1p x1_h1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmpx1e x1_h2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpx1f x1 tb2p x1_h2 vdd sg13_lv_pmos w=0.3u l=0.13u
* out = nand(x0, x1), NMOS in two legs
xmnouta out x0 out_1 vss sg13_lv_nmos w=2.5u l=0.13u
xmnoutb out_1 x1 vss vss sg13_lv_nmos w=2.5u l=0.13u
xmnoutc out x1 out_2 vss sg13_lv_nmos w=2.5u l=0.13u
xmnoutd out_2 x0 vss vss sg13_lv_nmos w=2.5u l=0.13u
xmpouta out x0 vdd vdd sg13_lv_pmos w=5u l=0.13u
xmpoutb out x1 vdd vdd sg13_lv_pmos w=5u l=0.13u
* estimated wire loads
cwac0 ac0 vss c={5f*cap_cpara}
cwbc0 bc0 vss c={5f*cap_cpara}
cwta1i ta1i vss c={3f*cap_cpara}
cwta1p ta1p vss c={3f*cap_cpara}
cwta2i ta2i vss c={3f*cap_cpara}
cwta2p ta2p vss c={3f*cap_cpara}
cwtb1i tb1i vss c={3f*cap_cpara}
cwtb1p tb1p vss c={3f*cap_cpara}
cwtb2i tb2i vss c={3f*cap_cpara}
cwtb2p tb2p vss c={3f*cap_cpara}
cwd0 d0 vss c={1.5f*cap_cpara}
cwd0b d0b vss c={1.5f*cap_cpara}
cwd1 d1 vss c={1.5f*cap_cpara}
cwd1b d1b vss c={1.5f*cap_cpara}
cwo0 o0 vss c={2f*cap_cpara}
cwo1 o1 vss c={2f*cap_cpara}
cwo2 o2 vss c={2f*cap_cpara}
cwo3 o3 vss c={2f*cap_cpara}
cwc0 c0 vss c={2f*cap_cpara}
cwc1 c1 vss c={2f*cap_cpara}
cwc2 c2 vss c={2f*cap_cpara}
cwc3 c3 vss c={2f*cap_cpara}
cwx0 x0 vss c={1.5f*cap_cpara}
cwx1 x1 vss c={1.5f*cap_cpara}
cwout out vss c={2f*cap_cpara}
.ends vupe_pwgen
