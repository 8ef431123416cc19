* vupe_txdrv: single-ended source-terminated (about 50 ohm) pad driver for the 15 mm trace
* Function: pad follows in (ten inversions, non-inverting). The output impedance, about 50 ohm in
*   both states, is set by kit poly resistors in series with the last stage's drains: at tt they
*   carry 45.5 of the 50.7 ohm pulling up and of the 50.0 ohm pulling down (90 %), the last stage's
*   on-resistance 5.2 / 4.6 ohm (run Z below). The driver back-terminates the unterminated trace.
* Operation: in (a full-swing CMOS signal from the pulse-width generator) runs through a tapered
*   chain of nine inverters into the last stage. With pad high, xpo is on and pad sees the chain
*   xru1..xru5 + Ron(xpo) to vdd; with pad low, xno is on and pad sees xrd1..xrd5 + Ron(xno) to vss.
*   During an edge both halves conduct briefly; the two chains (91 ohm at tt) hold that crowbar
*   current under vdd / 91 ohm = 13 mA.
* Topology:
*   xp1/xn1 .. xp9/xn9: pre-driver, nine inverters tapered by about 1.68 a stage (n1 .. n9).
*   xpo, xno: last stage, pull-up and pull-down switches, gates together on n9.
*   xru1..xru5 (dp to pad, joints u1..u4), xrd1..xrd5 (dn to pad, joints d1..d4): five rppd
*     segments in series on each side, joined by metal straps across their heads.
*   cw*: estimated wiring (below), written as the kit's parasitic-capacitance model is (a capacitor
*     times the corner's cap_cpara), since signoff's cell reader does not take the kit's cparasitic
*     subcircuit inside a cell.
* Runs (scratch ngspice decks of this netlist, 2026-12-20, corners as signoff's headers; estimated
*   wiring only, not extracted; no mismatch runs):
*   Z: in held at vdd (pull-up) or 0 (pull-down), pad forced by a DC source; large-signal
*      R = (vdd - vdd/2) / I (pull-up) and (vdd/2) / I (pull-down) at pad = vdd/2, each part from
*      the voltages at dp / dn; small-signal Z = 1/Y at 1 MHz, pad at vdd/2.
*   T: PRBS7 NRZ at 2 Gb/s (270 bits; currents over the last 262 UI, the eye over 259) from
*      sg13g2_buf_4 into in, pad on vupe_pad + 15 fF (vupe_tx's wire) into bench/channel.spice's
*      channel_15mm, far end open on a vupe_pad, neighbours 50 ohm at the near end and a vupe_pad
*      at the far end; 0 V sense sources in a copy of this netlist in series with each resistor
*      chain; the driver on its own supply.
*   P: in from two kit inv_2 (40 ps source edges) into vupe_pad + 50 ohm to vdd/2 || 1 pF; a
*      125 ps pulse of each sense after a long run.
*   C: in driven by a 40 ps ramp from an ideal source (charge over the swing / vdd) and at 1 MHz.
* Sizes:
*   xru*, xrd* rppd w=22u l=0.5u, five in series a side: 45.5 ohm a chain at tt, 47.7 slow, 43.0
*     fast (run Z; -5.4 / +5.0 %). The width is the kit's current density: SG13G2 Process
*     Specification, Section 2.8 Rppd, Max. Current Density IMRPPD, 1.2 mA/um (11 years at 105 C;
*     the document does not say whether it holds for the mean, the rms or the peak, so the peak is
*     held to it). Run T, xrd (the larger) / xru: peak 20.0 / 17.9 mA at fast, 17.2 / 15.1 tt,
*     14.4 / 12.7 slow: 0.91 mA/um at fast (76 % of the limit), 0.78 tt, 0.66 slow; rms 3.46 mA at fast
*     (0.16 mA/um), mean of |i| 1.57 mA (0.071 mA/um). The peak comes at the edges, when the chain
*     alone stands between a rail and the near end's capacitance. Series segments keep the contact
*     heads' share: a segment is 2 rz + rsh l / w (the kit's rz = 35e-6/w ohm a head, moved by no
*     corner, -950 ppm/K; rsh 260 ohm/sq tt, 286 wcs, 234 bcs, +170 ppm/K), so at the shortest body
*     the layout rules allow (SG13G2 Layout Rules, Section 6.3 Rppd, Rppd.e, 0.5 um) the heads are
*     35 % of it at any width, and N segments of width N w in series have the resistance of one
*     segment of width w and carry the current on N times its width. One wide segment would be
*     body-dominated and would widen the spread (docs/failures/txdrv-body-resistor.md). The heads'
*     figure is a target only (SG13G2 Process Specification, Section 2.8 Rppd, RCRPPD 35 ohm*um, no
*     min or max): 15.9 of the 45.5 ohm rest on it. Contacts (Section 2.15 Maximum Current
*     Densities, JMAXCNT 0.3 mA a contact): the rms 3.46 mA needs 12 on each head (17 for the
*     5.04 mA of the 55 % stand-in below); a row across a 22 um head holds 64 (SG13G2 Layout
*     Rules, Section 5.14 Cont: Cnt.a 0.16 um, Cnt.b 0.18 um, Cnt.d 0.07 um). No layout exists yet.
*   xpo w=400u (80 fingers), xno w=144u (36 fingers), L 0.13u: Ron 5.2 / 4.6 ohm at tt (pull-up /
*     pull-down, run Z, large-signal), 7.1 / 6.2 slow, 3.7 / 3.9 fast: the MOS carry 10 % of the
*     impedance. PMOS/NMOS 2.8 matches the two states within 0.7 ohm (tt) and 1.0 ohm (slow).
*   Output impedance, run Z, pull-up / pull-down:
*     large-signal at mid-swing: tt 50.7 / 50.0, slow 54.9 / 53.9, fast 46.7 / 46.9 ohm;
*     small-signal at mid-swing: tt 50.9 / 50.3, slow 55.4 / 54.6, fast 46.9 / 47.1 ohm.
*     Spread over the corners: 8.5 ohm small-signal (46.9 .. 55.4), 8.2 ohm large-signal, of which
*     the resistors carry 4.7 ohm and the MOS 3.8 (small-signal; 3.4 large-signal). The earlier
*     build (one rppd w=5u l=0.5u a side, a last stage of half this width, seven pre-driver
*     stages; the same runs) gave 45.6 .. 57.4 ohm large-signal and 46.2 .. 61.3 ohm small-signal,
*     its MOS carrying 7.7 ohm of the large-signal spread, and a peak of 3.40 mA/um in its
*     resistor at fast (2.8 times the limit; docs/failures/txdrv-rppd-current-density.md).
*   What the spread costs: the source resistance sits in series with the trace's RC low-pass
*     (137 ohm, 1.92 pF), so a lower impedance gives the better eye. Run T, eye at the far pad
*     against vdd/2 (vupe/measure.py's eye): tt 0.956 UI / 848 mV, slow 0.930 UI / 775 mV, fast
*     0.966 UI / 921 mV (the earlier build, the same run: 0.945 / 858, 0.915 / 774, 0.959 / 936).
*   Pre-driver taper 1.68 over nine stages (P/N about 2.33): a 125 ps pulse at in (the complement
*     part at the longest pulse-width code) reaches 0.94 of the swing at pad at slow for either
*     sense (run P; 1.00 tt, 1.01 fast). Seven stages at 1.95 into the same last stage reached
*     0.34 at slow for a high pulse (docs/failures/txdrv-taper.md). The price is delay:
*     in -> pad at vdd/2, rise / fall (run P): tt 311 / 310 ps, slow 421 / 418 ps, fast 237 / 238
*     ps; pad 10-90 %, rise / fall: tt 75 / 88 ps, slow 81 / 93 ps, fast 71 / 83 ps (the falling
*     edge is the slower; not analysed).
*   xp1/xn1 w=3.5u/1.5u: input capacitance 9.9 fF at tt (run C, charge over a full swing; 9.5
*     slow, 10.4 fast; 7.6 fF small signal at in = 0, tt), the load the pulse-width generator's
*     output inverter sees.
*   Supply current, run T (the driver's own supply, mean): 3.18 mA tt, 2.95 mA slow, 3.42 mA fast
*     (the earlier build 2.11 / 1.96 / 2.26 mA): the wider last stage and its pre-driver.
*   Run T with a pulse-width stand-in of 55 % (each UI the bit for 0.55 UI, then its complement, as
*     the PWL into the same buffer: two edges in a UI of repeated bits): peak 19.3 mA at fast
*     (0.88 mA/um), rms 5.04 mA (0.23 mA/um), mean of |i| 3.29 mA; supply current 8.15 mA tt,
*     7.42 mA slow, 8.91 mA fast (the earlier build 4.99 mA tt, 5.47 mA fast): 3.2 mA more at tt,
*     about 1.9 pJ a bit at 2 Gb/s, from the driver alone.
*   Estimated wiring (Metal2 at 0.169 fF/um, the kit's OpenROAD platform's setRC.tcl), from a
*     floorplan of the last stage as two PMOS rows of 40 fingers and one NMOS row of 36, at about
*     1.25 um a finger (50 um a row), the pre-driver beside it and the two resistor chains between
*     the last stage and the pad: dp 17 fF (the drain strap along both PMOS rows, about 100 um),
*     dn 10 fF (one row, about 55 um), n9 19 fF (the last stage's gates, about 110 um), n8 10 fF
*     (stage 9, 46 + 20 fingers, about 60 um), n7 5 fF (about 30 um), u1..u4 and d1..d4 3.7 fF
*     each (a strap across a 22 um head); not extracted.
* Ports: in (CMOS in, about 10 fF), pad (to vupe_pad and the trace: about 50 ohm source),
*   vdd, vss. pad swing into the unterminated trace is rail to rail after the trace settles.
.subckt vupe_txdrv in pad vdd vss
xp1 n1 in vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
xn1 n1 in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp2 n2 n1 vdd vdd sg13_lv_pmos w=5.9u l=0.13u ng=2
xn2 n2 n1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xp3 n3 n2 vdd vdd sg13_lv_pmos w=9.9u l=0.13u ng=2
xn3 n3 n2 vss vss sg13_lv_nmos w=4.25u l=0.13u ng=1
xp4 n4 n3 vdd vdd sg13_lv_pmos w=16.7u l=0.13u ng=4
xn4 n4 n3 vss vss sg13_lv_nmos w=7.2u l=0.13u ng=2
xp5 n5 n4 vdd vdd sg13_lv_pmos w=28.2u l=0.13u ng=6
xn5 n5 n4 vss vss sg13_lv_nmos w=12.1u l=0.13u ng=3
xp6 n6 n5 vdd vdd sg13_lv_pmos w=47.4u l=0.13u ng=10
xn6 n6 n5 vss vss sg13_lv_nmos w=20.3u l=0.13u ng=5
xp7 n7 n6 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
xn7 n7 n6 vss vss sg13_lv_nmos w=34.2u l=0.13u ng=8
xp8 n8 n7 vdd vdd sg13_lv_pmos w=134.5u l=0.13u ng=28
xn8 n8 n7 vss vss sg13_lv_nmos w=57.6u l=0.13u ng=12
xp9 n9 n8 vdd vdd sg13_lv_pmos w=226.5u l=0.13u ng=46
xn9 n9 n8 vss vss sg13_lv_nmos w=97u l=0.13u ng=20
xpo dp n9 vdd vdd sg13_lv_pmos w=400u l=0.13u ng=80
xno dn n9 vss vss sg13_lv_nmos w=144u l=0.13u ng=36
xru1 dp u1 vss rppd w=22u l=0.5u
xru2 u1 u2 vss rppd w=22u l=0.5u
xru3 u2 u3 vss rppd w=22u l=0.5u
xru4 u3 u4 vss rppd w=22u l=0.5u
xru5 u4 pad vss rppd w=22u l=0.5u
xrd1 dn d1 vss rppd w=22u l=0.5u
xrd2 d1 d2 vss rppd w=22u l=0.5u
xrd3 d2 d3 vss rppd w=22u l=0.5u
xrd4 d3 d4 vss rppd w=22u l=0.5u
xrd5 d4 pad vss rppd w=22u l=0.5u
cwn7 n7 vss c={5f*cap_cpara}
cwn8 n8 vss c={10f*cap_cpara}
cwn9 n9 vss c={19f*cap_cpara}
cwdp dp vss c={17f*cap_cpara}
cwdn dn vss c={10f*cap_cpara}
cwu1 u1 vss c={3.7f*cap_cpara}
cwd1 d1 vss c={3.7f*cap_cpara}
cwu2 u2 vss c={3.7f*cap_cpara}
cwd2 d2 vss c={3.7f*cap_cpara}
cwu3 u3 vss c={3.7f*cap_cpara}
cwd3 d3 vss c={3.7f*cap_cpara}
cwu4 u4 vss c={3.7f*cap_cpara}
cwd4 d4 vss c={3.7f*cap_cpara}
.ends vupe_txdrv
