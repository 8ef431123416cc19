* vupe_rxsw: slicer input switch for offset calibration
* Function: out = in while cal = 0 (the lane's data reach both slicers); out = ref while cal = 1, with in
*   open, so both slicers see in = ref and the training logic can search their trim codes in the field.
* Operation: two kit-MOS transmission gates share out. Gate A (in to out) conducts while cal = 0, gate B
*   (ref to out) while cal = 1; calb = not cal comes from a small inverter inside the block, so the one
*   pin cal sets both. cal is static outside calibration, so no clock reaches the gates.
* Topology:
*   xic/xicp: inverter cal -> calb.
*   xna/xpa: gate A, NMOS gate on calb, PMOS gate on cal; in on the devices' drain terminal.
*   xnb/xpb: gate B, NMOS gate on cal, PMOS gate on calb; out on the devices' drain terminal.
*   cwcb: estimated wiring of calb (about 20 um of Metal1 across the two gates), written as the kit's
*     parasitic-capacitance model is (a capacitor times the corner's cap_cpara), since signoff's cell
*     reader does not take the kit's cparasitic subcircuit inside a listed cell.
* Why gate B is as large as gate A: both slicers kick out at each clock edge (their input pairs' gate
*   charge moves with x, y and the tail node), and what the kick leaves on out at the instant of decision
*   depends on the impedance behind out: gate A and the pad in mission mode, gate B and vref under cal.
*   vupe_rx puts the slicers' ref behind a second vupe_rxsw (gate A on, from vref), so that the kick meets
*   the same switch on both inputs; gate B then matches gate A, and the threshold found under cal holds in
*   mission mode (below). With gate B at N 4u / P 6u and gate A at N 24u / P 36u, before the reference path,
*   the 24u-pair slicer's threshold at code 16 was +32.9 mV under cal and +7.9 mV in mission mode (tt, -20 C).
* Sizes:
*   - gates A and B N 24u / P 36u (6 fingers, L 0.13u): each device passes vdd / 2 with only about vdd / 2
*     of gate drive, so a gate's resistance peaks there, and most at ss, 1.14 V, -20 C, where both
*     thresholds are about 0.48 V: a DC run at vdd / 2 (scratch) gave 0.55 kohm there (0.19 tt, 0.30
*     slow, 0.11 fast); at N 8u / P 12u, the size before, 2.37 kohm there (0.53 tt, 0.89 slow, 0.29 fast),
*     and at N 4u / P 6u 6.45 kohm.
*   - inverter N 0.3u / P 0.6u: drives calb, two gates (xna's and xpb's, 60 um, about 0.15 pF), static;
*     calb's wire 8 fF (the run past both gates).
* Bandwidth, pad node to out, -3 dB (scratch deck rxswbw.sp of runs/receive-cold-20261223: the pad node
*   driven through the slicer bench's 50 ohm kit rppd, vupe_pad on it, vupe_refdiv on ref, out loaded by
*   two vupe_slicer inputs at trim code 16, one clock held high and one low, and 9 fF of wire; 2026-12-23):
*   tt 4.01 GHz, slow 2.69, fast 5.82; at -20 / 105 C: tt 3.38 / 4.87, ss (1.14 V) 0.95 / 2.69, ff (1.26 V)
*   5.82 / 6.65. The gates before (N 8u / P 12u and N 4u / P 6u): 0.67 GHz at ss, 1.14 V, -20 C and 1.94 at
*   slow with the 16u-pair slicers of then, 0.53 and 1.56 GHz with the present slicers.
* Thresholds at trim code 16 (the front end of vupe/frontend.py: a DC level behind 50 ohm, vupe_pad,
*   channel_15mm with quiet neighbours, vupe_rx without its deskew line, both slicers on complementary 1 GHz
*   clocks; no mismatch; the search off; scratch runs of 2026-12-23), even / odd slicer, mV:
*            cal           mission
*   tt       -1.11/-1.00   -0.06/-0.64
*   slow     -0.52/-0.28   -0.53/-1.00
*   fast     -0.76/-0.76   +1.23/+0.76
*   ss,-20C  -1.35/-0.88   -1.58/-0.41
*   mission - cal, the residual the calibration leaves, within 2.0 mV.
* The lane (vupe/lane.py) runs with this block in vupe_rx, so its eye and errors include its cost.
* Ports: in (from the pad), ref (vref), cal (static control, 1 = calibrate), out (to both slicers' in),
*   vdd, vss
.subckt vupe_rxsw in ref cal out vdd vss
xic calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u
xicp calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna in calb out vss sg13_lv_nmos w=24u l=0.13u ng=6
xpa in cal out vdd sg13_lv_pmos w=36u l=0.13u ng=6
xnb out cal ref vss sg13_lv_nmos w=24u l=0.13u ng=6
xpb out calb ref vdd sg13_lv_pmos w=36u l=0.13u ng=6
cwcb calb vss c={8f*cap_cpara}
.ends vupe_rxsw
