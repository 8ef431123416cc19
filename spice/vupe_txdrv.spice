* vupe_txdrv: single-ended source-terminated (about 50 ohm) pad driver for the 15 mm trace
* Function: pad follows in (twelve inversions, non-inverting). The output impedance, about 50 ohm in
*   both states, is set by kit poly resistors in series with the last stage's drains: at tt they
*   carry 40.0 of the 49.0 ohm pulling up and of the 48.1 ohm pulling down (82 and 83 %), the last
*   stage's on-resistance 9.1 / 8.1 ohm (run Z below). The driver back-terminates the unterminated
*   trace.
* Operation: in (a full-swing CMOS signal from the pulse-width generator) runs through a tapered
*   chain of eleven inverters into the last stage. With pad high, xpo is on and pad sees
*   xru + Ron(xpo) to vdd; with pad low, xno is on and pad sees xrd + Ron(xno) to vss. During an
*   edge both halves conduct for a moment; xru + xrd (80 ohm at tt) hold that crowbar current under
*   vdd / 80 ohm = 15 mA.
* Topology:
*   xp1/xn1 .. xp11/xn11: pre-driver, eleven inverters (n1 .. n11): six steps of about 1.36 from a
*     first stage of 3.25u / 1.75u, then the nine-stage build's last five stages (steps of 1.59),
*     P/N 2.0 from the second stage, the first stage's ratio set so that it and the second pass a
*     pulse of either sense at its width (below); every MOS of the pre-driver in an even number of
*     fingers.
*   xpo, xno: last stage, pull-up and pull-down switches, gates together on n11.
*   xru (dp to pad), xrd (dn to pad): one rppd a side, the series resistors that set the impedance.
*   cw*: estimated wiring (below), written as the kit's parasitic-capacitance model is (a capacitor
*     times the corner's cap_cpara), since signoff's cell reader does not take the kit's cparasitic
*     subcircuit inside a cell.
* Builds named below: "the nine-stage build" is this cell as it stood before this one (nine stages
*   of 1.59 from 3.29u / 1.71u behind the same last stage, resistors and wiring of the big end;
*   commit a76f1fc); "the seven-stage build" the one before that (the same
*   last stage and resistors behind seven stages tapered 1.83 from 3.5u / 1.5u, P/N 2.33, stage 7
*   skewed by 1.08, odd finger counts in its small stages; commit f761675); "the wide build" the
*   one before it (five rppd w=22u l=0.5u a side, last stage 400u / 144u, nine pre-driver stages).
* The eleven-stage pre-driver (runs/txdrv-fast-20261222: scratch decks of 2026-12-22 on the same
*   corner headers, the schematic, the nine-stage build in the same decks; its pulse deck P is run P2
*   below with pulses of 105 to 200 ps; pass ratio into the channel over the same driver's 200 ps value):
*   - why: the clock-referenced pulse-width generator's top code at slow sends complements of 110 to
*     111 ps to in, where the nine-stage build's pass ratio rose 2 % a ps (0.820 / 0.906 at 110 ps,
*     high / low), and the lane's pulse records at code 15 were not time-invariant to 1 % (lane bench
*     at slow: docs/failures/lane-slow-code15-short-complement.md). A pulse near the chain's edge
*     time loses about 1.1 ps of its width a stage at a fanout of 1.2 to 1.36 and 2.5 to 4 ps at 1.59
*     (node decks d0 to d3), so the small end takes more, lower steps and the big end, which sets the
*     impedance and the energy, stays;
*   - run P-slow, 105 / 110 / 115 / 120 ps at in (high / low): 0.852 / 0.857, 0.925 / 0.915, 0.950 /
*     0.938, 0.962 / 0.951 (the nine-stage build 0.023 / 0.803, 0.820 / 0.906, 0.926 / 0.937, 0.952 /
*     0.951); at tt and fast (P-tt, P-fast) 0.982 or more and 0.995 or more at 110 ps, within 0.003
*     of the nine-stage build. 0.95 for both senses at 110 ps was not reached by any pre-driver tried
*     within +0.25 pJ a bit (docs/failures/txdrv-110ps-slow.md); at code 15 in the lane at slow the
*     pulse records' last UI is 0.56 % of their peaks with this build (bench lane, run t11f-lane-slow)
*     against 1.08 % with the nine-stage build (run r12c2-lane-slow);
*   - energy, run E2 (T375 at tt): 3.591 pJ a bit against 3.511 (+0.08); impedance, runs Z-slow /
*     Z-tt / Z-fast: the nine-stage build's to 0.01 ohm (the pre-driver only sets the gate n11 to a
*     rail); input capacitance 8.98 fF at tt (C-tt, the same); delay in -> pad into the channel at
*     slow 453.5 / 459.4 ps rising / falling (398.0 / 401.6);
*   - sizes: xp1/xn1 3.25u / 1.75u (two fingers each), then 4.54 / 2.27, 6.18 / 3.09, 8.42 / 4.21,
*     11.47 / 5.74, 15.62 / 7.81 (4 / 2 fingers), 21.28 / 10.64 (4 / 2) for the six steps of 1.36,
*     then 33.82 / 16.91 (6 / 4), 53.76 / 26.88 (10 / 6), 85.45 / 42.72 (18 / 10), xp11/xn11 135.82 /
*     67.91 (28 / 16): stages 7 to 11 are the nine-stage build's 5 to 9 to within 1 %; fingers by the even rule
*     below (PMOS 2 * round(w / 10u), NMOS 2 * round(w / 8u), at least 2);
*   - wiring by the rule below: n11 15.6 fF (the last stage's gates), n10 10.1 fF (stage 11, 44
*     fingers), n9 6.8 fF (stage 10, 28 fingers), dp 11.8 and dn 6.3 fF.
*   The nine-stage build's figures below (runs of 2026-12-22 and 2026-12-21) are kept for what they
*   show of the last stage, the resistors and the impedance, which this cell keeps; where they say
*   "this build", "this netlist" or "nine stages" they mean the nine-stage build, and its gate n9 is
*   this cell's n11.
* Runs of 2026-12-22 (runs/txdrv-taper-20261222, scratch ngspice decks on the corner headers that
*   signoff writes, the schematic; this netlist and the seven-stage build in the same deck; tt =
*   mos_tt res_typ cap_typ 1.2 V 25 C, slow = mos_ss res_wcs cap_wcs 1.14 V 105 C, fast = mos_ff
*   res_bcs cap_bcs 1.26 V -20 C; estimated wiring only, not extracted; no mismatch runs):
*   P2: in from two kit inv_2 (40 ps source edges; the source widths set so that the width at in,
*      between its vdd/2 crossings, is the nominal one within 0.5 ps), pulses of 110, 120, 125,
*      130, 140 and 200 ps, each sense after 4 ns of the other level, then a 4 ns step each way;
*      each driver twice, pad on vupe_pad + 15 fF (vupe_tx's wire) into channel_15mm as in run T
*      ("channel"), and pad on vupe_pad + 50 ohm to vdd/2 || 1 pF as in run P ("p50"). Pass
*      ratio p50: the pad's excursion from the level before the pulse over the settled swing.
*      Pass ratio channel: the pad's excursion over the excursion of the same deck's two step
*      records superposed at the pulse's two input crossings (the pad's pulse if the driver passed
*      both edges whole; the line's own filtering divides out), given over its value at 200 ps
*      (0.963 to 0.978 at slow, 0.98 to 0.99 tt, 0.99 fast: the superposition of a non-linear driver
*      and pad is not exact even for a pulse passed whole). Delays: in's vdd/2 crossing to pad's,
*      the step edges (channel: mid-way between the settled levels).
*   D2: run P2's p50 deck at slow, 120 and 200 ps, each pulse's width (vdd/2 crossings) and
*      excursion at every node from in to pad. Z2, C2: runs Z and C below on this netlist. T2: run T
*      (NRZ) below on this netlist (no sense sources). E2: run T375 below on this netlist (energy
*      only).
*   L2: the lane bench at tt through signoff (signoff sim signoff/vupe.toml lane --corner tt, one
*      core; its block runs, model, logic and the transistor lane of 290 bits, all on this netlist):
*      codes 6, 48, 22 / 23 (the same as the CI run of cb8f856 with the seven-stage build, README.md),
*      the model's opening 0.447 UI at 1e-12 (0.445), 0 errors of 283 bits, eye at the slicer input
*      0.687 UI / 657 mV (0.685 / 658), model agreement 3.7 % (4.3), data lane 5.40 pJ a bit (5.00).
* Runs of 2026-12-21 (scratch ngspice decks, the same corners; made on the seven-stage build, whose
*   last stage, resistors and impedance this cell keeps; the wide build in the same decks):
*   Z: in held at vdd (pull-up) or 0 (pull-down), pad forced by a DC source; large-signal
*      R = (vdd - vdd/2) / I (pull-up) and (vdd/2) / I (pull-down) at pad = vdd/2, each part from
*      the voltage at dp / dn; small-signal Z = 1/Y at 1 MHz, pad at vdd/2, each part from the ac
*      voltage at dp / dn.
*   R: the kit's rppd alone, w=5u at l=0.5u and l=1.0u; the heads are the intercept at l = 0.
*   T: PRBS7 NRZ at 2 Gb/s (270 bits; currents and supply energy over the last 262 UI, the eye over
*      259) from sg13g2_buf_4 into in, pad on vupe_pad + 15 fF (vupe_tx's wire) into
*      bench/channel.spice's channel_15mm, far end open on a vupe_pad, neighbours 50 ohm at the near
*      end and a vupe_pad at the far end; 0 V sense sources in a copy of the driver's netlist in series with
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
*   L: the lane deck of vupe/lane.py (write_deck) with the seven-stage build in every vupe_txdrv, at tt and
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
*     model is 40.1 ns (80 UI) at w=5u l=0.5u (41.9 ns at the wide build's w=22u), from the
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
*       17.3 K at slow (rms 3.93). The wide build's xrd1 rose 1.7 K in the same run (rms 5.59 mA
*       on 22 um).
*     - T375 (the lane's code 6): rms 4.34 (0.87) fast, 3.91 (0.78) tt, 3.18 (0.64) slow; mean of
*       |i| 2.70 fast; peak 17.0 fast. T-clock at fast: rms 4.35 (0.87), mean of |i| 2.68.
*     - T at fast: rms 3.19 (0.64), mean of |i| 1.44; peak 18.0 mA (3.6 mA/um, 3.0 times IMRPPD,
*       on an edge of about 50 ps; not the criterion, above).
*     Contacts: the largest mean of |i|, 3.43 mA (T-ones, fast), needs 12 contacts on each head; a
*     row across a 5 um head holds 14 (SG13G2 Layout Rules, Section 5.14 Cont: Cnt.a 0.16 um,
*     Cnt.b 0.18 um, Cnt.d 0.07 um). No layout exists yet.
*     These currents are the seven-stage build's (run T and its variants); the pad's edges are
*     the same with this pre-driver (run P2 into the channel, 20-80 % of the swing: 246.2 / 245.5
*     ps at slow against 246.4 / 245.6), so the resistors' currents are taken as unchanged; not
*     rerun.
*   xpo w=240u (48 fingers), xno w=86u (22 fingers), L 0.13u: Ron 9.1 / 8.1 ohm at tt (pull-up /
*     pull-down, run Z, large-signal), 12.6 / 11.4 slow, 6.4 / 6.9 fast: the MOS carry 17 to 18 %
*     of the impedance at tt. PMOS/NMOS 2.8 matches the two states within 1.2 ohm. The width is
*     the energy's trade against the spread: the wide build's 400u / 144u (with nine stages to
*     drive it) held the spread to 8.5 ohm small-signal at 1.60 pJ a bit more at tt (T375, below);
*     200u / 72u (one rppd w=5u a side, seven stages of 1.78, the build before the wide one)
*     spread it over 46.2 .. 61.3 ohm small-signal (run Z), 0.30 pJ a bit below the seven-stage
*     build (T375).
*   Output impedance, run Z, pull-up / pull-down (MOS part + resistor part; run Z2 on this netlist
*   gives the same figures to 0.1 ohm at every corner: the pre-driver only sets the gate n9 to a rail):
*     large-signal at mid-swing: tt 49.0 / 48.1 (9.1 + 40.0 / 8.1 + 40.0), slow 54.5 / 53.3
*       (12.6 + 42.0 / 11.4 + 42.0), fast 44.2 / 44.7 (6.4 + 37.8 / 6.9 + 37.8) ohm;
*     small-signal at mid-swing: tt 49.9 / 49.3 (10.0 + 40.0 / 9.3 + 40.0), slow 56.5 / 56.5
*       (14.6 + 42.0 / 14.5 + 42.0), fast 44.6 / 45.4 (6.8 + 37.8 / 7.5 + 37.8) ohm.
*     Spread over the corners: 11.9 ohm small-signal (44.6 .. 56.5), of which the resistors carry
*     4.2 ohm and the MOS 7.7; 10.3 ohm large-signal (44.2 .. 54.5), resistors 4.1, MOS 6.2. The
*     wide build: 46.9 .. 55.4 ohm small-signal (8.5; resistors 4.7, MOS 3.8), 46.7 .. 54.9
*     large-signal.
*   What the spread costs: the source resistance sits in series with the trace's RC low-pass
*     (137 ohm, 1.92 pF), so a lower impedance gives the better eye, and the rising and falling
*     edges must cross at the far end at the same phase (the pre-driver's rise-fall balance,
*     below). Run T2, eye at the far pad against vdd/2 (vupe/measure.py's eye), this build against
*     the seven-stage build in the same deck: tt 0.959 UI / 868 mV (0.958 / 868), slow 0.936 / 789
*     (0.934 / 788), fast 0.970 / 944 (0.968 / 944); the far pad's rising crossings after its
*     falling ones (mean phase in the folded eye) 5.4 ps tt (5.9), 11.6 slow (12.1), 3.8 fast (4.4).
*     Run T on the seven-stage build against the wide build:
*     tt 0.958 UI / 868 mV (0.955 / 848), slow 0.935 / 788 (0.930 / 775), fast 0.968 / 944
*     (0.965 / 920); at the near pad tt 0.981 / 815 (0.979 / 794), slow 0.962 / 735 (0.957 / 721),
*     fast 0.987 / 892 (0.986 / 866). T375, far pad: tt 0.889 / 917 (0.895 / 901), slow 0.932 /
*     801 (0.923 / 791), fast 0.867 / 975 (0.878 / 962): narrower than the wide build's at tt
*     and fast with the shaping, wider at slow. The pad's edges in run T, 20-80 % of vdd,
*     mean of the edges that cross both, rise / fall: tt 216 / 213 ps (228 / 231), slow 238 / 236
*     (245 / 248), fast 186 / 193 (207 / 216).
*   Pre-driver, nine stages: xp1/xn1 3.29u / 1.71u, then stages 2 to 9 at P/N 2.0, each stage's
*     total width 1.59 times the one before (3.29 + 1.71 = 5u to the last stage's 326u over ten
*     steps, 65.2 = 1.59^9): xp2/xn2 5.31u / 2.65u, 8.44 / 4.22, 13.42 / 6.71, 21.34 / 10.67,
*     33.95 / 16.97, 54.0 / 27.0, 85.89 / 42.95, xp9/xn9 136.63u / 68.31u. The task of the chain is
*     the complement part of the longest pulse-width code, about 120-125 ps at in at slow, passed
*     whole at both senses. Run P2 at slow, 120 ps at in, high / low pulse, this build (the
*     seven-stage build): p50 0.951 / 0.942 (0.003 / 0.892); channel, over its 200 ps value, 0.955 /
*     0.950 (0.003 / 0.901; before that division 0.934 / 0.915 and 0.003 / 0.867); 125 ps: p50
*     0.969 / 0.959 (0.721 / 0.933), channel 0.965 / 0.961 (0.701 / 0.936); 110 ps: p50 0.824 /
*     0.875 (0.000 / 0.032). 0.95 is reached at slow from 120.5 / 121.8 ps on p50 and from 120.1 /
*     119.4 ps into the channel (over its 200 ps value), against 134.9 / 129.0 and 136.8 / 129.2 for
*     the seven-stage build; at tt and fast both builds pass 110 ps at 0.97 or more on p50 and
*     into the channel. (The seven-stage build's earlier 0.83 / 0.91 at 125 ps, run P, was
*     at a source width of 125 ps: 126.3 / 121.8 ps at in, 0.839 / 0.910 in run P2's deck.)
*     Why each choice (run P2 and the scratch variants of runs/txdrv-taper-20261222/README.md, all at
*     slow on the p50 load, 120 ps, high + low, the sum being what a taper buys and the split what a
*     skew moves): the seven-stage build lost the high pulse because its first stage (P/N 2.33 on the
*     kit inverter's edges) shortened every high pulse by about 9 ps and lengthened every low one by
*     8, and no later stage gave it back until stage 7 and the last stage: a 120 ps high pulse at in
*     left stage 1 at 106 ps and was gone by n6 (run D2). A first stage of
*     3.29u / 1.71u (the input's 5u of gate kept) puts the widths at n2 within 4 ps of in's for
*     both senses (200 ps: 198 / 203 ps at n2 for 202 / 200 at in, the seven-stage build 193 /
*     207), and the last stage, which shortens a low pulse by about 5 ps more than a high one,
*     takes the rest back (pad 201 / 200 ps). Even finger counts (the kit's drain area 0.19u * w
*     against 0.34u * w for one finger, and a smaller perimeter) cut the small stages' self-load
*     (seven stages with even fingers alone: the 120 ps high pulse 0.36 of the p50 swing against
*     0.00). What
*     remains is the chain's own shortening of a pulse near its edge time, about 2 ps a stage at
*     120 ps and none at 200 ps, which a lower taper reduces: nine stages of 1.59 (sum 1.88 at P/N
*     2.33, 1.89 at P/N 2.0), eleven stages of 1.46 (1.91, for +0.84 pJ a bit at tt, T375), nine
*     stages with the taper rising from 1.4 to 1.75 (1.87 at +0.16 pJ) or falling from 1.75 to 1.4
*     (1.88). P/N 2.0 gave 1.89 against 2.33's 1.88 at the same energy (T375 at tt 3.53 against
*     3.51 pJ, both with stage 9 skewed by 0.95); P/N 1.7 moved the split to 0.93 / 0.96.
*     Stage 9 is not skewed: with the first stage balanced, stage 9 unskewed puts in -> pad rise
*     minus fall at -0.1 ps at slow on p50 (the seven-stage build +0.6) and -3.6 ps into the channel
*     (-3.1), and the far pad's crossings in run T2 within 0.6 ps of the seven-stage build's at
*     every corner (above), so the lane's rise-fall balance (docs/failures/txdrv-stage7-skew-lane.md)
*     is kept without a skew; skewing stage 9 by 0.95 (NMOS times 0.95) gave 0.946 / 0.948 and
*     moved rise minus fall by +3 ps. No taper tried reaches 0.95 at 120 ps on p50 for the low pulse
*     with this last stage and within +0.5 pJ a bit (docs/failures/txdrv-nine-stage-120ps.md).
*     Delay in -> pad, rise / fall (run P2, p50 at vdd/2; channel mid-way): tt 289.3 / 290.0 ps
*     (seven-stage build 263.1 / 263.2), slow 392.7 / 392.8 (357.5 / 356.9), fast 219.4 / 220.9
*     (200.0 / 200.9); into the channel tt 287.8 / 291.3 (262.0 / 265.0), slow 398.0 / 401.6
*     (363.4 / 366.5), fast 214.0 / 218.2 (194.9 / 198.5). in -> n9, rise / fall of in: tt 255.3 /
*     253.8, slow 352.9 / 351.0, fast 189.9 / 188.6 ps (in -> n7 of the seven-stage build 228.6 /
*     226.5, 317.0 / 314.3, 170.2 / 168.2): within the UI that vupe/blocks.py's inverse_delay
*     searches for the gate's lag. Pad 20-80 % on p50, rise / fall: tt 43.7 / 47.2 ps, slow 48.3 /
*     51.9, fast 40.4 / 44.4 (seven-stage build 44.0 / 47.6, 48.9 / 52.6, 40.6 / 44.6).
*   xp1/xn1 w=3.29u/1.71u, two fingers each: input capacitance 8.98 fF at tt (run C2, charge over a
*     full swing; 8.52 slow, 9.46 fast; 6.86 fF small signal at in = 0, tt), the load the
*     pulse-width generator's output inverter sees; the seven-stage build's 9.91 / 9.46 / 10.39
*     (7.62) in the same deck: 0.9 fF less, from the halved drain junctions of stage 1.
*   Energy: the driver's own supply, vdd times its mean current over 2 Gb/s, pJ a bit:
*     run E2 (T375, code 6) at tt 3.511, the seven-stage build 3.103 in the same deck: +0.41 pJ a bit;
*     run T2 (NRZ): tt 1.496 (1.366), slow 1.319 (1.206), fast 1.687 (1.537). T375 at slow and
*     fast and T275 not rerun. The data lane (vupe_tx and vupe_rx), run L2 at tt: 5.40 pJ a bit
*     against 5.00 with the seven-stage build (the CI runs of cb8f856 and 1f9dd23; the specification's
*     stretch limit 6); slow and fast not run. Run T on the seven-stage build against the wide build:
*     T375 (code 6): tt 3.11 (4.71), slow 1.95 (2.91), fast 3.59 (5.42);
*     T (NRZ): tt 1.37 (1.91), slow 1.21 (1.68), fast 1.54 (2.16);
*     T275 (55 %): tt 3.30 (4.90), slow 2.84 (4.23), fast 3.80 (5.62).
*   Estimated wiring (Metal2 at 0.169 fF/um, the kit's OpenROAD platform's setRC.tcl), from a
*     floorplan of the last stage as one PMOS row of 48 fingers and one NMOS row of 22, at about
*     1.25 um a finger, the pre-driver beside it and the two resistors between the last stage and
*     the pad: n9 15.6 fF (the last stage's gates, about 92 um), dp 11.8 fF (the drain strap along
*     the PMOS row, 60 um, and 10 um to xru), dn 6.3 fF (27.5 um and 10 um to xrd), n8 10.6 fF
*     (stage 9, 28 + 18 fingers, about 57.5 um and 5 um of strap), n7 6.8 fF (stage 8, 18 + 10
*     fingers, 35 um and 5 um); the nodes that drive fewer than 20 fingers carry none; not extracted.
* Ports: in (CMOS in, about 9 fF), pad (to vupe_pad and the trace: about 50 ohm source),
*   vdd, vss. pad swing into the unterminated trace is rail to rail after the trace settles.
.subckt vupe_txdrv in pad vdd vss
xp1 n1 in vdd vdd sg13_lv_pmos w=3.25u l=0.13u ng=2
xn1 n1 in vss vss sg13_lv_nmos w=1.75u l=0.13u ng=2
xp2 n2 n1 vdd vdd sg13_lv_pmos w=4.54u l=0.13u ng=2
xn2 n2 n1 vss vss sg13_lv_nmos w=2.27u l=0.13u ng=2
xp3 n3 n2 vdd vdd sg13_lv_pmos w=6.18u l=0.13u ng=2
xn3 n3 n2 vss vss sg13_lv_nmos w=3.09u l=0.13u ng=2
xp4 n4 n3 vdd vdd sg13_lv_pmos w=8.42u l=0.13u ng=2
xn4 n4 n3 vss vss sg13_lv_nmos w=4.21u l=0.13u ng=2
xp5 n5 n4 vdd vdd sg13_lv_pmos w=11.47u l=0.13u ng=2
xn5 n5 n4 vss vss sg13_lv_nmos w=5.74u l=0.13u ng=2
xp6 n6 n5 vdd vdd sg13_lv_pmos w=15.62u l=0.13u ng=4
xn6 n6 n5 vss vss sg13_lv_nmos w=7.81u l=0.13u ng=2
xp7 n7 n6 vdd vdd sg13_lv_pmos w=21.28u l=0.13u ng=4
xn7 n7 n6 vss vss sg13_lv_nmos w=10.64u l=0.13u ng=2
xp8 n8 n7 vdd vdd sg13_lv_pmos w=33.82u l=0.13u ng=6
xn8 n8 n7 vss vss sg13_lv_nmos w=16.91u l=0.13u ng=4
xp9 n9 n8 vdd vdd sg13_lv_pmos w=53.76u l=0.13u ng=10
xn9 n9 n8 vss vss sg13_lv_nmos w=26.88u l=0.13u ng=6
xp10 n10 n9 vdd vdd sg13_lv_pmos w=85.45u l=0.13u ng=18
xn10 n10 n9 vss vss sg13_lv_nmos w=42.72u l=0.13u ng=10
xp11 n11 n10 vdd vdd sg13_lv_pmos w=135.82u l=0.13u ng=28
xn11 n11 n10 vss vss sg13_lv_nmos w=67.91u l=0.13u ng=16
xpo dp n11 vdd vdd sg13_lv_pmos w=240.0u l=0.13u ng=48
xno dn n11 vss vss sg13_lv_nmos w=86.0u l=0.13u ng=22
xru dp pad vss rppd w=5.0u l=0.5u
xrd dn pad vss rppd w=5.0u l=0.5u
cwn9 n9 vss c={6.8f*cap_cpara}
cwn10 n10 vss c={10.1f*cap_cpara}
cwn11 n11 vss c={15.6f*cap_cpara}
cwdp dp vss c={11.8f*cap_cpara}
cwdn dn vss c={6.3f*cap_cpara}
.ends vupe_txdrv
