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
*   xnb/xpb: gate B, NMOS gate on cal, PMOS gate on calb.
*   cwcb: estimated wiring of calb (about 20 um of Metal1 across the two gates), written as the kit's
*     parasitic-capacitance model is (a capacitor times the corner's cap_cpara), since signoff's cell
*     reader does not take the kit's cparasitic subcircuit inside a listed cell.
* Sizes (scratch ac runs: the pad node driven through 50 ohm, vupe_pad on it, vupe_refdiv on ref, out
*   loaded by two vupe_slicer inputs with their clocks held high (evaluate phase, held) and 10 fF of
*   wire):
*   - gate A N 8u / P 12u (ng=2, L 0.13u): at mid-supply both devices have only about vdd/2 of gate
*     drive, so the gate's resistance peaks there. -3 dB from the pad node to out: 4.4 GHz tt,
*     2.6 GHz slow, 7.9 GHz fast; at 1 GHz -0.26 / -0.62 / -0.09 dB and -12 / -19 / -7 degrees
*     (33 / 54 / 19 ps of delay, which the deskew code absorbs). Its price is capacitance on the pad
*     net: the pad node's capacitance at 1 GHz is 225 / 229 / 220 fF with the switch against 191 /
*     202 / 181 fF with both slicers wired straight to the pad. N 6u / P 8u gave 2.0 GHz at slow
*     (-25 degrees at 1 GHz) for 14 fF less; N 8u / P 16u gave 2.8 GHz for 7 fF more.
*   - gate B N 0.5u / P 1u: ref is a DC level held by 7.8 pF of decoupling; out settles to it in well
*     under a word (a few kohm into about 60 fF), and the small gate keeps its junction off out. Run
*     (scratch transient, tt, cal = 1, both slicers clocked on opposite phases, the pad toggling
*     0.3 V <-> 0.9 V at 1 GHz through 50 ohm beside the open gate A): at the slicers' sampling
*     instants out stays 1.5 to 2.5 mV below vref (the pad's edges couple through gate A's off
*     capacitance), about one trim LSB; 2u / 4u for gate B gave 0.3 to 2.7 mV, no better, so the
*     error is that coupling and not gate B's resistance (a quiet line was not run).
*   - inverter N 0.3u / P 0.6u: drives four gates (about 25 fF), static.
* The lane (vupe/lane.py) runs with this block in vupe_rx, so its eye and errors include its cost.
* Ports: in (from the pad), ref (vref), cal (static control, 1 = calibrate), out (to both slicers' in),
*   vdd, vss
.subckt vupe_rxsw in ref cal out vdd vss
xic calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u
xicp calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna in calb out vss sg13_lv_nmos w=8u l=0.13u ng=2
xpa in cal out vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnb ref cal out vss sg13_lv_nmos w=0.5u l=0.13u
xpb ref calb out vdd sg13_lv_pmos w=1u l=0.13u
cwcb calb vss c={2f*cap_cpara}
.ends vupe_rxsw
