* vupe_pwgen: pulse-width pre-emphasis, twelfth round (r12c): round 11b's lines, taps and edge-set latches (out = P xor Q),
*   with the bank split evenly between the two banked cells and no fixed cap on them
* Function: out = q for the first PW of each UI, then not q until the UI ends, for both UIs of the
*   half-rate clock (UI0 while ck is high, UI1 while ck is low). PW is set by a 4-bit switched-capacitor
*   bank (pw3 the MSB, a larger code a longer PW) in current-starved delay cells biased by vbn/vbp from
*   vupe_pwdll, which locks eight such cells to the 1 ns clock period.
* Topology (line X = a on ck for UI0, b on ckb for UI1; the two lines are copies):
*   - lines, taps, bank and held-bit latches as round 9's (runs/pwgen-r9-20261222): ck (ckb) -> input
*     inverter Xc0 -> cell Xn0 -> side cell Xs (tap 1) and Xn0 -> Xn2 -> Xn3 (banked) -> Xn4 (tap 2); on
*     the line's own rising clock edge both taps fall, so ta2 - ta1 = fall(Xn2) + rise(Xn3) + [fall(Xn4)
*     - fall(Xs)] + the bank's share; each tap -> two restoring inverters -> splitter (tXp rising, tXi
*     falling at the tap's edge); d0 held by a static latch transparent while tb1p is high, d1 one
*     transparent while ta1p is high;
*   - pulse chain on each tap: tXc1 (long NMOS, short PMOS), tXc2, tXc3 from tXp; after the tap's rising
*     edge tXc2 rises and tXc3 falls some 300 to 400 ps later at slow (the enables end), after its falling
*     edge (500 ps later) they are restored within about 60 ps;
*   - two edge-set latches, each a node pair held by weak cross-coupled inverters: P (sp, spb) and Q
*     (sq, sqb). A tap's branch is, for each node of the pair, an NMOS stack (tXp on top, the written bit's
*     complement, a tail on tXc3 shared by the pair) and a PMOS stack (tXi on top, the bit, a tail on tXc2
*     shared by the pair): it writes the pair from the tap's edge until the chain ends the enable. ta1
*     writes P = d0, tb1 writes P = not d1, ta2 writes Q = 1, tb2 writes Q = 0 (Q's bits tied to the
*     rails: Q is a copy of P). Each stack node under the tap device has a clamp (NMOS to vss on tXi, PMOS
*     to vdd on tXp) that sets it to its rail before every edge whatever the bit and its history;
*   - buffers: two inverters on each latch node (xp = P, xpb = not P, xq = Q, xqb = not Q);
*   - xn = not(P xor Q) by four transmission gates on one node: Q passed while P is high, Qb while Pb is
*     high, P while Q is high, Pb while Qb is high (each of the four signals is once a pass input and
*     once a gate pair); out = not xn (an inverter into vupe_txdrv).
* Which edges time which window: out = P xor Q, P = d0 from ta1 to tb1 and not d1 from tb1 to ta1, Q
*   rises at ta2 and falls at tb2. So UI0's data edge is P's
*   edge at ta1 (present when d0 = d1 of the UI before), its complement edge Q's rise at ta2; UI1's data
*   edge is P's edge at tb1, its complement edge Q's fall at tb2. Every out edge is one tap's rising-wave
*   edge through one latch, its buffers and the XOR: no window of any length passes a gate, and the
*   shortest complement (ta2 to tb1, about 90 ps at slow's code 15) exists only at xn and out, as two
*   edges of two different inputs. The lines' falling waves only end the enables and restore the chains.
* Why the two UIs are alike: UI1's edges cross the copies of UI0's in the same directions: line b, its
*   taps and chains are copies of line a's; the tb1 branch is the ta1 branch with sp and spb exchanged (a
*   bit-1 data edge in UI0 is spb falling through ta1's NMOS stack and sp rising through its PMOS stack;
*   in UI1 sp falls through tb1's NMOS stack and spb rises through its PMOS stack), the tb2 branch the ta2
*   branch with sq and sqb exchanged, and the XOR is unchanged when P, Pb, Q, Qb are exchanged with Pb,
*   P, Qb, Q (UI1 is UI0 with each pair exchanged) and when P and Q are. PW(UI0) = [ta2 + Q path] - [ta1
*   + P path], PW(UI1) the same on line b, and the Q path is a copy of the P path. Where they are not
*   copies: the P latch's bits come from the held-bit latches, Q's are tied to the rails (the same stacks,
*   the same clamps; the bit devices' gates are static in both during an edge); tap 1 of each line also
*   drives the gates of one held-bit latch (ta1p/ta1i: d1's, tb1p/tb1i: d0's) which tap 2 does not, a
*   constant load difference that moves PW alike in both UIs. Loads on every timing path are
*   independent of the data: each tap drives two stack tops, two clamps and its chain; each latch node
*   its stacks' drains, the keeper and one buffer; the XOR's timing input (the one passed at an edge) is
*   the same buffer type through one gate whatever the bits.
*   Bit 1 against bit 0: bit 1's data edge is out rising, its complement out falling, bit 0's the
*   reverse, through the same devices, so PW(bit 1) - PW(bit 0) is twice the difference of the out-fall
*   and out-rise delays from a latch's flip (measured below).
* Sizes (schematic with the kit's junction areas and estimated wire loads; no extraction):
*   - lines, taps (restoring inverters and splitters) and the bank's switch style as round 9's, for the
*     same reasons (header of runs/pwgen-r9-20261222/vupe_pwgen.spice);
*   - the bank (round 12c): each bit's units split evenly between the two banked cells Xn2 and Xn3, bit 0
*     1 + 1 units, bit 1 1 + 1, bit 2 2 + 2, bit 3 4 + 4, and no fixed cap on Xn2 / Xn3 (round 11b: 2.0u
*     each, and the units 1 / 3 and 3 / 4 on the two nodes). With round 11b's uneven bank and fixed caps
*     the bank's range between the taps at slow was 1.14 to 1.2 times fast's, so that slow's code 15
*     opened 94 ps complements at the taps while fast's sat at its row (slow's largest step 6.42 %, note
*     pwgen-slow-top-step.md); the even split with no fixed cap puts the ratio at 1.03 at the taps (scratch
*     runs s-c1-*, note pwgen-r12c-slope-insensitive-cells.md), what is left being mostly the kit's MIM,
*     1.1 times typical at slow and 0.9 at fast on the bank against a replica node only partly of MIM;
*   - bank units cap_cmim 1.48u (bit 0), 1.696u (bit 1), 1.607u (bit 2, m = 2) and 1.557u (bit 3, m = 4)
*     square on each node, switches NMOS 0.35u / 0.45u / 0.47u / 0.5u at L 3u (x m): a group of m units
*     on one node acts about as m^1.2 units (round 9's header) and every unit's switch and shorting gate
*     add a load of their own when off, so the units are not binary in area; this is the round's second
*     set (run r12c2): the first (run r12c1) left fast's largest step at 3.02 %, this one 2.70 %, with
*     code 15 at 76.5 to 76.6 % at tt, slow and fast;
*   - side cell Xs's cap_cmim 1.3u x 1.3u (round 11b: 2.6u): with the fixed caps off the banked cells tap
*     2 comes earlier, and a lighter side cell brings tap 1 earlier with it, so that code 0 stays at 52
*     to 54 % of the UI (slow's about 1.7 % below fast's);
*   - held-bit latches: gates N 0.8u / P 0.8u, inverters N 1.5u / P 3u (round 9: 0.5u, 0.6u / 1.2u):
*     d0, d0b, d1, d1b each drive a 2u NMOS and a 4u PMOS gate of the P latch's stacks;
*   - pulse chain: tXc1 NMOS 0.3u / 1u (it sets how long the enable lasts: 300 to 400 ps at slow, longer
*     than a latch flip there, 90 ps) and PMOS 1u / 0.13u (the restore after the falling edge within 60 ps:
*     with both devices at L 1u the tails were still off when the next edge came at slow, note
*     pwgen-r11b-latch-history.md), tXc2 and tXc3 N 1u / P 2u (they drive the 6u PMOS and 3u NMOS tails);
*   - latch stacks: NMOS 2u / 2u / tail 3u, PMOS 4u / 4u / tail 6u (the PMOS stack about as fast as the
*     NMOS one, so that the two nodes of a pair cross together); clamps 0.5u; keepers N 0.3u / P 0.6u
*     (weaker than either stack by about 2, they only hold the pair for the 500 ps between writes);
*   - buffers: N 1.5u / P 3u (a light load on the latch node), then N 5u / P 10u (they drive xn through
*     the XOR's gates): with N 3u / P 6u and gates N 1.5u / P 3u xn fell in 90 ps at slow and slow's code
*     15 left 14 edges of 24 (round 11b, run s11-slow); with these sizes 60 ps;
*   - XOR transmission gates N 2.5u / P 5u; out inverter N 2u / P 3u (with N 1.5u / P 3u bit 1 was 2.2 %
*     longer than bit 0 at slow and its complement was lost at code 15, round 11b, run s13-slow).
* What an off bank unit adds: as in round 9, its plate's junctions (the switch's drain, its width x m,
*   and the shorting gate's two 0.3u junctions) and the gate's channel, charged with the node; the cap
*   itself holds no charge.
* Device count: 294 MOS (310 with m; lines 2 x 20, bank 2 x 24 and 8 for the code complements, taps
*   4 x 16, held-bit latches 2 x 8, input inverters 4, pulse chains 4 x 6, latch branches 4 x 10, clamps
*   4 x 4, keepers 2 x 4, buffers 4 x 4, XOR 8, out inverter 2), 22 cap_cmim (38 with m), 24 wire
*   estimates.
* Measured (bench pwgen through signoff sim, schematic, 2026-12-22, runs r12c2-tt / r12c2-slow /
*   r12c2-fast of runs/pwgen-r12c-20261222: both generators of the slice on one vupe_pwdll, the data
*   lane's code swept, each out loaded by vupe_txdrv, vupe_pad and 1 pF; pw_min / pw_max / largest /
*   smallest step in % of the UI; edge_errors 0 and known_answer_ok 1 at every corner):
*   - tt 52.47 / 76.46 / 2.69 / 0.82; asym_10 1.36, evenodd 0.30, history 0.13; UIs 503.4..503.9 and
*     496.2..496.6 ps; complement error 1.50 %, shortest complement at code 15 106.3 ps;
*   - slow 51.83 / 76.54 / 2.68 / 0.90; asym_10 1.95, evenodd 0.48, history 0.44; UIs 502.1..504.3 and
*     495.5..497.8 ps; complement error 1.55 %, shortest complement at code 15 105.2 ps;
*   - fast 53.55 / 76.64 / 2.70 / 0.78; asym_10 1.02, evenodd 0.40, history 0.06; UIs 504.1..504.6 and
*     495.6..496.0 ps; complement error 1.54 %, shortest complement at code 15 105.8 ps;
*   - the forwarded clock's duty at its out (code 8) 49.25 / 49.28 / 49.23 to 49.25 % at tt / slow /
*     fast; latency ck to out 665.1 / 836.5 / 558.2 ps; the loop: relock 21.8 / 38.9 / 12.8 ns, creep
*     -0.03 / -0.85 / -0.00 mV, ripple 3.35 / 3.42 / 3.55 mV pp, static error -0.47 / +0.55 / -1.12 %.
*   In the lane (bench lane at slow, schematic): the driver's input sees complements of 110 to 111 ps at
*   code 15 (the zeros' high complement of the shorter UI); behind the nine-stage driver, whose pass ratio
*   there rose 2 % a ps, the lane's pulse records at code 15 were 1.08 % off over their last UI (run
*   r12c2-lane-slow), behind the eleven-stage driver 0.56 % (run t11f-lane-slow;
*   docs/failures/lane-slow-code15-short-complement.md).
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
xcas as vss cap_cmim w=1.3u l=1.3u
xman2ps an2_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xman2pw an2 an0 an2_pa vdd sg13_lv_pmos w=4u l=0.13u
xman2nw an2 an0 an2_na vss sg13_lv_nmos w=2u l=0.13u
xman2ns an2_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xman3ps an3_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xman3pw an3 an2 an3_pa vdd sg13_lv_pmos w=4u l=0.13u
xman3nw an3 an2 an3_na vss sg13_lv_nmos w=2u l=0.13u
xman3ns an3_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xman4ps an4_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xman4pw an4 an3 an4_pa vdd sg13_lv_pmos w=4u l=0.13u
xman4nw an4 an3 an4_na vss sg13_lv_nmos w=2u l=0.13u
xman4ns an4_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcan4 an4 vss cap_cmim w=2.6u l=2.6u
* bank of line a: bottom-plate switch to vss when the bit is 1, plates shorted by a transmission gate when it is 0
xmasw0n2 abk0n2 pw0 vss vss sg13_lv_nmos w=0.35u l=3u m=1
xcab0n2 an2 abk0n2 cap_cmim w=1.48u l=1.48u m=1
xmatn0n2 abk0n2 pw0b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp0n2 abk0n2 pw0 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw1n2 abk1n2 pw1 vss vss sg13_lv_nmos w=0.45u l=3u m=1
xcab1n2 an2 abk1n2 cap_cmim w=1.696u l=1.696u m=1
xmatn1n2 abk1n2 pw1b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp1n2 abk1n2 pw1 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw2n2 abk2n2 pw2 vss vss sg13_lv_nmos w=0.47u l=3u m=2
xcab2n2 an2 abk2n2 cap_cmim w=1.607u l=1.607u m=2
xmatn2n2 abk2n2 pw2b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp2n2 abk2n2 pw2 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw3n2 abk3n2 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=4
xcab3n2 an2 abk3n2 cap_cmim w=1.557u l=1.557u m=4
xmatn3n2 abk3n2 pw3b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp3n2 abk3n2 pw3 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw0n3 abk0n3 pw0 vss vss sg13_lv_nmos w=0.35u l=3u m=1
xcab0n3 an3 abk0n3 cap_cmim w=1.48u l=1.48u m=1
xmatn0n3 abk0n3 pw0b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp0n3 abk0n3 pw0 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw1n3 abk1n3 pw1 vss vss sg13_lv_nmos w=0.45u l=3u m=1
xcab1n3 an3 abk1n3 cap_cmim w=1.696u l=1.696u m=1
xmatn1n3 abk1n3 pw1b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp1n3 abk1n3 pw1 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw2n3 abk2n3 pw2 vss vss sg13_lv_nmos w=0.47u l=3u m=2
xcab2n3 an3 abk2n3 cap_cmim w=1.607u l=1.607u m=2
xmatn2n3 abk2n3 pw2b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp2n3 abk2n3 pw2 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw3n3 abk3n3 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=4
xcab3n3 an3 abk3n3 cap_cmim w=1.557u l=1.557u m=4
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
xcbs bs vss cap_cmim w=1.3u l=1.3u
xmbn2ps bn2_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmbn2pw bn2 bn0 bn2_pa vdd sg13_lv_pmos w=4u l=0.13u
xmbn2nw bn2 bn0 bn2_na vss sg13_lv_nmos w=2u l=0.13u
xmbn2ns bn2_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xmbn3ps bn3_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmbn3pw bn3 bn2 bn3_pa vdd sg13_lv_pmos w=4u l=0.13u
xmbn3nw bn3 bn2 bn3_na vss sg13_lv_nmos w=2u l=0.13u
xmbn3ns bn3_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xmbn4ps bn4_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmbn4pw bn4 bn3 bn4_pa vdd sg13_lv_pmos w=4u l=0.13u
xmbn4nw bn4 bn3 bn4_na vss sg13_lv_nmos w=2u l=0.13u
xmbn4ns bn4_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcbn4 bn4 vss cap_cmim w=2.6u l=2.6u
* bank of line b: bottom-plate switch to vss when the bit is 1, plates shorted by a transmission gate when it is 0
xmbsw0n2 bbk0n2 pw0 vss vss sg13_lv_nmos w=0.35u l=3u m=1
xcbb0n2 bn2 bbk0n2 cap_cmim w=1.48u l=1.48u m=1
xmbtn0n2 bbk0n2 pw0b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp0n2 bbk0n2 pw0 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw1n2 bbk1n2 pw1 vss vss sg13_lv_nmos w=0.45u l=3u m=1
xcbb1n2 bn2 bbk1n2 cap_cmim w=1.696u l=1.696u m=1
xmbtn1n2 bbk1n2 pw1b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp1n2 bbk1n2 pw1 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw2n2 bbk2n2 pw2 vss vss sg13_lv_nmos w=0.47u l=3u m=2
xcbb2n2 bn2 bbk2n2 cap_cmim w=1.607u l=1.607u m=2
xmbtn2n2 bbk2n2 pw2b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp2n2 bbk2n2 pw2 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw3n2 bbk3n2 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=4
xcbb3n2 bn2 bbk3n2 cap_cmim w=1.557u l=1.557u m=4
xmbtn3n2 bbk3n2 pw3b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp3n2 bbk3n2 pw3 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw0n3 bbk0n3 pw0 vss vss sg13_lv_nmos w=0.35u l=3u m=1
xcbb0n3 bn3 bbk0n3 cap_cmim w=1.48u l=1.48u m=1
xmbtn0n3 bbk0n3 pw0b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp0n3 bbk0n3 pw0 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw1n3 bbk1n3 pw1 vss vss sg13_lv_nmos w=0.45u l=3u m=1
xcbb1n3 bn3 bbk1n3 cap_cmim w=1.696u l=1.696u m=1
xmbtn1n3 bbk1n3 pw1b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp1n3 bbk1n3 pw1 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw2n3 bbk2n3 pw2 vss vss sg13_lv_nmos w=0.47u l=3u m=2
xcbb2n3 bn3 bbk2n3 cap_cmim w=1.607u l=1.607u m=2
xmbtn2n3 bbk2n3 pw2b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp2n3 bbk2n3 pw2 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw3n3 bbk3n3 pw3 vss vss sg13_lv_nmos w=0.5u l=3u m=4
xcbb3n3 bn3 bbk3n3 cap_cmim w=1.557u l=1.557u m=4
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
xmnd0i d0_s tb1p q vss sg13_lv_nmos w=0.8u l=0.13u
xmpd0i d0_s tb1i q vdd sg13_lv_pmos w=0.8u l=0.13u
xmnd0a d0b d0_s vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpd0a d0b d0_s vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnd0b d0 d0b vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpd0b d0 d0b vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnd0f d0_s tb1i d0 vss sg13_lv_nmos w=0.8u l=0.13u
xmpd0f d0_s tb1p d0 vdd sg13_lv_pmos w=0.8u l=0.13u
* static latch d1: transparent while ta1p is high
xmnd1i d1_s ta1p q vss sg13_lv_nmos w=0.8u l=0.13u
xmpd1i d1_s ta1i q vdd sg13_lv_pmos w=0.8u l=0.13u
xmnd1a d1b d1_s vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpd1a d1b d1_s vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnd1b d1 d1b vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpd1b d1 d1b vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnd1f d1_s ta1i d1 vss sg13_lv_nmos w=0.8u l=0.13u
xmpd1f d1_s ta1p d1 vdd sg13_lv_pmos w=0.8u l=0.13u
* pulse chain of tap ta1: ta1c1 falls, ta1c2 rises (ends the PMOS enable), ta1c3 falls (ends the NMOS enable) after ta1p rises
xmnta1c1 ta1c1 ta1p vss vss sg13_lv_nmos w=0.3u l=1u
xmpta1c1 ta1c1 ta1p vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnta1c2 ta1c2 ta1c1 vss vss sg13_lv_nmos w=1u l=0.13u
xmpta1c2 ta1c2 ta1c1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnta1c3 ta1c3 ta1c2 vss vss sg13_lv_nmos w=1u l=0.13u
xmpta1c3 ta1c3 ta1c2 vdd vdd sg13_lv_pmos w=2u l=0.13u
* pulse chain of tap ta2: ta2c1 falls, ta2c2 rises, ta2c3 falls after ta2p rises
xmnta2c1 ta2c1 ta2p vss vss sg13_lv_nmos w=0.3u l=1u
xmpta2c1 ta2c1 ta2p vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnta2c2 ta2c2 ta2c1 vss vss sg13_lv_nmos w=1u l=0.13u
xmpta2c2 ta2c2 ta2c1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnta2c3 ta2c3 ta2c2 vss vss sg13_lv_nmos w=1u l=0.13u
xmpta2c3 ta2c3 ta2c2 vdd vdd sg13_lv_pmos w=2u l=0.13u
* pulse chain of tap tb1: tb1c1 falls, tb1c2 rises, tb1c3 falls after tb1p rises
xmntb1c1 tb1c1 tb1p vss vss sg13_lv_nmos w=0.3u l=1u
xmptb1c1 tb1c1 tb1p vdd vdd sg13_lv_pmos w=1u l=0.13u
xmntb1c2 tb1c2 tb1c1 vss vss sg13_lv_nmos w=1u l=0.13u
xmptb1c2 tb1c2 tb1c1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmntb1c3 tb1c3 tb1c2 vss vss sg13_lv_nmos w=1u l=0.13u
xmptb1c3 tb1c3 tb1c2 vdd vdd sg13_lv_pmos w=2u l=0.13u
* pulse chain of tap tb2: tb2c1 falls, tb2c2 rises, tb2c3 falls after tb2p rises
xmntb2c1 tb2c1 tb2p vss vss sg13_lv_nmos w=0.3u l=1u
xmptb2c1 tb2c1 tb2p vdd vdd sg13_lv_pmos w=1u l=0.13u
xmntb2c2 tb2c2 tb2c1 vss vss sg13_lv_nmos w=1u l=0.13u
xmptb2c2 tb2c2 tb2c1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmntb2c3 tb2c3 tb2c2 vss vss sg13_lv_nmos w=1u l=0.13u
xmptb2c3 tb2c3 tb2c2 vdd vdd sg13_lv_pmos w=2u l=0.13u
* ta1 pulse: sp <- d0, spb <- not d0 (NMOS tail ta1c3, PMOS tail ta1c2 shared by the pair; clamps last)
xmnta1ya sp ta1p ta1_ya vss sg13_lv_nmos w=2u l=0.13u
xmnta1yd ta1_ya d0b ta1_m vss sg13_lv_nmos w=2u l=0.13u
xmnta1za spb ta1p ta1_za vss sg13_lv_nmos w=2u l=0.13u
xmnta1zd ta1_za d0 ta1_m vss sg13_lv_nmos w=2u l=0.13u
xmnta1tl ta1_m ta1c3 vss vss sg13_lv_nmos w=3u l=0.13u
xmpta1ya sp ta1i ta1_yb vdd sg13_lv_pmos w=4u l=0.13u
xmpta1yd ta1_yb d0b ta1_u vdd sg13_lv_pmos w=4u l=0.13u
xmpta1za spb ta1i ta1_zb vdd sg13_lv_pmos w=4u l=0.13u
xmpta1zd ta1_zb d0 ta1_u vdd sg13_lv_pmos w=4u l=0.13u
xmpta1tl ta1_u ta1c2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmnta1yc ta1_ya ta1i vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnta1zc ta1_za ta1i vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpta1yc ta1_yb ta1p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmpta1zc ta1_zb ta1p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* tb1 pulse: sp <- d1b, spb <- not d1b (NMOS tail tb1c3, PMOS tail tb1c2 shared by the pair)
xmntb1ya sp tb1p tb1_ya vss sg13_lv_nmos w=2u l=0.13u
xmntb1yd tb1_ya d1 tb1_m vss sg13_lv_nmos w=2u l=0.13u
xmntb1za spb tb1p tb1_za vss sg13_lv_nmos w=2u l=0.13u
xmntb1zd tb1_za d1b tb1_m vss sg13_lv_nmos w=2u l=0.13u
xmntb1tl tb1_m tb1c3 vss vss sg13_lv_nmos w=3u l=0.13u
xmptb1ya sp tb1i tb1_yb vdd sg13_lv_pmos w=4u l=0.13u
xmptb1yd tb1_yb d1 tb1_u vdd sg13_lv_pmos w=4u l=0.13u
xmptb1za spb tb1i tb1_zb vdd sg13_lv_pmos w=4u l=0.13u
xmptb1zd tb1_zb d1b tb1_u vdd sg13_lv_pmos w=4u l=0.13u
xmptb1tl tb1_u tb1c2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmntb1yc tb1_ya tb1i vss vss sg13_lv_nmos w=0.5u l=0.13u
xmntb1zc tb1_za tb1i vss vss sg13_lv_nmos w=0.5u l=0.13u
xmptb1yc tb1_yb tb1p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmptb1zc tb1_zb tb1p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* ta2 pulse: sq <- 1, sqb <- 0 (bits tied to the rails) (NMOS tail ta2c3, PMOS tail ta2c2 shared by the pair)
xmnta2ya sq ta2p ta2_ya vss sg13_lv_nmos w=2u l=0.13u
xmnta2yd ta2_ya vss ta2_m vss sg13_lv_nmos w=2u l=0.13u
xmnta2za sqb ta2p ta2_za vss sg13_lv_nmos w=2u l=0.13u
xmnta2zd ta2_za vdd ta2_m vss sg13_lv_nmos w=2u l=0.13u
xmnta2tl ta2_m ta2c3 vss vss sg13_lv_nmos w=3u l=0.13u
xmpta2ya sq ta2i ta2_yb vdd sg13_lv_pmos w=4u l=0.13u
xmpta2yd ta2_yb vss ta2_u vdd sg13_lv_pmos w=4u l=0.13u
xmpta2za sqb ta2i ta2_zb vdd sg13_lv_pmos w=4u l=0.13u
xmpta2zd ta2_zb vdd ta2_u vdd sg13_lv_pmos w=4u l=0.13u
xmpta2tl ta2_u ta2c2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmnta2yc ta2_ya ta2i vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnta2zc ta2_za ta2i vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpta2yc ta2_yb ta2p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmpta2zc ta2_zb ta2p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* tb2 pulse: sq <- 0, sqb <- 1 (bits tied to the rails) (NMOS tail tb2c3, PMOS tail tb2c2 shared by the pair)
xmntb2ya sq tb2p tb2_ya vss sg13_lv_nmos w=2u l=0.13u
xmntb2yd tb2_ya vdd tb2_m vss sg13_lv_nmos w=2u l=0.13u
xmntb2za sqb tb2p tb2_za vss sg13_lv_nmos w=2u l=0.13u
xmntb2zd tb2_za vss tb2_m vss sg13_lv_nmos w=2u l=0.13u
xmntb2tl tb2_m tb2c3 vss vss sg13_lv_nmos w=3u l=0.13u
xmptb2ya sq tb2i tb2_yb vdd sg13_lv_pmos w=4u l=0.13u
xmptb2yd tb2_yb vdd tb2_u vdd sg13_lv_pmos w=4u l=0.13u
xmptb2za sqb tb2i tb2_zb vdd sg13_lv_pmos w=4u l=0.13u
xmptb2zd tb2_zb vss tb2_u vdd sg13_lv_pmos w=4u l=0.13u
xmptb2tl tb2_u tb2c2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmntb2yc tb2_ya tb2i vss vss sg13_lv_nmos w=0.5u l=0.13u
xmntb2zc tb2_za tb2i vss vss sg13_lv_nmos w=0.5u l=0.13u
xmptb2yc tb2_yb tb2p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmptb2zc tb2_zb tb2p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* keeper sp / spb
xmnksp sp spb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpksp sp spb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmnkspb spb sp vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpkspb spb sp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* keeper sq / sqb
xmnksq sq sqb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpksq sq sqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmnksqb sqb sq vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpksqb sqb sq vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* two-inverter buffers: xp = P, xpb = not P, xq = Q, xqb = not Q
xmnbxp1 xp_1 sp vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpbxp1 xp_1 sp vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnbxp xp xp_1 vss vss sg13_lv_nmos w=5u l=0.13u
xmpbxp xp xp_1 vdd vdd sg13_lv_pmos w=10u l=0.13u
xmnbxpb1 xpb_1 spb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpbxpb1 xpb_1 spb vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnbxpb xpb xpb_1 vss vss sg13_lv_nmos w=5u l=0.13u
xmpbxpb xpb xpb_1 vdd vdd sg13_lv_pmos w=10u l=0.13u
xmnbxq1 xq_1 sq vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpbxq1 xq_1 sq vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnbxq xq xq_1 vss vss sg13_lv_nmos w=5u l=0.13u
xmpbxq xq xq_1 vdd vdd sg13_lv_pmos w=10u l=0.13u
xmnbxqb1 xqb_1 sqb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpbxqb1 xqb_1 sqb vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnbxqb xqb xqb_1 vss vss sg13_lv_nmos w=5u l=0.13u
xmpbxqb xqb xqb_1 vdd vdd sg13_lv_pmos w=10u l=0.13u
* xn = not(P xor Q) by four transmission gates: Q passed while P is high, Qb while Pb is high, P while Q is
* high, Pb while Qb is high (each input is once a pass input and once a gate pair)
xmntg0 xn xp xq vss sg13_lv_nmos w=2.5u l=0.13u
xmptg0 xn xpb xq vdd sg13_lv_pmos w=5u l=0.13u
xmntg1 xn xpb xqb vss sg13_lv_nmos w=2.5u l=0.13u
xmptg1 xn xp xqb vdd sg13_lv_pmos w=5u l=0.13u
xmntg2 xn xq xp vss sg13_lv_nmos w=2.5u l=0.13u
xmptg2 xn xqb xp vdd sg13_lv_pmos w=5u l=0.13u
xmntg3 xn xqb xpb vss sg13_lv_nmos w=2.5u l=0.13u
xmptg3 xn xq xpb vdd sg13_lv_pmos w=5u l=0.13u
* out = not xn
xmnout out xn vss vss sg13_lv_nmos w=2u l=0.13u
xmpout out xn vdd vdd sg13_lv_pmos w=3u l=0.13u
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
cwsp sp vss c={1.5f*cap_cpara}
cwspb spb vss c={1.5f*cap_cpara}
cwsq sq vss c={1.5f*cap_cpara}
cwsqb sqb vss c={1.5f*cap_cpara}
cwxp xp vss c={1.5f*cap_cpara}
cwxpb xpb vss c={1.5f*cap_cpara}
cwxq xq vss c={1.5f*cap_cpara}
cwxqb xqb vss c={1.5f*cap_cpara}
cwxn xn vss c={1.5f*cap_cpara}
cwout out vss c={2f*cap_cpara}
.ends vupe_pwgen
