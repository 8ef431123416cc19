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
*   xru, xrd rppd w=5u l=0.5u: 40 ohm each at tt (contact heads 14 ohm + body); rppd moves only
*     about -5/+5 % over bcs..wcs (rsil moved -25/+40 % with the 105 C slow corner, so it is not used).
*     w=5u: in a 50 ohm bench load the resistor carries about 6 mA; into the real (capacitive)
*     trace the mean current is near zero.
*   xno w=72u, xpo w=200u (L 0.13u): Ron about 10 ohm each at tt near vds = 0 (NMOS 730 ohm*um,
*     PMOS 1970 ohm*um), about 1/5 of the total, so the MOS corners move the 50 ohm only by about
*     +-4 ohm; PMOS/NMOS 2.8 matches the two states within 2 ohm.
*     Run: output impedance, pad held at 0.75 vdd (high) / 0.25 vdd (low), 1 MHz ac:
*       tt 50.9 / 49.7 ohm, slow 57.2 / 55.6 ohm, fast 45.5 / 46.0 ohm (high / low).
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
