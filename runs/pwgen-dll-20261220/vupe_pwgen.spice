* vupe_pwgen: pulse-width pre-emphasis: each UI carries its bit for PW, then the complement
* Function: out = q for the first PW of each UI, then not q until the UI ends, for both UIs of the
*   half-rate clock (even bit while ck is high, odd while it is low). PW = UI - delta, where delta is
*   the time by which the complement edge leads the data edge of the next UI. delta is the difference
*   of an early and a late path from the same ck edge, both built of the same current-starved delay
*   cells on the same bias (vbn/vbp from vupe_pwdll, which locks eight such cells to the 1 ns clock
*   period), through the same restoring stages, whose lag then cancels: the late path has two cells
*   more than the early one (a quarter of the locked period, 250 ps), and the early path's first two
*   cells carry the 4-bit bank of cap_cmim behind switches (pw3 the MSB), which lengthens the early
*   path, so that a larger code shortens delta and lengthens PW. The cells' delay follows the clock
*   period; the bank's step was meant to, and does not at fast and slow (Measured, below).
* Operation:
*   - ck -> input inverter -> c0 -> early line e1 e2 e3 (the bank on e1 and e2; e3, bank-free, gives the
*     restoring stage the same slope as the late line's last cell); ckb -> the same inverter -> c0d ->
*     late line l1..l5 (l3 and l4 carry
*     a fixed cap_cmim that sets code 0's delta); each line's last cell -> restoring inverter -> phase
*     splitter (an inverter and a pass gate of about its delay, equal last stages, weak cross-coupled
*     inverters) -> ep/en (early) and lp/ln (late), ep and lp in the polarity of ck;
*   - windows: lp.ep = even bit (from its data edge to the complement edge), lp.en = even complement,
*     ln.en = odd bit, ln.ep = odd complement: the data edge of each UI comes from an lp/ln edge, its
*     complement edge from an ep/en edge of the same sense on the next clock edge;
*   - retiming: a tap after l2 (cxp/cxn, two cells plus three inverters after the clock edge) clocks two
*     flip-flops of two dynamic C2MOS latches each: the even bit is captured from q at cxp rising
*     (latch A_e transparent while cxp is low, B_e while it is high), the odd bit at cxp falling. Each
*     held bit (de/deb, do/dob) changes only while the other UI's branches are selected (it changes
*     about two cells after its capture, its windows open about three cells after it): the mux never
*     selects a changing input;
*   - mux: level 1 (selected by ep/en) makes me from de/deb and mo from do/dob, each node driven by its
*     own two tristate inverters only; level 2 (selected by lp2/ln2) puts me or mo on mx, each branch's
*     stack private to it, so a disabled branch isolates its own internal nodes; lp2/ln2 come from
*     lp/ln through the same stack as level 1 (an on stack and an off twin on each), so both kinds of
*     edge pass two equal stages before mx; mx -> inverter -> out.
* Topology (instance prefixes): xmib/xmibd: input inverters on ck (early line) and ckb (late line);
*   xme1..xme3*, xml1..xml5*: delay cells (ps: PMOS source on vbp, pw/nw: switches, ns: NMOS source on
*   vbn), xce*/xcl*: their cap_cmim loads; xmswB*/xcbB*: bank bit B (bit 0 on e1 only, bits 1..3 split
*   equally between e1, whose output falls on ck's rising edge, and e2, whose output rises: each code
*   step moves both UIs alike); xcf3/xcf4: late line's fixed caps; xm[el]ra/rb/rc/rd/tg/xa/xb:
*   restoring inverter and phase splitter of each line; xmta/tb/tc: the flip-flops' clock tap;
*   xm[np]ae*/be*/ao*/bo*: the four dynamic C2MOS latches, xmbei/xmboi: the held bits' complements;
*   xm*ed*/ec*/oc*/od*: level 1 of the mux; xm*lpa/lpb/lna/lnb*: the late selects' matching stage;
*   xm*me2*/mo2*: level 2; xmno/xmpo: output inverter; cw*: estimated wire loads.
* Why the late line starts from ckb: each line has an odd number of cells, so a rising ck edge and a
*   falling one cross different numbers of rising and falling cell outputs; a cell's rise and fall
*   delays differ by up to 22 ps at slow (139 / 117 ps in a scratch line at a fixed bias). With both
*   lines on ck the two UIs' PW differed by 5 % at slow; with the late line on ckb each UI's data and
*   complement edges cross the same mix (PW = half period - (rise + fall delay of one cell) in both UIs).
* Sizes (schematic with the kit's junction areas and estimated wire loads; no extraction):
*   - delay cell: NMOS source 3u/0.3u and PMOS source 12u/0.3u (long L for output resistance, PMOS 4x
*     for the mobility), switches N 2u / P 4u at 0.13u, load cap_cmim 2.6u x 2.6u (about 10.6 fF): a
*     line of eight such cells on a fixed vbn gave 1000 ps at about 0.585 / 0.67 / 0.85 V (fast / tt /
*     slow) and at least 437 / 610 / 893 ps with vbn at vdd (scratch line), so the loop has range at
*     slow; the same cell as vupe_pwdll's replica;
*   - bank unit cap_cmim 1.32u x 1.32u (about 2.8 fF at tt) behind NMOS bottom-plate switches 0.5u
*     (m = the units): bit 0 one unit on e1, bit 1 one unit on each of e1/e2, bit 2 two, bit 3 four;
*   - fixed cap_cmim 1.26u x 1.26u on l3 and l4: sets code 0's delta (with the bank's off-state load on
*     e1/e2) near 255 ps;
*   - restoring inverter N 1u / P 2u (a lighter one, 0.5u / 1u, lagged too long on the cells' ramp at
*     slow); splitter inverter N 1.5u / P 3u and pass gate N 2u / P 4u, last stages N 2u / P 4u,
*     cross-coupling N 0.6u / P 1.2u;
*   - latches N 0.6u / P 1.2u (fan-out of about two onto the mux's data gates); level 1 N 1.5u / P 3u,
*     level 2 N 3u / P 6u, output inverter N 2u / P 4u (out drives vupe_txdrv's 1.5u/3.5u input and a
*     5 fF wire).
* Measured (the pwgen bench through signoff sim, 2026-12-20, schematic; the generator on the bias of a
*   vupe_pwdll locked at the corner, out loaded by vupe_txdrv, vupe_pad and 1 pF; PW in % of the UI,
*   cases UI0 bit 1 / UI0 bit 0 / UI1 bit 0 / UI1 bit 1; this netlist, bank unit 1.32u):
*   - tt: code 0 46.5 / 48.0 / 46.2 / 46.6, code 15 77.0 / 78.5 / 76.0 / 76.6: pw_min 48.0, pw_max
*     76.0, steps 1.30 to 2.67, every code with its 20 edges a pattern (the four rows met); bit 1
*     against bit 0 at most 2.2, UI0 against UI1 at most 2.5; latency ck to out 1046 ps; the
*     forwarded clock's duty (the 1010 stretch) 49.8 to 50.0 % over the codes;
*   - fast: code 0 46.0 / 46.3 / 44.6 / 45.3, code 15 72.5 / 72.7 / 70.6 / 71.9: pw_max 70.6
*     (pw_longest missed), steps 1.34 to 1.99, one code with 19 edges; duty 48.1 to 48.8 %;
*   - slow: code 0 47.3 / 49.8 / 45.1 / 46.8, code 6 65.5 / 65.6 / 60.1 / 62.0 (steps 2.3 to 3.1);
*     from code 7 on PW runs past 80 % in some cases and UIs lose their edges (16 of 20 from code 10),
*     so the bench prints no figures; duty 51.3 to 52.4 % up to code 8;
*   the bank's step is not held by the loop as the cells' delay is (about 1.7 / 2.0 / 2.6+ % a code
*   at fast / tt / slow, growing with the code at slow): note "pwgen: on the locked bias the bank's
*   step still moves 0.9 to 1.5+ times from tt to fast / slow". With a 1.3u unit pw_max was 74.8 at
*   tt and 69.9 at fast; with 1.2u 70.0 and 66.1.
*   Device count: 139 MOS and 17 cap_cmim (156 kit devices), 13 wire estimates.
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
xmsw0e1 bk0e1 pw0 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1
xcb0e1 e1 bk0e1 cap_cmim w=1.32u l=1.32u m=1
xmsw1e1 bk1e1 pw1 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1
xcb1e1 e1 bk1e1 cap_cmim w=1.32u l=1.32u m=1
xmsw1e2 bk1e2 pw1 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1
xcb1e2 e2 bk1e2 cap_cmim w=1.32u l=1.32u m=1
xmsw2e1 bk2e1 pw2 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
xcb2e1 e1 bk2e1 cap_cmim w=1.32u l=1.32u m=2
xmsw2e2 bk2e2 pw2 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
xcb2e2 e2 bk2e2 cap_cmim w=1.32u l=1.32u m=2
xmsw3e1 bk3e1 pw3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
xcb3e1 e1 bk3e1 cap_cmim w=1.32u l=1.32u m=4
xmsw3e2 bk3e2 pw3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
xcb3e2 e2 bk3e2 cap_cmim w=1.32u l=1.32u m=4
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
xcf3 l3 vss cap_cmim w=1.96u l=1.96u
xcf4 l4 vss cap_cmim w=1.96u l=1.96u
xmnera e_a e3 vss vss sg13_lv_nmos w=1u l=0.13u
xmpera e_a e3 vdd vdd sg13_lv_pmos w=2u l=0.13u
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
xmnlra l_a l5 vss vss sg13_lv_nmos w=1u l=0.13u
xmplra l_a l5 vdd vdd sg13_lv_pmos w=2u l=0.13u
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
xmneds me ep ed_n1 vss sg13_lv_nmos w=1.5u l=0.13u
xmnedd ed_n1 deb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpeds me en ed_p1 vdd sg13_lv_pmos w=3u l=0.13u
xmpedd ed_p1 deb vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnecs me en ec_n1 vss sg13_lv_nmos w=1.5u l=0.13u
xmnecd ec_n1 de vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpecs me ep ec_p1 vdd sg13_lv_pmos w=3u l=0.13u
xmpecd ec_p1 de vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnocs mo ep oc_n1 vss sg13_lv_nmos w=1.5u l=0.13u
xmnocd oc_n1 do vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpocs mo en oc_p1 vdd sg13_lv_pmos w=3u l=0.13u
xmpocd oc_p1 do vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnods mo en od_n1 vss sg13_lv_nmos w=1.5u l=0.13u
xmnodd od_n1 dob vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpods mo ep od_p1 vdd sg13_lv_pmos w=3u l=0.13u
xmpodd od_p1 dob vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnlpas ln2 lp lpa_n1 vss sg13_lv_nmos w=1.5u l=0.13u
xmnlpad lpa_n1 vdd vss vss sg13_lv_nmos w=1.5u l=0.13u
xmplpas ln2 lp lpa_p1 vdd sg13_lv_pmos w=3u l=0.13u
xmplpad lpa_p1 vss vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnlpbs ln2 lp lpb_n1 vss sg13_lv_nmos w=1.5u l=0.13u
xmnlpbd lpb_n1 vss vss vss sg13_lv_nmos w=1.5u l=0.13u
xmplpbs ln2 lp lpb_p1 vdd sg13_lv_pmos w=3u l=0.13u
xmplpbd lpb_p1 vdd vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnlnas lp2 ln lna_n1 vss sg13_lv_nmos w=1.5u l=0.13u
xmnlnad lna_n1 vdd vss vss sg13_lv_nmos w=1.5u l=0.13u
xmplnas lp2 ln lna_p1 vdd sg13_lv_pmos w=3u l=0.13u
xmplnad lna_p1 vss vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnlnbs lp2 ln lnb_n1 vss sg13_lv_nmos w=1.5u l=0.13u
xmnlnbd lnb_n1 vss vss vss sg13_lv_nmos w=1.5u l=0.13u
xmplnbs lp2 ln lnb_p1 vdd sg13_lv_pmos w=3u l=0.13u
xmplnbd lnb_p1 vdd vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnme2s mx lp2 me2_n1 vss sg13_lv_nmos w=3u l=0.13u
xmnme2d me2_n1 me vss vss sg13_lv_nmos w=3u l=0.13u
xmpme2s mx ln2 me2_p1 vdd sg13_lv_pmos w=6u l=0.13u
xmpme2d me2_p1 me vdd vdd sg13_lv_pmos w=6u l=0.13u
xmnmo2s mx ln2 mo2_n1 vss sg13_lv_nmos w=3u l=0.13u
xmnmo2d mo2_n1 mo vss vss sg13_lv_nmos w=3u l=0.13u
xmpmo2s mx lp2 mo2_p1 vdd sg13_lv_pmos w=6u l=0.13u
xmpmo2d mo2_p1 mo vdd vdd sg13_lv_pmos w=6u l=0.13u
xmno out mx vss vss sg13_lv_nmos w=2u l=0.13u
xmpo out mx vdd vdd sg13_lv_pmos w=4u l=0.13u
cwc0 c0 vss c={5f*cap_cpara}
cwmx mx vss c={2f*cap_cpara}
cwme me vss c={2f*cap_cpara}
cwmo mo vss c={2f*cap_cpara}
cwln2 ln2 vss c={2f*cap_cpara}
cwlp2 lp2 vss c={2f*cap_cpara}
cwout out vss c={2f*cap_cpara}
cwlp lp vss c={3f*cap_cpara}
cwln ln vss c={3f*cap_cpara}
cwep ep vss c={3f*cap_cpara}
cwen en vss c={3f*cap_cpara}
cwcxp cxp vss c={4f*cap_cpara}
cwcxn cxn vss c={4f*cap_cpara}
.ends vupe_pwgen
