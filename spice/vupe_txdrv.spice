* vupe_txdrv: single-ended source-terminated (about 50 ohm) pad driver for the 15 mm trace
* Function: pad follows in (eight inversions, non-inverting). The output impedance, about 50 ohm in
*   both states, is set mainly by two kit poly resistors in series with the last stage's drains, so
*   the driver back-terminates the unterminated trace.
* Operation: in (a full-swing CMOS signal from the pulse-width generator) runs through a tapered chain
*   of seven inverters into the last stage. With pad high, xpo is on and pad sees xru + Ron(xpo) to vdd;
*   with pad low, xno is on and pad sees xrd + Ron(xno) to vss. During an edge both halves conduct
*   briefly; xru + xrd (80 ohm) limit that crowbar current to under vdd / 80 = 15 mA.
* Topology:
*   xp1/xn1 .. xp7/xn7: pre-driver, seven inverters tapered by about 1.77 a stage (n1 .. n7).
*   xpo, xno: last stage, pull-up and pull-down switches, gates together on n7.
*   xru (dp to pad), xrd (dn to pad): rppd series resistors that set the output impedance.
*   cwn6, cwn7, cwdp, cwdn: estimated wiring on the long nets of the wide last stages (n6, n7, dp, dn),
*     written as the kit's parasitic-capacitance model is (a capacitor times the corner's cap_cpara),
*     since signoff's cell reader does not take the kit's cparasitic subcircuit inside a cell.
* Sizes (figures from scratch ngspice runs of this schematic at tt, slow and fast; estimated wiring
*   only, not extracted; no mismatch runs):
*   xru, xrd rppd w=5u l=0.5u: 40.0 ohm each at tt, of which 14.0 ohm are the two contact heads (the
*     kit's rz = 35e-6/w ohm a head, -950 ppm/K, moved by no corner) and 26.0 ohm the body (rsh 260
*     ohm/sq tt, 286 wcs, 234 bcs; +170 ppm/K). l=0.5u is the shortest body the layout rules allow
*     (SG13G2 Layout Rules, Section 6.3 Rppd, Rppd.e), so the heads have their largest share: the
*     resistor moves only 37.8 ohm (fast) .. 41.9 ohm (slow), -5 / +5 %, where a body alone moves
*     -11 / +12 % (rsil moved -25 / +40 % with the 105 C slow corner, so it is not used). The kit gives
*     the heads' figure as a target only (SG13G2 Process Specification, Section 2.8 Rppd, RCRPPD
*     35 ohm*um, no min or max): 14 of the 40 ohm rest on a figure with no stated tolerance.
*     A body-dominated resistor widens the spread instead (docs/failures/txdrv-body-resistor.md):
*     w=15u l=2.04u, 40.0 ohm at tt, gave 59.0 / 57.3 ohm at slow and 44.2 / 44.7 ohm at fast.
*   xno w=72u, xpo w=200u (L 0.13u): Ron about 10 ohm each at tt near vds = 0 (NMOS 730 ohm*um,
*     PMOS 1970 ohm*um), about 1/5 of the total; PMOS/NMOS 2.8 matches the two states within 2 ohm.
*     Run: output impedance, pad held at 0.75 vdd (high) / 0.25 vdd (low), 1 MHz ac, and the rppd
*     alone: tt 50.9 / 49.7 ohm (rppd 40.0), slow 57.2 / 55.6 ohm (41.9), fast 45.5 / 46.0 ohm (37.8)
*     (high / low). The MOS part is 11.0 / 9.7, 15.2 / 13.6 and 7.7 / 8.2 ohm: of the 11.7 ohm
*     spread the last stage's on-resistance carries 7.5 ohm and the resistor 4.1.
*   What the spread costs the eye. It is not the source's reflection that matters: at 1 GHz the
*     trace's impedance is 115 ohm at -35 deg (bench/channel.spice's RLGC values, neighbours at
*     ground; 57 ohm at 20 GHz, 53 ohm at 100 GHz), so |Gamma| at the source is 0.53 / 0.50 / 0.46 for
*     45.5 / 50 / 57.2 ohm, none of them a match, and the echo comes back to it attenuated to 0.20.
*     The source resistance sits in series with the trace's RC low-pass (137 ohm, 1.92 pF): a linear
*     model of the same line with the pads (172 fF near, 197 fF far) gives a far-end gain at 1 GHz of
*     0.671 / 0.650 / 0.618 for 45.5 / 50 / 57.2 ohm. A lower impedance gives the better eye here.
*     Runs, A as drawn against B with xru / xrd resized so that the output impedance is 50.0 ohm at
*     that corner (1 MHz ac run above; slow w=6.10u / 5.835u, fast w=4.472u / 4.526u):
*     - the lane's deck (vupe/lane.py's, with the corner's signoff header: the whole transistor lane,
*       active neighbours, pulse-width code 8), 130 bits sent, 124 compared at slow and 123 at fast,
*       every vupe_txdrv in it resized for B:
*       slow: A 0 errors, eye 0.776 UI / 501 mV; B 0 errors, 0.809 UI / 521 mV. The spread costs
*       16 ps (3.2 % of the UI) and 20 mV at slow: 18 % of the eye-width margin over the
*       specification's 0.60 UI and 6 % of the height margin over its 180 mV.
*       fast: A 0 errors, 0.795 UI / 571 mV; B 0 errors, 0.772 UI / 553 mV: there the low
*       impedance gains 11.7 ps and 18 mV.
*       The body-dominated resistor (w=15u l=2.04u) at slow: 0 errors, 0.769 UI / 494 mV, a
*       further 3.7 ps and 6.6 mV below A.
*     - a driver deck (sg13g2_buf_4 -> driver -> vupe_pad + 15 fF -> channel_15mm, both neighbours
*       held low by vupe_txdrv and padded at both ends -> vupe_pad + 40 fF; NRZ PRBS7, 270 bits;
*       eye at the far pad against vdd/2 over 260 UI, vupe/measure.py's eye): slow A 0.910 UI /
*       759 mV, B 0.928 UI / 800 mV (8.7 ps, 41 mV); fast A 0.956 UI / 922 mV, B 0.949 UI /
*       893 mV (the low impedance gains 3.8 ps and 28 mV); tt A 0.941 UI / 843 mV. A 2 ps cap on
*       the step in place of 10 ps moved the slow pair by under 0.1 ps and 0.1 mV.
*     So the spread's cost is measurable at slow, and the netlist is unchanged: a body-dominated
*     resistor makes it larger, and a lower impedance at every corner or a wider last stage (a
*     smaller MOS share, with a retapered pre-driver) were not tried.
*   Current in xru / xrd (0 V sense sources in a scratch copy of this netlist), over 264 UI of PRBS7
*     through the lane's own transmit path (vupe_txmux -> vupe_pwgen at code 8 -> this driver ->
*     vupe_pad + 15 fF -> channel_15mm -> vupe_pad + 40 fF): every edge charges or discharges the
*     trace's 1.92 pF and two pads of about 160 fF each through one of the two resistors. At fast
*     (the largest): peak 17.1 mA, rms 3.10 mA, mean 1.40 mA in xrd, i.e. 3.43, 0.62 and 0.28 mA
*     per um of width (xru: 15.2, 2.99, 1.39 mA). At code 8 the complement pulses at in are 10 to
*     60 ps long and none reaches pad, so the driver deck above gave the same at fast (17.1,
*     3.12 mA), 14.0 mA peak and 2.87 mA rms at tt and 11.0 and 2.59 mA at slow. With a pulse-width
*     stand-in of 55 % (the specification's shortest; bit then complement as a PWL through
*     sg13g2_buf_4 in the driver deck, two edges in each UI of repeated bits), fast: peak 16.3 mA,
*     rms 4.38 mA, mean 2.85 mA (3.25, 0.88, 0.57 mA/um).
*     The kit's limit for rppd is 1.2 mA/um (SG13G2 Process Specification, Section 2.8 Rppd, Max.
*     Current Density IMRPPD, for 11 years at 105 C); the document does not say whether it holds
*     for the mean, the rms or the peak current. The mean and rms stay under it (0.88 mA/um at
*     worst, 73 %); the peak, on edges of about 100 ps, is 2.9 times it. w=15u would hold even the
*     peak (1.16 mA/um at fast, driver deck) at the eye's cost above; not done. The heads' contacts
*     (Section 2.15 Maximum Current Densities, JMAXCNT 0.3 mA a contact, electromigration): the
*     mean of 1.40 mA (2.85 mA at 55 %) needs at least 5 (10) contacts on each head and the rms
*     3.10 mA (4.38 mA) 11 (15); one row across a 5 um head holds 14 (SG13G2 Layout Rules, Section
*     5.14 Cont, Cnt.a, Cnt.b, Cnt.d), so the 55 % case's rms needs two rows. No layout exists yet.
*   Pre-driver taper 1.77 (not the usual 3 to 4): with seven stages of 1.77 a 125 ps pulse at in
*     still reaches 0.90 of the swing at pad in the slow corner (0.99 tt, 1.00 fast; 120 ps: 0.76
*     slow); a taper of 3.8 (three stages) swallowed it entirely at slow and reached only 0.74 at tt,
*     a taper of 2.2 (five stages) reached 0.10 at slow. The price is delay (below).
*   Run: into vupe_pad + 50 ohm to vdd/2 || 1 pF, in from two kit inv_2 (40 ps source edges):
*     in->pad delay at vdd/2, rise / fall: tt 259 / 255 ps, slow 352 / 345 ps, fast 197 / 195 ps;
*     pad 10-90 %, rise / fall: tt 72 / 75 ps, slow 81 / 84 ps, fast 66 / 70 ps. An ideal 50 ohm
*     step source into the same load gives 64 ps (25 ohm * 1.16 pF), so the edge is within 10 ps
*     of what that load allows.
*   xp1/xn1 w=3.5u/1.5u: input capacitance 9.9 fF at tt (charge over a full swing; 9.5 slow,
*     10.4 fast; 7.6 fF small signal at in = 0), small enough for a pulse-width generator's output inverter.
*   PMOS/NMOS about 2.33 in the pre-driver: rise and fall delays at pad within 5 ps at tt.
*   Estimated wiring: 5 fF on n6, 10 fF on n7, 10 fF on dp and on dn (the last stage spans about
*     50 um of fingers); not extracted.
* Ports: in (CMOS in, about 10 fF), pad (to vupe_pad and the trace: about 50 ohm source),
*   vdd, vss. pad swing into the unterminated trace is rail to rail after the trace settles.
.subckt vupe_txdrv in pad vdd vss
xp1 n1 in vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
xn1 n1 in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp2 n2 n1 vdd vdd sg13_lv_pmos w=6.2u l=0.13u ng=2
xn2 n2 n1 vss vss sg13_lv_nmos w=2.65u l=0.13u ng=1
xp3 n3 n2 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=2
xn3 n3 n2 vss vss sg13_lv_nmos w=4.7u l=0.13u ng=1
xp4 n4 n3 vdd vdd sg13_lv_pmos w=19.4u l=0.13u ng=4
xn4 n4 n3 vss vss sg13_lv_nmos w=8.3u l=0.13u ng=2
xp5 n5 n4 vdd vdd sg13_lv_pmos w=34.4u l=0.13u ng=8
xn5 n5 n4 vss vss sg13_lv_nmos w=14.7u l=0.13u ng=4
xp6 n6 n5 vdd vdd sg13_lv_pmos w=61u l=0.13u ng=12
xn6 n6 n5 vss vss sg13_lv_nmos w=26u l=0.13u ng=6
xp7 n7 n6 vdd vdd sg13_lv_pmos w=108u l=0.13u ng=22
xn7 n7 n6 vss vss sg13_lv_nmos w=46u l=0.13u ng=12
xpo dp n7 vdd vdd sg13_lv_pmos w=200u l=0.13u ng=40
xno dn n7 vss vss sg13_lv_nmos w=72u l=0.13u ng=18
xru dp pad vss rppd w=5u l=0.5u
xrd dn pad vss rppd w=5u l=0.5u
cwn6 n6 vss c={5f*cap_cpara}
cwn7 n7 vss c={10f*cap_cpara}
cwdp dp vss c={10f*cap_cpara}
cwdn dn vss c={10f*cap_cpara}
.ends vupe_txdrv
