* vupe_pwgen: pulse-width pre-emphasis: each UI carries its bit for PW, then the complement
* Function: out = q for the first PW of each UI, then not q until the UI ends, for both UIs of the
*   half-rate clock (even bit while ck is high, odd while it is low). PW = UI - delta, where delta is
*   the time by which the complement edge leads the data edge of the next UI. delta is the difference
*   of an early and a late path from the clock, both built of the same current-starved delay cells on
*   the same bias (vbn/vbp from vupe_pwdll, which locks eight such cells to the 1 ns clock period):
*   the late path has two cells more than the early one (a quarter of the locked period), and the
*   early path's first two cells carry the 4-bit bank of cap_cmim behind switches (pw3 the MSB), which
*   lengthens the early path, so that a larger code shortens delta and lengthens PW.
* Changes from runs/pwgen-margin-20261221 (lines, bank, latches and tree sizes are that netlist's,
*   except where said):
*   (1) the late line starts from ck through two inverters (xmnid/xmpid into c0i, then xmnibd/xmpibd
*       into c0d; it started from ckb through one), and the early line has a third restoring inverter
*       (e_x, between e_a and its splitter). The two splitters' inputs now move in opposite directions
*       at a UI's data edge and at its complement edge, so both edges of each bit come from the same
*       branch of the two splitters (below): the branches' difference (the pass branch's slower edges)
*       no longer enters any PW. Each path keeps four plain inverters (early: c0, e_r, e_a, e_x; late:
*       c0i, c0d, l_r, l_a), so the number of untracked stages in delta stays zero; the late line's
*       cells still see the early line's edge directions (c0 and c0d both rise at UI0's edges);
*   (2) ckb drives a dummy inverter only (xmnckd/xmpckd, N 4u / P 8u: the gates of ck's two input
*       inverters), so that the generator loads ck and ckb alike;
*   (3) each window's NAND3 has a clamp (xmnw*d, NMOS 0.5u) from the node under its top device to vss,
*       gated by the complement of the window's opening select: before every opening, whatever the
*       held bit and its history, both stack nodes are at vss (the upper one through the clamp, the
*       lower one through the other select, which is on by then); the clamp lets go as the opening
*       select rises. In the recorded stacks the nodes of a window whose held bit was 0 floated and
*       crept over nanoseconds (docs/failures/lane-clock-referenced-generator-first-runs.md);
*   (4) c0d's PMOS 4u (c0's; it was 2.8u, a skew set against the crosswise split, which is gone).
* Operation:
*   - ck -> input inverter -> c0 -> early line e1 e2 e3 (the bank on e1 and e2) -> restoring inverters
*     e_r, e_a, e_x -> splitter; ck -> two inverters -> c0d -> late line l1..l5 -> l_r, l_a -> splitter.
*     A splitter: an inverter branch (inverter, inverter: out *_i, the input's polarity) and a pass
*     branch (pass gate, inverter: out *_p, inverted), weak cross-coupled inverters between the outputs.
*     e_x and l_a follow ckb, so ep = e_p, en = e_i, lp = l_p, ln = l_i (ep and lp in ck's polarity);
*   - windows, one of them on at any time, in the order W0 W1 W2 W3: W0 = lp.ep the even bit (de), W1 =
*     lp.en the even complement (deb), W2 = ln.en the odd bit (do), W3 = ln.ep the odd complement (dob).
*     W0 and W2 open on a late edge (the data edges), W1 and W3 on an early edge (the complement edges);
*   - one branch a bit: UI0's bit 1 (W0 opened by lp, closed by ep) and UI1's bit 0 (W1 closed by lp,
*     W3 opened by ep) are timed by the pass branches l_p and e_p; UI0's bit 0 (W3 closed by ln, W1
*     opened by en) and UI1's bit 1 (W2 opened by ln, closed by en) by the inverter branches l_i, e_i;
*   - retiming: a tap after l2 (cxp/cxn) clocks two flip-flops of two dynamic C2MOS latches each: the
*     even bit is captured from q at cxp rising, the odd bit at cxp falling; each held bit changes only
*     while the other UI's windows are on, so no window sees its held bit move;
*   - mux: nw_i = NAND3(the select that opens window i, on top; the other select, in the middle; the
*     window's held bit, at the bottom), clamp on the top node (item 3); ga = NAND2(nw0, nw1) and gb =
*     NAND2(nw2, nw3); ha = not ga, hb = not gb; out = NAND2(ha, hb) = the held bit of the window that
*     is on. Each NAND2's NMOS stack is two legs, one with each input on top. Every select drives one
*     top, one middle NAND3 input and one clamp, whatever the data.
* Why the late line starts from ck through two inverters: each line has an odd number of cells, and a
*   UI's data edge (late line) and its complement edge (early line) must cross the cells in the same
*   directions, so that PW = half period - (rise + fall delay of one cell) in both UIs (c0 and c0d both
*   rise at UI0's edges: the late line on ck through two inverters, as it was on ckb through one); the
*   splitters' inputs must move in opposite directions (item 1), which takes one inverter more on one
*   side after the cells (e_x) and, to keep the inverter count, one more before the cells on the other
*   (c0i). e_x and c0i are the only stages that a UI's two edges cross in different directions: their
*   rise-fall differences add to UI0's PW and take from UI1's.
* Topology (instance prefixes): xmib: early input inverter on ck; xmid, xmibd: late input inverters
*   (ck -> c0i -> c0d); xmckd: ckb's dummy; xme1..xme3*, xml1..xml5*: delay cells (ps: PMOS source on
*   vbp, pw/nw: switches, ns: NMOS source on vbn), xce*/xcl*: their cap_cmim loads; xmswBN/xcbBN: bank
*   bit B on node N; xmdl1/xcdl1, xmdl2/xcdl2: the dummy bank on l1 and l2; xm[el]ra, xm[el]rr, xmerx:
*   restoring inverters; xm[el]rb/rc: inverter branch, xm[el]tg/rd: pass branch, xm[el]xa/xb:
*   cross-coupling; xmta/tb/tc: the flip-flops' clock tap, xmtd: its dummy on e2; xm[np]ae*/be*/ao*/bo*:
*   the four dynamic C2MOS latches, xmbei/xmboi: the held bits' complements; xm[np]w0a..w3c: the window
*   NAND3s, xmnw0d..w3d: their clamps; xm[np]gaa..gad/gba..gbd: the NAND2s ga/gb; xm[np]ha/hb:
*   inverters; xm[np]outa..outd: the output NAND2; cw*: wire loads.
* Loads alike, and where not: the early and late cells carry the same cap_cmim (2.6u) except l3 and
*   l4 (2.72u, the extra cells, which set code 0); e1/l1 and e2/l2 the same bank off-load (the dummy's
*   switches are the bank's, gates at vss) and e2/l2 the same tap inverter; c0/c0d the same inverter and
*   wire; e3 and l5 the same restoring inverter; e_x and l_a the same splitter. Not alike: e3's input
*   comes from a banked node (e2), l5's from l4; c0 is driven by ck, c0d by c0i; e_a drives e_x (6u of
*   gate), l_r drives l_a (the same), but e_x's input is e_a's sharp edge and l_a's is l_r's; the bank's
*   on-state (the code itself).
* Sizes (schematic with the kit's junction areas and estimated wire loads; no extraction):
*   - delay cell: NMOS source 6u/0.3u and PMOS source 12u/0.3u, switches N 2u / P 4u at 0.13u, load
*     cap_cmim 2.6u x 2.6u (about 10.6 fF), as in vupe_pwdll's replica; PMOS sources of 24u (with the
*     NMOS 6u) made the bank's effect on rising and falling edges 62 / 153 ps at fast (note
*     pwgen-wide-pmos-source.md);
*   - input inverters N 2u / P 4u (c0, c0i, c0d: c0d's PMOS as c0's, item 4); ckb's dummy N 4u / P 8u;
*   - bank unit cap_cmim 1.60u x 1.60u behind NMOS bottom-plate switches 0.5u / 1.5u (m = the units),
*     5 units on e1 and 10 on e2 (bit 0 on e2; bit 1 1 / 1; bit 2 1 / 3; bit 3 3 / 5); the unit sets
*     the range: 1.63u gave slow's pw_max 75.85 % but its largest step 3.90 % (bench runs r8-F1-*, see
*     the README of runs/pwgen-r8-20261221); an e2-heavier split (3 / 12, 1 / 14) lost slow's top codes
*     and shortened fast's range (note pwgen-r8-bank-split-trip.md);
*   - restoring inverters N 1.25u / P 1.75u (trip point: W1 against W3 at slow; N 1.5u / P 1.5u and
*     1.75u / 1.25u lost bit-0 cases at the top codes, same note) then N 2u / P 4u, and e_x N 2u / P
*     4u; splitter inverter branch N 2u / P 5u then N 3u / P 6u, pass branch N 2.4u / P 4.8u then N 3u
*     / P 6u, cross-coupling N 0.6u / P 1.2u;
*   - latches N 0.6u / P 1.2u; tap N 0.5u / P 1u, then 1u / 2u;
*   - tree: NAND3 N 5u / P 2.5u, clamps 0.5u (small: they only have to empty two stack nodes within a
*     UI, and each adds a gate to a select), NAND2 N 2u legs / P 2.5u, inverters 2.5u / 5u, output NAND2
*     N 3.5u legs / P 6u: bit 1 against bit 0 is set by the tree's rise against fall and moved 10 to 16 %
*     of the UI at slow with any of the pull-ups 1u wider (note pwgen-r8-tree-resize.md); out drives
*     vupe_txdrv's 1.5u/3.5u input and the wires.
* Measured (pwgen bench of runs/pwgen-r8-20261221 through signoff sim, schematic, 2026-12-21; both
*   generators of the slice on one vupe_pwdll (runs/pwgen-margin-20261221's) locked at the corner, the data
*   lane's swept, the forwarded clock's on FC_PW = 8; each out loaded by vupe_txdrv, vupe_pad and 1 pF;
*   eight cases a code; pw_min / pw_max / largest step / smallest step in % of the UI):
*   - tt 53.62 / 77.13 / 3.29 / 0.75; asym_10 2.46, evenodd 6.93, history 0.46;
*   - slow 52.32 / 75.64 / 3.72 / 1.03; asym_10 5.41, evenodd 7.09, history 1.08;
*   - fast 54.84 / 77.80 / 2.66 / 0.59; asym_10 1.69, evenodd 2.53, history 0.81;
*   the four rows met at the three corners; with 1 % to spare pw_min at tt and slow, pw_max at tt and
*   fast, the largest step at fast. At code 0 the eight cases lie within 1.45 / 0.63 / 2.53 % at tt /
*   slow / fast; at the top codes UI1 runs 4 to 7 % above UI0 at tt and slow (the bank lengthens the
*   early path from a rising ck edge more than that from a falling one) and slow's bit-0 cases stretch
*   (single windows of 100 to 130 ps through the tree);
*   - the forwarded clock's duty at its out (FC_PW = 8): 52.16 to 52.19 / 50.97 to 50.98 / 52.69 to
*     52.76 % at tt / slow / fast; latency ck to out 1050.4 / 1218.9 / 938.3 ps (UI0 bit 1, code 0);
*   - history (pwhist.sp of the same folder, vbn held at the lock, codes 8 and 10, three corners): the
*     step of the zeros' complement pulses across an isolated one at most 0.50 ps, their spread over
*     the 24 zeros after it at most 0.39 ps (runs/pwgen-margin-20261221's netlist: 1.14 and 1.01 ps at
*     slow, code 8); the first run of the deck settles by up to 1.07 ps from the transient's start.
*   Device count: 161 MOS, 17 cap_cmim, 17 wire estimates (runs/pwgen-margin-20261221: 151 MOS): +2 the
*   late line's second input inverter, +2 e_x, +2 ckb's dummy, +4 the clamps.
* Ports: q qb (data and complement from vupe_txmux; qb is not used: the held bits' complements deb and
*   dob are made from the latches' own outputs by xmbei/xmboi, and qb stays in the port list of the
*   block list), ck ckb (1 GHz half-rate clock; both lines start from ck, ckb drives the dummy only),
*   pw0..pw3 (code, static), vbn vbp (delay-cell bias from vupe_pwdll), out (to vupe_txdrv), vdd vss
.subckt vupe_pwgen q qb ck ckb pw0 pw1 pw2 pw3 vbn vbp out vdd vss
xmnib c0 ck vss vss sg13_lv_nmos w=2u l=0.13u
xmpib c0 ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnid c0i ck vss vss sg13_lv_nmos w=2u l=0.13u
xmpid c0i ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnibd c0d c0i vss vss sg13_lv_nmos w=2u l=0.13u
xmpibd c0d c0i vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnckd ckd ckb vss vss sg13_lv_nmos w=4u l=0.13u
xmpckd ckd ckb vdd vdd sg13_lv_pmos w=8u l=0.13u
xme1ps e1_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xme1pw e1 c0 e1_pa vdd sg13_lv_pmos w=4u l=0.13u
xme1nw e1 c0 e1_na vss sg13_lv_nmos w=2u l=0.13u
xme1ns e1_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xce1 e1 vss cap_cmim w=2.6u l=2.6u
xme2ps e2_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xme2pw e2 e1 e2_pa vdd sg13_lv_pmos w=4u l=0.13u
xme2nw e2 e1 e2_na vss sg13_lv_nmos w=2u l=0.13u
xme2ns e2_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xce2 e2 vss cap_cmim w=2.6u l=2.6u
xme3ps e3_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xme3pw e3 e2 e3_pa vdd sg13_lv_pmos w=4u l=0.13u
xme3nw e3 e2 e3_na vss sg13_lv_nmos w=2u l=0.13u
xme3ns e3_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xce3 e3 vss cap_cmim w=2.6u l=2.6u
xmsw0e2 bk0e2 pw0 vss vss sg13_lv_nmos w=0.5u l=1.5u m=1
xcb0e2 e2 bk0e2 cap_cmim w=1.60u l=1.60u m=1
xmsw1e1 bk1e1 pw1 vss vss sg13_lv_nmos w=0.5u l=1.5u m=1
xcb1e1 e1 bk1e1 cap_cmim w=1.60u l=1.60u m=1
xmsw1e2 bk1e2 pw1 vss vss sg13_lv_nmos w=0.5u l=1.5u m=1
xcb1e2 e2 bk1e2 cap_cmim w=1.60u l=1.60u m=1
xmsw2e1 bk2e1 pw2 vss vss sg13_lv_nmos w=0.5u l=1.5u m=1
xcb2e1 e1 bk2e1 cap_cmim w=1.60u l=1.60u m=1
xmsw2e2 bk2e2 pw2 vss vss sg13_lv_nmos w=0.5u l=1.5u m=3
xcb2e2 e2 bk2e2 cap_cmim w=1.60u l=1.60u m=3
xmsw3e1 bk3e1 pw3 vss vss sg13_lv_nmos w=0.5u l=1.5u m=3
xcb3e1 e1 bk3e1 cap_cmim w=1.60u l=1.60u m=3
xmsw3e2 bk3e2 pw3 vss vss sg13_lv_nmos w=0.5u l=1.5u m=5
xcb3e2 e2 bk3e2 cap_cmim w=1.60u l=1.60u m=5
xml1ps l1_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xml1pw l1 c0d l1_pa vdd sg13_lv_pmos w=4u l=0.13u
xml1nw l1 c0d l1_na vss sg13_lv_nmos w=2u l=0.13u
xml1ns l1_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcl1 l1 vss cap_cmim w=2.6u l=2.6u
xml2ps l2_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xml2pw l2 l1 l2_pa vdd sg13_lv_pmos w=4u l=0.13u
xml2nw l2 l1 l2_na vss sg13_lv_nmos w=2u l=0.13u
xml2ns l2_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcl2 l2 vss cap_cmim w=2.6u l=2.6u
xml3ps l3_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xml3pw l3 l2 l3_pa vdd sg13_lv_pmos w=4u l=0.13u
xml3nw l3 l2 l3_na vss sg13_lv_nmos w=2u l=0.13u
xml3ns l3_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcl3 l3 vss cap_cmim w=2.72u l=2.72u
xml4ps l4_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xml4pw l4 l3 l4_pa vdd sg13_lv_pmos w=4u l=0.13u
xml4nw l4 l3 l4_na vss sg13_lv_nmos w=2u l=0.13u
xml4ns l4_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcl4 l4 vss cap_cmim w=2.72u l=2.72u
xml5ps l5_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xml5pw l5 l4 l5_pa vdd sg13_lv_pmos w=4u l=0.13u
xml5nw l5 l4 l5_na vss sg13_lv_nmos w=2u l=0.13u
xml5ns l5_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcl5 l5 vss cap_cmim w=2.6u l=2.6u
xmdl1 bkdl1 vss vss vss sg13_lv_nmos w=0.5u l=1.5u m=5
xcdl1 l1 bkdl1 cap_cmim w=1.60u l=1.60u m=5
xmdl2 bkdl2 vss vss vss sg13_lv_nmos w=0.5u l=1.5u m=10
xcdl2 l2 bkdl2 cap_cmim w=1.60u l=1.60u m=10
xmnera e_r e3 vss vss sg13_lv_nmos w=1.25u l=0.13u
xmpera e_r e3 vdd vdd sg13_lv_pmos w=1.75u l=0.13u
xmnerr e_a e_r vss vss sg13_lv_nmos w=2u l=0.13u
xmperr e_a e_r vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnerx e_x e_a vss vss sg13_lv_nmos w=2u l=0.13u
xmperx e_x e_a vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnerb e_b1 e_x vss vss sg13_lv_nmos w=2u l=0.13u
xmperb e_b1 e_x vdd vdd sg13_lv_pmos w=5u l=0.13u
xmnetg e_x vdd e_b2 vss sg13_lv_nmos w=2.4u l=0.13u
xmpetg e_x vss e_b2 vdd sg13_lv_pmos w=4.8u l=0.13u
xmnerc e_i e_b1 vss vss sg13_lv_nmos w=3u l=0.13u
xmperc e_i e_b1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmnerd e_p e_b2 vss vss sg13_lv_nmos w=3u l=0.13u
xmperd e_p e_b2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmnexa e_i e_p vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpexa e_i e_p vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnexb e_p e_i vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpexb e_p e_i vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnlra l_r l5 vss vss sg13_lv_nmos w=1.25u l=0.13u
xmplra l_r l5 vdd vdd sg13_lv_pmos w=1.75u l=0.13u
xmnlrr l_a l_r vss vss sg13_lv_nmos w=2u l=0.13u
xmplrr l_a l_r vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnlrb l_b1 l_a vss vss sg13_lv_nmos w=2u l=0.13u
xmplrb l_b1 l_a vdd vdd sg13_lv_pmos w=5u l=0.13u
xmnltg l_a vdd l_b2 vss sg13_lv_nmos w=2.4u l=0.13u
xmpltg l_a vss l_b2 vdd sg13_lv_pmos w=4.8u l=0.13u
xmnlrc l_i l_b1 vss vss sg13_lv_nmos w=3u l=0.13u
xmplrc l_i l_b1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmnlrd l_p l_b2 vss vss sg13_lv_nmos w=3u l=0.13u
xmplrd l_p l_b2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmnlxa l_i l_p vss vss sg13_lv_nmos w=0.6u l=0.13u
xmplxa l_i l_p vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnlxb l_p l_i vss vss sg13_lv_nmos w=0.6u l=0.13u
xmplxb l_p l_i vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnta t_a l2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpta t_a l2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmntb cxp t_a vss vss sg13_lv_nmos w=1u l=0.13u
xmptb cxp t_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmntc cxn cxp vss vss sg13_lv_nmos w=1u l=0.13u
xmptc cxn cxp vdd vdd sg13_lv_pmos w=2u l=0.13u
xmntd t_d e2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmptd t_d e2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpaed ae_t1 q vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmpaec xae cxp ae_t1 vdd sg13_lv_pmos w=1.2u l=0.13u
xmnaec xae cxn ae_t2 vss sg13_lv_nmos w=0.6u l=0.13u
xmnaed ae_t2 q vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpbed be_t1 xae vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmpbec de cxn be_t1 vdd sg13_lv_pmos w=1.2u l=0.13u
xmnbec de cxp be_t2 vss sg13_lv_nmos w=0.6u l=0.13u
xmnbed be_t2 xae vss vss sg13_lv_nmos w=0.6u l=0.13u
xmnbei deb de vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpbei deb de vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmpaod ao_t1 q vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmpaoc xao cxn ao_t1 vdd sg13_lv_pmos w=1.2u l=0.13u
xmnaoc xao cxp ao_t2 vss sg13_lv_nmos w=0.6u l=0.13u
xmnaod ao_t2 q vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpbod bo_t1 xao vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmpboc do cxp bo_t1 vdd sg13_lv_pmos w=1.2u l=0.13u
xmnboc do cxn bo_t2 vss sg13_lv_nmos w=0.6u l=0.13u
xmnbod bo_t2 xao vss vss sg13_lv_nmos w=0.6u l=0.13u
xmnboi dob do vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpboi dob do vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnw0a nw0 l_p w0_1 vss sg13_lv_nmos w=5u l=0.13u
xmnw0b w0_1 e_p w0_2 vss sg13_lv_nmos w=5u l=0.13u
xmnw0c w0_2 de vss vss sg13_lv_nmos w=5u l=0.13u
xmnw0d w0_1 l_i vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpw0a nw0 l_p vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmpw0b nw0 e_p vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmpw0c nw0 de vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmnw1a nw1 e_i w1_1 vss sg13_lv_nmos w=5u l=0.13u
xmnw1b w1_1 l_p w1_2 vss sg13_lv_nmos w=5u l=0.13u
xmnw1c w1_2 deb vss vss sg13_lv_nmos w=5u l=0.13u
xmnw1d w1_1 e_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpw1a nw1 e_i vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmpw1b nw1 l_p vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmpw1c nw1 deb vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmnw2a nw2 l_i w2_1 vss sg13_lv_nmos w=5u l=0.13u
xmnw2b w2_1 e_i w2_2 vss sg13_lv_nmos w=5u l=0.13u
xmnw2c w2_2 do vss vss sg13_lv_nmos w=5u l=0.13u
xmnw2d w2_1 l_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpw2a nw2 l_i vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmpw2b nw2 e_i vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmpw2c nw2 do vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmnw3a nw3 e_p w3_1 vss sg13_lv_nmos w=5u l=0.13u
xmnw3b w3_1 l_i w3_2 vss sg13_lv_nmos w=5u l=0.13u
xmnw3c w3_2 dob vss vss sg13_lv_nmos w=5u l=0.13u
xmnw3d w3_1 e_i vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpw3a nw3 e_p vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmpw3b nw3 l_i vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmpw3c nw3 dob vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmngaa ga nw0 ga_1 vss sg13_lv_nmos w=2u l=0.13u
xmngab ga_1 nw1 vss vss sg13_lv_nmos w=2u l=0.13u
xmngac ga nw1 ga_2 vss sg13_lv_nmos w=2u l=0.13u
xmngad ga_2 nw0 vss vss sg13_lv_nmos w=2u l=0.13u
xmpgaa ga nw0 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmpgab ga nw1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmnha ha ga vss vss sg13_lv_nmos w=2.5u l=0.13u
xmpha ha ga vdd vdd sg13_lv_pmos w=5u l=0.13u
xmngba gb nw2 gb_1 vss sg13_lv_nmos w=2u l=0.13u
xmngbb gb_1 nw3 vss vss sg13_lv_nmos w=2u l=0.13u
xmngbc gb nw3 gb_2 vss sg13_lv_nmos w=2u l=0.13u
xmngbd gb_2 nw2 vss vss sg13_lv_nmos w=2u l=0.13u
xmpgba gb nw2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmpgbb gb nw3 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xmnhb hb gb vss vss sg13_lv_nmos w=2.5u l=0.13u
xmphb hb gb vdd vdd sg13_lv_pmos w=5u l=0.13u
xmnouta out ha out_1 vss sg13_lv_nmos w=3.5u l=0.13u
xmnoutb out_1 hb vss vss sg13_lv_nmos w=3.5u l=0.13u
xmnoutc out hb out_2 vss sg13_lv_nmos w=3.5u l=0.13u
xmnoutd out_2 ha vss vss sg13_lv_nmos w=3.5u l=0.13u
xmpouta out ha vdd vdd sg13_lv_pmos w=6u l=0.13u
xmpoutb out hb vdd vdd sg13_lv_pmos w=6u l=0.13u
cwc0 c0 vss c={5f*cap_cpara}
cwc0d c0d vss c={5f*cap_cpara}
cwe_i e_i vss c={3f*cap_cpara}
cwe_p e_p vss c={3f*cap_cpara}
cwl_i l_i vss c={3f*cap_cpara}
cwl_p l_p vss c={3f*cap_cpara}
cwcxp cxp vss c={4f*cap_cpara}
cwcxn cxn vss c={4f*cap_cpara}
cwout out vss c={2f*cap_cpara}
cwnw0 nw0 vss c={1.5f*cap_cpara}
cwnw1 nw1 vss c={1.5f*cap_cpara}
cwnw2 nw2 vss c={1.5f*cap_cpara}
cwnw3 nw3 vss c={1.5f*cap_cpara}
cwga ga vss c={1.5f*cap_cpara}
cwha ha vss c={1.5f*cap_cpara}
cwgb gb vss c={1.5f*cap_cpara}
cwhb hb vss c={1.5f*cap_cpara}
.ends vupe_pwgen
