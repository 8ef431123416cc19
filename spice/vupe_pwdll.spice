* vupe_pwdll: delay-locked bias of the pulse-width generators: a replica line locked to the clock period
* Function: vbn and vbp bias the current-starved delay cells of every vupe_pwgen of the slice (the data
*   lanes' and the forwarded clock's). The loop sets vbn so that eight replica cells, the generators'
*   own cell on its own load, delay a rising edge by one period of ck (1 ns): each cell's delay is then
*   a fixed fraction of the period at every corner, and the generators' delta, a difference of such
*   cells, with it. vbp is made from vbn by a mirror (not by the loop).
* Changes from runs/pwgen-dll-20261220: (1) the replica cells' and the vbp mirror's NMOS 6u (were 3u),
*   as in the generator: vbn locks at 0.69 V at slow (was 0.86 V), 0.45 V under vdd for the up source
*   and inside the follower's range; (2) the up side's switch to vbn driven by qbr2 (an inverter after
*   qr), so that each side opens its dump path one inverter before its vbn path and closes it one
*   inverter after (the recorded steering did that on the down side and the opposite on the up side,
*   which left the line 2.7 / 4.5 / 8.7 % long: note pwdll-steering-and-headroom.md); (3) PMOS
*   steering switches 1u (were 2u) and the sink 4.3u/1u (was 4u/1u), which set the steered charges
*   equal; (4) the input inverters the generator's (N 2u / P 4u, 5 fF of wire on c0 and on c0d; were
*   1u / 2u with 3 fF on c0).
* Operation:
*   - ck -> input inverter (the generator's) -> c0 -> nine cells r1..r9; the detector compares the rising
*     edges of r1 (reference) and r9 (eight cells later), both cell outputs of the same load and slope,
*     each through the same two inverters (rin, fin);
*   - detector: one dynamic edge-triggered stage a side (precharged node a, evaluated by the input's
*     rising edge into qb, inverter to q); qr = up (r1 edge first: the line is slow), qf = dn (r9 first:
*     the line is fast); rst = nor(qbr, qbf) clears both once both have fired;
*   - start: the reference side's precharge goes through xmpre, gated by enb, which is high from
*     power-up until the first reference edge has passed (rin clears the weak flag latch ena/enb
*     through xmnset while that edge, blocked, finds its side unprecharged). The line's first output
*     edge, eight cells after that reference edge, is therefore paired with the next reference edge:
*     a line started short (the fast end) is slowed towards one period and cannot lock to two, and a
*     line started at its locked bias pairs its edges as in lock;
*   - the loop capacitor hangs from vdd, so at power-up vbn rises with the supply to the fast end;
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
*   xmnrs*/xmprs*: the reset NOR; xmena/xmenb/xmnset: start flag; xrref, xmnref: reference;
*   xmnpm/xmppm: PMOS mirror; xmpup/xmpsu/xmpsd, xmndn/xmnsu/xmnsd: pump; xmno*/xmpo*: follower;
*   xcloop: loop capacitor; xmnbp/xmpbp/xcbp: vbp mirror.
* Sizes (schematic with the kit's junction areas and estimated wire loads; no extraction):
*   - replica cells: vupe_pwgen's delay cell (NMOS source 6u/0.3u, PMOS 12u/0.3u, switches 2u/4u at
*     0.13u, cap_cmim 2.6u x 2.6u); r9 carries a dummy inverter so that r1 and r9 see the same load;
*   - detector: N 2u / P 2u..4u at 0.13u; flag latch 0.3u / 0.3u, set device 1u, so that rin
*     overwrites it;
*   - reference rppd 0.5u x 29u (about 15 kohm) into NMOS 4u/1u: about 35 uA; pump source PMOS 24u/1u,
*     sink NMOS 4.3u/1u; steering switches P 1u / N 1u (with P 2u / N 1u the line was -1.7 / -3.7 %
*     at fast / slow, with the sink 4.6u +0.4 / +1.2 % and vdum 26 mV under vbn at slow);
*   - follower: tail NMOS 8u/1u (twice the pump current), pair 4u/0.5u, PMOS mirror 8u/0.5u (its DC
*     offset 1 to 10 mV over 0.45 to 0.75 V at every corner, the pump's own imbalance into its output);
*   - loop capacitor cap_cmim 31.6u x 31.6u (about 1.5 pF); vbp decoupled by cap_cmim 10u x 10u (about
*     150 fF) to vdd.
* Measured (the pwgen bench's lock run, schematic, this loop alone from the fast end as at power-up,
*   200 ns; its code runs then start from the found vbn with both generators of the slice on the bias,
*   the loop closed; pwgen bench runs pw-tt-2 / pw-fast-2 / pw-slow-2 through signoff sim, 2026-12-21):
*   - locked vbn 557.4 / 490.3 / 690.8 mV at tt / fast / slow; lock (vbn within 10 mV of its final
*     value from then on) at 66.0 / 39.4 / 156.0 ns; ripple 3.0 / 3.5 / 3.7 mV peak-to-peak over the
*     last 10 ns, which moves delta by about 2.5 / 4.3 / 1.1 ps;
*   - the locked line r1 -> r9 is 995.0 / 988.3 / 1004.1 ps against the 1000 ps period: a static error
*     of -0.50 / -1.17 / +0.41 % (the recorded loop: +4.5 / +2.7 / +8.7 %), which moves delta at code 0
*     by about -1.2 / -2.9 / +1.0 ps;
*   - with the two generators on the bias vbn moved 2.7 / 5.2 / 1.4 mV over each code run (11 ns)
*     after a restart at the lock run's value, about the same at every code: the loaded loop settles
*     at a bias a few mV from the unloaded lock run's (not measured further).
*   - with both generators of the slice on the bias (the pwgen bench of runs/pwgen-r9-20261222, its lock
*     run of 60 ns from 5 mV above the values above, the data lane on code 0 and the forwarded clock's on
*     8, signoff sim, schematic, 2026-12-22, runs r9c-tt / r9c-slow / r9c-fast): vbn 557.9 / 690.6 / 490.8
*     mV at tt / slow / fast; relock (within 2.5 mV of the final value from then on) at 22.8 / 39.9 / 12.8
*     ns; creep over the last 10 ns -0.03 / -0.87 / +0.002 mV; ripple 3.74 / 3.72 / 3.67 mV peak-to-peak
*     (delta about 4.4 / 1.6 / 5.7 ps); the locked line 995.4 / 1005.4 / 988.6 ps, a static error of
*     -0.46 / +0.54 / -1.14 %; vbn moves at most 0.48 / 0.70 / 0.73 mV over a code run started from the
*     lock run's last instant;
*     the ripple reaches the two generator lines at different phases of the clock (line b's first cell
*     about 2 ps slower than line a's at tt), one part of the 7 to 19 ps between the two UIs' lengths
*     in that bench;
*   - in the slice's decks (vupe/lane.py's lock deck: both generators on the bias, the data lane's on PW's
*     reset code 8 sending PRBS7, the forwarded clock's on FC_PW = 8, each pad into its channel; 60 ns at tt
*     and fast, 80 ns at slow from vbn 5 mV above the values above; bench lane, signoff sim, schematic,
*     2026-12-22, runs int-lane-tt2 / int-lane-r9-slow / int-lane-r9-fast): vbn 556.94 / 688.17 / 490.13 mV
*     (mean over the last 10 ns), each period's mean within 2.5 mV of it from 15.0 / 44.0 / 8.0 ns, creep
*     -0.08 / -0.61 / +0.03 mV, ripple 4.14 / 3.74 / 5.00 mV pp; the long decks started from the lock deck's
*     last instant at every node of the loop and of their lane's generator: vbn moved -0.05 mV over the lane
*     deck at tt (151 ns), -0.2 to -0.4 mV over each pulse deck at tt and fast, -0.6 to -1.2 mV at slow (the
*     loop's own creep, as in its lock deck); from the loop's nodes alone (scratch continuations of the lock
*     deck) vbn's mean rose 3.7 / 1.2 / 2.1 mV at tt / slow / fast within 2 ns;
*   - from the fast end (vbn at vdd, as at power-up) with both generators on the bias, at slow (scratch copy
*     of the lock deck, 300 ns): each period's mean within 2.5 mV of the final 687.17 mV from 250 ns on
*     (the loop alone: 156 ns), 14.5 CPU minutes;
*   - supply power at tt over the lane deck's compared bits (on the clock lane's supply): 1307 uW.
*   Not measured: mismatch.
*   Device count: 92 MOS, 11 cap_cmim, 1 rppd, 5 wire estimates (runs/pwgen-dll-20261220: 90 MOS).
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
xmpf1 af fin vdd vdd sg13_lv_pmos w=2u l=0.13u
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
xmnset enb rin vss vss sg13_lv_nmos w=1u l=0.13u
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
