* channel_15mm: the bench's package channel, three coupled 15 mm traces as an RLGC ladder
* Function: passive model of the package between the TX and RX pads (not a cell of the IP): a victim
*   trace vin->vout between two neighbours n1 (n1in->n1out) and n2 (n2in->n2out), each neighbour
*   adjacent to the victim only, over a common return gnd.
* Topology: 15 pi sections of 1 mm: half a shunt branch set at vin, then per millimetre one series set
*   (channel_ser1mm) and one shunt set (channel_sh1mm; the last one half, at vout).
*   Series, each trace: R0 (DC resistance), L0 (external loop inductance, coupled to the neighbour's L0
*   by K), then three parallel R-L branches in series (skin effect: each branch is a short L_k at low
*   frequency and its R_k above f_k = R_k/(2 pi L_k), so R rises and the internal inductance falls as
*   the current crowds to the surfaces).
*   Shunt, each trace: Cinf to gnd plus four series Rd-Cd branches (dielectric loss), Cm to each
*   neighbour; a neighbour's outer side has Cm to gnd (the quiet trace or ground beyond it), so all three
*   traces carry the same capacitance and the same Z0 and delay.
* Values per mm and the reason for each:
*   R0 = 9.14 ohm: sets the loss, 8.25 dB at 1 GHz between 50 ohm ports (the specification's 8 dB,
*     centred in the bench's 8.0..8.5 dB window); a narrow trace of about 1.9 um^2 of copper, 137 ohm
*     for 15 mm, so the trace is resistance-dominated: at 1 GHz the series impedance a millimetre is
*     9.81 + j3.26 ohm (R0 and the skin branches against L0 and the branches' internal inductance),
*     R about 3.0 times omega*L.
*   L0 = 0.32 nH, C = Cinf + sum(Cd) + 2 Cm = 128 fF: sqrt(L0/C) = 50 ohm and sqrt(L0 C) = 6.4 ps/mm
*     (effective permittivity 3.7, an organic build-up dielectric) hold only where omega*L dominates
*     R, far above 1 GHz: above 100 GHz, with only Cinf + 2 Cm = 118 fF left, 52 ohm and a front delay
*     of 6.15 ps/mm, 92 ps for 15 mm. At 1 GHz the line is RC-like: Z0 = sqrt(Z/Y) = 94 - j67 ohm
*     (115 ohm in magnitude) and the phase delay 11.5 ps/mm, 173 ps for 15 mm (series_z and shunt_y
*     of vupe/channel.py with these values).
*   Skin branches (0.68 ohm, 0.195 nH; 2.8 ohm, 0.105 nH; 18.3 ohm, 0.053 nH; corners 0.55, 4.2 and
*     55 GHz): a least-squares fit, within 8.2 % in magnitude from 10 MHz to 30 GHz (the worst at
*     30 GHz; vupe/channel.py's series_z against the target), of Zs = 2 ohm * (sqrt(j f/1 GHz +
*     0.2) - sqrt(0.2)): R rises as sqrt(f) above 0.2 GHz (mostly the return plane's crowding; the
*     trace itself, about 2 um x 1 um, is thinner than two skin depths below about 17 GHz), +0.67 ohm
*     at 1 GHz, +3.6 at 10 GHz; below 0.2 GHz the branches add 0.35 nH of internal inductance.
*   Dielectric: loss tangent 0.02 on the capacitance to gnd (Cg = Cinf + 4 Cd = 82 fF), as four Debye
*     branches one decade apart at 0.1, 1, 10, 100 GHz: Cd = (2/pi) ln(10) tan_d Cg = 2.4 fF each,
*     Rd = 1/(2 pi f Cd); Cinf = Cg - 4 Cd = 72.4 fF. Dielectric loss is about 0.1 dB at 1 GHz: the
*     channel's loss is the conductor's, as the specification has it.
*   Coupling: Cm = 23 fF to each neighbour (Cm/C = 0.18) and K = 0.22 on L0 (a microstrip, whose
*     inductive coupling exceeds its capacitive one): far-end coupling from each neighbour -29.6 dB at
*     1 GHz between 50 ohm ports (the specification's -30 dB, inside the bench's -30..-29 dB window).
*     In a resistance-dominated trace the capacitive part dominates; K lowers the FEXT slightly.
* What this gives (NumPy cascade of these values in vupe/channel.py, equal to ngspice's ac of this
*   netlist within 1e-9): between 50 ohm ports S21 = -7.50 dB at DC (137 ohm in series with 100 ohm:
*   most of the loss is the trace's resistance), -7.79 / -8.25 / -9.32 dB at 0.5 / 1 / 2 GHz; seen from
*   the lane (50 ohm source, an ideal 150 fF at each end, unterminated far end) 0 dB at DC and -1.28 /
*   -3.50 / -7.10 dB at 0.5 / 1 / 2 GHz, within 0.7 dB of one pole at 0.9 GHz up to 2 GHz: the nearly
*   first-order roll-off of a resistance-dominated trace. Far-end coupling seen from the lane is about
*   -19 dB at 1 GHz (the capacitive division Cm/C into an open end).
* The values are .params (prefix ch_) read also by the project's Python channel code; keep them plain
*   numbers. Ideal R, L, C and K elements: this is a bench model of the package, not a block of the IP.
* Ports: vin vout (victim near and far end), n1in n1out, n2in n2out (neighbours, same direction), gnd.

.param ch_r0=9.14 ch_l0=0.32n ch_k=0.22
.param ch_rs1=0.68 ch_ls1=0.195n ch_rs2=2.8 ch_ls2=0.105n ch_rs3=18.3 ch_ls3=0.053n
.param ch_cinf=72.4f ch_cm=23f ch_cd=2.4f
.param ch_rd1=663k ch_rd2=66.3k ch_rd3=6.63k ch_rd4=663

* one millimetre of the three series impedances; a = victim, b = n1, c = n2; 1 near side, 2 far side
.subckt channel_ser1mm a1 b1 c1 a2 b2 c2
ra0 a1 ax {ch_r0}
la0 ax ay {ch_l0}
ra1 ay az {ch_rs1}
la1 ay az {ch_ls1}
ra2 az aw {ch_rs2}
la2 az aw {ch_ls2}
ra3 aw a2 {ch_rs3}
la3 aw a2 {ch_ls3}
rb0 b1 bx {ch_r0}
lb0 bx by {ch_l0}
rb1 by bz {ch_rs1}
lb1 by bz {ch_ls1}
rb2 bz bw {ch_rs2}
lb2 bz bw {ch_ls2}
rb3 bw b2 {ch_rs3}
lb3 bw b2 {ch_ls3}
rc0 c1 cx {ch_r0}
lc0 cx cy {ch_l0}
rc1 cy cz {ch_rs1}
lc1 cy cz {ch_ls1}
rc2 cz cw {ch_rs2}
lc2 cz cw {ch_ls2}
rc3 cw c2 {ch_rs3}
lc3 cw c2 {ch_ls3}
kab la0 lb0 {ch_k}
kac la0 lc0 {ch_k}
.ends channel_ser1mm

* the shunt branches of one millimetre (ks = 1) or of half a millimetre at the ends (ks = 0.5)
.subckt channel_sh1mm a b c gnd ks=1
ca a gnd {ch_cinf*ks}
ra1 a ad1 {ch_rd1/ks}
ca1 ad1 gnd {ch_cd*ks}
ra2 a ad2 {ch_rd2/ks}
ca2 ad2 gnd {ch_cd*ks}
ra3 a ad3 {ch_rd3/ks}
ca3 ad3 gnd {ch_cd*ks}
ra4 a ad4 {ch_rd4/ks}
ca4 ad4 gnd {ch_cd*ks}
cb b gnd {ch_cinf*ks}
rb1 b bd1 {ch_rd1/ks}
cb1 bd1 gnd {ch_cd*ks}
rb2 b bd2 {ch_rd2/ks}
cb2 bd2 gnd {ch_cd*ks}
rb3 b bd3 {ch_rd3/ks}
cb3 bd3 gnd {ch_cd*ks}
rb4 b bd4 {ch_rd4/ks}
cb4 bd4 gnd {ch_cd*ks}
cc c gnd {ch_cinf*ks}
rc1 c cd1 {ch_rd1/ks}
cc1 cd1 gnd {ch_cd*ks}
rc2 c cd2 {ch_rd2/ks}
cc2 cd2 gnd {ch_cd*ks}
rc3 c cd3 {ch_rd3/ks}
cc3 cd3 gnd {ch_cd*ks}
rc4 c cd4 {ch_rd4/ks}
cc4 cd4 gnd {ch_cd*ks}
cmab a b {ch_cm*ks}
cmac a c {ch_cm*ks}
cbo b gnd {ch_cm*ks}
cco c gnd {ch_cm*ks}
.ends channel_sh1mm

.subckt channel_15mm vin vout n1in n1out n2in n2out gnd
xsh0 vin n1in n2in gnd channel_sh1mm ks=0.5
xser1 vin n1in n2in a1 b1 c1 channel_ser1mm
xsh1 a1 b1 c1 gnd channel_sh1mm
xser2 a1 b1 c1 a2 b2 c2 channel_ser1mm
xsh2 a2 b2 c2 gnd channel_sh1mm
xser3 a2 b2 c2 a3 b3 c3 channel_ser1mm
xsh3 a3 b3 c3 gnd channel_sh1mm
xser4 a3 b3 c3 a4 b4 c4 channel_ser1mm
xsh4 a4 b4 c4 gnd channel_sh1mm
xser5 a4 b4 c4 a5 b5 c5 channel_ser1mm
xsh5 a5 b5 c5 gnd channel_sh1mm
xser6 a5 b5 c5 a6 b6 c6 channel_ser1mm
xsh6 a6 b6 c6 gnd channel_sh1mm
xser7 a6 b6 c6 a7 b7 c7 channel_ser1mm
xsh7 a7 b7 c7 gnd channel_sh1mm
xser8 a7 b7 c7 a8 b8 c8 channel_ser1mm
xsh8 a8 b8 c8 gnd channel_sh1mm
xser9 a8 b8 c8 a9 b9 c9 channel_ser1mm
xsh9 a9 b9 c9 gnd channel_sh1mm
xser10 a9 b9 c9 a10 b10 c10 channel_ser1mm
xsh10 a10 b10 c10 gnd channel_sh1mm
xser11 a10 b10 c10 a11 b11 c11 channel_ser1mm
xsh11 a11 b11 c11 gnd channel_sh1mm
xser12 a11 b11 c11 a12 b12 c12 channel_ser1mm
xsh12 a12 b12 c12 gnd channel_sh1mm
xser13 a12 b12 c12 a13 b13 c13 channel_ser1mm
xsh13 a13 b13 c13 gnd channel_sh1mm
xser14 a13 b13 c13 a14 b14 c14 channel_ser1mm
xsh14 a14 b14 c14 gnd channel_sh1mm
xser15 a14 b14 c14 vout n1out n2out channel_ser1mm
xsh15 vout n1out n2out gnd channel_sh1mm ks=0.5
.ends channel_15mm
