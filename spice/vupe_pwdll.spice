* vupe_pwdll: delay-locked bias of the pulse-width generators: a replica line locked to the clock period
* Function: vbn and vbp bias the current-starved delay cells of every vupe_pwgen of the slice (the data
*   lanes' and the forwarded clock's). The loop sets vbn so that six replica cells delay a rising edge by
*   one period of ck (1 ns). Each replica cell is the generator's banked cell as it stands at code 15: the
*   same starved inverter, its bank with every unit switched in (switch gates at vdd, plate-shorting gates
*   off) and the next cell's input as its load. The generator's two banked cells at code 15 (its delta's
*   locked part, fall of Xn2 and rise of Xn3) are then two of these six cells, a third of the period, at
*   every corner, whatever the bank's switches, the kit's MIM corner and the next cell's input ramp do to
*   their delay. vbp is made from vbn by a mirror (not by the loop).
* Start (the state the circuit sets, whatever the supply and clock did before): while ck has not run for
*   about ten periods, and from the supply's rise, the start flag st is high; it holds the detector cleared
*   (ar, af low, so qr and qf low and no pump current into vbn), the reference side blocked (enb high) and
*   vbn on the preset of a kit-resistor divider, 0.70 of vdd (0.844 / 0.797 / 0.893 V at tt / slow / fast),
*   on the fast side of the lock at every corner and crossing run (the highest locked vbn, ss at 1.14 V and
*   105 C, about 0.70 V; the line at the preset 634 ps at tt and 967 ps at slow, bench pwdll, runs of
*   runs/pwgen-r13-20261224: at ss and 105 C the banked cells run within about 3 % of their delay at the
*   preset, the tightest corner of the line's range). Once ck runs, st falls and the loop starts
*   from that state: the first reference edge is blocked, so the line's first output edge, under one period,
*   is paired with the next reference edge, and the loop slows the line to one period (not two). A stopped
*   clock raises st again and the loop restarts from the preset when the clock returns (the loop alone at
*   tt, ck held high for 300 ns after 80 ns of clock, scratch deck stop.sp: vbn ran down on the last dn
*   pulse, st rose 53 ns after the clock stopped and held vbn on the preset, and 70 ns after the clock
*   returned vbn was within 1 mV of its lock again; measured on the eight-cell line of round 12c, not
*   repeated on the six banked cells). Bench pwdll on this line: the figures of the CI run in the README;
*   the crossings of 1.14 / 1.26 V and -20 / 105 C (runs/pwdll-start-20261223) were run on the eight-cell
*   line and are not repeated here.
* Operation:
*   - ck -> input inverter (the generator's) -> c0 -> seven banked cells r1..r7; the detector compares the
*     rising edges of r1 (reference) and r7 (six cells later: three falls and three rises, as the
*     generator's pair is one of each), both cell outputs of the same load and slope, each through the same
*     two inverters (rin, fin);
*   - detector: one dynamic edge-triggered stage a side (precharged node a, evaluated by the input's
*     rising edge into qb, inverter to q); qr = up (r1 edge first: the line is slow), qf = dn (r7 first:
*     the line is fast); rst = nor(qbr, qbf) clears both once both have fired. Each side's precharge has
*     a series PMOS (the reference side's xmpre on enb, at its node; the line side's xmpfe on st, at the
*     supply, so that af carries the same drain as before the start circuit and the sides' reset
*     charges, which set the static error, stay as they were);
*   - start flag: the weak latch en / enb; xmpenf holds enb high while st is high, and after that the
*     first rising edge of rin clears it (xmnset, enabled by xmnsetg on stn): that edge, blocked, finds
*     its side unprecharged, and the reference side precharges from then on;
*   - start detector: s is pulled up by xmpsup (a 0.3u / 1u mirror, 1/80, of the pump's PMOS reference)
*     and lifted with vdd by xcs (about 100 fF to vdd) as the supply rises; each clock period the bucket
*     xck (about 10 fF), filled from s while ck is high (xmnk1) and emptied to vss while ckb is high
*     (xmnk2), takes a tenth of s's charge, so s steps down to its threshold in about ten periods and
*     settles near 0.1 V while the clock runs (tt); with the clock stopped either way one switch is open
*     and s rises to vdd (about 9 mV a ns at tt). Two inverters give stn and st;
*   - preset: xmppre (on stn) -> xrpt (rppd 0.5u x 5u) -> vbn -> xrpb (rppd 0.5u x 14u) -> xmnpre (on st):
*     only while st is high; once st falls both switches are open and the resistors hang on vbn alone;
*   - pump: a PMOS source (xmpup) and an NMOS sink (xmndn) from one rppd reference; each current is
*     steered either to vbn (up: xmpsu on qbr2 low; dn: xmnsu on qf high) or to vdum (up: xmpsd on qr
*     low; dn: xmnsd on qbf high), which the unity follower (xmnot, xmnoa/xmnob, xmpoa/xmpob: a
*     five-transistor OTA) holds at vbn, so that the sources' drains stay near vbn. qr and qf each lie
*     one inverter after qbr and qbf, qbr2 one after qr: on both sides the dump switch moves one
*     inverter before the vbn switch, at both ends of a pulse, so the two sides' steering charges match;
*   - vbp: xmnbp (NMOS on vbn, 0.91 of a cell's NMOS source) into the diode xmpbp (a cell's PMOS source),
*     decoupled: each cell's PMOS source carries about 0.91 of its NMOS source's current.
* Topology (instance prefixes): xmib*: input inverters (ckb's a dummy of ck's load); xmr1..xmr7*, xcr*:
*   the replica cells (ps: PMOS source on vbp, pw/nw: switches, ns: NMOS source on vbn; sN, cNkB, tBn/tBp:
*   bit B's bottom-plate switch, its units, its plate-shorting gate); xmfa/xmfb, xmra/xmrb: detector input
*   inverters, xmfd: r7's dummy load (r1 also drives r2);
*   xmpr*/xmnr*, xmpf*/xmnf*: detector sides; xmnrq2/xmprq2: the up side's vbn-switch driver;
*   xmnrs*/xmprs*: the reset NOR; xmena/xmenb/xmnset/xmnsetg: start flag; xmpsup, xcs, xmnk1/xmnk2, xck,
*   xmnst*/xmpst*: start detector; xmpenf, xmnarf, xmnaff: its holds on the flag and the detector;
*   xmppre/xrpt/xrpb/xmnpre: preset; xrref, xmnref: reference; xmnpm/xmppm: PMOS mirror;
*   xmpup/xmpsu/xmpsd, xmndn/xmnsu/xmnsd: pump; xmno*/xmpo*: follower; xcloop: loop capacitor;
*   xmnbp/xmpbp/xcbp: vbp mirror.
* Sizes (schematic with the kit's junction areas and estimated wire loads; no extraction):
*   - replica cells: vupe_pwgen's banked cell (NMOS source 9u/0.3u, PMOS 18u/0.3u, switches 2u/4u at
*     0.13u) with its bank at code 15: bit 0 one cap_cmim 1.26u, bit 1 two of 1.128u, bit 2 four of 1.055u,
*     bit 3 eight of 1.017u, each bit's units on one bottom plate held at vss by m NMOS 0.3u / 0.13u with
*     their gates at vdd, its plate-shorting gate (N 0.3u, P 0.3u) off, as the generator's at code 15 (the
*     generator's header gives the reasons for those sizes); r7 carries a dummy inverter so that r1 and r7
*     see the same load.
*     The sources at 9u / 18u (6u / 12u before the bank moved into the line): with 6u (and round 12c's
*     bank areas behind short switches) the line at ss, 1.14 V, -20 C was still 6.5 % long at vbn 0.90 V,
*     and with 12u / 24u the lock at ff, 1.26 V, 105 C sat at 0.37 V, where the line's delay stopped rising
*     as vbn fell and the loop did not settle (bench pwdll there: 9.7 % at 120 ns;
*     docs/failures/pwgen-ff-hot-code15.md);
*   - vbp mirror xmnbp 8.2u / 0.3u against the cells' 9u (round 13: 9u): with equal currents the cells'
*     falls at ff devices and -20 C took about 20 ps longer than their rises, so the wave of ck's falling
*     edge ran 65 ps behind that of its rising edge over the six cells, r7's low phase shrank to 435 ps and
*     r7 stopped swinging as vbn fell: the line peaked at 967 ps and the lane's lock deck at fast never
*     locked. With 8.2u that difference over the six cells is -17 / -3 / -23 / -33 / -33 ps at fast / ff
*     1.26 V 105 C / tt / slow / ss 1.14 V -20 C (+65 / +102 / +6 / -27 / -25 with 9u) and the line at
*     fast still grows at vbn 440 mV (1078 ps; scratch decks of the lane's lock circuit with vbn held;
*     8u went past the balance at fast, 8.5u left +22 ps there; docs/failures/lane-lock-fast-r13.md);
*   - detector: N 2u / P 2u..4u at 0.13u; flag latch 0.3u / 0.3u, set devices 1u in series, so that rin
*     overwrites it; the holds 1u (enb's PMOS beats the latch's 0.3u NMOS; ar and af each get the same
*     1u NMOS, so the two sides stay alike); xmpfe 4u, twice xmpf1, so the line side still precharges
*     well inside the 500 ps that fin is low;
*   - start detector: bucket and pull-up set the count: xck / xcs about 1 / 10 (ten periods to the
*     threshold), xmpsup's current against xck's 10 fF a period (s about 0.1 V with the clock running,
*     far under the inverter's threshold); switches 0.5u (xck fills and empties within a clock phase); st's
*     inverter 1u / 2u for its four gate loads;
*   - preset: 0.70 of vdd less the switches' drops, about 10 kohm in all (about 110 uA, only while st is
*     high), so that it pulls vbn from the supply ramp's lift (about 1.0 V) onto the preset within the
*     start (about 2.5 kohm into 0.8 pF: 2 ns); with twice the resistance the ramp left vbn about 80 mV
*     above the preset when st fell (the loop alone at slow) and the line within 2 % 12 ns later (bench
*     pwdll at slow: 97 against 85 ns);
*   - reference rppd 0.5u x 29u (about 15 kohm) into NMOS 4u/1u: about 35 uA; pump source PMOS 24u/1u,
*     sink NMOS 4.3u/1u; steering switches P 1u / N 1u (with P 2u / N 1u the line was -1.7 / -3.7 %
*     at fast / slow, with the sink 4.6u +0.4 / +1.2 % and vdum 26 mV under vbn at slow);
*   - follower: tail NMOS 8u/1u (twice the pump current), pair 4u/0.5u, PMOS mirror 8u/0.5u (its DC
*     offset 1 to 10 mV over 0.45 to 0.75 V at every corner, the pump's own imbalance into its output);
*   - loop capacitor cap_cmim 22.4u x 22.4u (about 0.75 pF; round 13: 1.5 pF): the loop's gain a period
*     about 0.15 at tt and 0.3 at fast (about 35 uA for the error's width into the cap, against the line's
*     3 to 7 ps a mV), so the loop settles about twice as fast as on 1.5 pF (bench pwgen's relock 68 / 114 /
*     41 ns at tt / slow / fast against 98 / 193 / 59) and the lock decks are shorter; the ripple 4.7 to
*     8.6 mV peak to peak (bench pwgen's lock runs, runs f-*); vbp decoupled by cap_cmim 10u x 10u (about 150 fF) to vdd (four times that
*     moved the line by no ps at fast).
* Measured (schematic, signoff sim): bench pwgen's lock run (both generators on the bias, each out into
*   vupe_txdrv, vupe_pad and 1 pF, from the operating point; 100 / 180 / 80 ns at 1.2 / 1.14 / 1.26 V) and bench pwdll: the figures of runs/pwgen-r13-20261224 and of the CI
*   run in the README (vbn, the line, relock, creep, ripple). Not measured: mismatch; the loop alone after a
*   stopped clock (above) on this line.
*   Device count: 182 MOS (259 with m), 32 cap_cmim (109 with m), 3 rppd, 5 wire estimates.
* Ports: ck ckb (1 GHz half-rate clock; ckb feeds a dummy of ck's input load), vbn vbp (bias to every
*   vupe_pwgen of the slice), vdd vss
.subckt vupe_pwdll ck ckb vbn vbp vdd vss
xmnib c0 ck vss vss sg13_lv_nmos w=2u l=0.13u
xmpib c0 ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnibd c0d ckb vss vss sg13_lv_nmos w=2u l=0.13u
xmpibd c0d ckb vdd vdd sg13_lv_pmos w=4u l=0.13u
xmr1ps r1_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xmr1pw r1 c0 r1_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr1nw r1 c0 r1_na vss sg13_lv_nmos w=2u l=0.13u
xmr1ns r1_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xmr1s0 r1k0 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xcr1k0 r1 r1k0 cap_cmim w=1.26u l=1.26u m=1
xmr1t0n r1k0 vss r1 vss sg13_lv_nmos w=0.3u l=0.13u
xmr1t0p r1k0 vdd r1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr1s1 r1k1 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xcr1k1 r1 r1k1 cap_cmim w=1.128u l=1.128u m=2
xmr1t1n r1k1 vss r1 vss sg13_lv_nmos w=0.3u l=0.13u
xmr1t1p r1k1 vdd r1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr1s2 r1k2 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xcr1k2 r1 r1k2 cap_cmim w=1.055u l=1.055u m=4
xmr1t2n r1k2 vss r1 vss sg13_lv_nmos w=0.3u l=0.13u
xmr1t2p r1k2 vdd r1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr1s3 r1k3 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xcr1k3 r1 r1k3 cap_cmim w=1.017u l=1.017u m=8
xmr1t3n r1k3 vss r1 vss sg13_lv_nmos w=0.3u l=0.13u
xmr1t3p r1k3 vdd r1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr2ps r2_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xmr2pw r2 r1 r2_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr2nw r2 r1 r2_na vss sg13_lv_nmos w=2u l=0.13u
xmr2ns r2_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xmr2s0 r2k0 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xcr2k0 r2 r2k0 cap_cmim w=1.26u l=1.26u m=1
xmr2t0n r2k0 vss r2 vss sg13_lv_nmos w=0.3u l=0.13u
xmr2t0p r2k0 vdd r2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr2s1 r2k1 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xcr2k1 r2 r2k1 cap_cmim w=1.128u l=1.128u m=2
xmr2t1n r2k1 vss r2 vss sg13_lv_nmos w=0.3u l=0.13u
xmr2t1p r2k1 vdd r2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr2s2 r2k2 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xcr2k2 r2 r2k2 cap_cmim w=1.055u l=1.055u m=4
xmr2t2n r2k2 vss r2 vss sg13_lv_nmos w=0.3u l=0.13u
xmr2t2p r2k2 vdd r2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr2s3 r2k3 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xcr2k3 r2 r2k3 cap_cmim w=1.017u l=1.017u m=8
xmr2t3n r2k3 vss r2 vss sg13_lv_nmos w=0.3u l=0.13u
xmr2t3p r2k3 vdd r2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr3ps r3_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xmr3pw r3 r2 r3_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr3nw r3 r2 r3_na vss sg13_lv_nmos w=2u l=0.13u
xmr3ns r3_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xmr3s0 r3k0 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xcr3k0 r3 r3k0 cap_cmim w=1.26u l=1.26u m=1
xmr3t0n r3k0 vss r3 vss sg13_lv_nmos w=0.3u l=0.13u
xmr3t0p r3k0 vdd r3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr3s1 r3k1 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xcr3k1 r3 r3k1 cap_cmim w=1.128u l=1.128u m=2
xmr3t1n r3k1 vss r3 vss sg13_lv_nmos w=0.3u l=0.13u
xmr3t1p r3k1 vdd r3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr3s2 r3k2 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xcr3k2 r3 r3k2 cap_cmim w=1.055u l=1.055u m=4
xmr3t2n r3k2 vss r3 vss sg13_lv_nmos w=0.3u l=0.13u
xmr3t2p r3k2 vdd r3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr3s3 r3k3 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xcr3k3 r3 r3k3 cap_cmim w=1.017u l=1.017u m=8
xmr3t3n r3k3 vss r3 vss sg13_lv_nmos w=0.3u l=0.13u
xmr3t3p r3k3 vdd r3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr4ps r4_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xmr4pw r4 r3 r4_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr4nw r4 r3 r4_na vss sg13_lv_nmos w=2u l=0.13u
xmr4ns r4_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xmr4s0 r4k0 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xcr4k0 r4 r4k0 cap_cmim w=1.26u l=1.26u m=1
xmr4t0n r4k0 vss r4 vss sg13_lv_nmos w=0.3u l=0.13u
xmr4t0p r4k0 vdd r4 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr4s1 r4k1 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xcr4k1 r4 r4k1 cap_cmim w=1.128u l=1.128u m=2
xmr4t1n r4k1 vss r4 vss sg13_lv_nmos w=0.3u l=0.13u
xmr4t1p r4k1 vdd r4 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr4s2 r4k2 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xcr4k2 r4 r4k2 cap_cmim w=1.055u l=1.055u m=4
xmr4t2n r4k2 vss r4 vss sg13_lv_nmos w=0.3u l=0.13u
xmr4t2p r4k2 vdd r4 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr4s3 r4k3 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xcr4k3 r4 r4k3 cap_cmim w=1.017u l=1.017u m=8
xmr4t3n r4k3 vss r4 vss sg13_lv_nmos w=0.3u l=0.13u
xmr4t3p r4k3 vdd r4 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr5ps r5_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xmr5pw r5 r4 r5_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr5nw r5 r4 r5_na vss sg13_lv_nmos w=2u l=0.13u
xmr5ns r5_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xmr5s0 r5k0 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xcr5k0 r5 r5k0 cap_cmim w=1.26u l=1.26u m=1
xmr5t0n r5k0 vss r5 vss sg13_lv_nmos w=0.3u l=0.13u
xmr5t0p r5k0 vdd r5 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr5s1 r5k1 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xcr5k1 r5 r5k1 cap_cmim w=1.128u l=1.128u m=2
xmr5t1n r5k1 vss r5 vss sg13_lv_nmos w=0.3u l=0.13u
xmr5t1p r5k1 vdd r5 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr5s2 r5k2 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xcr5k2 r5 r5k2 cap_cmim w=1.055u l=1.055u m=4
xmr5t2n r5k2 vss r5 vss sg13_lv_nmos w=0.3u l=0.13u
xmr5t2p r5k2 vdd r5 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr5s3 r5k3 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xcr5k3 r5 r5k3 cap_cmim w=1.017u l=1.017u m=8
xmr5t3n r5k3 vss r5 vss sg13_lv_nmos w=0.3u l=0.13u
xmr5t3p r5k3 vdd r5 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr6ps r6_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xmr6pw r6 r5 r6_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr6nw r6 r5 r6_na vss sg13_lv_nmos w=2u l=0.13u
xmr6ns r6_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xmr6s0 r6k0 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xcr6k0 r6 r6k0 cap_cmim w=1.26u l=1.26u m=1
xmr6t0n r6k0 vss r6 vss sg13_lv_nmos w=0.3u l=0.13u
xmr6t0p r6k0 vdd r6 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr6s1 r6k1 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xcr6k1 r6 r6k1 cap_cmim w=1.128u l=1.128u m=2
xmr6t1n r6k1 vss r6 vss sg13_lv_nmos w=0.3u l=0.13u
xmr6t1p r6k1 vdd r6 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr6s2 r6k2 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xcr6k2 r6 r6k2 cap_cmim w=1.055u l=1.055u m=4
xmr6t2n r6k2 vss r6 vss sg13_lv_nmos w=0.3u l=0.13u
xmr6t2p r6k2 vdd r6 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr6s3 r6k3 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xcr6k3 r6 r6k3 cap_cmim w=1.017u l=1.017u m=8
xmr6t3n r6k3 vss r6 vss sg13_lv_nmos w=0.3u l=0.13u
xmr6t3p r6k3 vdd r6 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr7ps r7_pa vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xmr7pw r7 r6 r7_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr7nw r7 r6 r7_na vss sg13_lv_nmos w=2u l=0.13u
xmr7ns r7_na vbn vss vss sg13_lv_nmos w=9u l=0.3u
xmr7s0 r7k0 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xcr7k0 r7 r7k0 cap_cmim w=1.26u l=1.26u m=1
xmr7t0n r7k0 vss r7 vss sg13_lv_nmos w=0.3u l=0.13u
xmr7t0p r7k0 vdd r7 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr7s1 r7k1 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xcr7k1 r7 r7k1 cap_cmim w=1.128u l=1.128u m=2
xmr7t1n r7k1 vss r7 vss sg13_lv_nmos w=0.3u l=0.13u
xmr7t1p r7k1 vdd r7 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr7s2 r7k2 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xcr7k2 r7 r7k2 cap_cmim w=1.055u l=1.055u m=4
xmr7t2n r7k2 vss r7 vss sg13_lv_nmos w=0.3u l=0.13u
xmr7t2p r7k2 vdd r7 vdd sg13_lv_pmos w=0.3u l=0.13u
xmr7s3 r7k3 vdd vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xcr7k3 r7 r7k3 cap_cmim w=1.017u l=1.017u m=8
xmr7t3n r7k3 vss r7 vss sg13_lv_nmos w=0.3u l=0.13u
xmr7t3p r7k3 vdd r7 vdd sg13_lv_pmos w=0.3u l=0.13u
xmnfa f_a r7 vss vss sg13_lv_nmos w=2u l=0.13u
xmpfa f_a r7 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnfb fin f_a vss vss sg13_lv_nmos w=1u l=0.13u
xmpfb fin f_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnfd f_d r7 vss vss sg13_lv_nmos w=2u l=0.13u
xmpfd f_d r7 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnra r_a r1 vss vss sg13_lv_nmos w=2u l=0.13u
xmpra r_a r1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnrb rin r_a vss vss sg13_lv_nmos w=1u l=0.13u
xmprb rin r_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmpr1 r_t rin vdd vdd sg13_lv_pmos w=4u l=0.13u
xmpre ar enb r_t vdd sg13_lv_pmos w=4u l=0.13u
xmnr1 ar rst vss vss sg13_lv_nmos w=2u l=0.13u
xmpr2 qbr ar vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnr2 qbr rin r_m vss sg13_lv_nmos w=4u l=0.13u
xmnr3 r_m ar vss vss sg13_lv_nmos w=4u l=0.13u
xmnrq qr qbr vss vss sg13_lv_nmos w=2u l=0.13u
xmprq qr qbr vdd vdd sg13_lv_pmos w=4u l=0.13u
xmpfe f_t st vdd vdd sg13_lv_pmos w=4u l=0.13u
xmpf1 af fin f_t vdd sg13_lv_pmos w=2u l=0.13u
xmnf1 af rst vss vss sg13_lv_nmos w=2u l=0.13u
xmpf2 qbf af vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnf2 qbf fin f_m vss sg13_lv_nmos w=4u l=0.13u
xmnf3 f_m af vss vss sg13_lv_nmos w=4u l=0.13u
xmnfq qf qbf vss vss sg13_lv_nmos w=2u l=0.13u
xmpfq qf qbf vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnrs1 rst qbr vss vss sg13_lv_nmos w=2u l=0.13u
xmnrs2 rst qbf vss vss sg13_lv_nmos w=2u l=0.13u
xmprs1 rst_t qbr vdd vdd sg13_lv_pmos w=8u l=0.13u
xmprs2 rst qbf rst_t vdd sg13_lv_pmos w=8u l=0.13u
xmnena en enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpena en enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnenb enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpenb enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnset enb rin set_m vss sg13_lv_nmos w=1u l=0.13u
xmnsetg set_m stn vss vss sg13_lv_nmos w=1u l=0.13u
xmpsup s pref vdd vdd sg13_lv_pmos w=0.3u l=1u
xcs s vdd cap_cmim w=8.2u l=8.2u
xmnk1 s ck k_m vss sg13_lv_nmos w=0.5u l=0.13u
xmnk2 k_m ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xck k_m vss cap_cmim w=2.6u l=2.6u
xmnst1 stn s vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpst1 stn s vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnst2 st stn vss vss sg13_lv_nmos w=1u l=0.13u
xmpst2 st stn vdd vdd sg13_lv_pmos w=2u l=0.13u
xmpenf enb stn vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnarf ar st vss vss sg13_lv_nmos w=1u l=0.13u
xmnaff af st vss vss sg13_lv_nmos w=1u l=0.13u
xmppre p_t stn vdd vdd sg13_lv_pmos w=4u l=0.13u
xrpt p_t vbn vss rppd w=0.5u l=5u
xrpb vbn p_b vss rppd w=0.5u l=14u
xmnpre p_b st vss vss sg13_lv_nmos w=2u l=0.13u
xrref vdd nref vss rppd w=0.5u l=29u
xmnref nref nref vss vss sg13_lv_nmos w=4u l=1u
xmnpm pref nref vss vss sg13_lv_nmos w=4u l=1u
xmppm pref pref vdd vdd sg13_lv_pmos w=24u l=1u
xmpup pu pref vdd vdd sg13_lv_pmos w=24u l=1u
xmpsu vbn qbr2 pu vdd sg13_lv_pmos w=1u l=0.13u
xmnrq2 qbr2 qr vss vss sg13_lv_nmos w=1u l=0.13u
xmprq2 qbr2 qr vdd vdd sg13_lv_pmos w=2u l=0.13u
xmpsd vdum qr pu vdd sg13_lv_pmos w=1u l=0.13u
xmndn pd nref vss vss sg13_lv_nmos w=4.3u l=1u
xmnsu vbn qf pd vss sg13_lv_nmos w=1u l=0.13u
xmnsd vdum qbf pd vss sg13_lv_nmos w=1u l=0.13u
xmnot otl nref vss vss sg13_lv_nmos w=8u l=1u
xmnoa od1 vbn otl vss sg13_lv_nmos w=4u l=0.5u
xmnob vdum vdum otl vss sg13_lv_nmos w=4u l=0.5u
xmpoa od1 od1 vdd vdd sg13_lv_pmos w=8u l=0.5u
xmpob vdum od1 vdd vdd sg13_lv_pmos w=8u l=0.5u
xcloop vbn vdd cap_cmim w=22.4u l=22.4u
xmnbp vbp vbn vss vss sg13_lv_nmos w=8.2u l=0.3u
xmpbp vbp vbp vdd vdd sg13_lv_pmos w=18u l=0.3u
xcbp vbp vdd cap_cmim w=10u l=10u
cwc0 c0 vss c={5f*cap_cpara}
cwc0d c0d vss c={5f*cap_cpara}
cwvbn vbn vss c={10f*cap_cpara}
cwvbp vbp vss c={10f*cap_cpara}
cwrst rst vss c={2f*cap_cpara}
.ends vupe_pwdll
