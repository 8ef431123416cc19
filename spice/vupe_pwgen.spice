* vupe_pwgen: pulse-width pre-emphasis: each UI carries its bit for PW, then the complement
* Function: out = q for the first PW of each UI, then qb until the UI ends; PW = UI - delta, where delta
*   is the time by which the complement edge leads the clock edge that ends the UI. delta is the
*   difference of two clock paths from the same ck/ckb edges: a late path with fixed loads and an early
*   path whose first RC stage carries a 4-bit switched-capacitor bank (code pw3..pw0, pw3 the MSB). A
*   larger code loads the early path more, so delta shrinks and PW grows (Schinkel et al., "A 3-Gb/s/ch
*   Transceiver for 10-mm Uninterrupted RC-Limited Global On-Chip Interconnects", Section IV, Fig. 9:
*   a clock with the chosen duty cycle selects data or not(data); here at half rate, one window a UI).
* Operation:
*   - four clock paths: ea (from ck) and eb (from ckb) are early, la (ck) and lb (ckb) late. Each is
*     three stages of inverter -> kit rppd resistor -> node with cap_cmim load (an RC delay, which the
*     corners move less than gate delays: the common parts of the two paths cancel in delta), then a
*     restoring inverter and three inverters to its output (e, ebar, l, lbar);
*   - window: the AOI22 wb0 = not(e.lbar + ebar.l) is low from an early edge to the late edge of the
*     same clock edge, i.e. for delta before each UI boundary; a phase splitter makes w (three
*     inverters) and wb (pass gate and two inverters) with equal last stages;
*   - data: q and qb are retimed by double-edge flip-flops (two latches and a mux each) clocked by taps
*     c2/c2b and c3/c3b of the late paths, so qd changes just before w falls (the UI boundary at out)
*     and qbd (six inverters later) just after: the mux never selects an input that is changing, and
*     every out edge is timed by w alone. For repeated bits out has an edge at the UI start and one
*     at PW; for alternating bits only the one at PW (qb of the last bit equals the next bit);
*   - output: a tristate mux (branch A passes not qd while w = 0, branch B not qbd while w = 1) into
*     mx, then two inverters to out.
* Topology (instance prefixes): xmncb*/xmpcb*: code inverters (pwb = not pw) for the switches;
*   *ea*/*eb*: early paths (xre*: resistors, xmns*/xmps*: CMOS switches, xcb*: switched cap_cmim);
*   *la*/*lb*: late paths (the same switches held off, fixed cap_cmim xcl*, taps *t0/*t1 and their
*   buffers *tb* to the flip-flops); *fa*..*fd*: the four double-edge flip-flops (fa/fb: qb -> q1 ->
*   qd, fc/fd: q -> qb1 -> qbd0); *qdl*: the six-inverter delay to qbd; *awb*: the AOI22; *sa*/*sb*/
*   *spg*: phase splitter; *ta*/*tb*: the tristate mux; *o1*/*o2*: output inverters.
* Sizes (schematic with the kit's junction areas; no extraction; first cut):
*   - RC stage: driver N 2u / P 3u, rppd w=0.5u l=10u (20 squares of the kit's poly resistor), cap
*     unit cap_cmim 1.2u x 1.2u (about 2.2 fF of area capacitance): the unit step of the switched
*     bank is set by that resistor and one unit. The premise that the RC stages move about +-5 % was
*     wrong: 20 squares of rppd move about +11 / -10 % (rsh 286 wcs / 234 bcs against 260, +170 ppm/K;
*     the heads are under 3 % of it) and cap_cmim +-10 % on top, so R times C alone moves about
*     +22 / -19 %; and delta is not R times C alone: the drivers' on-resistance, the restoring
*     inverters' thresholds and their lag on a slow node (50 to 190 ps a stage, growing with the RC
*     and with the corner's gate delay, docs/failures/pwgen-restore-lag.md) do not cancel between the
*     two paths. Measured delta at code 0 moves 1.72 times from fast (181-195 ps) to slow (311-337 ps);
*   - early bank 1, 2, 4, 8 units behind CMOS switches N 0.5u / P 0.75u (m = the units), so the
*     switch's resistance scales with its capacitance and each unit's step is alike;
*   - late paths carry 10, 6, 6 fixed units on their three stages and the same switches, held off,
*     so both paths have the same junction load: delta at code 0 is the late path's fixed RC;
*   - restoring and tap inverters N 1u / P 1.5u; flip-flop latches N 0.5u / P 0.75u, feedback 0.3u;
*   - AOI22 3u (pull-up split in two halves so either input pair sees the same stack); splitter
*     last stages N 4u / P 6u; mux N 2.5u / P 7.5u; output N 1.5u / P 4.5u then N 4u / P 8u, which
*     drives vupe_txdrv's input (about 10 fF) and 3 fF of wire.
* Measured: through the lane (vupe/lane.py): at code 8 the lane had no error in 283 bits at tt and 284
*   at slow, with the eye at the slicer input 0.728 / 0.769 UI wide. On its bench (bench/pwgen.sp,
*   schematic, the lane's loads) it misses the pulse-width rows: code 0 at 52.7 % (tt), 63.7 % (fast,
*   over 55), 37.8 % (slow); the '0' notch lost from code 14 at tt and from code 11 at fast; codes 14
*   and 15 not measurable at slow; largest step 6.1 % (tt), 4.55 % (fast), 5.1 % (slow); a '1' pulse
*   2.9 to 5.1 % UI longer than a '0' at code 0 (signoff/pending). A redesign with delta as R times C
*   (one ramp a phase, switched bottom-plate bank, window gated by an early path through the same
*   restoring chain, two window-clocked latches in place of the four flip-flops, 108 devices) met the
*   fast corner's shape but not slow: docs/failures/pwgen-*.md.
* Ports: q qb (data and complement from vupe_txmux), ck ckb (1 GHz half-rate clock), pw0..pw3 (code,
*   static), out (to vupe_txdrv), vdd vss
.subckt vupe_pwgen q qb ck ckb pw0 pw1 pw2 pw3 out vdd vss
xmncb0 pwb0 pw0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpcb0 pwb0 pw0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xmncb1 pwb1 pw1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpcb1 pwb1 pw1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xmncb2 pwb2 pw2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpcb2 pwb2 pw2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xmncb3 pwb3 pw3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpcb3 pwb3 pw3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xmnead1 ea_n1 ck vss vss sg13_lv_nmos w=2u l=0.13u
xmpead1 ea_n1 ck vdd vdd sg13_lv_pmos w=3u l=0.13u
xrea1 ea_n1 ea_x1 vss rppd w=0.5u l=10u
xmnsea0 ea_x1 pw0 ea_c0 vss sg13_lv_nmos w=0.5u l=0.13u
xmpsea0 ea_x1 pwb0 ea_c0 vdd sg13_lv_pmos w=0.75u l=0.13u
xcbea0 ea_c0 vss cap_cmim w=1.2u l=1.2u m=1
xmnsea1 ea_x1 pw1 ea_c1 vss sg13_lv_nmos w=0.5u l=0.13u m=2
xmpsea1 ea_x1 pwb1 ea_c1 vdd sg13_lv_pmos w=0.75u l=0.13u m=2
xcbea1 ea_c1 vss cap_cmim w=1.2u l=1.2u m=2
xmnsea2 ea_x1 pw2 ea_c2 vss sg13_lv_nmos w=0.5u l=0.13u m=4
xmpsea2 ea_x1 pwb2 ea_c2 vdd sg13_lv_pmos w=0.75u l=0.13u m=4
xcbea2 ea_c2 vss cap_cmim w=1.2u l=1.2u m=4
xmnsea3 ea_x1 pw3 ea_c3 vss sg13_lv_nmos w=0.5u l=0.13u m=8
xmpsea3 ea_x1 pwb3 ea_c3 vdd sg13_lv_pmos w=0.75u l=0.13u m=8
xcbea3 ea_c3 vss cap_cmim w=1.2u l=1.2u m=8
xmnead2 ea_n2 ea_x1 vss vss sg13_lv_nmos w=2u l=0.13u
xmpead2 ea_n2 ea_x1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrea2 ea_n2 ea_x2 vss rppd w=0.5u l=10u
xmnead3 ea_n3 ea_x2 vss vss sg13_lv_nmos w=2u l=0.13u
xmpead3 ea_n3 ea_x2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrea3 ea_n3 ea_x3 vss rppd w=0.5u l=10u
xmnear ea_y ea_x3 vss vss sg13_lv_nmos w=1u l=0.13u
xmpear ea_y ea_x3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmneaz0 ea_z0 ea_y vss vss sg13_lv_nmos w=1u l=0.13u
xmpeaz0 ea_z0 ea_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmneaz1 ea_z1 ea_z0 vss vss sg13_lv_nmos w=1u l=0.13u
xmpeaz1 ea_z1 ea_z0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmneao e ea_z1 vss vss sg13_lv_nmos w=2u l=0.13u
xmpeao e ea_z1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmneat0 ea_tp0 ea_x1 vss vss sg13_lv_nmos w=1u l=0.13u
xmpeat0 ea_tp0 ea_x1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmneatb0 ea_d2 ea_tp0 vss vss sg13_lv_nmos w=2u l=0.13u
xmpeatb0 ea_d2 ea_tp0 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmneat1 ea_tp1 ea_z0 vss vss sg13_lv_nmos w=1u l=0.13u
xmpeat1 ea_tp1 ea_z0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmneatb1 ea_d3 ea_tp1 vss vss sg13_lv_nmos w=2u l=0.13u
xmpeatb1 ea_d3 ea_tp1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnebd1 eb_n1 ckb vss vss sg13_lv_nmos w=2u l=0.13u
xmpebd1 eb_n1 ckb vdd vdd sg13_lv_pmos w=3u l=0.13u
xreb1 eb_n1 eb_x1 vss rppd w=0.5u l=10u
xmnseb0 eb_x1 pw0 eb_c0 vss sg13_lv_nmos w=0.5u l=0.13u
xmpseb0 eb_x1 pwb0 eb_c0 vdd sg13_lv_pmos w=0.75u l=0.13u
xcbeb0 eb_c0 vss cap_cmim w=1.2u l=1.2u m=1
xmnseb1 eb_x1 pw1 eb_c1 vss sg13_lv_nmos w=0.5u l=0.13u m=2
xmpseb1 eb_x1 pwb1 eb_c1 vdd sg13_lv_pmos w=0.75u l=0.13u m=2
xcbeb1 eb_c1 vss cap_cmim w=1.2u l=1.2u m=2
xmnseb2 eb_x1 pw2 eb_c2 vss sg13_lv_nmos w=0.5u l=0.13u m=4
xmpseb2 eb_x1 pwb2 eb_c2 vdd sg13_lv_pmos w=0.75u l=0.13u m=4
xcbeb2 eb_c2 vss cap_cmim w=1.2u l=1.2u m=4
xmnseb3 eb_x1 pw3 eb_c3 vss sg13_lv_nmos w=0.5u l=0.13u m=8
xmpseb3 eb_x1 pwb3 eb_c3 vdd sg13_lv_pmos w=0.75u l=0.13u m=8
xcbeb3 eb_c3 vss cap_cmim w=1.2u l=1.2u m=8
xmnebd2 eb_n2 eb_x1 vss vss sg13_lv_nmos w=2u l=0.13u
xmpebd2 eb_n2 eb_x1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xreb2 eb_n2 eb_x2 vss rppd w=0.5u l=10u
xmnebd3 eb_n3 eb_x2 vss vss sg13_lv_nmos w=2u l=0.13u
xmpebd3 eb_n3 eb_x2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xreb3 eb_n3 eb_x3 vss rppd w=0.5u l=10u
xmnebr eb_y eb_x3 vss vss sg13_lv_nmos w=1u l=0.13u
xmpebr eb_y eb_x3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnebz0 eb_z0 eb_y vss vss sg13_lv_nmos w=1u l=0.13u
xmpebz0 eb_z0 eb_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnebz1 eb_z1 eb_z0 vss vss sg13_lv_nmos w=1u l=0.13u
xmpebz1 eb_z1 eb_z0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnebo ebar eb_z1 vss vss sg13_lv_nmos w=2u l=0.13u
xmpebo ebar eb_z1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnebt0 eb_tp0 eb_x1 vss vss sg13_lv_nmos w=1u l=0.13u
xmpebt0 eb_tp0 eb_x1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnebtb0 eb_d2 eb_tp0 vss vss sg13_lv_nmos w=2u l=0.13u
xmpebtb0 eb_d2 eb_tp0 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnebt1 eb_tp1 eb_z0 vss vss sg13_lv_nmos w=1u l=0.13u
xmpebt1 eb_tp1 eb_z0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnebtb1 eb_d3 eb_tp1 vss vss sg13_lv_nmos w=2u l=0.13u
xmpebtb1 eb_d3 eb_tp1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnlad1 la_n1 ck vss vss sg13_lv_nmos w=2u l=0.13u
xmplad1 la_n1 ck vdd vdd sg13_lv_pmos w=3u l=0.13u
xrla1 la_n1 la_x1 vss rppd w=0.5u l=10u
xcla1 la_x1 vss cap_cmim w=1.2u l=1.2u m=10
xmnsla0 la_x1 vss la_c0 vss sg13_lv_nmos w=0.5u l=0.13u
xmpsla0 la_x1 vdd la_c0 vdd sg13_lv_pmos w=0.75u l=0.13u
xcbla0 la_c0 vss cap_cmim w=1.2u l=1.2u m=1
xmnsla1 la_x1 vss la_c1 vss sg13_lv_nmos w=0.5u l=0.13u m=2
xmpsla1 la_x1 vdd la_c1 vdd sg13_lv_pmos w=0.75u l=0.13u m=2
xcbla1 la_c1 vss cap_cmim w=1.2u l=1.2u m=2
xmnsla2 la_x1 vss la_c2 vss sg13_lv_nmos w=0.5u l=0.13u m=4
xmpsla2 la_x1 vdd la_c2 vdd sg13_lv_pmos w=0.75u l=0.13u m=4
xcbla2 la_c2 vss cap_cmim w=1.2u l=1.2u m=4
xmnsla3 la_x1 vss la_c3 vss sg13_lv_nmos w=0.5u l=0.13u m=8
xmpsla3 la_x1 vdd la_c3 vdd sg13_lv_pmos w=0.75u l=0.13u m=8
xcbla3 la_c3 vss cap_cmim w=1.2u l=1.2u m=8
xmnlad2 la_n2 la_x1 vss vss sg13_lv_nmos w=2u l=0.13u
xmplad2 la_n2 la_x1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrla2 la_n2 la_x2 vss rppd w=0.5u l=10u
xcla2 la_x2 vss cap_cmim w=1.2u l=1.2u m=6
xmnlad3 la_n3 la_x2 vss vss sg13_lv_nmos w=2u l=0.13u
xmplad3 la_n3 la_x2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrla3 la_n3 la_x3 vss rppd w=0.5u l=10u
xcla3 la_x3 vss cap_cmim w=1.2u l=1.2u m=6
xmnlar la_y la_x3 vss vss sg13_lv_nmos w=1u l=0.13u
xmplar la_y la_x3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnlaz0 la_z0 la_y vss vss sg13_lv_nmos w=1u l=0.13u
xmplaz0 la_z0 la_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnlaz1 la_z1 la_z0 vss vss sg13_lv_nmos w=1u l=0.13u
xmplaz1 la_z1 la_z0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnlao l la_z1 vss vss sg13_lv_nmos w=2u l=0.13u
xmplao l la_z1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnlat0 la_tp0 la_x1 vss vss sg13_lv_nmos w=1u l=0.13u
xmplat0 la_tp0 la_x1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnlatb0 c2 la_tp0 vss vss sg13_lv_nmos w=2u l=0.13u
xmplatb0 c2 la_tp0 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnlat1 la_tp1 la_z0 vss vss sg13_lv_nmos w=1u l=0.13u
xmplat1 la_tp1 la_z0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnlatb1 c3 la_tp1 vss vss sg13_lv_nmos w=2u l=0.13u
xmplatb1 c3 la_tp1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnlbd1 lb_n1 ckb vss vss sg13_lv_nmos w=2u l=0.13u
xmplbd1 lb_n1 ckb vdd vdd sg13_lv_pmos w=3u l=0.13u
xrlb1 lb_n1 lb_x1 vss rppd w=0.5u l=10u
xclb1 lb_x1 vss cap_cmim w=1.2u l=1.2u m=10
xmnslb0 lb_x1 vss lb_c0 vss sg13_lv_nmos w=0.5u l=0.13u
xmpslb0 lb_x1 vdd lb_c0 vdd sg13_lv_pmos w=0.75u l=0.13u
xcblb0 lb_c0 vss cap_cmim w=1.2u l=1.2u m=1
xmnslb1 lb_x1 vss lb_c1 vss sg13_lv_nmos w=0.5u l=0.13u m=2
xmpslb1 lb_x1 vdd lb_c1 vdd sg13_lv_pmos w=0.75u l=0.13u m=2
xcblb1 lb_c1 vss cap_cmim w=1.2u l=1.2u m=2
xmnslb2 lb_x1 vss lb_c2 vss sg13_lv_nmos w=0.5u l=0.13u m=4
xmpslb2 lb_x1 vdd lb_c2 vdd sg13_lv_pmos w=0.75u l=0.13u m=4
xcblb2 lb_c2 vss cap_cmim w=1.2u l=1.2u m=4
xmnslb3 lb_x1 vss lb_c3 vss sg13_lv_nmos w=0.5u l=0.13u m=8
xmpslb3 lb_x1 vdd lb_c3 vdd sg13_lv_pmos w=0.75u l=0.13u m=8
xcblb3 lb_c3 vss cap_cmim w=1.2u l=1.2u m=8
xmnlbd2 lb_n2 lb_x1 vss vss sg13_lv_nmos w=2u l=0.13u
xmplbd2 lb_n2 lb_x1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrlb2 lb_n2 lb_x2 vss rppd w=0.5u l=10u
xclb2 lb_x2 vss cap_cmim w=1.2u l=1.2u m=6
xmnlbd3 lb_n3 lb_x2 vss vss sg13_lv_nmos w=2u l=0.13u
xmplbd3 lb_n3 lb_x2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrlb3 lb_n3 lb_x3 vss rppd w=0.5u l=10u
xclb3 lb_x3 vss cap_cmim w=1.2u l=1.2u m=6
xmnlbr lb_y lb_x3 vss vss sg13_lv_nmos w=1u l=0.13u
xmplbr lb_y lb_x3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnlbz0 lb_z0 lb_y vss vss sg13_lv_nmos w=1u l=0.13u
xmplbz0 lb_z0 lb_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnlbz1 lb_z1 lb_z0 vss vss sg13_lv_nmos w=1u l=0.13u
xmplbz1 lb_z1 lb_z0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnlbo lbar lb_z1 vss vss sg13_lv_nmos w=2u l=0.13u
xmplbo lbar lb_z1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnlbt0 lb_tp0 lb_x1 vss vss sg13_lv_nmos w=1u l=0.13u
xmplbt0 lb_tp0 lb_x1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnlbtb0 c2b lb_tp0 vss vss sg13_lv_nmos w=2u l=0.13u
xmplbtb0 c2b lb_tp0 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnlbt1 lb_tp1 lb_z0 vss vss sg13_lv_nmos w=1u l=0.13u
xmplbt1 lb_tp1 lb_z0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnlbtb1 c3b lb_tp1 vss vss sg13_lv_nmos w=2u l=0.13u
xmplbtb1 c3b lb_tp1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpfah1 fah_t1 qb vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xmpfah2 fah_x c2b fah_t1 vdd sg13_lv_pmos w=0.75u l=0.13u
xmnfah2 fah_x c2 fah_t2 vss sg13_lv_nmos w=0.5u l=0.13u
xmnfah1 fah_t2 qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnfah3 fa_h fah_x vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfah3 fa_h fah_x vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmpfah4 fah_t3 fa_h vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpfah5 fah_x c2 fah_t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmnfah5 fah_x c2b fah_t4 vss sg13_lv_nmos w=0.3u l=0.13u
xmnfah4 fah_t4 fa_h vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpfal1 fal_t1 qb vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xmpfal2 fal_x c2 fal_t1 vdd sg13_lv_pmos w=0.75u l=0.13u
xmnfal2 fal_x c2b fal_t2 vss sg13_lv_nmos w=0.5u l=0.13u
xmnfal1 fal_t2 qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnfal3 fa_l fal_x vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfal3 fa_l fal_x vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmpfal4 fal_t3 fa_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpfal5 fal_x c2b fal_t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmnfal5 fal_x c2 fal_t4 vss sg13_lv_nmos w=0.3u l=0.13u
xmnfal4 fal_t4 fa_l vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnfahi fa_hb fa_h vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfahi fa_hb fa_h vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfali fa_lb fa_l vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfali fa_lb fa_l vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfam1 fa_m c2 fa_lb vss sg13_lv_nmos w=0.6u l=0.13u
xmpfam1 fa_m c2b fa_lb vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfam2 fa_m c2b fa_hb vss sg13_lv_nmos w=0.6u l=0.13u
xmpfam2 fa_m c2 fa_hb vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfao q1 fa_m vss vss sg13_lv_nmos w=1u l=0.13u
xmpfao q1 fa_m vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmpfbh1 fbh_t1 q1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xmpfbh2 fbh_x c3b fbh_t1 vdd sg13_lv_pmos w=0.75u l=0.13u
xmnfbh2 fbh_x c3 fbh_t2 vss sg13_lv_nmos w=0.5u l=0.13u
xmnfbh1 fbh_t2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnfbh3 fb_h fbh_x vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfbh3 fb_h fbh_x vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmpfbh4 fbh_t3 fb_h vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpfbh5 fbh_x c3 fbh_t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmnfbh5 fbh_x c3b fbh_t4 vss sg13_lv_nmos w=0.3u l=0.13u
xmnfbh4 fbh_t4 fb_h vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpfbl1 fbl_t1 q1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xmpfbl2 fbl_x c3 fbl_t1 vdd sg13_lv_pmos w=0.75u l=0.13u
xmnfbl2 fbl_x c3b fbl_t2 vss sg13_lv_nmos w=0.5u l=0.13u
xmnfbl1 fbl_t2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnfbl3 fb_l fbl_x vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfbl3 fb_l fbl_x vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmpfbl4 fbl_t3 fb_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpfbl5 fbl_x c3b fbl_t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmnfbl5 fbl_x c3 fbl_t4 vss sg13_lv_nmos w=0.3u l=0.13u
xmnfbl4 fbl_t4 fb_l vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnfbhi fb_hb fb_h vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfbhi fb_hb fb_h vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfbli fb_lb fb_l vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfbli fb_lb fb_l vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfbm1 fb_m c3 fb_lb vss sg13_lv_nmos w=0.6u l=0.13u
xmpfbm1 fb_m c3b fb_lb vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfbm2 fb_m c3b fb_hb vss sg13_lv_nmos w=0.6u l=0.13u
xmpfbm2 fb_m c3 fb_hb vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfbo qd fb_m vss vss sg13_lv_nmos w=1u l=0.13u
xmpfbo qd fb_m vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmpfch1 fch_t1 q vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xmpfch2 fch_x c2b fch_t1 vdd sg13_lv_pmos w=0.75u l=0.13u
xmnfch2 fch_x c2 fch_t2 vss sg13_lv_nmos w=0.5u l=0.13u
xmnfch1 fch_t2 q vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnfch3 fc_h fch_x vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfch3 fc_h fch_x vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmpfch4 fch_t3 fc_h vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpfch5 fch_x c2 fch_t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmnfch5 fch_x c2b fch_t4 vss sg13_lv_nmos w=0.3u l=0.13u
xmnfch4 fch_t4 fc_h vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpfcl1 fcl_t1 q vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xmpfcl2 fcl_x c2 fcl_t1 vdd sg13_lv_pmos w=0.75u l=0.13u
xmnfcl2 fcl_x c2b fcl_t2 vss sg13_lv_nmos w=0.5u l=0.13u
xmnfcl1 fcl_t2 q vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnfcl3 fc_l fcl_x vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfcl3 fc_l fcl_x vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmpfcl4 fcl_t3 fc_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpfcl5 fcl_x c2b fcl_t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmnfcl5 fcl_x c2 fcl_t4 vss sg13_lv_nmos w=0.3u l=0.13u
xmnfcl4 fcl_t4 fc_l vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnfchi fc_hb fc_h vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfchi fc_hb fc_h vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfcli fc_lb fc_l vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfcli fc_lb fc_l vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfcm1 fc_m c2 fc_lb vss sg13_lv_nmos w=0.6u l=0.13u
xmpfcm1 fc_m c2b fc_lb vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfcm2 fc_m c2b fc_hb vss sg13_lv_nmos w=0.6u l=0.13u
xmpfcm2 fc_m c2 fc_hb vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfco qb1 fc_m vss vss sg13_lv_nmos w=1u l=0.13u
xmpfco qb1 fc_m vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmpfdh1 fdh_t1 qb1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xmpfdh2 fdh_x c3b fdh_t1 vdd sg13_lv_pmos w=0.75u l=0.13u
xmnfdh2 fdh_x c3 fdh_t2 vss sg13_lv_nmos w=0.5u l=0.13u
xmnfdh1 fdh_t2 qb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnfdh3 fd_h fdh_x vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfdh3 fd_h fdh_x vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmpfdh4 fdh_t3 fd_h vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpfdh5 fdh_x c3 fdh_t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmnfdh5 fdh_x c3b fdh_t4 vss sg13_lv_nmos w=0.3u l=0.13u
xmnfdh4 fdh_t4 fd_h vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpfdl1 fdl_t1 qb1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xmpfdl2 fdl_x c3 fdl_t1 vdd sg13_lv_pmos w=0.75u l=0.13u
xmnfdl2 fdl_x c3b fdl_t2 vss sg13_lv_nmos w=0.5u l=0.13u
xmnfdl1 fdl_t2 qb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnfdl3 fd_l fdl_x vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfdl3 fd_l fdl_x vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmpfdl4 fdl_t3 fd_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpfdl5 fdl_x c3b fdl_t3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmnfdl5 fdl_x c3 fdl_t4 vss sg13_lv_nmos w=0.3u l=0.13u
xmnfdl4 fdl_t4 fd_l vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnfdhi fd_hb fd_h vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfdhi fd_hb fd_h vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfdli fd_lb fd_l vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpfdli fd_lb fd_l vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfdm1 fd_m c3 fd_lb vss sg13_lv_nmos w=0.6u l=0.13u
xmpfdm1 fd_m c3b fd_lb vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfdm2 fd_m c3b fd_hb vss sg13_lv_nmos w=0.6u l=0.13u
xmpfdm2 fd_m c3 fd_hb vdd sg13_lv_pmos w=0.9u l=0.13u
xmnfdo qbd0 fd_m vss vss sg13_lv_nmos w=1u l=0.13u
xmpfdo qbd0 fd_m vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnqdl0 qbd_0 qbd0 vss vss sg13_lv_nmos w=1u l=0.13u
xmpqdl0 qbd_0 qbd0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnqdl1 qbd_1 qbd_0 vss vss sg13_lv_nmos w=1u l=0.13u
xmpqdl1 qbd_1 qbd_0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnqdl2 qbd_2 qbd_1 vss vss sg13_lv_nmos w=1u l=0.13u
xmpqdl2 qbd_2 qbd_1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnqdl3 qbd_3 qbd_2 vss vss sg13_lv_nmos w=1u l=0.13u
xmpqdl3 qbd_3 qbd_2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnqdl4 qbd_4 qbd_3 vss vss sg13_lv_nmos w=1u l=0.13u
xmpqdl4 qbd_4 qbd_3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnqdl5 qbd qbd_4 vss vss sg13_lv_nmos w=1u l=0.13u
xmpqdl5 qbd qbd_4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnawb1 wb0 e awb_n1 vss sg13_lv_nmos w=3u l=0.13u
xmnawb2 awb_n1 lbar vss vss sg13_lv_nmos w=3u l=0.13u
xmnawb3 wb0 ebar awb_n2 vss sg13_lv_nmos w=3u l=0.13u
xmnawb4 awb_n2 l vss vss sg13_lv_nmos w=3u l=0.13u
xmpawb1 awb_p e vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpawb2 awb_p lbar vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpawb3 wb0 ebar awb_p vdd sg13_lv_pmos w=3u l=0.13u
xmpawb4 wb0 l awb_p vdd sg13_lv_pmos w=3u l=0.13u
xmpawb5 awb_q ebar vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpawb6 awb_q l vdd vdd sg13_lv_pmos w=3u l=0.13u
xmpawb7 wb0 e awb_q vdd sg13_lv_pmos w=3u l=0.13u
xmpawb8 wb0 lbar awb_q vdd sg13_lv_pmos w=3u l=0.13u
xmnsa0 sp_a0 wb0 vss vss sg13_lv_nmos w=1u l=0.13u
xmpsa0 sp_a0 wb0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnspg wb0 vdd sp_t vss sg13_lv_nmos w=1u l=0.13u
xmpspg wb0 vss sp_t vdd sg13_lv_pmos w=1.5u l=0.13u
xmnsa1 sp_a1 sp_a0 vss vss sg13_lv_nmos w=2u l=0.13u
xmpsa1 sp_a1 sp_a0 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnsa2 w sp_a1 vss vss sg13_lv_nmos w=4u l=0.13u
xmpsa2 w sp_a1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmnsb1 sp_b1 sp_t vss vss sg13_lv_nmos w=2u l=0.13u
xmpsb1 sp_b1 sp_t vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnsb2 wb sp_b1 vss vss sg13_lv_nmos w=4u l=0.13u
xmpsb2 wb sp_b1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmpta1 ma_p w vdd vdd sg13_lv_pmos w=7.5u l=0.13u
xmpta2 mx qd ma_p vdd sg13_lv_pmos w=7.5u l=0.13u
xmnta2 mx qd ma_n vss sg13_lv_nmos w=2.5u l=0.13u
xmnta1 ma_n wb vss vss sg13_lv_nmos w=2.5u l=0.13u
xmptb1 mb_p wb vdd vdd sg13_lv_pmos w=7.5u l=0.13u
xmptb2 mx qbd mb_p vdd sg13_lv_pmos w=7.5u l=0.13u
xmntb2 mx qbd mb_n vss sg13_lv_nmos w=2.5u l=0.13u
xmntb1 mb_n w vss vss sg13_lv_nmos w=2.5u l=0.13u
xmno1 o1 mx vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpo1 o1 mx vdd vdd sg13_lv_pmos w=4.5u l=0.13u
xmno2 out o1 vss vss sg13_lv_nmos w=4u l=0.13u
xmpo2 out o1 vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends vupe_pwgen
