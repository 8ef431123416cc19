* vupe_rxsw: slicer input switch for offset calibration
* Function: out = in while cal = 0 (the lane's data reach both slicers); out = ref while cal = 1, with in
*   open, so both slicers see in = ref and the training logic can search their trim codes in the field.
* Operation: two kit-MOS transmission gates share out. Gate A (in to out) conducts while cal = 0, gate B
*   (ref to out) while cal = 1; calb = not cal comes from a small inverter inside the block, so the one
*   pin cal sets both. cal is static outside calibration, so no clock reaches the gates.
* Topology:
*   xic/xicp: inverter cal -> calb.
*   xna/xpa: gate A, NMOS gate on calb, PMOS gate on cal; in on the drain side (the inner diffusion of
*     the two fingers), so the pad net carries the smaller junction.
*   xnb/xpb: gate B, NMOS gate on cal, PMOS gate on calb; out on the drain side (the inner diffusion),
*     so out carries the smaller junction of gate B.
*   cwcb: estimated wiring of calb (about 20 um of Metal1 across the two gates), written as the kit's
*     parasitic-capacitance model is (a capacitor times the corner's cap_cpara), since signoff's cell
*     reader does not take the kit's cparasitic subcircuit inside a listed cell.
* Why gate B is not small: both slicers kick out (their input pairs' gate charge moves with x, y and
*   the tail node at each clock edge; with the clocks complementary one slicer evaluates while the
*   other resets), and what the kick leaves on out at the instant of decision depends on the
*   impedance behind out. In mission mode that is gate A and the pad with the channel behind it; in
*   calibration it is gate B and vref (7.8 pF). With gate B at N 0.5u / P 1u (its first size, chosen
*   for settling only) out sat 110 mV below vref 30 ps after cke's edge and still 50 mV below 250 ps
*   later, against -1 .. +16 mV about vref in mission mode (scratch transient of the front-end deck, tt,
*   code 16); the thresholds under cal were +63.6 / +30.0 mV (even / odd slicer) against -8.6 / -9.0 mV
*   in mission mode, and the search under cal ran both trims to code 0, the end of their range (front
*   end of vupe/frontend.py, tt, 2026-12-20). Gate B now holds out near vref as gate A and the pad do:
*   the thresholds move by at most 1.2 mV between the modes at tt and fast and 3.1 mV at slow (the
*   table below).
* Sizes:
*   - gate A N 8u / P 12u (ng=2, L 0.13u): at mid-supply both devices have only about vdd/2 of gate
*     drive, so the gate's resistance peaks there; its bandwidth is below.
*   - gate B N 4u / P 6u (ng=2, L 0.13u), out on the inner diffusion. Scratch transients of the front
*     end, tt, code 16, cal = 1, vd = 0 (out 30 / 130 / 280 ps after cke's edge; mission mode, gate B
*     off: 597 / 614 / 595 mV): N 0.5u / P 1u 491 / 542 / 551 mV; N 2u / P 3u 588 / 608 / 595 mV;
*     N 4u / P 6u 596 / 611 / 595 mV (out or ref on the inner diffusion alike); N 8u / P 12u
*     596 / 611 / 593 mV,
*     and the same with a kit MIM of 150 fF and 50 ohm of kit rppd between gate B and ref (a copy of
*     the pad and the line) 596 / 611 / 593 mV: the RC copy adds nothing, so it is not built. Bandwidth
*     (below) falls with gate B's junction on out: both slicers with the clocks apart, -3 dB at tt
*     3.67 GHz with N 0.5u / P 1u, 3.45 GHz with N 4u / P 6u and ref on the inner diffusion, 3.52 GHz
*     with out on it.
*   - inverter N 0.3u / P 0.6u: drives four gates (about 20 fF), static; calb's wire 4 fF (the longer
*     run past the larger gate B).
* Bandwidth, pad node to out, -3 dB (scratch ac runs: the pad node driven through the slicer bench's
*   50 ohm kit rppd, vupe_pad on it, vupe_refdiv on ref, out loaded by two vupe_slicer inputs at trim
*   code 16 and 9 fF of wire, vupe_rx's estimate; 2026-12-20):
*     one slicer's clock held high and the other's low (as the complementary clocks leave them):
*       tt 3.52 GHz, slow 2.06 GHz, fast 6.45 GHz (gate B N 0.5u / P 1u: 3.67 / 2.18 / 6.68 GHz);
*     both clocks held high (evaluate): tt 2.99 GHz, slow 1.80 GHz, fast 5.36 GHz (3.11 / 1.90 / 5.58);
*     both held low (reset), gate B N 0.5u / P 1u: 4.54 / 2.60 / 8.62 GHz.
*   At 1 GHz, one clock high and one low: -0.40 dB and -15.3 degrees at tt, -0.98 dB and -24.5 degrees
*   at slow (42 / 68 ps of delay, which the deskew code absorbs).
* Thresholds in the two modes (the front end of vupe/frontend.py: a DC level behind 50 ohm, vupe_pad,
*   channel_15mm with quiet neighbours, vupe_rx without its deskew line, both slicers on complementary
*   1 GHz clocks; no mismatch; scratch runs of 2026-12-20): in - ref at which q flips, even / odd
*   slicer, mV, at trim code 16 and at the code the search finds under cal; shift = mission - cal:
*            code 16: cal     mission      shift        found  cal          mission      shift
*   tt       -9.45/-9.85  -8.50/-8.65  +0.95/+1.20    21/21  -1.15/-1.50  -0.70/-0.90  +0.45/+0.60
*   slow     -2.35/-6.05  -5.10/-6.30  -2.75/-0.25    17/21  -0.45/-1.15  -3.50/+0.10  -3.05/+1.25
*   fast    -10.70/-10.70 -9.75/-9.95  +0.95/+0.75    21/21  -0.55/-0.55  -0.10/-0.30  +0.45/+0.25
*   The mission column at the code found is the residual the calibration leaves: at most 3.5 mV
*   (slow, even slicer). With gate B at N 0.5u / P 1u: code 16 cal +63.6/+30.0, mission -8.6/-9.0 mV
*   at tt (the search ran both to code 0, leaving -32.6/-32.2 mV in mission mode), +102.6/+74.0
*   against -5.4/-6.8 at slow (code 0 and 0, leaving -24.2/-25.2), +11.6/-8.2 against -9.8/-10.2 at
*   fast (codes 9 and 21, leaving -21.8/-2.8). With gate B at N 8u / P 12u (ref on the inner
*   diffusion), slow: code 16 cal -3.65/-4.50, mission -4.50/-5.70; found 19/19, cal -0.10/-0.90,
*   mission -0.90/-2.15 mV: a closer match at slow, for more capacitance on out (-3 dB with both
*   clocks high 2.73 / 1.63 / 4.96 GHz at tt / slow / fast against 2.99 / 1.80 / 5.36), not built.
*   In the front end the slicers' own threshold at code 16 is -8.5 to -10 mV (kickback on rxin and
*   vref with both slicers on rxin) against +1.7 to +2.9 mV on the slicer bench: the search finds
*   code 21 (17 to 21 at slow), which uses about half of the trim's upward range before mismatch.
* The lane (vupe/lane.py) runs with this block in vupe_rx, so its eye and errors include its cost.
* Ports: in (from the pad), ref (vref), cal (static control, 1 = calibrate), out (to both slicers' in),
*   vdd, vss
.subckt vupe_rxsw in ref cal out vdd vss
xic calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u
xicp calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna in calb out vss sg13_lv_nmos w=8u l=0.13u ng=2
xpa in cal out vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnb out cal ref vss sg13_lv_nmos w=4u l=0.13u ng=2
xpb out calb ref vdd sg13_lv_pmos w=6u l=0.13u ng=2
cwcb calb vss c={4f*cap_cpara}
.ends vupe_rxsw
