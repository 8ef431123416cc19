* vupe_pwgen: pulse-width pre-emphasis, tenth round: two copies of one delay line, each UI timed by its own
*   line's rising-clock wave; each window decoded by its own NAND2, the held bit choosing one window of
*   each UI by transmission gates, out = NAND2(x0, x1)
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
*   - windows: w0 = nand(ta1p, ta2i), w1 = nand(ta2p, tb1i), w2 = nand(tb1p, tb2i), w3 = nand(tb2p,
*     ta1i), each low during its window; every NAND2 has one PMOS per input (no series pull-up) and its
*     NMOS in two legs, one with each input on top, so that its opening and its closing edge each cross
*     the same devices whichever input moves. No stack holds a held bit, so no stack node keeps a
*     data-dependent charge (the clamps of round 9 are gone);
*   - select: x0 = d0 ? w0 : w1 and x1 = d1 ? w2 : w3 by transmission gates on the held bits (static
*     while their UI's windows are open), out = nand(x0, x1) with its NMOS in two legs. From a tap to
*     out every timing edge crosses one NAND2, one conducting transmission gate and the output NAND2:
*     an opening as NAND2 fall + output rise, a closing as NAND2 rise + output fall. Each window NAND2
*     drives one gate whatever the data; the selected gate is on, the other off, so the edge that
*     times out always sees the same load;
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
*   Bit 1 against bit 0: bit 1 opens W0 (ta1p rising: w0 falls, out rises) and closes it (ta2i
*   falling: w0 rises, out falls); bit 0's data edge is W3 closing (ta1i falling: w3 rises, out falls)
*   and its complement edge W1 opening (ta2p rising: w1 falls, out rises). So PW(bit 1) - PW(bit 0) is
*   twice (closing delay - opening delay) = 2 [(NAND2 rise - NAND2 fall) + (gate rise - gate fall) +
*   (output fall - output rise)]: the window NAND2's PMOS sets the balance (3u left closings 25 to 45 ps
*   slower, 7u about 8 to 15 ps faster, note pwgen-r10-window-nand-skew.md).
* Sizes (schematic with the kit's junction areas and estimated wire loads; no extraction):
*   - input inverters ac0/bc0 N 2u / P 4u (vupe_pwdll's); each drives the split cell Xn0 only;
*   - delay cells: vupe_pwdll's replica cell (NMOS source 6u/0.3u on vbn, PMOS source 12u/0.3u on vbp,
*     switches N 2u / P 4u at 0.13u) with cap_cmim 2.6u x 2.6u on Xn0 and Xn4 (the replica's), 3.0u on
*     the side cell Xs (its delay is subtracted from PW: 3.0u against 2.6u moved code 0 about 17 ps
*     down at tt; 2.8u in this round, code 0 about 9 ps up against 3.0u, so that fast's code 15 reaches
*     past 76 % of the UI) and
*     2.0u on the banked cells Xn2/Xn3 (they carry the next cell and the bank's off-load; with 2.6u the
*     taps were 300 ps apart at code 0 and PW 62 % of the UI, note pwgen-r9-banked-cell-load.md);
*   - bank unit cap_cmim 2.04u x 2.04u for bits 2 and 3 and 2.18u x 2.18u for bits 0 and 1 (round 9:
*     1.96u and 2.1u; 8 % more area, for fast's code 15 once the select stage no longer stretches it), switch NMOS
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
*     1.2u (runs/pwgen-r8-20261221's; each splitter output drives one window NAND2 input and, for ta1
*     and tb1, a latch gate);
*   - latches: gates N 0.5u / P 0.5u, inverters N 0.6u / P 1.2u;
*   - window NAND2s: NMOS 2.5u in each leg device, PMOS 7.5u: each splitter output drives 5u of NMOS
*     and 7.5u of PMOS gate (round 9's AOI33 input took 4u and 6u), and the node carries two PMOS and
*     two NMOS drains and one transmission gate (round 9's x0: six PMOS and two NMOS drains and the
*     output gates; the AOI33 took 98 / 119 ps falling / rising at slow, code 0, note
*     pwgen-r9-slow-select-stage.md). The PMOS sets bit 1 against bit 0 (with the output PMOS 5u):
*     3u gave bit 1 17 % of the UI longer at tt (gates' PMOS 3.5u); with the gates' PMOS 5u, 5u gave
*     +4.8 % at slow and 7u -6.0 / -4.1 / -3.8 % at slow / tt / fast (note
*     pwgen-r10-window-nand-skew.md);
*   - select transmission gates N 2.5u / P 5u (the PMOS passes the closings' rising edges; 3.5u
*     in the first runs): the on gate carries the edge into x0, which drives the output NAND2's inputs;
*   - output NAND2: NMOS 2.5u in each leg, PMOS 8u (5u in round 9): it drives vupe_txdrv's input and
*     the wires, and its rise carries the bit-0 complements (high pulses), which at slow with 5u were
*     lost below about 100 ps at out (note pwgen-r10-slow-high-pulse.md).
* What an off bank unit adds: its plate's junctions (the switch's drain, 0.5u x m, and the shorting
*   gate's two 0.3u junctions) and the gate's channel, charged with the node; the cap itself holds no
*   charge. With the replica's cap on every cell the banked cells ran 150 ps against 119 ps for the tap
*   cells at tt, code 0 (they also drive a cell where the tap cells drive a restoring inverter).
* Device count: 212 MOS (lines 2 x 20, bank 2 x 21 and 8 for the code complements, taps 4 x 16, latches
*   2 x 8, window NAND2s 4 x 6, select gates 2 x 4, output 6, input inverters 4), 24 cap_cmim, 21 wire
*   estimates (round 9: 220 MOS, its select stage 2 x 20).
* Measured (the pwgen bench of runs/pwgen-r10-20261222 through signoff sim, schematic, 2026-12-22, runs
*   r10c-tt / r10c-slow / r10c-fast: both generators of the slice on one vupe_pwdll, the data lane's code
*   swept, each out loaded by vupe_txdrv, vupe_pad and 1 pF; % of the UI):
*   - fast: pw_min / pw_max / largest / smallest step 52.39 / 75.82 / 2.53 / 0.53; asym_10 1.89,
*     evenodd 0.95, history 1.55; UIs 503.3..506.0 and 493.7..496.1 ps; complement error 2.26 %,
*     shortest complement at code 15 105.2 ps; every code present;
*   - tt: code 15 loses its bit-0 cases (20 edges against 24), so no pulse-width figure is printed;
*     codes 0 to 14 present, PW at code 0 51.2 .. 51.7 % (the eight cases), bit 1 at code 15 83.8 ..
*     84.7 %;
*   - slow: codes 10 to 15 lose their bit-0 complements (note pwgen-r10-slow-high-pulse.md); codes 0
*     to 9 present, PW at code 0 51.4 .. 51.9 %; no pulse-width figure printed;
*   - the bit-0 complement is one window NAND2's low pulse: at slow the last one kept is at bit 0
*     81 % (code 9), at tt 88 % (code 14)
*     (round 9, AOI33: slow lost codes 12 to 15, tt and fast kept every code).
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
xcas as vss cap_cmim w=2.8u l=2.8u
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
xcab1n2 an2 abk1n2 cap_cmim w=2.18u l=2.18u m=1
xmatn1n2 abk1n2 pw1b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp1n2 abk1n2 pw1 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw2n2 abk2n2 pw2 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcab2n2 an2 abk2n2 cap_cmim w=2.04u l=2.04u m=1
xmatn2n2 abk2n2 pw2b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp2n2 abk2n2 pw2 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw3n2 abk3n2 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=3
xcab3n2 an2 abk3n2 cap_cmim w=2.04u l=2.04u m=3
xmatn3n2 abk3n2 pw3b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp3n2 abk3n2 pw3 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw0n3 abk0n3 pw0 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcab0n3 an3 abk0n3 cap_cmim w=2.18u l=2.18u m=1
xmatn0n3 abk0n3 pw0b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp0n3 abk0n3 pw0 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw1n3 abk1n3 pw1 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcab1n3 an3 abk1n3 cap_cmim w=2.18u l=2.18u m=1
xmatn1n3 abk1n3 pw1b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp1n3 abk1n3 pw1 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw2n3 abk2n3 pw2 vss vss sg13_lv_nmos w=0.5u l=3u m=3
xcab2n3 an3 abk2n3 cap_cmim w=2.04u l=2.04u m=3
xmatn2n3 abk2n3 pw2b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp2n3 abk2n3 pw2 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw3n3 abk3n3 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=4
xcab3n3 an3 abk3n3 cap_cmim w=2.04u l=2.04u m=4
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
xcbs bs vss cap_cmim w=2.8u l=2.8u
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
xcbb1n2 bn2 bbk1n2 cap_cmim w=2.18u l=2.18u m=1
xmbtn1n2 bbk1n2 pw1b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp1n2 bbk1n2 pw1 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw2n2 bbk2n2 pw2 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcbb2n2 bn2 bbk2n2 cap_cmim w=2.04u l=2.04u m=1
xmbtn2n2 bbk2n2 pw2b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp2n2 bbk2n2 pw2 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw3n2 bbk3n2 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=3
xcbb3n2 bn2 bbk3n2 cap_cmim w=2.04u l=2.04u m=3
xmbtn3n2 bbk3n2 pw3b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp3n2 bbk3n2 pw3 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw0n3 bbk0n3 pw0 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcbb0n3 bn3 bbk0n3 cap_cmim w=2.18u l=2.18u m=1
xmbtn0n3 bbk0n3 pw0b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp0n3 bbk0n3 pw0 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw1n3 bbk1n3 pw1 vss vss sg13_lv_nmos w=0.5u l=3u m=1
xcbb1n3 bn3 bbk1n3 cap_cmim w=2.18u l=2.18u m=1
xmbtn1n3 bbk1n3 pw1b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp1n3 bbk1n3 pw1 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw2n3 bbk2n3 pw2 vss vss sg13_lv_nmos w=0.5u l=3u m=3
xcbb2n3 bn3 bbk2n3 cap_cmim w=2.04u l=2.04u m=3
xmbtn2n3 bbk2n3 pw2b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp2n3 bbk2n3 pw2 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw3n3 bbk3n3 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=4
xcbb3n3 bn3 bbk3n3 cap_cmim w=2.04u l=2.04u m=4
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
* windows: w0 = nand(ta1p, ta2i) low during W0, w1 = nand(ta2p, tb1i) during W1, w2 = nand(tb1p, tb2i)
* during W2, w3 = nand(tb2p, ta1i) during W3; NMOS in two legs, one with each input on top
* w0 = nand(ta1p, ta2i)
xmnw0a w0 ta1p w0_1 vss sg13_lv_nmos w=2.5u l=0.13u
xmnw0b w0_1 ta2i vss vss sg13_lv_nmos w=2.5u l=0.13u
xmnw0c w0 ta2i w0_2 vss sg13_lv_nmos w=2.5u l=0.13u
xmnw0d w0_2 ta1p vss vss sg13_lv_nmos w=2.5u l=0.13u
xmpw0a w0 ta1p vdd vdd sg13_lv_pmos w=7.5u l=0.13u
xmpw0b w0 ta2i vdd vdd sg13_lv_pmos w=7.5u l=0.13u
* w1 = nand(ta2p, tb1i)
xmnw1a w1 ta2p w1_1 vss sg13_lv_nmos w=2.5u l=0.13u
xmnw1b w1_1 tb1i vss vss sg13_lv_nmos w=2.5u l=0.13u
xmnw1c w1 tb1i w1_2 vss sg13_lv_nmos w=2.5u l=0.13u
xmnw1d w1_2 ta2p vss vss sg13_lv_nmos w=2.5u l=0.13u
xmpw1a w1 ta2p vdd vdd sg13_lv_pmos w=7.5u l=0.13u
xmpw1b w1 tb1i vdd vdd sg13_lv_pmos w=7.5u l=0.13u
* w2 = nand(tb1p, tb2i)
xmnw2a w2 tb1p w2_1 vss sg13_lv_nmos w=2.5u l=0.13u
xmnw2b w2_1 tb2i vss vss sg13_lv_nmos w=2.5u l=0.13u
xmnw2c w2 tb2i w2_2 vss sg13_lv_nmos w=2.5u l=0.13u
xmnw2d w2_2 tb1p vss vss sg13_lv_nmos w=2.5u l=0.13u
xmpw2a w2 tb1p vdd vdd sg13_lv_pmos w=7.5u l=0.13u
xmpw2b w2 tb2i vdd vdd sg13_lv_pmos w=7.5u l=0.13u
* w3 = nand(tb2p, ta1i)
xmnw3a w3 tb2p w3_1 vss sg13_lv_nmos w=2.5u l=0.13u
xmnw3b w3_1 ta1i vss vss sg13_lv_nmos w=2.5u l=0.13u
xmnw3c w3 ta1i w3_2 vss sg13_lv_nmos w=2.5u l=0.13u
xmnw3d w3_2 tb2p vss vss sg13_lv_nmos w=2.5u l=0.13u
xmpw3a w3 tb2p vdd vdd sg13_lv_pmos w=7.5u l=0.13u
xmpw3b w3 ta1i vdd vdd sg13_lv_pmos w=7.5u l=0.13u
* x0 = d0 ? w0 : w1 (transmission gates on the held bit, static while UI0's windows are open)
xmnx0a x0 d0 w0 vss sg13_lv_nmos w=2.5u l=0.13u
xmpx0a x0 d0b w0 vdd sg13_lv_pmos w=5u l=0.13u
xmnx0b x0 d0b w1 vss sg13_lv_nmos w=2.5u l=0.13u
xmpx0b x0 d0 w1 vdd sg13_lv_pmos w=5u l=0.13u
* x1 = d1 ? w2 : w3
xmnx1a x1 d1 w2 vss sg13_lv_nmos w=2.5u l=0.13u
xmpx1a x1 d1b w2 vdd sg13_lv_pmos w=5u l=0.13u
xmnx1b x1 d1b w3 vss sg13_lv_nmos w=2.5u l=0.13u
xmpx1b x1 d1 w3 vdd sg13_lv_pmos w=5u l=0.13u
* out = nand(x0, x1), NMOS in two legs
xmnouta out x0 out_1 vss sg13_lv_nmos w=2.5u l=0.13u
xmnoutb out_1 x1 vss vss sg13_lv_nmos w=2.5u l=0.13u
xmnoutc out x1 out_2 vss sg13_lv_nmos w=2.5u l=0.13u
xmnoutd out_2 x0 vss vss sg13_lv_nmos w=2.5u l=0.13u
xmpouta out x0 vdd vdd sg13_lv_pmos w=8u l=0.13u
xmpoutb out x1 vdd vdd sg13_lv_pmos w=8u l=0.13u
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
cww0 w0 vss c={1.5f*cap_cpara}
cww1 w1 vss c={1.5f*cap_cpara}
cww2 w2 vss c={1.5f*cap_cpara}
cww3 w3 vss c={1.5f*cap_cpara}
cwx0 x0 vss c={1.5f*cap_cpara}
cwx1 x1 vss c={1.5f*cap_cpara}
cwout out vss c={2f*cap_cpara}
.ends vupe_pwgen
