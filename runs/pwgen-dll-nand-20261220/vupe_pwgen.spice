* vupe_pwgen: pulse-width pre-emphasis: each UI carries its bit for PW, then the complement
* Function: out = q for the first PW of each UI, then not q until the UI ends, for both UIs of the
*   half-rate clock (even bit while ck is high, odd while it is low). PW = UI - delta, where delta is
*   the time by which the complement edge leads the data edge of the next UI. delta is the difference
*   of an early and a late path from the same ck edge, both built of the same current-starved delay
*   cells on the same bias (vbn/vbp from vupe_pwdll, which locks eight such cells to the 1 ns clock
*   period), through the same restoring stages, whose lag then cancels: the late path has two cells
*   more than the early one (a quarter of the locked period), and the early path's first two cells
*   carry the 4-bit bank of cap_cmim behind switches (pw3 the MSB), which lengthens the early path, so
*   that a larger code shortens delta and lengthens PW.
* Changes from runs/pwgen-dll-20261220 (the lines, splitters, latches and tap are that netlist's,
*   except where said): (1) the mux is a static tree of NAND gates, in which a data edge and a
*   complement edge cross the same four stages (the old mux's complement edge crossed level 1 and the
*   data input of level 2, about 100 ps longer at slow); (2) the restoring inverters of both lines are
*   skewed (N 1.2u / P 1.8u, were 1u / 2u) so that the two complement windows are about equal; (3) the
*   bank: unit cap_cmim 1.455u (was 1.32u) behind NMOS switches 0.5u / 1.5u long (were 0.13u); (4) the
*   late line's fixed caps 1.35u (were 1.96u).
* Operation:
*   - ck -> input inverter -> c0 -> early line e1 e2 e3 (the bank on e1 and e2; e3, bank-free, gives the
*     restoring stage the same slope as the late line's last cell); ckb -> the same inverter -> c0d ->
*     late line l1..l5 (l3 and l4 carry a fixed cap_cmim that sets code 0's delta); each line's last
*     cell -> restoring inverter -> phase splitter (an inverter and a pass gate of about its delay,
*     equal last stages, weak cross-coupled inverters) -> ep/en (early) and lp/ln (late), ep and lp in
*     the polarity of ck;
*   - windows, one of them on at any time, in the order W0 W1 W2 W3: W0 = lp.ep the even bit (de), W1 =
*     lp.en the even complement (deb), W2 = ln.en the odd bit (do), W3 = ln.ep the odd complement (dob).
*     W0 and W2 open on a late edge (the data edges), W1 and W3 on an early edge (the complement edges);
*   - retiming: a tap after l2 (cxp/cxn) clocks two flip-flops of two dynamic C2MOS latches each: the
*     even bit is captured from q at cxp rising, the odd bit at cxp falling; each held bit changes only
*     while the other UI's windows are on, so no window sees its held bit move;
*   - mux: nw_i = NAND3(the select that opens window i, on top; the other select, in the middle; the
*     window's held bit, at the bottom), so that every window opens through its top device and closes
*     through a single PMOS; ga = NAND2(nw0, nw1) and gb = NAND2(nw2, nw3) (the late phase's two
*     windows each); ha = not ga, hb = not gb; out = NAND2(ha, hb) = the held bit of the window that is
*     on. A window whose held bit is 0 holds its nw_i high, so at each edge one input of the tree
*     moves. Each NAND2's NMOS stack is two legs of half width, one with each input on top, so that no
*     window's edge depends on its place in a stack. Out rising crosses NAND3 N-stack, NAND2 P, inverter
*     N, NAND2 P; out falling the opposite devices; both four stages.
* Topology (instance prefixes): xmib/xmibd: input inverters on ck (early line) and ckb (late line);
*   xme1..xme3*, xml1..xml5*: delay cells (ps: PMOS source on vbp, pw/nw: switches, ns: NMOS source on
*   vbn), xce*/xcl*: their cap_cmim loads; xmswB*/xcbB*: bank bit B (bit 0 on e1 only, bits 1..3 split
*   equally between e1 and e2); xcf3/xcf4: late line's fixed caps; xm[el]ra/rb/rc/rd/tg/xa/xb:
*   restoring inverter and phase splitter of each line; xmta/tb/tc: the flip-flops' clock tap;
*   xm[np]ae*/be*/ao*/bo*: the four dynamic C2MOS latches, xmbei/xmboi: the held bits' complements;
*   xm[np]w0a..w3c: the window NAND3s (nw0..nw3); xm[np]gaa..gad/gba..gbd: the NAND2s ga/gb (a/b one
*   leg, c/d the other); xm[np]ha/hb: inverters; xm[np]outa..outd: the output NAND2; cw*: wire loads.
* Why the late line starts from ckb: each line has an odd number of cells, so a rising ck edge and a
*   falling one cross different numbers of rising and falling cell outputs (a cell's rise and fall
*   delays differ by up to 22 ps at slow). With the late line on ckb each UI's data and complement
*   edges cross the same mix, so that PW = half period - (rise + fall delay of one cell) in both UIs.
*   The price: the two complement windows are not equal. W1 (from ck falling) spans two rising cell
*   outputs and W3 (from ck rising) two falling ones, and the two UIs at the lines last 500 +/- 22 ps.
*   With the recorded restoring inverters (1u / 2u, the recorded bank and fixed caps) the slow corner's
*   code-15 windows were W1 171 ps and W3 117 ps (scratch deck, vbn forced to 863.1 mV), and the odd
*   complement pulse was lost first.
*   The restoring inverters are therefore skewed alike in both lines (N 1.2u / P 1.8u: lower trip
*   point): the late line's rising edge and the early line's falling edge come later, the other two
*   earlier, by the same amount, so PW (W0 and W2) does not move while W1 shortens and W3 lengthens by
*   twice that: with this netlist's bank, slow code 15 W1 134 ps, W3 142 ps (N 1.15u / P 1.85u: 142 /
*   133; with the recorded bank N 1.1u / P 1.9u gave 153 / 137 and N 1.5u / P 1.5u 87 / 207). At fast
*   the skew overshoots (N 1.15u / P 1.85u, fast code 15: W1 85 ps, W3 152 ps), where the gates are
*   fast enough for an 85 ps window.
* Sizes (schematic with the kit's junction areas and estimated wire loads; no extraction):
*   - delay cell: NMOS source 3u/0.3u and PMOS source 12u/0.3u, switches N 2u / P 4u at 0.13u, load
*     cap_cmim 2.6u x 2.6u (about 10.6 fF), as in vupe_pwdll's replica;
*   - bank unit cap_cmim 1.455u x 1.455u behind NMOS bottom-plate switches 0.5u / 1.5u (m = the units):
*     the long switch makes the bank lose more of its effect at slow (weaker, hotter switch, the bottom
*     plate follows the node further) than at fast, which brings the slow corner's range (33 % of the
*     UI with 0.13u switches, fast 24.5 %) near the fast corner's: with 0.13u / 0.4u / 0.8u / 1.5u
*     switches (unit 1.32u, fixed caps 1.35u, scratch deck) code 15 was at fast 75.1 / 74.6 / 73.9 /
*     72.4 % (smallest case) and at slow 83.5 / 81.6 / 78.4 / 73.6 % (UI0 bit 1; bit 0 lost in the first
*     three); the larger unit then restores fast's range. 2.0u switches (unit 1.5u) cut slow further
*     (code 15 74.5 %) but parted the two UIs more at tt (code 15 74.1 %);
*   - fixed cap_cmim 1.35u x 1.35u on l3 and l4: sets code 0 near 52 to 53 % at every corner
*     (1.96u gave about 46 %, and fast's code 15 then reached only 70.4 %);
*   - restoring inverter N 1.2u / P 1.8u (above); splitter inverter N 1.5u / P 3u and pass gate N 2u /
*     P 4u, last stages N 2u / P 4u, cross-coupling N 0.6u / P 1.2u; a 3u / 6u pass gate or a larger
*     restoring stage did not make ep's and ln's edges (105 ps 10-90 % at slow, against 70 to 85 ps
*     for en and lp) faster;
*   - latches N 0.6u / P 1.2u;
*   - mux: NAND3 N 3u / P 3u (each select drives one top and one middle input: 12u of gate); NAND2 N
*     2u (two legs of 1u in series pairs) / P 3u; inverters N 2u / P 4u; output NAND2 N 5u (two legs of
*     2.5u) / P 4u (out drives vupe_txdrv's 1.5u/3.5u input and the wires). Larger NAND3 NMOS (4.5u)
*     loaded the splitters and parted bit 1 from bit 0 by 15 % at slow, and a faster output rise (P 6u)
*     by 8 to 10 % (notes pwgen-tree-stack-position.md and pwgen-nor-merge.md).
* Measured (schematic; junction areas as the kit computes them when as/ad are not given, as in the
*   other netlists, and the wire estimates below; PW in % of the UI; cases UI0 bit 1 / UI0 bit 0 /
*   UI1 bit 0 / UI1 bit 1):
*   - pwgen bench through signoff sim, 2026-12-20, this netlist (bank unit 1.455u), the generator on the
*     bias of a vupe_pwdll locked at the corner, out loaded by vupe_txdrv, vupe_pad and 1 pF
*     (pw_min / pw_max / largest step / smallest step):
*       fast 53.34 / 75.04 / 2.14 / 1.00, tt 53.11 / 75.93 / 3.21 / 1.27, slow 52.30 / 75.60 / 3.94 /
*       1.26: the four rows met at the three corners, with 0.04 (fast pw_max) and 0.06 (slow step) to
*       spare; edge errors 2 / 0 / 0 (fast codes 11 and 12 counted 19 edges: an alternating-stretch
*       edge on the count window's start, note pwgen-bench-edge-window.md; every case was measured);
*       asym_10 2.7 / 3.6 / 4.6, evenodd 4.7 / 5.3 / 7.4; latency 934 / 1028 / 1184 ps; the forwarded
*       clock's duty at out 45.4..45.9 / 46.7..47.8 / 47.9..50.9 % (the recorded design: 48.1..48.8 /
*       49.8..50.0 / 51.3..52.4: the restoring skew moves it);
*   - the same bench with unit 1.45u: fast 53.33 / 74.92 (pw_longest missed) / 2.13 / 1.00, tt 53.10 /
*     75.76 / 3.15 / 1.28, slow 52.29 / 75.32 / 3.87 / 1.26; with 1.46u: fast 53.35 / 75.15 / 2.15 /
*     1.01, slow 52.31 / 75.90 / 4.02 (pw_step missed) / 1.26, tt not run (note
*     pwgen-bank-unit-corner-squeeze.md);
*   - the slow corner's largest step is UI1 bit 0 from code 14 to 15 (1.7 to 3.0 below it): at slow the
*     high complement pulses (134 to 142 ps at the lines at code 15, scratch deck) leave the mux short
*     of the rail and the next data edge comes early;
*   - known weakness, seen in the scratch deck: where two windows with equal held bits hand over from
*     ha to hb or back (every UI boundary of a 1010 stretch), one of them falls as the other rises at
*     nearly the same time and out dips (its rise took 145 ps 10-90 % there at slow, against about
*     80 ps elsewhere); the dip stays clear of vdd/2 at the three corners (no extra edge counted), but
*     it is not designed out.
*   Device count: 143 MOS and 17 cap_cmim (160 kit devices), 16 wire estimates (the recorded design:
*   139 MOS).
* Ports: q qb (data and complement from vupe_txmux), ck ckb (1 GHz half-rate clock), pw0..pw3 (code,
*   static), vbn vbp (delay-cell bias from vupe_pwdll), out (to vupe_txdrv), vdd vss
.subckt vupe_pwgen q qb ck ckb pw0 pw1 pw2 pw3 vbn vbp out vdd vss
xmnib c0 ck vss vss sg13_lv_nmos w=2u l=0.13u
xmpib c0 ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnibd c0d ckb vss vss sg13_lv_nmos w=2u l=0.13u
xmpibd c0d ckb vdd vdd sg13_lv_pmos w=4u l=0.13u
xme1ps e1_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xme1pw e1 c0 e1_pa vdd sg13_lv_pmos w=4u l=0.13u
xme1nw e1 c0 e1_na vss sg13_lv_nmos w=2u l=0.13u
xme1ns e1_na vbn vss vss sg13_lv_nmos w=3u l=0.3u
xce1 e1 vss cap_cmim w=2.6u l=2.6u
xme2ps e2_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xme2pw e2 e1 e2_pa vdd sg13_lv_pmos w=4u l=0.13u
xme2nw e2 e1 e2_na vss sg13_lv_nmos w=2u l=0.13u
xme2ns e2_na vbn vss vss sg13_lv_nmos w=3u l=0.3u
xce2 e2 vss cap_cmim w=2.6u l=2.6u
xme3ps e3_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xme3pw e3 e2 e3_pa vdd sg13_lv_pmos w=4u l=0.13u
xme3nw e3 e2 e3_na vss sg13_lv_nmos w=2u l=0.13u
xme3ns e3_na vbn vss vss sg13_lv_nmos w=3u l=0.3u
xce3 e3 vss cap_cmim w=2.6u l=2.6u
xmsw0e1 bk0e1 pw0 vss vss sg13_lv_nmos w=0.5u l=1.5u m=1
xcb0e1 e1 bk0e1 cap_cmim w=1.455u l=1.455u m=1
xmsw1e1 bk1e1 pw1 vss vss sg13_lv_nmos w=0.5u l=1.5u m=1
xcb1e1 e1 bk1e1 cap_cmim w=1.455u l=1.455u m=1
xmsw1e2 bk1e2 pw1 vss vss sg13_lv_nmos w=0.5u l=1.5u m=1
xcb1e2 e2 bk1e2 cap_cmim w=1.455u l=1.455u m=1
xmsw2e1 bk2e1 pw2 vss vss sg13_lv_nmos w=0.5u l=1.5u m=2
xcb2e1 e1 bk2e1 cap_cmim w=1.455u l=1.455u m=2
xmsw2e2 bk2e2 pw2 vss vss sg13_lv_nmos w=0.5u l=1.5u m=2
xcb2e2 e2 bk2e2 cap_cmim w=1.455u l=1.455u m=2
xmsw3e1 bk3e1 pw3 vss vss sg13_lv_nmos w=0.5u l=1.5u m=4
xcb3e1 e1 bk3e1 cap_cmim w=1.455u l=1.455u m=4
xmsw3e2 bk3e2 pw3 vss vss sg13_lv_nmos w=0.5u l=1.5u m=4
xcb3e2 e2 bk3e2 cap_cmim w=1.455u l=1.455u m=4
xml1ps l1_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xml1pw l1 c0d l1_pa vdd sg13_lv_pmos w=4u l=0.13u
xml1nw l1 c0d l1_na vss sg13_lv_nmos w=2u l=0.13u
xml1ns l1_na vbn vss vss sg13_lv_nmos w=3u l=0.3u
xcl1 l1 vss cap_cmim w=2.6u l=2.6u
xml2ps l2_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xml2pw l2 l1 l2_pa vdd sg13_lv_pmos w=4u l=0.13u
xml2nw l2 l1 l2_na vss sg13_lv_nmos w=2u l=0.13u
xml2ns l2_na vbn vss vss sg13_lv_nmos w=3u l=0.3u
xcl2 l2 vss cap_cmim w=2.6u l=2.6u
xml3ps l3_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xml3pw l3 l2 l3_pa vdd sg13_lv_pmos w=4u l=0.13u
xml3nw l3 l2 l3_na vss sg13_lv_nmos w=2u l=0.13u
xml3ns l3_na vbn vss vss sg13_lv_nmos w=3u l=0.3u
xcl3 l3 vss cap_cmim w=2.6u l=2.6u
xml4ps l4_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xml4pw l4 l3 l4_pa vdd sg13_lv_pmos w=4u l=0.13u
xml4nw l4 l3 l4_na vss sg13_lv_nmos w=2u l=0.13u
xml4ns l4_na vbn vss vss sg13_lv_nmos w=3u l=0.3u
xcl4 l4 vss cap_cmim w=2.6u l=2.6u
xml5ps l5_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xml5pw l5 l4 l5_pa vdd sg13_lv_pmos w=4u l=0.13u
xml5nw l5 l4 l5_na vss sg13_lv_nmos w=2u l=0.13u
xml5ns l5_na vbn vss vss sg13_lv_nmos w=3u l=0.3u
xcl5 l5 vss cap_cmim w=2.6u l=2.6u
xcf3 l3 vss cap_cmim w=1.35u l=1.35u
xcf4 l4 vss cap_cmim w=1.35u l=1.35u
xmnera e_a e3 vss vss sg13_lv_nmos w=1.2u l=0.13u
xmpera e_a e3 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xmnerb e_b1 e_a vss vss sg13_lv_nmos w=1.5u l=0.13u
xmperb e_b1 e_a vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnetg e_a vdd e_b2 vss sg13_lv_nmos w=2u l=0.13u
xmpetg e_a vss e_b2 vdd sg13_lv_pmos w=4u l=0.13u
xmnerc en e_b1 vss vss sg13_lv_nmos w=2u l=0.13u
xmperc en e_b1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnerd ep e_b2 vss vss sg13_lv_nmos w=2u l=0.13u
xmperd ep e_b2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnexa en ep vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpexa en ep vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnexb ep en vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpexb ep en vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnlra l_a l5 vss vss sg13_lv_nmos w=1.2u l=0.13u
xmplra l_a l5 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xmnlrb l_b1 l_a vss vss sg13_lv_nmos w=1.5u l=0.13u
xmplrb l_b1 l_a vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnltg l_a vdd l_b2 vss sg13_lv_nmos w=2u l=0.13u
xmpltg l_a vss l_b2 vdd sg13_lv_pmos w=4u l=0.13u
xmnlrc lp l_b1 vss vss sg13_lv_nmos w=2u l=0.13u
xmplrc lp l_b1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnlrd ln l_b2 vss vss sg13_lv_nmos w=2u l=0.13u
xmplrd ln l_b2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnlxa ln lp vss vss sg13_lv_nmos w=0.6u l=0.13u
xmplxa ln lp vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnlxb lp ln vss vss sg13_lv_nmos w=0.6u l=0.13u
xmplxb lp ln vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnta t_a l2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpta t_a l2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmntb cxp t_a vss vss sg13_lv_nmos w=1u l=0.13u
xmptb cxp t_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmntc cxn cxp vss vss sg13_lv_nmos w=1u l=0.13u
xmptc cxn cxp vdd vdd sg13_lv_pmos w=2u l=0.13u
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
xmnw0a nw0 lp w0_1 vss sg13_lv_nmos w=3u l=0.13u
xmnw0b w0_1 ep w0_2 vss sg13_lv_nmos w=3u l=0.13u
xmnw0c w0_2 de vss vss sg13_lv_nmos w=3u l=0.13u
xmpw0a nw0 lp vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpw0b nw0 ep vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpw0c nw0 de vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnw1a nw1 en w1_1 vss sg13_lv_nmos w=3u l=0.13u
xmnw1b w1_1 lp w1_2 vss sg13_lv_nmos w=3u l=0.13u
xmnw1c w1_2 deb vss vss sg13_lv_nmos w=3u l=0.13u
xmpw1a nw1 en vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpw1b nw1 lp vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpw1c nw1 deb vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnw2a nw2 ln w2_1 vss sg13_lv_nmos w=3u l=0.13u
xmnw2b w2_1 en w2_2 vss sg13_lv_nmos w=3u l=0.13u
xmnw2c w2_2 do vss vss sg13_lv_nmos w=3u l=0.13u
xmpw2a nw2 ln vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpw2b nw2 en vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpw2c nw2 do vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnw3a nw3 ep w3_1 vss sg13_lv_nmos w=3u l=0.13u
xmnw3b w3_1 ln w3_2 vss sg13_lv_nmos w=3u l=0.13u
xmnw3c w3_2 dob vss vss sg13_lv_nmos w=3u l=0.13u
xmpw3a nw3 ep vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpw3b nw3 ln vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpw3c nw3 dob vdd vdd sg13_lv_pmos w=3u l=0.13u
xmngaa ga nw0 ga_1 vss sg13_lv_nmos w=1.0u l=0.13u
xmngab ga_1 nw1 vss vss sg13_lv_nmos w=1.0u l=0.13u
xmngac ga nw1 ga_2 vss sg13_lv_nmos w=1.0u l=0.13u
xmngad ga_2 nw0 vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpgaa ga nw0 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpgab ga nw1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnha ha ga vss vss sg13_lv_nmos w=2u l=0.13u
xmpha ha ga vdd vdd sg13_lv_pmos w=4u l=0.13u
xmngba gb nw2 gb_1 vss sg13_lv_nmos w=1.0u l=0.13u
xmngbb gb_1 nw3 vss vss sg13_lv_nmos w=1.0u l=0.13u
xmngbc gb nw3 gb_2 vss sg13_lv_nmos w=1.0u l=0.13u
xmngbd gb_2 nw2 vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpgba gb nw2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpgbb gb nw3 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnhb hb gb vss vss sg13_lv_nmos w=2u l=0.13u
xmphb hb gb vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnouta out ha out_1 vss sg13_lv_nmos w=2.5u l=0.13u
xmnoutb out_1 hb vss vss sg13_lv_nmos w=2.5u l=0.13u
xmnoutc out hb out_2 vss sg13_lv_nmos w=2.5u l=0.13u
xmnoutd out_2 ha vss vss sg13_lv_nmos w=2.5u l=0.13u
xmpouta out ha vdd vdd sg13_lv_pmos w=4u l=0.13u
xmpoutb out hb vdd vdd sg13_lv_pmos w=4u l=0.13u
cwc0 c0 vss c={5f*cap_cpara}
cwlp lp vss c={3f*cap_cpara}
cwln ln vss c={3f*cap_cpara}
cwep ep vss c={3f*cap_cpara}
cwen en vss c={3f*cap_cpara}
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
