* vupe_txdrv: single-ended source-terminated (about 50 ohm) pad driver for the 15 mm trace
* Function: pad follows in (eight inversions, non-inverting). The output impedance, about 50 ohm in
*   both states, is set by kit poly resistors in series with the last stage's drains: at tt they
*   carry 40.0 of the 49.0 ohm pulling up and of the 48.1 ohm pulling down (82 and 83 %), the last
*   stage's on-resistance 9.1 / 8.1 ohm (run Z below). The driver back-terminates the unterminated
*   trace.
* Operation: in (a full-swing CMOS signal from the pulse-width generator) runs through a tapered
*   chain of seven inverters into the last stage. With pad high, xpo is on and pad sees
*   xru + Ron(xpo) to vdd; with pad low, xno is on and pad sees xrd + Ron(xno) to vss. During an
*   edge both halves conduct for a moment; xru + xrd (80 ohm at tt) hold that crowbar current under
*   vdd / 80 ohm = 15 mA.
* Topology:
*   xp1/xn1 .. xp7/xn7: pre-driver, seven inverters tapered by about 1.83 a stage (n1 .. n7); stage
*     7 skewed a little towards the pad's rising edge (below).
*   xpo, xno: last stage, pull-up and pull-down switches, gates together on n7.
*   xru (dp to pad), xrd (dn to pad): one rppd a side, the series resistors that set the impedance.
*   cw*: estimated wiring (below), written as the kit's parasitic-capacitance model is (a capacitor
*     times the corner's cap_cpara), since signoff's cell reader does not take the kit's cparasitic
*     subcircuit inside a cell.
* Runs (scratch ngspice decks of this netlist, 2026-12-21, the schematic; corners as signoff's
*   headers give them: tt = mos_tt res_typ cap_typ 1.2 V 25 C, slow = mos_ss res_wcs cap_wcs
*   1.14 V 105 C, fast = mos_ff res_bcs cap_bcs 1.26 V -20 C; estimated wiring only, not extracted;
*   no mismatch runs). "The previous build" below is this cell as it stood before (five rppd
*   w=22u l=0.5u a side, last stage 400u / 144u, nine pre-driver stages), in the same decks:
*   Z: in held at vdd (pull-up) or 0 (pull-down), pad forced by a DC source; large-signal
*      R = (vdd - vdd/2) / I (pull-up) and (vdd/2) / I (pull-down) at pad = vdd/2, each part from
*      the voltage at dp / dn; small-signal Z = 1/Y at 1 MHz, pad at vdd/2, each part from the ac
*      voltage at dp / dn.
*   R: the kit's rppd alone, w=5u at l=0.5u and l=1.0u; the heads are the intercept at l = 0.
*   T: PRBS7 NRZ at 2 Gb/s (270 bits; currents and supply energy over the last 262 UI, the eye over
*      259) from sg13g2_buf_4 into in, pad on vupe_pad + 15 fF (vupe_tx's wire) into
*      bench/channel.spice's channel_15mm, far end open on a vupe_pad, neighbours 50 ohm at the near
*      end and a vupe_pad at the far end; 0 V sense sources in a copy of this netlist in series with
*      xru and xrd; the driver on its own supply. Variants with the same deck:
*      T375: pulse-width shaped, each UI the bit for 375 ps and then its complement (the width of
*        pulse-width code 6 at the driver's input at tt, tests/cases/model_tt.json pw_s, the code
*        the lane runs at tt), as the PWL into the same kit buffer; T275: the same at 275 ps (55 %,
*        the specification's shortest pulse width); T-ones: every bit a one at 275 ps (two edges a
*        UI, the largest rms of these patterns); T-clock: 1010 NRZ (the forwarded clock);
*        T-hot: T-ones over 400 bits with the kit's thermal network switched on in xru and xrd
*        (sw_et=1 on a copy of the instance lines; node dt of each is its temperature rise).
*   P: in from two kit inv_2 (40 ps source edges) into vupe_pad + 50 ohm to vdd/2 || 1 pF; a
*      125 ps pulse (and at slow also 140 ps) of each sense after a long run.
*   C: in driven by a 40 ps ramp from an ideal source (charge over the swing / vdd) and at 1 MHz.
*   L: the lane deck of vupe/lane.py (write_deck) with this netlist in every vupe_txdrv, at tt and
*      slow on the codes of the CI run of d73cf95 (pulse width 6, deskew 49, trims 22 / 23 at tt; 4,
*      28, 18 / 21 at slow), the neighbours NRZ (not the model's shaped ones at their worst lags),
*      130 bits sent, 123 compared, 0 errors in each; eye at the slicer input, the data lane's
*      energy over the compared bits.
* Sizes:
*   xru, xrd rppd w=5u l=0.5u: 40.0 ohm each at tt, 42.0 slow, 37.8 fast (run R; -5.4 / +5.0 %).
*     l=0.5u is the shortest body the layout rules allow (SG13G2 Layout Rules, Section 6.3 Rppd,
*     Rppd.e), where the contact heads have their largest share: 14.05 ohm of the 40.0 at tt (35 %;
*     12.99 of 42.0 slow, 14.65 of 37.8 fast; run R). The heads (the kit's rz = 35e-6/w ohm each,
*     moved by no corner, -950 ppm/K) hold the resistor's spread to half the body's (rsh 260 ohm/sq
*     tt, 286 wcs, 234 bcs, +170 ppm/K); a longer, body-dominated resistor widened the impedance's
*     spread (docs/failures/txdrv-body-resistor.md). The heads' figure is a target only (SG13G2
*     Process Specification, Section 2.8 Rppd, RCRPPD 35 ohm*um, no min or max): 14 of the 49 ohm
*     at tt rest on a figure with no stated tolerance: a head resistance 20 % off would move the
*     impedance by 2.8 ohm at every corner, which the spread below does not include.
*     Width, by the kit's current density: SG13G2 Process Specification, Section 2.8 Rppd, Max.
*     Current Density IMRPPD, 1.2 mA/um (11 years at 105 C), given with no measurement condition.
*     It is judged here by the rms current: the resistor's thermal time constant in the kit's
*     model is 40.1 ns (80 UI) at w=5u l=0.5u (41.9 ns at the previous build's w=22u), from the
*     thermal network of res_rppd in libs.tech/ngspice/models/resistors_mod.lib, an r3_cmc model
*     (libs.tech/verilog-a/r3_cmc/r3_cmc.va: gth = gth0 + gthp p + gtha a + gthc (c1 + c2), cth =
*     cth0 + cthp p + ctha a, a = l w and p = 2 l + 2 w in um on the instance's leff, weff): gtha
*     6e-6 W/K/um^2, gthp 2e-6 W/K/um, gth0 = gthc = 1e-12, ctha 594e-15 s*W/K/um^2, cthp = cth0
*     = cthc = 0, so gth = 37.0 uW/K (27 K/mW), cth = 1.49 pJ/K, tau = cth / gth. The network is
*     off in the kit's rppd unless an instance sets sw_et=1 (the subcircuit's default sw_et=0), so
*     no other run here heats the resistor. An edge's 50 ps peak cannot heat a body that settles in
*     80 UI: the body is held to IMRPPD by its rms current, and the contacts (SG13G2 Process
*     Specification, Section 2.15 Maximum Current Densities, JMAXCNT 0.3 mA a contact) by the mean
*     of |i|. Runs, xrd (the larger) / xru where it matters, in mA and mA/um of the 5 um width:
*     - T-ones at fast, the largest: rms 5.04 (1.01 mA/um, 84 % of IMRPPD), 5.05 at most through a
*       first-order low-pass of tau (the body's own averaging); mean of |i| 3.43 in xru; peak 15.5.
*       T-hot: the body of xrd rises 25.7 K (xru 20.6 K), its ripple 0.32 K over the last 20 UI;
*       17.3 K at slow (rms 3.93). The previous build's xrd1 rose 1.7 K in the same run (rms 5.59 mA
*       on 22 um).
*     - T375 (the lane's code 6): rms 4.34 (0.87) fast, 3.91 (0.78) tt, 3.18 (0.64) slow; mean of
*       |i| 2.70 fast; peak 17.0 fast. T-clock at fast: rms 4.35 (0.87), mean of |i| 2.68.
*     - T at fast: rms 3.19 (0.64), mean of |i| 1.44; peak 18.0 mA (3.6 mA/um, 3.0 times IMRPPD,
*       on an edge of about 50 ps; not the criterion, above).
*     Contacts: the largest mean of |i|, 3.43 mA (T-ones, fast), needs 12 contacts on each head; a
*     row across a 5 um head holds 14 (SG13G2 Layout Rules, Section 5.14 Cont: Cnt.a 0.16 um,
*     Cnt.b 0.18 um, Cnt.d 0.07 um). No layout exists yet.
*   xpo w=240u (48 fingers), xno w=86u (22 fingers), L 0.13u: Ron 9.1 / 8.1 ohm at tt (pull-up /
*     pull-down, run Z, large-signal), 12.6 / 11.4 slow, 6.4 / 6.9 fast: the MOS carry 17 to 18 %
*     of the impedance at tt. PMOS/NMOS 2.8 matches the two states within 1.2 ohm. The width is
*     the energy's trade against the spread: the previous build's 400u / 144u (with nine stages to
*     drive it) held the spread to 8.5 ohm small-signal at 1.60 pJ a bit more at tt (T375, below);
*     200u / 72u (one rppd w=5u a side, seven stages of 1.78, the build before the previous one)
*     spread it over 46.2 .. 61.3 ohm small-signal (run Z), 0.30 pJ a bit below this one (T375).
*   Output impedance, run Z, pull-up / pull-down (MOS part + resistor part):
*     large-signal at mid-swing: tt 49.0 / 48.1 (9.1 + 40.0 / 8.1 + 40.0), slow 54.5 / 53.3
*       (12.6 + 42.0 / 11.4 + 42.0), fast 44.2 / 44.7 (6.4 + 37.8 / 6.9 + 37.8) ohm;
*     small-signal at mid-swing: tt 49.9 / 49.3 (10.0 + 40.0 / 9.3 + 40.0), slow 56.5 / 56.5
*       (14.6 + 42.0 / 14.5 + 42.0), fast 44.6 / 45.4 (6.8 + 37.8 / 7.5 + 37.8) ohm.
*     Spread over the corners: 11.9 ohm small-signal (44.6 .. 56.5), of which the resistors carry
*     4.2 ohm and the MOS 7.7; 10.3 ohm large-signal (44.2 .. 54.5), resistors 4.1, MOS 6.2. The
*     previous build: 46.9 .. 55.4 ohm small-signal (8.5; resistors 4.7, MOS 3.8), 46.7 .. 54.9
*     large-signal.
*   What the spread costs: the source resistance sits in series with the trace's RC low-pass
*     (137 ohm, 1.92 pF), so a lower impedance gives the better eye, and the rising and falling
*     edges must cross at the far end at the same phase (stage 7, below). Run T, eye at the far pad
*     against vdd/2 (vupe/measure.py's eye), this build against the previous one:
*     tt 0.958 UI / 868 mV (0.955 / 848), slow 0.935 / 788 (0.930 / 775), fast 0.968 / 944
*     (0.965 / 920); at the near pad tt 0.981 / 815 (0.979 / 794), slow 0.962 / 735 (0.957 / 721),
*     fast 0.987 / 892 (0.986 / 866). T375, far pad: tt 0.889 / 917 (0.895 / 901), slow 0.932 /
*     801 (0.923 / 791), fast 0.867 / 975 (0.878 / 962): narrower than the previous build's at tt
*     and fast with the shaping, wider at slow. The pad's edges in run T, 20-80 % of vdd,
*     mean of the edges that cross both, rise / fall: tt 216 / 213 ps (228 / 231), slow 238 / 236
*     (245 / 248), fast 186 / 193 (207 / 216).
*   Pre-driver taper 1.83 over seven stages (P/N 2.33 in stages 1 to 6): a 125 ps pulse at in (the
*     complement part at the longest pulse-width code) reaches at pad, high / low pulse: tt 1.00 /
*     0.99, slow 0.83 / 0.91, fast 1.01 / 1.01 (run P); a 140 ps pulse at slow 0.98 / 0.97. The
*     previous build's nine stages reached 0.94 / 0.94 at slow for 125 ps (0.99 / 0.99 for 140 ps);
*     nine stages of 1.6 into this last stage reach 0.95 / 0.95 at slow but take 0.45 pJ a bit more
*     at tt (T375: 3.56 pJ against 3.11; docs/failures/txdrv-taper.md).
*   Stage 7, xp7 w=121.47u / xn7 w=60.72u (P/N 2.0; the taper's 131.2u / 56.2u with the NMOS
*     times 1.08 and the PMOS divided by 1.08): n7 falls a little faster than it rises, so the pad
*     rises a little sooner and falls later. With P/N 2.33 in stage 7 too, the far pad's rising
*     edges crossed vdd/2 17.8 ps after its falling edges at slow (mean phase in the folded eye;
*     10.0 tt, 7.4 fast; run T), and the slow eye was 0.923 UI, below the previous build's
*     (docs/failures/txdrv-seven-stage-rise-fall.md); with the skew 11.8 ps at slow, 5.8 tt, 4.4
*     fast (the previous build 13.2, 5.4, 3.4). The skew is the smallest that keeps run T's slow
*     eye at or above the previous build's: in the lane the transmit and receive paths put the
*     slicer input's rising crossings 46 ps (tt) and 54 ps (slow) before its falling ones with the
*     previous build (15 ps of it at the far pad), so the same skew works against the lane there.
*     Run L, eye at the slicer input: this build tt 0.666 UI / 640 mV, slow 0.705 / 501; the
*     previous build 0.664 / 623, 0.713 / 487; stage 7 unskewed 0.675 / 642, 0.717 / 501; skewed
*     by 1.25 0.649 / 638, 0.683 / 497 (docs/failures/txdrv-stage7-skew-lane.md). Skewing every
*     stage from the second overshot and lost the 125 ps low pulse at slow
*     (docs/failures/txdrv-seven-stage-skew.md).
*     Delay in -> pad at vdd/2, rise / fall (run P): tt 263 / 264 ps, slow 357 / 357 ps, fast 200 /
*     201 ps (previous build 311 / 311, 421 / 419, 237 / 238); pad 10-90 %, rise / fall: tt 70 / 76
*     ps, slow 78 / 84 ps, fast 65 / 71 ps (previous build 76 / 88, 81 / 93, 71 / 83).
*   xp1/xn1 w=3.5u/1.5u: input capacitance 9.9 fF at tt (run C, charge over a full swing; 9.5
*     slow, 10.4 fast; 7.6 fF small signal at in = 0, tt), the load the pulse-width generator's
*     output inverter sees; the same as the previous build's.
*   Energy: the driver's own supply, vdd times its mean current over 2 Gb/s (run T and its
*     variants), this build against the previous one, pJ a bit:
*     T375 (code 6): tt 3.11 (4.71), slow 1.95 (2.91), fast 3.59 (5.42);
*     T (NRZ): tt 1.37 (1.91), slow 1.21 (1.68), fast 1.54 (2.16);
*     T275 (55 %): tt 3.30 (4.90), slow 2.84 (4.23), fast 3.80 (5.62).
*     At tt on code 6 the driver takes 1.60 pJ a bit less than the previous build. The data lane
*     (vupe_tx and vupe_rx; the specification's stretch limit 6 pJ a bit at tt), run L: 5.00 pJ a
*     bit at tt (the previous build 6.59; the lane bench of the CI run of d73cf95 6.60), 4.20 at slow
*     (5.58). The lane bench gives the figure: 5.00 / 4.21 / 5.75 at tt / slow / fast with this build
*     (the CI run of 1f9dd23, README.md).
*   Estimated wiring (Metal2 at 0.169 fF/um, the kit's OpenROAD platform's setRC.tcl), from a
*     floorplan of the last stage as one PMOS row of 48 fingers and one NMOS row of 22, at about
*     1.25 um a finger, the pre-driver beside it and the two resistors between the last stage and
*     the pad: n7 15.6 fF (the last stage's gates, about 92 um), dp 11.8 fF (the drain strap along
*     the PMOS row, 60 um, and 10 um to xru), dn 6.3 fF (27.5 um and 10 um to xrd), n6 8.2 fF
*     (stage 7, 21 + 18 fingers, about 49 um); not extracted.
* Ports: in (CMOS in, about 10 fF), pad (to vupe_pad and the trace: about 50 ohm source),
*   vdd, vss. pad swing into the unterminated trace is rail to rail after the trace settles.
.subckt vupe_txdrv in pad vdd vss
xp1 n1 in vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
xn1 n1 in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp2 n2 n1 vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=1
xn2 n2 n1 vss vss sg13_lv_nmos w=2.74u l=0.13u ng=1
xp3 n3 n2 vdd vdd sg13_lv_pmos w=11.71u l=0.13u ng=2
xn3 n3 n2 vss vss sg13_lv_nmos w=5.02u l=0.13u ng=1
xp4 n4 n3 vdd vdd sg13_lv_pmos w=21.43u l=0.13u ng=4
xn4 n4 n3 vss vss sg13_lv_nmos w=9.18u l=0.13u ng=2
xp5 n5 n4 vdd vdd sg13_lv_pmos w=39.2u l=0.13u ng=8
xn5 n5 n4 vss vss sg13_lv_nmos w=16.8u l=0.13u ng=4
xp6 n6 n5 vdd vdd sg13_lv_pmos w=71.71u l=0.13u ng=14
xn6 n6 n5 vss vss sg13_lv_nmos w=30.73u l=0.13u ng=8
xp7 n7 n6 vdd vdd sg13_lv_pmos w=121.47u l=0.13u ng=24
xn7 n7 n6 vss vss sg13_lv_nmos w=60.72u l=0.13u ng=15
xpo dp n7 vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48
xno dn n7 vss vss sg13_lv_nmos w=86u l=0.13u ng=22
xru dp pad vss rppd w=5u l=0.5u
xrd dn pad vss rppd w=5u l=0.5u
cwn6 n6 vss c={8.2f*cap_cpara}
cwn7 n7 vss c={15.6f*cap_cpara}
cwdp dp vss c={11.8f*cap_cpara}
cwdn dn vss c={6.3f*cap_cpara}
.ends vupe_txdrv
