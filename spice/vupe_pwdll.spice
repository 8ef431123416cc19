* vupe_pwdll: delay-locked bias of the pulse-width generators: a replica line locked to the clock period
* Function: vbn and vbp bias the current-starved delay cells of every vupe_pwgen of the slice (the data
*   lanes' and the forwarded clock's). The loop sets vbn so that eight replica cells, the generators'
*   own cell on its own load, delay a rising edge by one period of ck (1 ns): each cell's delay is then
*   a fixed fraction of the period at every corner, and the generators' delta, a difference of such
*   cells, with it. vbp is made from vbn by a mirror (not by the loop).
* Start (the state the circuit sets, whatever the supply and clock did before): while ck has not run for
*   about ten periods, and from the supply's rise, the start flag st is high; it holds the detector cleared
*   (ar, af low, so qr and qf low and no pump current into vbn), the reference side blocked (enb high) and
*   vbn on the preset of a kit-resistor divider, 0.70 of vdd (0.844 / 0.797 / 0.893 V at tt / slow / fast),
*   on the fast side of the lock at every corner and crossing run (the highest locked vbn, ss at 1.14 V,
*   about 0.69 V; the line at the preset about 420 to 905 ps). Once ck runs, st falls and the loop starts
*   from that state: the first reference edge is blocked, so the line's first output edge, under one period,
*   is paired with the next reference edge, and the loop slows the line to one period (not two). A stopped
*   clock raises st again and the loop restarts from the preset when the clock returns (the loop alone at
*   tt, ck held high for 300 ns after 80 ns of clock, scratch deck stop.sp: vbn ran down on the last dn
*   pulse, st rose 53 ns after the clock stopped and held vbn on the preset, and 70 ns after the clock
*   returned vbn was within 1 mV of its lock again). Bench pwdll (schematic, both generators of the slice on
*   the bias, no .ic: the settled supply with ck held low or held high until 5 ns, and a 1 ns supply ramp
*   from 0 V with ck running; run pwdll-r1, signoff sim, 2026-12-23): the line within 2 % of the period from
*   72 / 67 / 51 ns after the clock starts at tt / slow / fast (85 ns for the ramp at slow), and 120 ns
*   after it within 0.43 / 0.59 / 1.17 % (the loop's static error); at the crossings of 1.14 / 1.26 V and
*   -20 / 105 C with tt, ss and ff devices (36 runs, pwdll-x1 and pwdll-x1b) within 2 % from 51 to 104 ns
*   after the clock starts (the latest ss at 1.26 V, 105 C) and 120 ns after it within 0.08 to 1.29 %
*   (runs/pwdll-start-20261223).
* Operation:
*   - ck -> input inverter (the generator's) -> c0 -> nine cells r1..r9; the detector compares the rising
*     edges of r1 (reference) and r9 (eight cells later), both cell outputs of the same load and slope,
*     each through the same two inverters (rin, fin);
*   - detector: one dynamic edge-triggered stage a side (precharged node a, evaluated by the input's
*     rising edge into qb, inverter to q); qr = up (r1 edge first: the line is slow), qf = dn (r9 first:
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
*   - vbp: xmnbp (a cell's NMOS source on vbn) into the diode xmpbp (a cell's PMOS source), decoupled.
* Topology (instance prefixes): xmib*: input inverters (ckb's a dummy of ck's load); xmr1..xmr9*, xcr*:
*   the replica cells (ps: PMOS source on vbp, pw/nw: switches, ns: NMOS source on vbn, c: cap_cmim);
*   xmfa/xmfb, xmra/xmrb: detector input inverters, xmfd: r9's dummy load (r1 also drives r2);
*   xmpr*/xmnr*, xmpf*/xmnf*: detector sides; xmnrq2/xmprq2: the up side's vbn-switch driver;
*   xmnrs*/xmprs*: the reset NOR; xmena/xmenb/xmnset/xmnsetg: start flag; xmpsup, xcs, xmnk1/xmnk2, xck,
*   xmnst*/xmpst*: start detector; xmpenf, xmnarf, xmnaff: its holds on the flag and the detector;
*   xmppre/xrpt/xrpb/xmnpre: preset; xrref, xmnref: reference; xmnpm/xmppm: PMOS mirror;
*   xmpup/xmpsu/xmpsd, xmndn/xmnsu/xmnsd: pump; xmno*/xmpo*: follower; xcloop: loop capacitor;
*   xmnbp/xmpbp/xcbp: vbp mirror.
* Sizes (schematic with the kit's junction areas and estimated wire loads; no extraction):
*   - replica cells: vupe_pwgen's delay cell (NMOS source 6u/0.3u, PMOS 12u/0.3u, switches 2u/4u at
*     0.13u, cap_cmim 2.6u x 2.6u); r9 carries a dummy inverter so that r1 and r9 see the same load;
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
*     start (about 2.5 kohm into 1.6 pF: 4 ns); with twice the resistance the ramp left vbn about 80 mV
*     above the preset when st fell (the loop alone at slow) and the line within 2 % 12 ns later (bench
*     pwdll at slow: 97 against 85 ns);
*   - reference rppd 0.5u x 29u (about 15 kohm) into NMOS 4u/1u: about 35 uA; pump source PMOS 24u/1u,
*     sink NMOS 4.3u/1u; steering switches P 1u / N 1u (with P 2u / N 1u the line was -1.7 / -3.7 %
*     at fast / slow, with the sink 4.6u +0.4 / +1.2 % and vdum 26 mV under vbn at slow);
*   - follower: tail NMOS 8u/1u (twice the pump current), pair 4u/0.5u, PMOS mirror 8u/0.5u (its DC
*     offset 1 to 10 mV over 0.45 to 0.75 V at every corner, the pump's own imbalance into its output);
*   - loop capacitor cap_cmim 31.6u x 31.6u (about 1.5 pF); vbp decoupled by cap_cmim 10u x 10u (about
*     150 fF) to vdd.
* Measured (schematic, signoff sim, 2026-12-23):
*   - the loop alone (ck from kit inv_8, started as above, 300 ns; scratch decks of runs/pwdll-start-20261223):
*     the settled line r1 -> r9 996.3 / 1010.9 / 992.4 ps at tt / slow / fast (the loop before the start
*     circuit, started by .ic 5 mV above its lock: 995.9 / 1009.8 / 991.1 ps), vbn 557.3 / 686.0 / 489.9 mV;
*   - bench pwgen's lock run (both generators on the bias, each out into vupe_txdrv, vupe_pad and 1 pF; from
*     the operating point, the clock held low until 0.2 ns; 120 / 200 / 80 ns; runs pwgen-tt / -slow / -fast):
*     vbn 557.9 / 687.6 / 490.6 mV at tt / slow / fast (its mean over the last 10 ns), the line 995.7 /
*     1009.5 / 989.6 ps (static error -0.43 / +0.95 / -1.04 %), relock (within 2.5 mV from then on) at 83.8 /
*     157.9 / 53.8 ns, creep over the last 10 ns -0.03 / -0.28 / -0.02 mV, ripple 3.36 / 2.90 / 3.55 mV
*     peak-to-peak (delta about 3.3 / 1.0 / 5.0 ps); vbn moves at most 0.49 / 0.31 / 0.52 mV over a code
*     run started from the lock run's last instant;
*   - the lane's lock deck (vupe/lane.py: both generators, each pad into its channel, the loop on the clock
*     lane's supply; started the same way, run 200 / 320 / 200 ns and read as if it ended at each 20 ns;
*     runs/pwdll-start-20261223): at 120 / 260 / 80 ns (LOCK_T_S) vbn 556.6 / 685.8 / 490.0 mV, creep -0.09 /
*     -0.08 / -0.12 mV, relock at 75 / 163 / 49 ns, ripple 4.1 / 3.0 / 4.4 mV peak-to-peak; its CPU time 2.7
*     to 3.8 s a simulated ns;
*   Not measured: mismatch.
*   Device count: 106 MOS, 13 cap_cmim, 3 rppd, 5 wire estimates (before the start circuit: 92 MOS).
* Ports: ck ckb (1 GHz half-rate clock; ckb feeds a dummy of ck's input load), vbn vbp (bias to every
*   vupe_pwgen of the slice), vdd vss
.subckt vupe_pwdll ck ckb vbn vbp vdd vss
xmnib c0 ck vss vss sg13_lv_nmos w=2u l=0.13u
xmpib c0 ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnibd c0d ckb vss vss sg13_lv_nmos w=2u l=0.13u
xmpibd c0d ckb vdd vdd sg13_lv_pmos w=4u l=0.13u
xmr1ps r1_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmr1pw r1 c0 r1_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr1nw r1 c0 r1_na vss sg13_lv_nmos w=2u l=0.13u
xmr1ns r1_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcr1 r1 vss cap_cmim w=2.6u l=2.6u
xmr2ps r2_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmr2pw r2 r1 r2_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr2nw r2 r1 r2_na vss sg13_lv_nmos w=2u l=0.13u
xmr2ns r2_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcr2 r2 vss cap_cmim w=2.6u l=2.6u
xmr3ps r3_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmr3pw r3 r2 r3_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr3nw r3 r2 r3_na vss sg13_lv_nmos w=2u l=0.13u
xmr3ns r3_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcr3 r3 vss cap_cmim w=2.6u l=2.6u
xmr4ps r4_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmr4pw r4 r3 r4_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr4nw r4 r3 r4_na vss sg13_lv_nmos w=2u l=0.13u
xmr4ns r4_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcr4 r4 vss cap_cmim w=2.6u l=2.6u
xmr5ps r5_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmr5pw r5 r4 r5_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr5nw r5 r4 r5_na vss sg13_lv_nmos w=2u l=0.13u
xmr5ns r5_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcr5 r5 vss cap_cmim w=2.6u l=2.6u
xmr6ps r6_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmr6pw r6 r5 r6_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr6nw r6 r5 r6_na vss sg13_lv_nmos w=2u l=0.13u
xmr6ns r6_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcr6 r6 vss cap_cmim w=2.6u l=2.6u
xmr7ps r7_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmr7pw r7 r6 r7_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr7nw r7 r6 r7_na vss sg13_lv_nmos w=2u l=0.13u
xmr7ns r7_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcr7 r7 vss cap_cmim w=2.6u l=2.6u
xmr8ps r8_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmr8pw r8 r7 r8_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr8nw r8 r7 r8_na vss sg13_lv_nmos w=2u l=0.13u
xmr8ns r8_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcr8 r8 vss cap_cmim w=2.6u l=2.6u
xmr9ps r9_pa vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xmr9pw r9 r8 r9_pa vdd sg13_lv_pmos w=4u l=0.13u
xmr9nw r9 r8 r9_na vss sg13_lv_nmos w=2u l=0.13u
xmr9ns r9_na vbn vss vss sg13_lv_nmos w=6u l=0.3u
xcr9 r9 vss cap_cmim w=2.6u l=2.6u
xmnfa f_a r9 vss vss sg13_lv_nmos w=2u l=0.13u
xmpfa f_a r9 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmnfb fin f_a vss vss sg13_lv_nmos w=1u l=0.13u
xmpfb fin f_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmnfd f_d r9 vss vss sg13_lv_nmos w=2u l=0.13u
xmpfd f_d r9 vdd vdd sg13_lv_pmos w=4u l=0.13u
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
xcloop vbn vdd cap_cmim w=31.6u l=31.6u
xmnbp vbp vbn vss vss sg13_lv_nmos w=6u l=0.3u
xmpbp vbp vbp vdd vdd sg13_lv_pmos w=12u l=0.3u
xcbp vbp vdd cap_cmim w=10u l=10u
cwc0 c0 vss c={5f*cap_cpara}
cwc0d c0d vss c={5f*cap_cpara}
cwvbn vbn vss c={10f*cap_cpara}
cwvbp vbp vss c={10f*cap_cpara}
cwrst rst vss c={2f*cap_cpara}
.ends vupe_pwdll
