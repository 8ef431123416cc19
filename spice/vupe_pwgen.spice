* vupe_pwgen: pulse-width pre-emphasis, thirteenth round (r13b): round 12c's lines, taps and edge-set latches
*   (out = P xor Q), the bank behind short switches and locked at code 15 by vupe_pwdll's replica
* Function: out = q for the first PW of each UI, then not q until the UI ends, for both UIs of the
*   half-rate clock (UI0 while ck is high, UI1 while ck is low). PW is set by a 4-bit switched-capacitor
*   bank (pw3 the MSB, a larger code a longer PW) in current-starved delay cells biased by vbn/vbp from
*   vupe_pwdll, which locks six copies of the banked cell at code 15 to the 1 ns clock period: Xn2 + Xn3
*   at code 15 are a third of the period at every corner, and the codes below step down from there.
* Topology (line X = a on ck for UI0, b on ckb for UI1; the two lines are copies):
*   - lines, taps and held-bit latches as round 9's (runs/pwgen-r9-20261222): ck (ckb) -> input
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
*   shortest complement (ta2 to tb1, about 105 ps at code 15) exists only at xn and out, as two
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
*   - lines, taps (restoring inverters and splitters) as round 9's, for the same reasons (header of
*     runs/pwgen-r9-20261222/vupe_pwgen.spice); every delay cell is vupe_pwdll's replica cell: NMOS source
*     9u / 0.3u on vbn, PMOS source 18u / 0.3u on vbp, switches N 2u / P 4u at 0.13u (the sources' widths
*     in vupe_pwdll's header); cap_cmim 1.3u on the side cell Xs and 3.42u on Xn4, none on Xn0 and none
*     on the banked cells Xn2 / Xn3;
*   - the bank (round 13): each bit's units split evenly between Xn2 and Xn3; on each node a bit's m units
*     (cap_cmim, m) share one bottom plate, switched to vss by m NMOS 0.3u / 0.13u when the bit is 1 and
*     shorted to the node by one transmission gate N 0.3u / P 0.3u when it is 0. With the 3u-long switches of round 12c the
*     switch's resistance against its unit (tens of kohm into a few fF) hid part of the bank, by an amount
*     that moved with the corner and temperature as the replica's fixed cap did not: code 15 ran from 72.8 %
*     of the UI with ff devices at 105 C to about 83 % with ss devices at -20 C while the loop held its line
*     (docs/failures/pwgen-ff-hot-code15.md). At 0.13u the switch is a few ps against its unit, and
*     vupe_pwdll's replica carries the same bank at code 15, so the lock holds Xn2 + Xn3 at code 15 to a
*     third of the period. Unit sides bit 0 1.26u (m = 1), bit 1 1.128u (m = 2), bit 2 1.055u (m = 4), bit
*     3 1.017u (m = 8) on each node, 16.9 um2 a node as round 12c's: with one unit size (1.06u, m = 1, 2, 4,
*     8) the bits' steps at fast were 0.97 / 3.34 / 8.01 / 16.95 % of the UI, each group about 2.3 units'
*     worth a unit less some 1.3 (its shorting gate's and switches' junctions when off, and the next cell's
*     slope), and the step from code 7 to 8 4.8 %; these areas solve w = 2.3 A - 1.3 for binary steps with
*     the total area unchanged (a larger total raised the lock's vbn at slow toward the preset);
*   - Xn4's cap_cmim 3.42u (round 12c: 2.6u, round 13: 3.38u): the locked pair is two thirds of the UI, so
*     the rest of code 15's width, tap 2's cell against tap 1's and the taps' paths, is about a tenth of it,
*     about 0.7 % of the UI for each 0.08u of Xn4's side. Code 15 has a window of about 2.5 % of the UI:
*     at least 75 % with ff devices at 105 C (the row), and at slow a shortest complement of about 110 ps or
*     more, where vupe_txdrv's pre-driver still passes it whole (106 ps stopped the lane bench at slow;
*     docs/failures/lane-slow-code15-short-complement.md); the loop's static error, about -1.2 % of the
*     period with ff devices at 105 C and +1.6 % at slow, spreads code 15 by about 1.9 % of the UI of that.
*     Xs's 1.3u as round 12c's;
*   - no cap on Xn0 (round 13: 2.6u): Xn0's delay is common to both taps, but its edge is Xn2's input, and
*     with ss devices a starved cell's delay follows its input's edge (a banked cell 119 ps after a sharp
*     edge against 161 ps after a banked cell's at slow, the same 172 ps either way at fast: vupe_pwdll's
*     replica on held-vbn decks), so Xn0's cap moved code 15 at slow and not with ff devices. Xn0 at 3.6u /
*     2.6u / 2.0u / 1.6u gave code 15 at slow 78.40 / 77.40 / 76.95 / 76.68 % against 74.01 / 74.00 / 74.10 /
*     74.10 % with ff devices at 1.26 V and 105 C (runs k1-, h2-, x1-, x2- of runs/pwgen-r13-20261224), so
*     without it the window above holds both ends;
*   - held-bit latches: gates N 0.8u / P 0.8u, inverters N 1.5u / P 3u (round 9: 0.5u, 0.6u / 1.2u):
*     d0, d0b, d1, d1b each drive a 2u NMOS and a 4u PMOS gate of the P latch's stacks;
*   - pulse chain: tXc1 NMOS 0.3u / 1u (it sets how long the enable lasts: 300 to 400 ps at slow, longer
*     than a latch flip there, 90 ps) and PMOS 1u / 0.13u (the restore after the falling edge within 60 ps:
*     with both devices at L 1u the tails were still off when the next edge came at slow, note
*     pwgen-r11b-latch-history.md), tXc2 and tXc3 N 1u / P 2u (they drive the 6u PMOS and 3u NMOS tails);
*   - latch stacks: NMOS 2u / 2u / tail 3u, PMOS 4u / 4u / tail 6u (the PMOS stack about as fast as the
*     NMOS one, so that the two nodes of a pair cross together); clamps 0.5u; keepers N 0.3u / P 0.6u
*     (weaker than either stack by about 2, they only hold the pair for the 500 ps between writes);
*   - buffers: N 1.5u / P 3u (a light load on the latch node), then N 5u / P 10u in two fingers (ng = 2,
*     the output on the shared diffusion), which drive xn through the XOR's gates;
*   - XOR transmission gates N 2.5u / P 5u and out inverter N 2.5u / P 4.25u, all in two fingers with xn
*     and out on the shared diffusion (round 12c: one finger, out inverter N 2u / P 3u). xn carries the
*     drains of all four gates; at ss devices a 100 ps complement did not reach the far rail there (out
*     turned 0.11 V short of it at 1.14 V and 105 C: swing 90.6 %, and code 15's width at out 8 to 12 ps
*     under the taps' at slow against within 3 ps at tt; DC-biased scratch decks, run r13h-diag), and the
*     top step at slow and at ss, 1.14 V, -20 C was 4.5 % (runs r13h-slow, r13h-slow-cold; note
*     pwgen-ss-cold-code15-runt.md). Two fingers take about 40 % of the junctions off xn and out; the out
*     inverter's P / N ratio sets bit 1 against bit 0 (at 1.5 bit 0's complement came out about 6 ps
*     narrower than bit 1's at tt, at 2.0 about 6 ps wider; 1.7 lies between).
* What an off bank unit adds: as in round 9, its plate's junctions (the switch's drain, its width x m,
*   and the shorting gate's two 0.3u junctions) and the gate's channel, charged with the node; the cap
*   itself holds no charge.
* Device count: 294 MOS (338 with m; lines 2 x 20, bank 2 x 24 and 8 for the code complements, taps
*   4 x 16, held-bit latches 2 x 8, input inverters 4, pulse chains 4 x 6, latch branches 4 x 10, clamps
*   4 x 4, keepers 2 x 4, buffers 4 x 4, XOR 8, out inverter 2), 20 cap_cmim (64 with m), 24 wire
*   estimates.
* Measured (bench pwgen through signoff sim, schematic: both generators of the slice on one vupe_pwdll, the
*   data lane's code swept, each out loaded by vupe_txdrv, vupe_pad and 1 pF; pw_min / pw_max / largest /
*   smallest step in % of the UI; code 15's smallest complement swing in % of vdd):
*   runs f-* of runs/pwgen-r13-20261224, signoff sim, 2026-12-24; edge_errors 0 and known_answer_ok 1 in
*   each):
*   - tt 47.49 / 76.12 / 2.20 / 1.49, swing 103.0; asym_10 0.23, evenodd 0.16, history 0.11; complement
*     error 0.54 %, shortest complement at code 15 116.5 ps;
*   - slow 46.89 / 77.33 / 2.48 / 1.30, swing 100.4; asym_10 0.29, evenodd 0.19; shortest complement 110.7 ps;
*   - fast 48.99 / 75.85 / 1.96 / 1.65, swing 102.6; asym_10 0.25, evenodd 0.21; shortest complement 117.8 ps;
*   - ff, 105 C at 1.14 V 49.13 / 75.11 / 1.89 / 1.57, swing 102.5; at 1.26 V 49.04 / 75.02 / 1.89 / 1.53,
*     swing 102.5;
*   - ss, 1.14 V, -20 C 45.98 / 76.56 / 2.52 / 1.18, swing 102.8; asym_10 0.22; shortest complement 114.0 ps;
*   - UIs 501.4..502.3 and 497.7..498.5 ps at all six; the forwarded clock's duty at its out (code 8) 49.73 to
*     49.84 %; the loop: vbn 538.3 / 720.2 / 466.6 mV at tt / slow / fast, static error -0.23 / +1.55 / -0.93 %,
*     relock 68 / 115 / 41 ns, creep -0.20 / -0.23 / -0.004 mV, ripple 6.9 / 5.2 / 7.6 mV pp.
*   Not run: the other crossings of 1.14 / 1.26 V and -20 / 105 C (make pwgen-crossings); the lane's own
*   figures on this generator: the README (CI run).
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
xman0ps an0_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xman0pw an0 ac0 an0_pa vdd sg13_lv_pmos w=4u l=0.13u
xman0nw an0 ac0 an0_na vss sg13_lv_nmos w=2u l=0.13u
xman0ns an0_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xmasps as_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xmaspw as an0 as_pa vdd sg13_lv_pmos w=4u l=0.13u
xmasnw as an0 as_na vss sg13_lv_nmos w=2u l=0.13u
xmasns as_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xcas as vss cap_cmim w=1.3u l=1.3u
xman2ps an2_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xman2pw an2 an0 an2_pa vdd sg13_lv_pmos w=4u l=0.13u
xman2nw an2 an0 an2_na vss sg13_lv_nmos w=2u l=0.13u
xman2ns an2_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xman3ps an3_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xman3pw an3 an2 an3_pa vdd sg13_lv_pmos w=4u l=0.13u
xman3nw an3 an2 an3_na vss sg13_lv_nmos w=2u l=0.13u
xman3ns an3_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xman4ps an4_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xman4pw an4 an3 an4_pa vdd sg13_lv_pmos w=4u l=0.13u
xman4nw an4 an3 an4_na vss sg13_lv_nmos w=2u l=0.13u
xman4ns an4_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xcan4 an4 vss cap_cmim w=3.42u l=3.42u
* bank of line a: bottom-plate switch to vss when the bit is 1, plates shorted by a transmission gate when it is 0
xmasw0n2 abk0n2 pw0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xcab0n2 an2 abk0n2 cap_cmim w=1.26u l=1.26u m=1
xmatn0n2 abk0n2 pw0b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp0n2 abk0n2 pw0 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw1n2 abk1n2 pw1 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xcab1n2 an2 abk1n2 cap_cmim w=1.128u l=1.128u m=2
xmatn1n2 abk1n2 pw1b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp1n2 abk1n2 pw1 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw2n2 abk2n2 pw2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xcab2n2 an2 abk2n2 cap_cmim w=1.055u l=1.055u m=4
xmatn2n2 abk2n2 pw2b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp2n2 abk2n2 pw2 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw3n2 abk3n2 pw3 vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xcab3n2 an2 abk3n2 cap_cmim w=1.017u l=1.017u m=8
xmatn3n2 abk3n2 pw3b an2 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp3n2 abk3n2 pw3 an2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw0n3 abk0n3 pw0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xcab0n3 an3 abk0n3 cap_cmim w=1.26u l=1.26u m=1
xmatn0n3 abk0n3 pw0b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp0n3 abk0n3 pw0 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw1n3 abk1n3 pw1 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xcab1n3 an3 abk1n3 cap_cmim w=1.128u l=1.128u m=2
xmatn1n3 abk1n3 pw1b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp1n3 abk1n3 pw1 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw2n3 abk2n3 pw2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xcab2n3 an3 abk2n3 cap_cmim w=1.055u l=1.055u m=4
xmatn2n3 abk2n3 pw2b an3 vss sg13_lv_nmos w=0.3u l=0.13u
xmatp2n3 abk2n3 pw2 an3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmasw3n3 abk3n3 pw3 vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xcab3n3 an3 abk3n3 cap_cmim w=1.017u l=1.017u m=8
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
xmbn0ps bn0_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xmbn0pw bn0 bc0 bn0_pa vdd sg13_lv_pmos w=4u l=0.13u
xmbn0nw bn0 bc0 bn0_na vss sg13_lv_nmos w=2u l=0.13u
xmbn0ns bn0_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xmbsps bs_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xmbspw bs bn0 bs_pa vdd sg13_lv_pmos w=4u l=0.13u
xmbsnw bs bn0 bs_na vss sg13_lv_nmos w=2u l=0.13u
xmbsns bs_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xcbs bs vss cap_cmim w=1.3u l=1.3u
xmbn2ps bn2_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xmbn2pw bn2 bn0 bn2_pa vdd sg13_lv_pmos w=4u l=0.13u
xmbn2nw bn2 bn0 bn2_na vss sg13_lv_nmos w=2u l=0.13u
xmbn2ns bn2_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xmbn3ps bn3_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xmbn3pw bn3 bn2 bn3_pa vdd sg13_lv_pmos w=4u l=0.13u
xmbn3nw bn3 bn2 bn3_na vss sg13_lv_nmos w=2u l=0.13u
xmbn3ns bn3_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xmbn4ps bn4_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xmbn4pw bn4 bn3 bn4_pa vdd sg13_lv_pmos w=4u l=0.13u
xmbn4nw bn4 bn3 bn4_na vss sg13_lv_nmos w=2u l=0.13u
xmbn4ns bn4_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xcbn4 bn4 vss cap_cmim w=3.42u l=3.42u
* bank of line b: bottom-plate switch to vss when the bit is 1, plates shorted by a transmission gate when it is 0
xmbsw0n2 bbk0n2 pw0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xcbb0n2 bn2 bbk0n2 cap_cmim w=1.26u l=1.26u m=1
xmbtn0n2 bbk0n2 pw0b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp0n2 bbk0n2 pw0 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw1n2 bbk1n2 pw1 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xcbb1n2 bn2 bbk1n2 cap_cmim w=1.128u l=1.128u m=2
xmbtn1n2 bbk1n2 pw1b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp1n2 bbk1n2 pw1 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw2n2 bbk2n2 pw2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xcbb2n2 bn2 bbk2n2 cap_cmim w=1.055u l=1.055u m=4
xmbtn2n2 bbk2n2 pw2b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp2n2 bbk2n2 pw2 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw3n2 bbk3n2 pw3 vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xcbb3n2 bn2 bbk3n2 cap_cmim w=1.017u l=1.017u m=8
xmbtn3n2 bbk3n2 pw3b bn2 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp3n2 bbk3n2 pw3 bn2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw0n3 bbk0n3 pw0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xcbb0n3 bn3 bbk0n3 cap_cmim w=1.26u l=1.26u m=1
xmbtn0n3 bbk0n3 pw0b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp0n3 bbk0n3 pw0 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw1n3 bbk1n3 pw1 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xcbb1n3 bn3 bbk1n3 cap_cmim w=1.128u l=1.128u m=2
xmbtn1n3 bbk1n3 pw1b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp1n3 bbk1n3 pw1 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw2n3 bbk2n3 pw2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xcbb2n3 bn3 bbk2n3 cap_cmim w=1.055u l=1.055u m=4
xmbtn2n3 bbk2n3 pw2b bn3 vss sg13_lv_nmos w=0.3u l=0.13u
xmbtp2n3 bbk2n3 pw2 bn3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmbsw3n3 bbk3n3 pw3 vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xcbb3n3 bn3 bbk3n3 cap_cmim w=1.017u l=1.017u m=8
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
xmnbxp xp xp_1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xmpbxp xp xp_1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xmnbxpb1 xpb_1 spb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpbxpb1 xpb_1 spb vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnbxpb xpb xpb_1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xmpbxpb xpb xpb_1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xmnbxq1 xq_1 sq vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpbxq1 xq_1 sq vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnbxq xq xq_1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xmpbxq xq xq_1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xmnbxqb1 xqb_1 sqb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpbxqb1 xqb_1 sqb vdd vdd sg13_lv_pmos w=3u l=0.13u
xmnbxqb xqb xqb_1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xmpbxqb xqb xqb_1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
* xn = not(P xor Q) by four transmission gates: Q passed while P is high, Qb while Pb is high, P while Q is
* high, Pb while Qb is high (each input is once a pass input and once a gate pair)
xmntg0 xn xp xq vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xmptg0 xn xpb xq vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmntg1 xn xpb xqb vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xmptg1 xn xp xqb vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmntg2 xn xq xp vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xmptg2 xn xqb xp vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmntg3 xn xqb xpb vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xmptg3 xn xq xpb vdd sg13_lv_pmos w=5u l=0.13u ng=2
* out = not xn
xmnout out xn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xmpout out xn vdd vdd sg13_lv_pmos w=4.25u l=0.13u ng=2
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
