* vupe_pwgen: pulse-width pre-emphasis, ninth round: two copies of one delay line, each UI timed by its own
*   line's rising-clock wave
* Function: out = q for the first PW of each UI, then not q until the UI ends, for both UIs of the
*   half-rate clock (UI0 while ck is high, UI1 while ck is low). PW is set by a 4-bit switched-capacitor
*   bank (pw3 the MSB, a larger code a longer PW) in current-starved delay cells biased by vbn/vbp from
*   vupe_pwdll, which locks eight such cells to the 1 ns clock period.
* Topology (line X = a on ck for UI0, b on ckb for UI1; the two lines are copies):
*   - ck (ckb) -> input inverter Xc0 -> cell Xn0 (the split point) -> side cell Xs (tap 1) and
*     Xn0 -> Xn2 -> Xn3 (both banked) -> Xn4 (tap 2). On the rising edge of the line's own clock
*     Xc0 falls, Xn0 rises, Xs falls; Xn2 falls, Xn3 rises, Xn4 falls: both taps fall, so
*     PW = t(Xn4) - t(Xs) = fall(Xn2) + rise(Xn3) + [fall(Xn4) - fall(Xs)] + the bank's share, about
*     one rise plus one fall of a locked cell (a quarter period, 250 ps = 50 % of the UI) at code 0;
*   - each tap -> two restoring inverters (_r, _a) -> splitter (inverter branch to tXki, falling at the
*     tap's edge; pass gate and inverter to tXkp, rising; weak cross-coupled inverters between them);
*   - windows: UI0's bit W0 = ta1p.ta2i (opened by ta1p rising, closed by ta2i falling), UI0's
*     complement W1 = ta2p.tb1i, UI1's bit W2 = tb1p.tb2i, UI1's complement W3 = tb2p.ta1i. Every
*     window opens and closes on edges of the rising clock wave of one line: W0 and W1 meet at line a's
*     tap 2, W1 and W2 at line b's tap 1, W2 and W3 at line b's tap 2, W3 and W0 at line a's tap 1;
*   - select: x0 = not(ta1p.ta2i.d0 + ta2p.tb1i.d0b) (AOI33: UI0's held bit during W0, its complement
*     during W1), x1 the same for UI1 (tb1p.tb2i.d1 + tb2p.ta1i.d1b); out = nand(x0, x1). Two stages
*     from the selects to out. Each NMOS product has the opening select on top, the closing select in
*     the middle and the held bit (or its complement) at the bottom, and a clamp (0.5u NMOS) from its
*     top node to vss gated by the complement of its opening select, so that both stack nodes are at
*     vss before every opening whatever the held bit. The pull-up is the AOI's dual in two legs with
*     the groups in the opposite order (u: the first product's group at vdd; v: the second's), so that a
*     rising x crosses one leg with its switching device at vdd and one with it at x, whichever edge
*     it is; the output NAND2 has its NMOS stack in two legs, one with each input on top;
*   - held bits: static transmission-gate latches (input gate, two inverters, feedback gate): d0 is
*     transparent while tb1p is high (from UI1's start to about the next UI0 start), so it changes only
*     while UI1 is selected and is settled before ta1p opens W0; d1 the same on ta1p. d0b/d1b are the
*     latches' first inverters. No held bit is a dynamic node: none needs an .ic;
*   - bank (on Xn2 and Xn3 of both lines): each group of m units is a cap_cmim from the node to a
*     bottom plate, an NMOS switch 0.5u/3u (x m) from that plate to vss (gate pwN) and a transmission
*     gate 0.3u/0.3u from that plate to the node (gates pwNb, pwN). A bit 1 grounds the plate; a bit 0
*     shorts it to the node, so an off unit holds no charge, its plate is never floating, and it adds
*     only the plate's junctions (switch drain, the gate's junctions) to the node. Groups: bit 0 1 unit
*     on n3; bit 1 1 / 1; bit 2 1 / 3; bit 3 3 / 4 (n2 / n3).
*     pw0b..pw3b from four small inverters.
* Which edges time which window, and why the two UIs are alike: UI0 is timed from ck's rising edge
*   alone (ta1p/ta1i: its data edge, ta2p/ta2i: its complement edge), UI1 from ckb's rising edge alone
*   (tb1*, tb2*). Both edges of a UI cross the same input inverter and the same cell Xn0 in the same
*   direction and differ by Xn2 (fall), Xn3 (rise) with the bank, Xn4 (fall) against Xs (fall), then
*   copies of one restoring chain and splitter. UI1's path is a copy of UI0's, with the same edge
*   directions at every node, so PW(UI0) and PW(UI1) differ by mismatch only; the UIs' lengths
*   (ta1 -> tb1 -> ta1) are set by the clock's duty and the copies' mismatch, not by the code (on the
*   schematic they also carry the loop's ripple, which reaches the two lines at different phases, and
*   the difference grows at the top codes as the select stage stretches short windows: README of
*   runs/pwgen-r9-20261222). The
*   lines' falling waves (from the other clock edge) time nothing: W0..W3 are written so that each
*   line's falling-wave edges fall where the window they touch is already closed.
*   Bit 1 against bit 0: bit 1 opens on ta1p rising through x0's NMOS and closes on ta2i falling
*   through x0's pull-up; bit 0's data edge is UI1's complement window W3 closing (ta1i falling,
*   x1's pull-up) and its complement edge W1 opening (ta2p rising, x0's NMOS): the same devices in
*   the other order, so bit 1 minus bit 0 is twice the splitter's, the AOI's and the NAND2's
*   rise-fall differences (measured: the select stage's edges also differ between its two products,
*   and at the top codes short windows shorten bit 1's low complement and lengthen bit 0's high one).
* Sizes (schematic with the kit's junction areas and estimated wire loads; no extraction):
*   - input inverters ac0/bc0 N 2u / P 4u (vupe_pwdll's); each drives the split cell Xn0 only;
*   - delay cells: vupe_pwdll's replica cell (NMOS source 6u/0.3u on vbn, PMOS source 12u/0.3u on vbp,
*     switches N 2u / P 4u at 0.13u) with cap_cmim 2.6u x 2.6u on Xn0 and Xn4 (the replica's), 3.0u on
*     the side cell Xs (its delay is subtracted from PW: 3.0u against 2.6u moved code 0 about 17 ps
*     down at tt) and
*     2.0u on the banked cells Xn2/Xn3 (they carry the next cell and the bank's off-load; with 2.6u the
*     taps were 300 ps apart at code 0 and PW 62 % of the UI, note pwgen-r9-banked-cell-load.md);
*   - bank unit cap_cmim 1.96u x 1.96u for bits 2 and 3 and 2.1u x 2.1u for bits 0 and 1, switch NMOS
*     0.5u / 3u (x m), plate-shorting gate N 0.3u / P 0.3u at 0.13u (it only holds the plate at the
*     node's DC level: the plate follows the node through the cap); 5 units on Xn2, 9 on Xn3. A group of
*     m units on one node acts about as m^1.2 units: with 8 units in bit 3 (3 / 5) and one unit size the
*     step 7 -> 8 was 4.6 % of the UI (note pwgen-r9-bank-msb-dnl.md); bit 3 has 7 units and bits 0
*     and 1 the larger unit. The unit sets fast's code 15 (75.1 % with 1.96u, 74.5 % with 1.87u) against
*     tt's largest step (3.18 % against 2.98 %); switches 0.5u / 8u and 5u widened the range's corner
*     gap instead of closing it (note pwgen-r9-bank-range-corners.md); pw0b..pw3b from inverters N 0.5u /
*     P 1u;
*   - taps: restoring inverters N 1.25u / P 1.75u then N 2u / P 4u, splitter: inverter branch N 2u /
*     P 5u then N 3u / P 6u, pass gate N 2.4u / P 4.8u then N 3u / P 6u, cross-coupling N 0.6u / P
*     1.2u (runs/pwgen-r8-20261221's, for the same loads: each select drives one AOI input pair and a
*     clamp or a latch gate);
*   - latches: gates N 0.5u / P 0.5u, inverters N 0.6u / P 1.2u;
*   - select stage x0/x1 (AOI33): NMOS 4u in each three-high product, clamps 0.5u, PMOS 3u in each
*     leg: bit 1 minus bit 0 is twice the difference between this stage's rise-fall skew and the
*     output NAND2's, which cancel at tt with PMOS 3u (4u gave bit 0 11 % of the UI longer, note
*     pwgen-r9-select-pullup-balance.md);
*   - output NAND2: NMOS 2.5u in each leg, PMOS 5u; it drives vupe_txdrv's input and the wires.
* What an off bank unit adds: its plate's junctions (the switch's drain, 0.5u x m, and the shorting
*   gate's two 0.3u junctions) and the gate's channel, charged with the node; the cap itself holds no
*   charge. With the replica's cap on every cell the banked cells ran 150 ps against 119 ps for the tap
*   cells at tt, code 0 (they also drive a cell where the tap cells drive a restoring inverter).
* Device count: 220 MOS (lines 2 x 20, bank 2 x 21 and 8 for the code complements, taps 4 x 16, latches
*   2 x 8, select stage 2 x 20, output 6, input inverters 4), 24 cap_cmim, 17 wire estimates.
* Measured (the pwgen bench of runs/pwgen-r9-20261222 through signoff sim, schematic, 2026-12-22, runs
*   r9c-tt / r9c-slow / r9c-fast: both generators of the slice on one vupe_pwdll, the data lane's code
*   swept, each out loaded by vupe_txdrv, vupe_pad and 1 pF; pw_min / pw_max / largest / smallest step
*   in % of the UI):
*   - tt 51.81 / 81.36 / 3.18 / 1.13; asym_10 4.81, evenodd 1.12, history 0.19; UIs 503.3..509.3 and
*     490.2..496.7 ps; complement error 3.67 %, shortest complement at code 15 62.3 ps;
*   - fast 52.45 / 75.14 / 2.44 / 0.70; asym_10 2.13, evenodd 0.79, history 1.12; UIs 503.1..505.3 and
*     494.5..496.5 ps; complement error 2.48 %, shortest complement at code 15 108.2 ps;
*   - slow: codes 0 to 11 as designed (PW 52.2 .. 53.0 % at code 0, 77.5 .. 84.5 % at code 11), codes 12
*     to 15 lose pulses (28, 30, 14 edges and none against 24): the select stage cannot pass
*     complement windows under about 150 ps at slow (note pwgen-r9-slow-select-stage.md); no
*     pulse-width figure printed;
*   - the forwarded clock's duty at its out (code 8) 51.85 / - / 50.27 to 50.31 % at tt / slow / fast;
*     latency ck to out 629.9 / - / 550.1 ps.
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
xcas as vss cap_cmim w=3.0u l=3.0u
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
xcab1n2 an2 abk1n2 cap_cmim w=2.1u l=2.1u m=1
xmatn1n2 abk1n2 pw1b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp1n2 abk1n2 pw1 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw2n2 abk2n2 pw2 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcab2n2 an2 abk2n2 cap_cmim w=1.96u l=1.96u m=1
xmatn2n2 abk2n2 pw2b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp2n2 abk2n2 pw2 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw3n2 abk3n2 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=3
xcab3n2 an2 abk3n2 cap_cmim w=1.96u l=1.96u m=3
xmatn3n2 abk3n2 pw3b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp3n2 abk3n2 pw3 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw0n3 abk0n3 pw0 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcab0n3 an3 abk0n3 cap_cmim w=2.1u l=2.1u m=1
xmatn0n3 abk0n3 pw0b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp0n3 abk0n3 pw0 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw1n3 abk1n3 pw1 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcab1n3 an3 abk1n3 cap_cmim w=2.1u l=2.1u m=1
xmatn1n3 abk1n3 pw1b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp1n3 abk1n3 pw1 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw2n3 abk2n3 pw2 vss vss sg13_lv_nmos w=0.5u l=3u m=3
xcab2n3 an3 abk2n3 cap_cmim w=1.96u l=1.96u m=3
xmatn2n3 abk2n3 pw2b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp2n3 abk2n3 pw2 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw3n3 abk3n3 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=4
xcab3n3 an3 abk3n3 cap_cmim w=1.96u l=1.96u m=4
xmatn3n3 abk3n3 pw3b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp3n3 abk3n3 pw3 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
* tap ta1: restoring inverters and splitter (ta1p rises at the tap's edge, ta1i falls)
xmnta1r ta1_r as vss vss sg13_lv_nmos w=1.25u l=0.13u
xmpta1r ta1_r as vdd vdd sg13_lv_pmos w=1.75u l=0.13u
xmnta1a ta1_a ta1_r vss vss sg13_lv_nmos w=2u l=0.13u
xmpta1a ta1_a ta1_r vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnta1b ta1_b1 ta1_a vss vss sg13_lv_nmos w=2u l=0.13u
xmpta1b ta1_b1 ta1_a vdd vdd sg13_lv_pmos w=5u l=0.13u
xmnta1g ta1_a vdd ta1_b2 vss sg13_lv_nmos w=2.4u l=0.13u
xmpta1g ta1_a vss ta1_b2 vdd sg13_lv_pmos w=4.8u l=0.13u
xmnta1c ta1i ta1_b1 vss vss sg13_lv_nmos w=3u l=0.13u
xmpta1c ta1i ta1_b1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmnta1d ta1p ta1_b2 vss vss sg13_lv_nmos w=3u l=0.13u
xmpta1d ta1p ta1_b2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmnta1xa ta1i ta1p vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpta1xa ta1i ta1p vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnta1xb ta1p ta1i vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpta1xb ta1p ta1i vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* tap ta2: restoring inverters and splitter (ta2p rises at the tap's edge, ta2i falls)
xmnta2r ta2_r an4 vss vss sg13_lv_nmos w=1.25u l=0.13u
xmpta2r ta2_r an4 vdd vdd sg13_lv_pmos w=1.75u l=0.13u
xmnta2a ta2_a ta2_r vss vss sg13_lv_nmos w=2u l=0.13u
xmpta2a ta2_a ta2_r vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnta2b ta2_b1 ta2_a vss vss sg13_lv_nmos w=2u l=0.13u
xmpta2b ta2_b1 ta2_a vdd vdd sg13_lv_pmos w=5u l=0.13u
xmnta2g ta2_a vdd ta2_b2 vss sg13_lv_nmos w=2.4u l=0.13u
xmpta2g ta2_a vss ta2_b2 vdd sg13_lv_pmos w=4.8u l=0.13u
xmnta2c ta2i ta2_b1 vss vss sg13_lv_nmos w=3u l=0.13u
xmpta2c ta2i ta2_b1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmnta2d ta2p ta2_b2 vss vss sg13_lv_nmos w=3u l=0.13u
xmpta2d ta2p ta2_b2 vdd vdd sg13_lv_pmos w=6u l=0.13u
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
xcbs bs vss cap_cmim w=3.0u l=3.0u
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
xcbb1n2 bn2 bbk1n2 cap_cmim w=2.1u l=2.1u m=1
xmbtn1n2 bbk1n2 pw1b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp1n2 bbk1n2 pw1 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw2n2 bbk2n2 pw2 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcbb2n2 bn2 bbk2n2 cap_cmim w=1.96u l=1.96u m=1
xmbtn2n2 bbk2n2 pw2b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp2n2 bbk2n2 pw2 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw3n2 bbk3n2 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=3
xcbb3n2 bn2 bbk3n2 cap_cmim w=1.96u l=1.96u m=3
xmbtn3n2 bbk3n2 pw3b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp3n2 bbk3n2 pw3 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw0n3 bbk0n3 pw0 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcbb0n3 bn3 bbk0n3 cap_cmim w=2.1u l=2.1u m=1
xmbtn0n3 bbk0n3 pw0b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp0n3 bbk0n3 pw0 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw1n3 bbk1n3 pw1 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcbb1n3 bn3 bbk1n3 cap_cmim w=2.1u l=2.1u m=1
xmbtn1n3 bbk1n3 pw1b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp1n3 bbk1n3 pw1 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw2n3 bbk2n3 pw2 vss vss sg13_lv_nmos w=0.5u l=3u m=3
xcbb2n3 bn3 bbk2n3 cap_cmim w=1.96u l=1.96u m=3
xmbtn2n3 bbk2n3 pw2b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp2n3 bbk2n3 pw2 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw3n3 bbk3n3 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=4
xcbb3n3 bn3 bbk3n3 cap_cmim w=1.96u l=1.96u m=4
xmbtn3n3 bbk3n3 pw3b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp3n3 bbk3n3 pw3 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
* tap tb1: restoring inverters and splitter (tb1p rises at the tap's edge, tb1i falls)
xmntb1r tb1_r bs vss vss sg13_lv_nmos w=1.25u l=0.13u
xmptb1r tb1_r bs vdd vdd sg13_lv_pmos w=1.75u l=0.13u
xmntb1a tb1_a tb1_r vss vss sg13_lv_nmos w=2u l=0.13u
xmptb1a tb1_a tb1_r vdd vdd sg13_lv_pmos w=4u l=0.13u
xmntb1b tb1_b1 tb1_a vss vss sg13_lv_nmos w=2u l=0.13u
xmptb1b tb1_b1 tb1_a vdd vdd sg13_lv_pmos w=5u l=0.13u
xmntb1g tb1_a vdd tb1_b2 vss sg13_lv_nmos w=2.4u l=0.13u
xmptb1g tb1_a vss tb1_b2 vdd sg13_lv_pmos w=4.8u l=0.13u
xmntb1c tb1i tb1_b1 vss vss sg13_lv_nmos w=3u l=0.13u
xmptb1c tb1i tb1_b1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmntb1d tb1p tb1_b2 vss vss sg13_lv_nmos w=3u l=0.13u
xmptb1d tb1p tb1_b2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmntb1xa tb1i tb1p vss vss sg13_lv_nmos w=0.6u l=0.13u
xmptb1xa tb1i tb1p vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmntb1xb tb1p tb1i vss vss sg13_lv_nmos w=0.6u l=0.13u
xmptb1xb tb1p tb1i vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* tap tb2: restoring inverters and splitter (tb2p rises at the tap's edge, tb2i falls)
xmntb2r tb2_r bn4 vss vss sg13_lv_nmos w=1.25u l=0.13u
xmptb2r tb2_r bn4 vdd vdd sg13_lv_pmos w=1.75u l=0.13u
xmntb2a tb2_a tb2_r vss vss sg13_lv_nmos w=2u l=0.13u
xmptb2a tb2_a tb2_r vdd vdd sg13_lv_pmos w=4u l=0.13u
xmntb2b tb2_b1 tb2_a vss vss sg13_lv_nmos w=2u l=0.13u
xmptb2b tb2_b1 tb2_a vdd vdd sg13_lv_pmos w=5u l=0.13u
xmntb2g tb2_a vdd tb2_b2 vss sg13_lv_nmos w=2.4u l=0.13u
xmptb2g tb2_a vss tb2_b2 vdd sg13_lv_pmos w=4.8u l=0.13u
xmntb2c tb2i tb2_b1 vss vss sg13_lv_nmos w=3u l=0.13u
xmptb2c tb2i tb2_b1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmntb2d tb2p tb2_b2 vss vss sg13_lv_nmos w=3u l=0.13u
xmptb2d tb2p tb2_b2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmntb2xa tb2i tb2p vss vss sg13_lv_nmos w=0.6u l=0.13u
xmptb2xa tb2i tb2p vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmntb2xb tb2p tb2i vss vss sg13_lv_nmos w=0.6u l=0.13u
xmptb2xb tb2p tb2i vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* static latch d0: transparent while tb1p is high
xmnd0i d0_s tb1p q vss sg13_lv_nmos w=0.5u l=0.13u
xmpd0i d0_s tb1i q vdd sg13_lv_pmos w=0.5u l=0.13u
xmnd0a d0b d0_s vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpd0a d0b d0_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnd0b d0 d0b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpd0b d0 d0b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnd0f d0_s tb1i d0 vss sg13_lv_nmos w=0.5u l=0.13u
xmpd0f d0_s tb1p d0 vdd sg13_lv_pmos w=0.5u l=0.13u
* static latch d1: transparent while ta1p is high
xmnd1i d1_s ta1p q vss sg13_lv_nmos w=0.5u l=0.13u
xmpd1i d1_s ta1i q vdd sg13_lv_pmos w=0.5u l=0.13u
xmnd1a d1b d1_s vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpd1a d1b d1_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnd1b d1 d1b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpd1b d1 d1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnd1f d1_s ta1i d1 vss sg13_lv_nmos w=0.5u l=0.13u
xmpd1f d1_s ta1p d1 vdd sg13_lv_pmos w=0.5u l=0.13u
* x0: not(ta1p.ta2i.d0 + ta2p.tb1i.d0b)
xmnx01a x0 ta1p x0_11 vss sg13_lv_nmos w=4u l=0.13u
xmnx01b x0_11 ta2i x0_12 vss sg13_lv_nmos w=4u l=0.13u
xmnx01c x0_12 d0 vss vss sg13_lv_nmos w=4u l=0.13u
xmnx01d x0_11 ta1i vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnx02a x0 ta2p x0_21 vss sg13_lv_nmos w=4u l=0.13u
xmnx02b x0_21 tb1i x0_22 vss sg13_lv_nmos w=4u l=0.13u
xmnx02c x0_22 d0b vss vss sg13_lv_nmos w=4u l=0.13u
xmnx02d x0_21 ta2i vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpx0u0h x0_mu ta1p vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpx0u1h x0_mu ta2i vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpx0u2h x0_mu d0 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpx0u0l x0 ta2p x0_mu vdd sg13_lv_pmos w=3u l=0.13u
xmpx0u1l x0 tb1i x0_mu vdd sg13_lv_pmos w=3u l=0.13u
xmpx0u2l x0 d0b x0_mu vdd sg13_lv_pmos w=3u l=0.13u
xmpx0v0h x0_mv ta2p vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpx0v1h x0_mv tb1i vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpx0v2h x0_mv d0b vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpx0v0l x0 ta1p x0_mv vdd sg13_lv_pmos w=3u l=0.13u
xmpx0v1l x0 ta2i x0_mv vdd sg13_lv_pmos w=3u l=0.13u
xmpx0v2l x0 d0 x0_mv vdd sg13_lv_pmos w=3u l=0.13u
* x1: not(tb1p.tb2i.d1 + tb2p.ta1i.d1b)
xmnx11a x1 tb1p x1_11 vss sg13_lv_nmos w=4u l=0.13u
xmnx11b x1_11 tb2i x1_12 vss sg13_lv_nmos w=4u l=0.13u
xmnx11c x1_12 d1 vss vss sg13_lv_nmos w=4u l=0.13u
xmnx11d x1_11 tb1i vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnx12a x1 tb2p x1_21 vss sg13_lv_nmos w=4u l=0.13u
xmnx12b x1_21 ta1i x1_22 vss sg13_lv_nmos w=4u l=0.13u
xmnx12c x1_22 d1b vss vss sg13_lv_nmos w=4u l=0.13u
xmnx12d x1_21 tb2i vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpx1u0h x1_mu tb1p vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpx1u1h x1_mu tb2i vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpx1u2h x1_mu d1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpx1u0l x1 tb2p x1_mu vdd sg13_lv_pmos w=3u l=0.13u
xmpx1u1l x1 ta1i x1_mu vdd sg13_lv_pmos w=3u l=0.13u
xmpx1u2l x1 d1b x1_mu vdd sg13_lv_pmos w=3u l=0.13u
xmpx1v0h x1_mv tb2p vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpx1v1h x1_mv ta1i vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpx1v2h x1_mv d1b vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpx1v0l x1 tb1p x1_mv vdd sg13_lv_pmos w=3u l=0.13u
xmpx1v1l x1 tb2i x1_mv vdd sg13_lv_pmos w=3u l=0.13u
xmpx1v2l x1 d1 x1_mv vdd sg13_lv_pmos w=3u l=0.13u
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
cwx0 x0 vss c={1.5f*cap_cpara}
cwx1 x1 vss c={1.5f*cap_cpara}
cwout out vss c={2f*cap_cpara}
.ends vupe_pwgen
