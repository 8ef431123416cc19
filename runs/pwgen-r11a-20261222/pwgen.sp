vupe pwgen bench: pulse width of vupe_pwgen over its 16 codes, both generators of the slice on one locked vupe_pwdll
* Usage: signoff sim CONFIG pwgen --corner tt|slow|fast (signoff supplies the models, the temperature,
*   {vdd} and the cells vupe_txmux, vupe_pwgen, vupe_pwdll, vupe_txdrv and vupe_pad; the deck includes the
*   level spice/vupe_tx.spice).
* Purpose: the pulse-width rows, with the slice's two generators on one bias: the data lane's, whose code
*   is swept, and the forwarded clock's (its vupe_tx with d0 tied high and d1 low, so that q carries
*   1010) on its own code FC_PW = 8. PW of a UI is the time from the data edge at the UI's start to the
*   complement edge inside it, at the data lane's out, at vdd/2. Eight cases are measured for each code:
*   UI0 (ck high) and UI1 (ck low), each with bit 1 and with bit 0, each preceded by an equal bit (so that
*   the data edge exists), and each in two pattern histories: the bit before that one unequal (h0, as in
*   0 1 1) or equal (h1, as in 1 1 1). The deck prints
*     pw_min_pct      = max over the eight cases of PW(code 0) / UI * 100
*     pw_max_pct      = min over the eight cases of PW(code 15) / UI * 100
*     pw_max_step_pct = max over cases and codes c=1..15 of (PW(c) - PW(c-1)) / UI * 100
*     pw_min_step_pct = min over cases and codes c=1..15 of (PW(c) - PW(c-1)) / UI * 100
*     edge_errors     = code runs in which either lane's out did not show its edge count in one pattern
*                       period (16 UIs) counted between two quiet instants (below): 24 at the data lane
*                       (16 complement edges and 8 data edges), 16 at the forwarded clock's; the PW
*                       figures above are printed only when it is 0
*     asym_10_pct     = max over codes, UIs and histories of abs(PW(bit 1) - PW(bit 0)) / UI * 100
*     evenodd_pct     = max over codes, bits and histories of abs(PW(UI0) - PW(UI1)) / UI * 100
*     history_pct     = max over codes, UIs and bits of abs(PW(h1) - PW(h0)) / UI * 100
*     latency_ps      = ck edge to the data lane's out data edge, UI0 bit 1 h0, code 0
*     relock_ns       = lock run: last time vbn lies more than lockband from its final value, from the
*                       start state vnear (not the power-up lock from the fast end, see Runs)
*     creep_mv        = lock run: vbn's average over its last lockavg minus that over the lockavg before
*                       (how far the loop still moved; at most creepmax)
*     vbn_mv          = vbn averaged over the last lockavg of the lock run (the bias every code run starts from)
*     ripple_mv       = peak-to-peak of vbn over the last lockavg of the lock run
*     ripple_delta_ps = ripple_mv times the replica line's slope (ps of its eight cells a mV), over 4:
*                       how far the ripple moves delta (delta spans a quarter of the locked period)
*     line_ps         = the locked replica line, r1 rising to r9 rising, in the lock run's last cycle
*     static_error_pct = (line_ps - 1000) / 1000 * 100: how much longer than the period the loop leaves
*                       its eight cells (every generator's cells with them)
*     drift_mv        = largest change of vbn over a code run (the loop stays closed and locked)
*     fc_duty_min_pct, fc_duty_max_pct = the forwarded clock's duty at its generator's out (FC_PW = 8,
*                       1010 at q): high time over four clock periods, smallest and largest over the
*                       sixteen code runs of the data lane
*   and echoes the PW table (code against the eight cases, % of the UI), each run's edge counts, duty and
*   drift. A figure whose measure failed is not printed (the row then fails): every meas result is preset
*   to -1 and checked before use.
* Stimulus: ck and ckb from complementary 1 GHz pulse sources (40 ps edges) through one kit inv_8 each,
*   which drive the clock pins of both vupe_tx and of vupe_pwdll. The data lane's d0 and d1 (1 Gb/s each)
*   come from PWL sources through kit buf_2, launched dlaunch after each rising clock edge of the source,
*   repeating every 8 clock periods; the forwarded clock's d0 and d1 from DC sources (high, low) through
*   kit buf_2. vupe_txmux sends d0 of cycle k while ck is high in cycle k+1 and d1 of cycle k while ck is
*   low in cycle k+1, so with d0 = 0 0 1 1 0 0 0 1 and d1 = 1 1 1 0 0 1 0 1 (cycles 0..7) the serial
*   pattern at q, UI n = 0..15 of each period (n even: ck high, UI0; n odd: UI1), is
*     s = 1 1 0 1 0 1 1 1 1 0 0 0 0 1 0 0
*   (d0(k) = s(2k+2), d1(k) = s(2k+3)). The measured cases (UI, bit, history) are n = 6 (UI0, 1, h0),
*   8 (UI0, 1, h1), 10 (UI0, 0, h0), 12 (UI0, 0, h1), 17 = 1 of the next period (UI1, 1, h0), 7 (UI1,
*   1, h1), 15 (UI1, 0, h0), 11 (UI1, 0, h1). UIs 2..5 alternate (out has complement edges only there);
*   UI 6 repeats bit 5 and brings the first data edge, rising, which fixes the latency.
*   Each code bit comes from a DC source through a kit inv_1 (the source holds the bit's complement);
*   the forwarded clock's code 8 the same way.
* Counting window: from tq = t(UI 2) + latency + ui/4 to tq + 16 UIs, in both lanes. UI 2 has no data
*   edge (bit 1 before it), so out's last edge before tq is UI 1's complement edge, at least 80 ps
*   before it (PW < 84 %), and its next one UI 2's complement edge, at least ui/4 after it (PW > 50 %);
*   tq + 16 UIs is the same instant of the next period. At the forwarded clock's out (one edge a UI, at
*   latency + PW(8) into it, about 65 % of the UI) the same instants lie about 200 ps from the edges. The
*   loop's drift over a run moves an edge by a few ps, so no edge can cross a window's end.
* Runs: first a lock run of tlock with both lanes on the bias (the data lane on code 0, the forwarded
*   clock's on FC_PW), from the start state vnear (vbn on its loop capacitor 5 mV above the loop-alone
*   locked value recorded for the corner, which the deck picks by {vdd}: 1.14 V slow, 1.26 V fast, else
*   tt; the detector's start flag in its power-up state), the loop closed: the run must end locked
*   (relock before tlock - lockavg, and vbn's average over the last lockavg within creepmax of that over
*   the lockavg before it), else no loop or pulse-width figure is printed. The power-up lock from the
*   fast end (vbn at vdd, 40 to 160 ns) is not run here (runs/pwgen-bench-20261221 gives it for this
*   loop). Then one run of tcode per code, each starting (.ic) from the lock run's last instant, which
*   has the clock phase of t = 0 (tlock a whole number of periods), at every node of vupe_pwdll (vbn,
*   vbp, the detector and its start flag, the pump, the follower, the replica line) and of both
*   generators (their lines, bank plates, splitters, latches and select stages): a code run continues
*   the lock run's cycle. Restarting from vbn alone, or from the loop's nodes alone, moved vbn by 3 to 7
*   mV over a run (docs/failures/pwgen-r9-code-run-drift.md); the generators' cells starting from their
*   operating point couple a charge into the bias that the loop takes tens of ns to take out. The code
*   is static from the operating point; a bank plate of the data lane whose bit differs from code 0
*   settles in well under a ns. alterparam and reset set the code and the start state for each run. (All
*   16 codes in one transient, the code pins switched between patterns, moved the figures by up to 1.3 %
*   of the UI against these runs: docs/failures/pwgen-bench-one-transient.md.)
* Further figures (runs/pwgen-r9-20261222):
*     ui0_ps, ui1_ps  = the UI lengths at the driver's input (the generator's out): UI0 from the data edge
*                       of UI 6 to that of UI 7 and from UI 10 to UI 11, UI1 from UI 7 to UI 8 and from
*                       UI 11 to UI 12; the one farthest from 500 ps over all codes (ui0_min_ps ..
*                       ui1_max_ps their ranges)
*     complement_error_pct = max over codes and the complement pulses of UIs n = 5, 6, 7, 9, 10, 11, 14,
*                       16 (each followed by an equal bit, so that the next UI's data edge ends it) of
*                       abs(width - (UI - pw)) / UI * 100, pw the code's PW averaged over its eight cases
*     comp15_min_ps   = the shortest of those complement pulses at code 15
*     known_answer_ok = 1 when the same measure of complement pulses and UI lengths, run in every code
*                       run on vkr (a source of the same pattern with UI0 505 ps and UI1 495 ps long, PW
*                       300 / 310 ps), reads every pulse within 0.5 ps of 205 / 185 ps and every UI within
*                       0.5 ps of 505 / 495 ps; the figures above are printed only then, and only when
*                       every measure of the data lane's out succeeded
*     vbp_mv          = vbp at the lock run's last instant
* Loads: both lanes are the level vupe_tx (its wire estimates on q, qb, out and pad); each out drives
*   vupe_txdrv with its vupe_pad, and each pad 1 pF for the trace it sees.

* ---------------------------------------------------------------- Sources
.param tper = 1n          $ clock period (half-rate clock of the 2 Gb/s lane)
.param ui = 500p          $ unit interval
.param tedge = 40p        $ source edges, 10-90 %
.param tck0 = 200p        $ first edge of the clock sources (ck rises after it)
.param dlaunch = 90p      $ data source edge after tck0 + k*tper: d0/d1 change about 100 ps after ck rises
.param tlock = 60n        $ lock run from vnear, both lanes on the bias (whole periods: the code runs continue its last instant)
.param lockavg = 10n      $ end stretch of the lock run over which vbn is averaged and its ripple taken
.param lockband = 2.5m    $ relock: vbn within this of its final value from then on (ripple up to 2 mV peak-to-peak)
.param creepmax = 1m      $ largest change of vbn's average from the lockavg before the last to the last (slow: 0.53 mV
*                           at 60 ns, 0.29 mV at 80 ns; 1 mV moves the replica line by 1 to 3.5 ps, delta by a quarter of that)
.param tcode = 11n        $ code run: covers the counting window (ends before 10.7 ns at every corner)
.param tmax = 8p          $ largest time step of the code runs (4p moved no edge by more than 0.5 ps, at 1.4 times the CPU)
.param tmaxlock = 10p     $ largest time step of the lock run
* Newton and truncation tolerance: reltol 2e-3 (the default 1e-3) moved no edge at either out by more than
* 0.14 ps in one code run (tt, code 15, scratch deck) and took 9 % fewer iterations
.options reltol=2e-3
.param tprobe = 2.7n      $ between UI 1's data edge and UI 4's complement edge at out, at every corner
.param offgrid = 30p      $ a rising edge this far from the rising complement edges' grid is a data edge (PW < 94 %)
.param cpad = 1p          $ load on each driver's pad
.param fcpw = 8           $ the forwarded clock's code (FC_PW register, reset 8)
* the lock run's start: the loop-alone locked vbn of the corner (vupe_pwdll's header, runs/pwgen-margin-20261221:
* 690.8 / 557.4 / 490.3 mV slow / tt / fast) plus 5 mV, on the fast side as at power-up
.param vnear = {(vdd < 1.17 ? 0.6908 : (vdd > 1.23 ? 0.4903 : 0.5574)) + 0.005}
* start state: the lock run's (set again by alterparam for the code runs)
.param vstart = {vnear}   $ vbn at the start of a run
.param cb0 = 0 cb1 = 0 cb2 = 0 cb3 = 0   $ data lane's code bits

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/vupe_tx.spice

vdd vdd 0 {vdd}
* clock sources: sa falls (ck rises) at tck0, sb is its complement
vsa sa 0 pulse({vdd} 0 {tck0} {tedge} {tedge} {tper/2-tedge} {tper})
vsb sb 0 pulse(0 {vdd} {tck0} {tedge} {tedge} {tper/2-tedge} {tper})
* the data lane's sources, one 8-cycle pattern each: d0 = 0 0 1 1 0 0 0 1, d1 = 1 1 1 0 0 1 0 1 (d0's
* first segment is the change from cycle 7 to cycle 0, so the pattern repeats without a step)
vd0s d0s 0 pwl(0 {vdd} 0.04n {0} 2n {0} 2.04n {vdd} 4n {vdd} 4.04n {0} 7n {0} 7.04n {vdd} 8n {vdd}) r=0 td={tck0+dlaunch}
vd1s d1s 0 pwl(0 {vdd} 3n {vdd} 3.04n {0} 5n {0} 5.04n {vdd} 6n {vdd} 6.04n {0} 7n {0} 7.04n {vdd} 8n {vdd}) r=0 td={tck0+dlaunch}
* the forwarded clock's d0 (high) and d1 (low)
vf0s f0s 0 {vdd}
vf1s f1s 0 0
* code sources: vcN holds not(pwN), the kit inverter restores pwN; vfN the same for the forwarded clock's code
vc0 c0 0 {vdd*(1-cb0)}
vc1 c1 0 {vdd*(1-cb1)}
vc2 c2 0 {vdd*(1-cb2)}
vc3 c3 0 {vdd*(1-cb3)}
vf0 fc0 0 {vdd*(1-(fcpw-2*floor(fcpw/2)))}
vf1 fc1 0 {vdd*(1-(floor(fcpw/2)-2*floor(fcpw/4)))}
vf2 fc2 0 {vdd*(1-(floor(fcpw/4)-2*floor(fcpw/8)))}
vf3 fc3 0 {vdd*(1-floor(fcpw/8))}

* ---------------------------------------------------------------- Circuit
xick ck sa vdd 0 sg13g2_inv_8
xickb ckb sb vdd 0 sg13g2_inv_8
* the bias of both generators (one vupe_pwdll biases every generator of the slice)
xdll ck ckb vbn vbp vdd 0 vupe_pwdll
* the lanes (in every run: the lock run carries both generators' load)
xbd0 d0 d0s vdd 0 sg13g2_buf_2
xbd1 d1 d1s vdd 0 sg13g2_buf_2
xk0 pw0 c0 vdd 0 sg13g2_inv_1
xk1 pw1 c1 vdd 0 sg13g2_inv_1
xk2 pw2 c2 vdd 0 sg13g2_inv_1
xk3 pw3 c3 vdd 0 sg13g2_inv_1
* data lane
xdat d0 d1 ck ckb pw0 pw1 pw2 pw3 vbn vbp pad vdd 0 vupe_tx
xcpad pad 0 cparasitic c={cpad}
* forwarded clock's lane
xbf0 fd0 f0s vdd 0 sg13g2_buf_2
xbf1 fd1 f1s vdd 0 sg13g2_buf_2
xkf0 fpw0 fc0 vdd 0 sg13g2_inv_1
xkf1 fpw1 fc1 vdd 0 sg13g2_inv_1
xkf2 fpw2 fc2 vdd 0 sg13g2_inv_1
xkf3 fpw3 fc3 vdd 0 sg13g2_inv_1
xfc fd0 fd1 ck ckb fpw0 fpw1 fpw2 fpw3 vbn vbp fpad vdd 0 vupe_tx
xcfpad fpad 0 cparasitic c={cpad}
* known-answer source for the complement-pulse and UI-length measures: the pattern s with UI0 505 ps and UI1
* 495 ps long (UI0 starting 0.7 ns + k ns), PW 300 ps in UI0 and 310 ps in UI1, 20 ps linear edges: every
* complement pulse reads 205 ps (UI0) or 185 ps (UI1), every UI0 505 ps and every UI1 495 ps
vkr vkr 0 pwl(0 {1*vdd} 1.0000n {1*vdd} 1.0200n {0*vdd} 1.2050n {0*vdd} 1.2250n {1*vdd} 1.5150n
+ {1*vdd} 1.5350n {0*vdd} 2.0000n {0*vdd} 2.0200n {1*vdd} 2.5150n {1*vdd} 2.5350n {0*vdd} 3.0000n
+ {0*vdd} 3.0200n {1*vdd} 3.5150n {1*vdd} 3.5350n {0*vdd} 3.7000n {0*vdd} 3.7200n {1*vdd} 4.0000n
+ {1*vdd} 4.0200n {0*vdd} 4.2050n {0*vdd} 4.2250n {1*vdd} 4.5150n {1*vdd} 4.5350n {0*vdd} 4.7000n
+ {0*vdd} 4.7200n {1*vdd} 5.0000n {1*vdd} 5.0200n {0*vdd} 5.5150n {0*vdd} 5.5350n {1*vdd} 5.7000n
+ {1*vdd} 5.7200n {0*vdd} 6.0000n {0*vdd} 6.0200n {1*vdd} 6.2050n {1*vdd} 6.2250n {0*vdd} 6.5150n
+ {0*vdd} 6.5350n {1*vdd} 6.7000n {1*vdd} 6.7200n {0*vdd} 7.0000n {0*vdd} 7.0200n {1*vdd} 7.5150n
+ {1*vdd} 7.5350n {0*vdd} 8.0000n {0*vdd} 8.0200n {1*vdd} 8.2050n {1*vdd} 8.2250n {0*vdd} 8.5150n
+ {0*vdd} 8.5350n {1*vdd} 9.0000n {1*vdd} 9.0200n {0*vdd} 9.2050n {0*vdd} 9.2250n {1*vdd} 9.5150n
+ {1*vdd} 9.5350n {0*vdd} 10.0000n {0*vdd} 10.0200n {1*vdd} 10.5150n {1*vdd} 10.5350n {0*vdd})

* start state of each run: vbn on the loop capacitor, and (below) the rest of the loop
.param vbpstart = 0
* the loop's other nodes at the lock run's last instant (set by alterparam for the code runs)
.param ic1 = 0 ic2 = 0 ic3 = 0 ic4 = 0 ic5 = 0 ic6 = 0 ic7 = 0 ic8 = 0 ic9 = 0 ic10 = 0 ic11 = 0
.param ic12 = 0 ic13 = 0 ic14 = 0 ic15 = 0 ic16 = 0 ic17 = 0 ic18 = 0 ic19 = 0 ic20 = 0 ic21 = 0
.param ic22 = 0 ic23 = 0 ic24 = 0 ic25 = 0 ic26 = 0 ic27 = 0 ic28 = 0 ic29 = 0 ic30 = 0 ic31 = 0
.param ic32 = 0 ic33 = 0 ic34 = 0 ic35 = 0 ic36 = 0 ic37 = 0 ic38 = 0 ic39 = 0 ic40 = 0 ic41 = 0
.param ic42 = 0 ic43 = 0 ic44 = 0 ic45 = 0 ic46 = 0 ic47 = 0 ic48 = 0 ic49 = 0 ic50 = 0 ic51 = 0
.param ic52 = 0 ic53 = 0 ic54 = 0 ic55 = 0
.ic v(vbn)={vstart}
.if (vbpstart > 0)
* code runs: every node of the loop (vbp, the detector, the start flag, the pump, the follower and the replica
* line) at the lock run's last instant, which has the clock phase of t = 0: a code run continues the lock
* run's cycle instead of restarting the detector
.ic v(vbp)={vbpstart} v(xdll.af)={ic1} v(xdll.ar)={ic2} v(xdll.c0)={ic3} v(xdll.c0d)={ic4}
+ v(xdll.en)={ic5} v(xdll.enb)={ic6} v(xdll.f_a)={ic7} v(xdll.f_d)={ic8} v(xdll.f_m)={ic9}
+ v(xdll.fin)={ic10} v(xdll.nref)={ic11} v(xdll.od1)={ic12} v(xdll.otl)={ic13} v(xdll.pd)={ic14}
+ v(xdll.pref)={ic15} v(xdll.pu)={ic16} v(xdll.qbf)={ic17} v(xdll.qbr)={ic18} v(xdll.qbr2)={ic19}
+ v(xdll.qf)={ic20} v(xdll.qr)={ic21} v(xdll.r1)={ic22} v(xdll.r1_na)={ic23} v(xdll.r1_pa)={ic24}
+ v(xdll.r2)={ic25} v(xdll.r2_na)={ic26} v(xdll.r2_pa)={ic27} v(xdll.r3)={ic28} v(xdll.r3_na)={ic29}
+ v(xdll.r3_pa)={ic30} v(xdll.r4)={ic31} v(xdll.r4_na)={ic32} v(xdll.r4_pa)={ic33} v(xdll.r5)={ic34}
+ v(xdll.r5_na)={ic35} v(xdll.r5_pa)={ic36} v(xdll.r6)={ic37} v(xdll.r6_na)={ic38}
+ v(xdll.r6_pa)={ic39} v(xdll.r7)={ic40} v(xdll.r7_na)={ic41} v(xdll.r7_pa)={ic42} v(xdll.r8)={ic43}
+ v(xdll.r8_na)={ic44} v(xdll.r8_pa)={ic45} v(xdll.r9)={ic46} v(xdll.r9_na)={ic47}
+ v(xdll.r9_pa)={ic48} v(xdll.r_a)={ic49} v(xdll.r_m)={ic50} v(xdll.r_t)={ic51} v(xdll.rin)={ic52}
+ v(xdll.rst)={ic53} v(xdll.rst_t)={ic54} v(xdll.vdum)={ic55}
.else
* lock run: the detector's start flag in its power-up state (enb high) and both detector sides reset, as at
* power-up
.ic v(xdll.enb)={vdd} v(xdll.en)=0 v(xdll.ar)=0 v(xdll.af)=0 v(xdll.qbr)={vdd} v(xdll.qbf)={vdd}
.endif
* ---- lane state: begin (every node of both generators, from the lock run's last instant)
.param icg1 = 0 icg2 = 0 icg3 = 0 icg4 = 0 icg5 = 0 icg6 = 0 icg7 = 0 icg8 = 0 icg9 = 0 icg10 = 0
.param icg11 = 0 icg12 = 0 icg13 = 0 icg14 = 0 icg15 = 0 icg16 = 0 icg17 = 0 icg18 = 0 icg19 = 0
.param icg20 = 0 icg21 = 0 icg22 = 0 icg23 = 0 icg24 = 0 icg25 = 0 icg26 = 0 icg27 = 0 icg28 = 0
.param icg29 = 0 icg30 = 0 icg31 = 0 icg32 = 0 icg33 = 0 icg34 = 0 icg35 = 0 icg36 = 0 icg37 = 0
.param icg38 = 0 icg39 = 0 icg40 = 0 icg41 = 0 icg42 = 0 icg43 = 0 icg44 = 0 icg45 = 0 icg46 = 0
.param icg47 = 0 icg48 = 0 icg49 = 0 icg50 = 0 icg51 = 0 icg52 = 0 icg53 = 0 icg54 = 0 icg55 = 0
.param icg56 = 0 icg57 = 0 icg58 = 0 icg59 = 0 icg60 = 0 icg61 = 0 icg62 = 0 icg63 = 0 icg64 = 0
.param icg65 = 0 icg66 = 0 icg67 = 0 icg68 = 0 icg69 = 0 icg70 = 0 icg71 = 0 icg72 = 0 icg73 = 0
.param icg74 = 0 icg75 = 0 icg76 = 0 icg77 = 0 icg78 = 0 icg79 = 0 icg80 = 0 icg81 = 0 icg82 = 0
.param icg83 = 0 icg84 = 0 icg85 = 0 icg86 = 0 icg87 = 0 icg88 = 0 icg89 = 0 icg90 = 0 icg91 = 0
.param icg92 = 0 icg93 = 0 icg94 = 0 icg95 = 0 icg96 = 0 icg97 = 0 icg98 = 0 icg99 = 0 icg100 = 0
.param icg101 = 0 icg102 = 0 icg103 = 0 icg104 = 0 icg105 = 0 icg106 = 0 icg107 = 0 icg108 = 0
.param icg109 = 0 icg110 = 0 icg111 = 0 icg112 = 0 icg113 = 0 icg114 = 0 icg115 = 0 icg116 = 0
.param icg117 = 0 icg118 = 0 icg119 = 0 icg120 = 0 icg121 = 0 icg122 = 0 icg123 = 0 icg124 = 0
.param icg125 = 0 icg126 = 0 icg127 = 0 icg128 = 0 icg129 = 0 icg130 = 0 icg131 = 0 icg132 = 0
.param icg133 = 0 icg134 = 0 icg135 = 0 icg136 = 0 icg137 = 0 icg138 = 0 icg139 = 0 icg140 = 0
.param icg141 = 0 icg142 = 0 icg143 = 0 icg144 = 0 icg145 = 0 icg146 = 0 icg147 = 0 icg148 = 0
.param icg149 = 0 icg150 = 0 icg151 = 0 icg152 = 0 icg153 = 0 icg154 = 0 icg155 = 0 icg156 = 0
.param icg157 = 0 icg158 = 0 icg159 = 0 icg160 = 0 icg161 = 0 icg162 = 0 icg163 = 0 icg164 = 0
.param icg165 = 0 icg166 = 0 icg167 = 0 icg168 = 0 icg169 = 0 icg170 = 0 icg171 = 0 icg172 = 0
.param icg173 = 0 icg174 = 0 icg175 = 0 icg176 = 0 icg177 = 0 icg178 = 0 icg179 = 0 icg180 = 0
.param icg181 = 0 icg182 = 0 icg183 = 0 icg184 = 0 icg185 = 0 icg186 = 0 icg187 = 0 icg188 = 0
.param icg189 = 0 icg190 = 0 icg191 = 0 icg192 = 0 icg193 = 0 icg194 = 0 icg195 = 0 icg196 = 0
.param icg197 = 0 icg198 = 0 icg199 = 0 icg200 = 0 icg201 = 0 icg202 = 0 icg203 = 0 icg204 = 0
.param icg205 = 0 icg206 = 0 icg207 = 0 icg208 = 0 icg209 = 0 icg210 = 0 icg211 = 0 icg212 = 0
.param icg213 = 0 icg214 = 0 icg215 = 0 icg216 = 0
.if (vbpstart > 0)
.ic v(xdat.xpw.pw0b)={icg1} v(xdat.xpw.pw1b)={icg2} v(xdat.xpw.pw2b)={icg3} v(xdat.xpw.pw3b)={icg4}
+ v(xdat.xpw.ac0)={icg5} v(xdat.xpw.an0_pa)={icg6} v(xdat.xpw.an0)={icg7} v(xdat.xpw.an0_na)={icg8}
+ v(xdat.xpw.as_pa)={icg9} v(xdat.xpw.as)={icg10} v(xdat.xpw.as_na)={icg11}
+ v(xdat.xpw.an2_pa)={icg12} v(xdat.xpw.an2)={icg13} v(xdat.xpw.an2_na)={icg14}
+ v(xdat.xpw.an3_pa)={icg15} v(xdat.xpw.an3)={icg16} v(xdat.xpw.an3_na)={icg17}
+ v(xdat.xpw.an4_pa)={icg18} v(xdat.xpw.an4)={icg19} v(xdat.xpw.an4_na)={icg20}
+ v(xdat.xpw.abk1n2)={icg21} v(xdat.xpw.abk2n2)={icg22} v(xdat.xpw.abk3n2)={icg23}
+ v(xdat.xpw.abk0n3)={icg24} v(xdat.xpw.abk1n3)={icg25} v(xdat.xpw.abk2n3)={icg26}
+ v(xdat.xpw.abk3n3)={icg27} v(xdat.xpw.ta1_r)={icg28} v(xdat.xpw.ta1_a)={icg29}
+ v(xdat.xpw.ta1_b1)={icg30} v(xdat.xpw.ta1_b2)={icg31} v(xdat.xpw.ta1i)={icg32}
+ v(xdat.xpw.ta1p)={icg33} v(xdat.xpw.ta2_r)={icg34} v(xdat.xpw.ta2_a)={icg35}
+ v(xdat.xpw.ta2_b1)={icg36} v(xdat.xpw.ta2_b2)={icg37} v(xdat.xpw.ta2i)={icg38}
+ v(xdat.xpw.ta2p)={icg39} v(xdat.xpw.bc0)={icg40} v(xdat.xpw.bn0_pa)={icg41}
+ v(xdat.xpw.bn0)={icg42} v(xdat.xpw.bn0_na)={icg43} v(xdat.xpw.bs_pa)={icg44}
+ v(xdat.xpw.bs)={icg45} v(xdat.xpw.bs_na)={icg46} v(xdat.xpw.bn2_pa)={icg47}
+ v(xdat.xpw.bn2)={icg48} v(xdat.xpw.bn2_na)={icg49} v(xdat.xpw.bn3_pa)={icg50}
+ v(xdat.xpw.bn3)={icg51} v(xdat.xpw.bn3_na)={icg52} v(xdat.xpw.bn4_pa)={icg53}
+ v(xdat.xpw.bn4)={icg54} v(xdat.xpw.bn4_na)={icg55} v(xdat.xpw.bbk1n2)={icg56}
+ v(xdat.xpw.bbk2n2)={icg57} v(xdat.xpw.bbk3n2)={icg58} v(xdat.xpw.bbk0n3)={icg59}
+ v(xdat.xpw.bbk1n3)={icg60} v(xdat.xpw.bbk2n3)={icg61} v(xdat.xpw.bbk3n3)={icg62}
+ v(xdat.xpw.tb1_r)={icg63} v(xdat.xpw.tb1_a)={icg64} v(xdat.xpw.tb1_b1)={icg65}
+ v(xdat.xpw.tb1_b2)={icg66} v(xdat.xpw.tb1i)={icg67} v(xdat.xpw.tb1p)={icg68}
+ v(xdat.xpw.tb2_r)={icg69} v(xdat.xpw.tb2_a)={icg70} v(xdat.xpw.tb2_b1)={icg71}
+ v(xdat.xpw.tb2_b2)={icg72} v(xdat.xpw.tb2i)={icg73} v(xdat.xpw.tb2p)={icg74}
+ v(xdat.xpw.d0_s)={icg75} v(xdat.xpw.d0b)={icg76} v(xdat.xpw.d0)={icg77} v(xdat.xpw.d1_s)={icg78}
+ v(xdat.xpw.d1b)={icg79} v(xdat.xpw.d1)={icg80} v(xdat.xpw.o0_m)={icg81} v(xdat.xpw.o0)={icg82}
+ v(xdat.xpw.o1_m)={icg83} v(xdat.xpw.o1)={icg84} v(xdat.xpw.o2_m)={icg85} v(xdat.xpw.o2)={icg86}
+ v(xdat.xpw.o3_m)={icg87} v(xdat.xpw.o3)={icg88} v(xdat.xpw.c0_m)={icg89} v(xdat.xpw.c0)={icg90}
+ v(xdat.xpw.c1_m)={icg91} v(xdat.xpw.c1)={icg92} v(xdat.xpw.c2_m)={icg93} v(xdat.xpw.c2)={icg94}
+ v(xdat.xpw.c3_m)={icg95} v(xdat.xpw.c3)={icg96} v(xdat.xpw.x0)={icg97} v(xdat.xpw.x0_1)={icg98}
+ v(xdat.xpw.x0_2)={icg99} v(xdat.xpw.x0_h1)={icg100} v(xdat.xpw.x0_h2)={icg101}
+ v(xdat.xpw.x1)={icg102} v(xdat.xpw.x1_1)={icg103} v(xdat.xpw.x1_2)={icg104}
+ v(xdat.xpw.x1_h1)={icg105} v(xdat.xpw.x1_h2)={icg106} v(xdat.xpw.out_1)={icg107}
+ v(xdat.xpw.out_2)={icg108} v(xfc.xpw.pw0b)={icg109} v(xfc.xpw.pw1b)={icg110}
+ v(xfc.xpw.pw2b)={icg111} v(xfc.xpw.pw3b)={icg112} v(xfc.xpw.ac0)={icg113}
+ v(xfc.xpw.an0_pa)={icg114} v(xfc.xpw.an0)={icg115} v(xfc.xpw.an0_na)={icg116}
+ v(xfc.xpw.as_pa)={icg117} v(xfc.xpw.as)={icg118} v(xfc.xpw.as_na)={icg119}
+ v(xfc.xpw.an2_pa)={icg120} v(xfc.xpw.an2)={icg121} v(xfc.xpw.an2_na)={icg122}
+ v(xfc.xpw.an3_pa)={icg123} v(xfc.xpw.an3)={icg124} v(xfc.xpw.an3_na)={icg125}
+ v(xfc.xpw.an4_pa)={icg126} v(xfc.xpw.an4)={icg127} v(xfc.xpw.an4_na)={icg128}
+ v(xfc.xpw.abk1n2)={icg129} v(xfc.xpw.abk2n2)={icg130} v(xfc.xpw.abk3n2)={icg131}
+ v(xfc.xpw.abk0n3)={icg132} v(xfc.xpw.abk1n3)={icg133} v(xfc.xpw.abk2n3)={icg134}
+ v(xfc.xpw.abk3n3)={icg135} v(xfc.xpw.ta1_r)={icg136} v(xfc.xpw.ta1_a)={icg137}
+ v(xfc.xpw.ta1_b1)={icg138} v(xfc.xpw.ta1_b2)={icg139} v(xfc.xpw.ta1i)={icg140}
+ v(xfc.xpw.ta1p)={icg141} v(xfc.xpw.ta2_r)={icg142} v(xfc.xpw.ta2_a)={icg143}
+ v(xfc.xpw.ta2_b1)={icg144} v(xfc.xpw.ta2_b2)={icg145} v(xfc.xpw.ta2i)={icg146}
+ v(xfc.xpw.ta2p)={icg147} v(xfc.xpw.bc0)={icg148} v(xfc.xpw.bn0_pa)={icg149}
+ v(xfc.xpw.bn0)={icg150} v(xfc.xpw.bn0_na)={icg151} v(xfc.xpw.bs_pa)={icg152}
+ v(xfc.xpw.bs)={icg153} v(xfc.xpw.bs_na)={icg154} v(xfc.xpw.bn2_pa)={icg155}
+ v(xfc.xpw.bn2)={icg156} v(xfc.xpw.bn2_na)={icg157} v(xfc.xpw.bn3_pa)={icg158}
+ v(xfc.xpw.bn3)={icg159} v(xfc.xpw.bn3_na)={icg160} v(xfc.xpw.bn4_pa)={icg161}
+ v(xfc.xpw.bn4)={icg162} v(xfc.xpw.bn4_na)={icg163} v(xfc.xpw.bbk1n2)={icg164}
+ v(xfc.xpw.bbk2n2)={icg165} v(xfc.xpw.bbk3n2)={icg166} v(xfc.xpw.bbk0n3)={icg167}
+ v(xfc.xpw.bbk1n3)={icg168} v(xfc.xpw.bbk2n3)={icg169} v(xfc.xpw.bbk3n3)={icg170}
+ v(xfc.xpw.tb1_r)={icg171} v(xfc.xpw.tb1_a)={icg172} v(xfc.xpw.tb1_b1)={icg173}
+ v(xfc.xpw.tb1_b2)={icg174} v(xfc.xpw.tb1i)={icg175} v(xfc.xpw.tb1p)={icg176}
+ v(xfc.xpw.tb2_r)={icg177} v(xfc.xpw.tb2_a)={icg178} v(xfc.xpw.tb2_b1)={icg179}
+ v(xfc.xpw.tb2_b2)={icg180} v(xfc.xpw.tb2i)={icg181} v(xfc.xpw.tb2p)={icg182}
+ v(xfc.xpw.d0_s)={icg183} v(xfc.xpw.d0b)={icg184} v(xfc.xpw.d0)={icg185} v(xfc.xpw.d1_s)={icg186}
+ v(xfc.xpw.d1b)={icg187} v(xfc.xpw.d1)={icg188} v(xfc.xpw.o0_m)={icg189} v(xfc.xpw.o0)={icg190}
+ v(xfc.xpw.o1_m)={icg191} v(xfc.xpw.o1)={icg192} v(xfc.xpw.o2_m)={icg193} v(xfc.xpw.o2)={icg194}
+ v(xfc.xpw.o3_m)={icg195} v(xfc.xpw.o3)={icg196} v(xfc.xpw.c0_m)={icg197} v(xfc.xpw.c0)={icg198}
+ v(xfc.xpw.c1_m)={icg199} v(xfc.xpw.c1)={icg200} v(xfc.xpw.c2_m)={icg201} v(xfc.xpw.c2)={icg202}
+ v(xfc.xpw.c3_m)={icg203} v(xfc.xpw.c3)={icg204} v(xfc.xpw.x0)={icg205} v(xfc.xpw.x0_1)={icg206}
+ v(xfc.xpw.x0_2)={icg207} v(xfc.xpw.x0_h1)={icg208} v(xfc.xpw.x0_h2)={icg209}
+ v(xfc.xpw.x1)={icg210} v(xfc.xpw.x1_1)={icg211} v(xfc.xpw.x1_2)={icg212}
+ v(xfc.xpw.x1_h1)={icg213} v(xfc.xpw.x1_h2)={icg214} v(xfc.xpw.out_1)={icg215}
+ v(xfc.xpw.out_2)={icg216}
.endif
* ---- lane state: end

* ---------------------------------------------------------------- Analysis
.csparam tlock_v = {tlock}
.csparam lockavg_v = {lockavg}
.csparam lockband_v = {lockband}
.csparam creepmax_v = {creepmax}
.csparam tcode_v = {tcode}
.csparam tmax_v = {tmax}
.csparam tmaxlock_v = {tmaxlock}
.csparam ui_v = {ui}
.csparam tper_v = {tper}
.csparam vsup = {vdd}
.csparam tprobe_v = {tprobe}
.csparam offgrid_v = {offgrid}
.control
* vectors that outlive the runs are made here, in the const plot, before the first run
let nbad = 0
let nbadlock = 0
let nbadduty = 0
* the eight cases: UI index n in the pattern (17 = UI 1 of the second period), bit, UI (0: ck high), history
compose cn values 6 8 10 12 17 7 15 11
compose cbit values 1 1 0 0 1 1 0 0
compose cui values 0 0 0 0 1 1 1 1
compose chist values 0 1 0 1 0 1 0 1
let pwtab = vector(128)*0
let lattab = vector(128)*0
let nedges = vector(16)*0
let nfedges = vector(16)*0
let duty = vector(16)*0
let drift = vector(16)*0
let nedgebad = 0
* complement pulses: UI n (cpn) with s(n+1) = s(n), so that the next UI's data edge ends the pulse; cps = s(n)
compose cpn values 5 6 7 9 10 11 14 16
compose cps values 1 1 1 0 0 0 0 1
let compw = vector(128)*0
let uilen = vector(64)*0
let nbadc = 0
let nbadref = 0
let code = 0
let vbn_mv = 0
let relock_ns = 0
let creep_mv = 0
let ripple_mv = 0
let ripple_delta_ps = 0
let line_ps = 0
let static_error_pct = 0
let vbp_mv = 0
let kline = 0
let lock_s = -1
* ---- lock run (from vnear)
tran $&tmaxlock_v $&tlock_v
* ---------------------------------------------------------------- Measures
let vh = vsup/2
let tavg0 = tlock_v - lockavg_v
let vlock = -1
let vlmax = -1
let vlmin = -1
meas tran vlock avg v(vbn) from=$&tavg0 to=$&tlock_v
meas tran vlmax max v(vbn) from=$&tavg0 to=$&tlock_v
meas tran vlmin min v(vbn) from=$&tavg0 to=$&tlock_v
* the code runs' start state: vbn and vbp at the lock run's last instant, which has the clock phase of t = 0
* (tlock a whole number of periods), so that a code run continues the lock run's cycle
let vbnend = -1
let vbplock = -1
meas tran vbnend find v(vbn) at=$&tlock_v
meas tran vbplock find v(vbp) at=$&tlock_v
if vbplock < 0 | vbnend < 0
  let nbadlock = nbadlock + 1
end
let vbp_mv = vbplock*1e3
if vlock < 0 | vlmax < 0 | vlmin < 0
  let nbadlock = nbadlock + 1
end
* the loop has settled: vbn's average over the last lockavg against that over the lockavg before it
let tavgm = tavg0 - lockavg_v
let vprev = -1
meas tran vprev avg v(vbn) from=$&tavgm to=$&tavg0
let creep_mv = 0
if vprev > 0 & vlock > 0
  let creep_mv = (vlock - vprev)*1e3
  if abs(vlock - vprev) > creepmax_v
    let nbadlock = nbadlock + 1
    echo "pwgen bench: the loop has not settled in the lock run (creep $&creep_mv mV)"
  end
else
  let nbadlock = nbadlock + 1
end
* lock time: the last sample of vbn outside vlock +- lockband (the run must end inside it)
let vb = v(vbn)
let tb = time
let outside = abs(vb - vlock) gt lockband_v
let nl = length(vb)
let lock_s = 0
let ilast = nl - 1
while ilast > 0
  if outside[ilast] > 0.5
    let lock_s = tb[ilast]
    let ilast = 0
  end
  let ilast = ilast - 1
end
if lock_s > tavg0
  let nbadlock = nbadlock + 1
end
* slope of the line's delay against vbn: the replica line's rise-to-rise delay (r1 to r9) in the last
* cycle of the lock run, and in its first cycle (vbn at vnear, 5 mV from the lock, before the pump acts)
let d_end = -1
let d_a = -1
let va = -1
let tlast = tlock_v - 2*tper_v
let t1a = -1
let t9a = -1
let tfirst = tper_v/2
meas tran t1a when v(xdll.r1)=$&vh rise=1 td=$&tfirst
if t1a > 0
  let t9td = t1a + tper_v/2
  meas tran t9a when v(xdll.r9)=$&vh rise=1 td=$&t9td
  meas tran va find v(vbn) at=$&t1a
end
if t1a > 0 & t9a > 0
  let d_a = t9a - t1a
end
let t1e = -1
let t9e = -1
meas tran t1e when v(xdll.r1)=$&vh rise=1 td=$&tlast
if t1e > 0
  let t9td = t1e + tper_v/2
  meas tran t9e when v(xdll.r9)=$&vh rise=1 td=$&t9td
end
if t1e > 0 & t9e > 0
  let d_end = t9e - t1e
end
let kline = 0
if d_a > 0 & d_end > 0 & va > 0 & abs(va - vlock) > 2e-3
  let kline = (d_a - d_end)/(va - vlock)
else
  let nbadlock = nbadlock + 1
end
let line_ps = d_end*1e12
* static error of the loop: the locked line against the period, % of the period
let static_error_pct = (d_end - tper_v)/tper_v*100
let relock_ns = lock_s*1e9
let vbn_mv = vlock*1e3
let ripple_mv = (vlmax - vlmin)*1e3
* delta spans a quarter of the locked period: its share of the ripple's delay change
let ripple_delta_ps = abs((vlmax - vlmin)*kline/4)*1e12
let vbn_start_mv = vb[0]*1e3
echo "lock run: from vbn = $&vbn_start_mv mV; vbn = $&vbn_mv mV, line delay r1 to r9 = $&line_ps ps, relock at $&relock_ns ns, creep $&creep_mv mV"
* ---- code runs
* every node of the loop at the lock run's last instant, for the code runs' .ic
let kn = 1
foreach nd af ar c0 c0d en enb f_a f_d f_m fin nref od1 otl pd pref pu qbf qbr qbr2 qf qr r1 r1_na r1_pa r2 r2_na r2_pa r3 r3_na r3_pa r4 r4_na r4_pa r5 r5_na r5_pa r6 r6_na r6_pa r7 r7_na r7_pa r8 r8_na r8_pa r9 r9_na r9_pa r_a r_m r_t rin rst rst_t vdum
  let icv = -10
  meas tran icv find v(xdll.$nd) at=$&tlock_v
  if icv < -1
    let nbadlock = nbadlock + 1
  end
  set kns = "$&kn"
  alterparam ic$kns = $&icv
  let kn = kn + 1
end
* ---- lane record: begin (every node of both generators at the lock run's last instant)
let kn = 1
foreach nd xdat.xpw.pw0b xdat.xpw.pw1b xdat.xpw.pw2b xdat.xpw.pw3b xdat.xpw.ac0 xdat.xpw.an0_pa xdat.xpw.an0 xdat.xpw.an0_na xdat.xpw.as_pa xdat.xpw.as xdat.xpw.as_na xdat.xpw.an2_pa xdat.xpw.an2 xdat.xpw.an2_na xdat.xpw.an3_pa xdat.xpw.an3 xdat.xpw.an3_na xdat.xpw.an4_pa xdat.xpw.an4 xdat.xpw.an4_na xdat.xpw.abk1n2 xdat.xpw.abk2n2 xdat.xpw.abk3n2 xdat.xpw.abk0n3 xdat.xpw.abk1n3 xdat.xpw.abk2n3 xdat.xpw.abk3n3 xdat.xpw.ta1_r xdat.xpw.ta1_a xdat.xpw.ta1_b1 xdat.xpw.ta1_b2 xdat.xpw.ta1i xdat.xpw.ta1p xdat.xpw.ta2_r xdat.xpw.ta2_a xdat.xpw.ta2_b1 xdat.xpw.ta2_b2 xdat.xpw.ta2i xdat.xpw.ta2p xdat.xpw.bc0
  let icv = -10
  meas tran icv find v($nd) at=$&tlock_v
  if icv < -1
    let nbadlock = nbadlock + 1
  end
  set kns = "$&kn"
  alterparam icg$kns = $&icv
  let kn = kn + 1
end
foreach nd xdat.xpw.bn0_pa xdat.xpw.bn0 xdat.xpw.bn0_na xdat.xpw.bs_pa xdat.xpw.bs xdat.xpw.bs_na xdat.xpw.bn2_pa xdat.xpw.bn2 xdat.xpw.bn2_na xdat.xpw.bn3_pa xdat.xpw.bn3 xdat.xpw.bn3_na xdat.xpw.bn4_pa xdat.xpw.bn4 xdat.xpw.bn4_na xdat.xpw.bbk1n2 xdat.xpw.bbk2n2 xdat.xpw.bbk3n2 xdat.xpw.bbk0n3 xdat.xpw.bbk1n3 xdat.xpw.bbk2n3 xdat.xpw.bbk3n3 xdat.xpw.tb1_r xdat.xpw.tb1_a xdat.xpw.tb1_b1 xdat.xpw.tb1_b2 xdat.xpw.tb1i xdat.xpw.tb1p xdat.xpw.tb2_r xdat.xpw.tb2_a xdat.xpw.tb2_b1 xdat.xpw.tb2_b2 xdat.xpw.tb2i xdat.xpw.tb2p xdat.xpw.d0_s xdat.xpw.d0b xdat.xpw.d0 xdat.xpw.d1_s xdat.xpw.d1b xdat.xpw.d1
  let icv = -10
  meas tran icv find v($nd) at=$&tlock_v
  if icv < -1
    let nbadlock = nbadlock + 1
  end
  set kns = "$&kn"
  alterparam icg$kns = $&icv
  let kn = kn + 1
end
foreach nd xdat.xpw.o0_m xdat.xpw.o0 xdat.xpw.o1_m xdat.xpw.o1 xdat.xpw.o2_m xdat.xpw.o2 xdat.xpw.o3_m xdat.xpw.o3 xdat.xpw.c0_m xdat.xpw.c0 xdat.xpw.c1_m xdat.xpw.c1 xdat.xpw.c2_m xdat.xpw.c2 xdat.xpw.c3_m xdat.xpw.c3 xdat.xpw.x0 xdat.xpw.x0_1 xdat.xpw.x0_2 xdat.xpw.x0_h1 xdat.xpw.x0_h2 xdat.xpw.x1 xdat.xpw.x1_1 xdat.xpw.x1_2 xdat.xpw.x1_h1 xdat.xpw.x1_h2 xdat.xpw.out_1 xdat.xpw.out_2 xfc.xpw.pw0b xfc.xpw.pw1b xfc.xpw.pw2b xfc.xpw.pw3b xfc.xpw.ac0 xfc.xpw.an0_pa xfc.xpw.an0 xfc.xpw.an0_na xfc.xpw.as_pa xfc.xpw.as xfc.xpw.as_na xfc.xpw.an2_pa
  let icv = -10
  meas tran icv find v($nd) at=$&tlock_v
  if icv < -1
    let nbadlock = nbadlock + 1
  end
  set kns = "$&kn"
  alterparam icg$kns = $&icv
  let kn = kn + 1
end
foreach nd xfc.xpw.an2 xfc.xpw.an2_na xfc.xpw.an3_pa xfc.xpw.an3 xfc.xpw.an3_na xfc.xpw.an4_pa xfc.xpw.an4 xfc.xpw.an4_na xfc.xpw.abk1n2 xfc.xpw.abk2n2 xfc.xpw.abk3n2 xfc.xpw.abk0n3 xfc.xpw.abk1n3 xfc.xpw.abk2n3 xfc.xpw.abk3n3 xfc.xpw.ta1_r xfc.xpw.ta1_a xfc.xpw.ta1_b1 xfc.xpw.ta1_b2 xfc.xpw.ta1i xfc.xpw.ta1p xfc.xpw.ta2_r xfc.xpw.ta2_a xfc.xpw.ta2_b1 xfc.xpw.ta2_b2 xfc.xpw.ta2i xfc.xpw.ta2p xfc.xpw.bc0 xfc.xpw.bn0_pa xfc.xpw.bn0 xfc.xpw.bn0_na xfc.xpw.bs_pa xfc.xpw.bs xfc.xpw.bs_na xfc.xpw.bn2_pa xfc.xpw.bn2 xfc.xpw.bn2_na xfc.xpw.bn3_pa xfc.xpw.bn3 xfc.xpw.bn3_na
  let icv = -10
  meas tran icv find v($nd) at=$&tlock_v
  if icv < -1
    let nbadlock = nbadlock + 1
  end
  set kns = "$&kn"
  alterparam icg$kns = $&icv
  let kn = kn + 1
end
foreach nd xfc.xpw.bn4_pa xfc.xpw.bn4 xfc.xpw.bn4_na xfc.xpw.bbk1n2 xfc.xpw.bbk2n2 xfc.xpw.bbk3n2 xfc.xpw.bbk0n3 xfc.xpw.bbk1n3 xfc.xpw.bbk2n3 xfc.xpw.bbk3n3 xfc.xpw.tb1_r xfc.xpw.tb1_a xfc.xpw.tb1_b1 xfc.xpw.tb1_b2 xfc.xpw.tb1i xfc.xpw.tb1p xfc.xpw.tb2_r xfc.xpw.tb2_a xfc.xpw.tb2_b1 xfc.xpw.tb2_b2 xfc.xpw.tb2i xfc.xpw.tb2p xfc.xpw.d0_s xfc.xpw.d0b xfc.xpw.d0 xfc.xpw.d1_s xfc.xpw.d1b xfc.xpw.d1 xfc.xpw.o0_m xfc.xpw.o0 xfc.xpw.o1_m xfc.xpw.o1 xfc.xpw.o2_m xfc.xpw.o2 xfc.xpw.o3_m xfc.xpw.o3 xfc.xpw.c0_m xfc.xpw.c0 xfc.xpw.c1_m xfc.xpw.c1
  let icv = -10
  meas tran icv find v($nd) at=$&tlock_v
  if icv < -1
    let nbadlock = nbadlock + 1
  end
  set kns = "$&kn"
  alterparam icg$kns = $&icv
  let kn = kn + 1
end
foreach nd xfc.xpw.c2_m xfc.xpw.c2 xfc.xpw.c3_m xfc.xpw.c3 xfc.xpw.x0 xfc.xpw.x0_1 xfc.xpw.x0_2 xfc.xpw.x0_h1 xfc.xpw.x0_h2 xfc.xpw.x1 xfc.xpw.x1_1 xfc.xpw.x1_2 xfc.xpw.x1_h1 xfc.xpw.x1_h2 xfc.xpw.out_1 xfc.xpw.out_2
  let icv = -10
  meas tran icv find v($nd) at=$&tlock_v
  if icv < -1
    let nbadlock = nbadlock + 1
  end
  set kns = "$&kn"
  alterparam icg$kns = $&icv
  let kn = kn + 1
end
* ---- lane record: end
alterparam vstart = $&vbnend
alterparam vbpstart = $&vbplock
let code = 0
while code < 16
  let rest = code
  let b = 0
  while b < 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    set bs = "$&b"
    alterparam cb$bs = $&bit
    let b = b + 1
  end
  reset
  tran $&tmax_v $&tcode_v
  let vh = vsup/2
  * the loop stays locked: vbn's change over the run
  let vb0 = -1
  let vb1 = -1
  meas tran vb0 find v(vbn) at=1n
  meas tran vb1 find v(vbn) at=$&tcode_v
  set cs = "$&code"
  if vb0 > 0 & vb1 > 0
    let drift[$cs] = abs(vb1 - vb0)*1e3
  else
    let nbad = nbad + 1
  end
  * Anchor. UIs 2..5 alternate, so the data lane's out has only complement edges there, its rising ones
  * one every clock period on a fixed grid (UIs 2 and 4, of one parity, so the two UIs' difference does
  * not move them); UI 6 repeats bit 5 and brings the first data edge, rising, which lies off that grid
  * by UI - PW. The first rising edge after tprobe fixes the grid; the rising edges after it are
  * stepped through until one lies more than offgrid from the grid: that is the data edge of UI 6, and
  * latency = its time minus the clock edge that starts UI 6 (the 4th rising edge of ck). Every case's
  * data edge is then looked for from 100 ps before t(n) + latency, where t(n) is the clock edge that
  * starts UI n (the (n/2+1)-th rising edge of ck for n even, the ((n+1)/2)-th falling edge for n odd).
  let tgrid = -1
  let t6 = -1
  meas tran tgrid when v(xdat.out)=$&vh rise=1 td=$&tprobe_v
  meas tran t6 when v(ck)=$&vh rise=4
  let lat = -1
  let k = 2
  while k < 7
    let te = -1
    if tgrid > 0
      meas tran te when v(xdat.out)=$&vh rise=$&k td=$&tprobe_v
    end
    if te > 0
      let ph = te - tgrid
      let r = ph - tper_v*floor(ph/tper_v + 0.5)
      if abs(r) > offgrid_v
        if t6 > 0
          let lat = te - t6
        end
        let k = 7
      end
    end
    let k = k + 1
  end
  let ci = 0
  while ci < 8
    let idx = 8*code + ci
    set cs = "$&idx"
    let n = cn[ci]
    let nh = floor(n/2)
    let k1 = nh + 1
    let tn = -1
    if n - 2*nh > 0.5
      meas tran tn when v(ck)=$&vh fall=$&k1
    else
      meas tran tn when v(ck)=$&vh rise=$&k1
    end
    if cbit[ci] > 0.5
      set dd = rise
      set dc = fall
    else
      set dd = fall
      set dc = rise
    end
    let tde = -1
    let tce = -1
    let ts = tn + lat - 100e-12
    if lat > 0 & tn > 0
      meas tran tde when v(xdat.out)=$&vh $dd=1 td=$&ts
      if tde > 0
        meas tran tce when v(xdat.out)=$&vh $dc=1 td=$&tde
      end
    end
    if lat > 0 & tde > 0 & tce > tde & abs(tde - tn - lat) < 50e-12 & tce - tde > 50e-12 & tce - tde < ui_v
      let pwtab[$cs] = tce - tde
      let lattab[$cs] = tde - tn
    else
      let nbad = nbad + 1
    end
    let ci = ci + 1
  end

  * complement pulses and UI lengths, on the data lane's out and on the known-answer source vkr: the same
  * anchor as above for each signal, then for each UI n of cpn the complement edge (the first edge of the
  * complement's direction from 50 ps after the UI's data instant t(n) + lat) and the next UI's data edge
  * (the first edge of the other direction after it, within 50 ps of t(n+1) + lat); the pulse is their
  * difference. The next UIs' data edges give UI lengths: UI 6 and UI 10 (UI0), UI 7 and UI 11 (UI1).
  let si = 0
  foreach sig xdat.out vkr
    let tgs = -1
    meas tran tgs when v($sig)=$&vh rise=1 td=$&tprobe_v
    let lats = -1
    let k = 2
    while k < 7
      let te = -1
      if tgs > 0
        meas tran te when v($sig)=$&vh rise=$&k td=$&tprobe_v
      end
      if te > 0
        let ph = te - tgs
        let r = ph - tper_v*floor(ph/tper_v + 0.5)
        if abs(r) > offgrid_v
          if t6 > 0
            let lats = te - t6
          end
          let k = 7
        end
      end
      let k = k + 1
    end
    let tnxv = vector(8)*0
    let okc = 1
    let ii = 0
    while ii < 8
      let n = cpn[ii]
      let k1 = floor(n/2) + 1
      let k2 = floor((n+1)/2) + 1
      let tn = -1
      let tn1 = -1
      if n - 2*floor(n/2) > 0.5
        meas tran tn when v(ck)=$&vh fall=$&k1
        meas tran tn1 when v(ck)=$&vh rise=$&k2
      else
        meas tran tn when v(ck)=$&vh rise=$&k1
        meas tran tn1 when v(ck)=$&vh fall=$&k2
      end
      if cps[ii] > 0.5
        set dc = fall
        set dd = rise
      else
        set dc = rise
        set dd = fall
      end
      let tc2 = -1
      let tx2 = -1
      if lats > 0 & tn > 0 & tn1 > 0
        let ts = tn + lats + 50e-12
        meas tran tc2 when v($sig)=$&vh $dc=1 td=$&ts
        if tc2 > 0
          meas tran tx2 when v($sig)=$&vh $dd=1 td=$&tc2
        end
      end
      if tc2 > 0 & tx2 > tc2 & tc2 - tn - lats > 150e-12 & abs(tx2 - tn1 - lats) < 50e-12
        let tnxv[ii] = tx2
        if si = 0
          let ix = 8*code + ii
          set xs = "$&ix"
          let compw[$xs] = tx2 - tc2
        else
          * known answers: 205 ps after a UI0 (n even), 185 ps after a UI1
          let wexp = 205e-12
          if n - 2*floor(n/2) > 0.5
            let wexp = 185e-12
          end
          if abs(tx2 - tc2 - wexp) > 0.5e-12
            let nbadref = nbadref + 1
            echo "pwgen bench: known-answer complement pulse of UI $&n reads $&tx2 - $&tc2, not $&wexp"
          end
        end
      else
        let okc = 0
      end
      let ii = ii + 1
    end
    if okc > 0.5
      compose ul values 0 0 0 0
      let ul[0] = tnxv[1] - tnxv[0]
      let ul[1] = tnxv[4] - tnxv[3]
      let ul[2] = tnxv[2] - tnxv[1]
      let ul[3] = tnxv[5] - tnxv[4]
      if si = 0
        let iu = 4*code
        set xs = "$&iu"
        let uilen[$xs] = ul[0]
        let iu = iu + 1
        set xs = "$&iu"
        let uilen[$xs] = ul[1]
        let iu = iu + 1
        set xs = "$&iu"
        let uilen[$xs] = ul[2]
        let iu = iu + 1
        set xs = "$&iu"
        let uilen[$xs] = ul[3]
      else
        if abs(ul[0] - 505e-12) > 0.5e-12 | abs(ul[1] - 505e-12) > 0.5e-12 | abs(ul[2] - 495e-12) > 0.5e-12 | abs(ul[3] - 495e-12) > 0.5e-12
          let nbadref = nbadref + 1
          echo "pwgen bench: known-answer UI lengths wrong"
        end
      end
    else
      if si = 0
        let nbadc = nbadc + 1
      else
        let nbadref = nbadref + 1
        echo "pwgen bench: known-answer source: a measure failed"
      end
    end
    let si = si + 1
  end
  * edges in one pattern period (16 UIs = 8 clock periods) at each lane's out: crossings of vdd/2 from
  * tq = t(UI 2) + latency + ui/4 (a quiet instant, see the header) to tq + 8 clock periods
  set cs = "$&code"
  let t2 = -1
  meas tran t2 when v(ck)=$&vh rise=2
  let tq = -1
  if t2 > 0 & lat > 0
    let tq = t2 + lat + ui_v/4
  end
  if tq > 0 & tq + 8*tper_v < tcode_v
    let ob = v(xdat.out) gt vh
    let np = length(ob)
    let tw = time[1,np-1]
    let dob = abs(ob[1,np-1] - ob[0,np-2])
    let win = (tw ge tq) * (tw lt tq + 8*tper_v)
    let nedg = mean(dob*win)*(np-1)
    let ofb = v(xfc.out) gt vh
    let dofb = abs(ofb[1,np-1] - ofb[0,np-2])
    let nfedg = mean(dofb*win)*(np-1)
  else
    let nedg = -1
    let nfedg = -1
    let nbad = nbad + 1
  end
  let nedges[$cs] = nedg
  let nfedges[$cs] = nfedg
  if abs(nedg - 24) > 0.5 | abs(nfedg - 16) > 0.5
    let nedgebad = nedgebad + 1
  end
  * the forwarded clock's duty at its out: from its first rising edge after tq, high time over four
  * clock periods: sum of (fall_k - rise_k) over (rise_4 - rise_0), each fall after its rise
  let hsum = 0
  let tr0 = -1
  let tr4 = -1
  if tq > 0
    meas tran tr0 when v(xfc.out)=$&vh rise=1 td=$&tq
    meas tran tr4 when v(xfc.out)=$&vh rise=5 td=$&tq
  end
  let okd = 0
  if tr0 > 0 & tr4 > tr0
    if abs(tr4 - tr0 - 4*tper_v) < offgrid_v
      let okd = 1
    end
  end
  let kd = 1
  while kd < 5
    let trk = -1
    let tfk = -1
    meas tran trk when v(xfc.out)=$&vh rise=$&kd td=$&tq
    if trk > 0
      meas tran tfk when v(xfc.out)=$&vh fall=1 td=$&trk
    end
    if trk > 0 & tfk > trk
      let hsum = hsum + tfk - trk
    else
      let okd = 0
    end
    let kd = kd + 1
  end
  if okd > 0.5
    let duty[$cs] = hsum/(tr4 - tr0)*100
  else
    let nbadduty = nbadduty + 1
  end
  destroy all
  let code = code + 1
end
* PW table for the log (% of the UI), columns in the order of the cases above:
* u0b1h0 (n=6) u0b1h1 (8) u0b0h0 (10) u0b0h1 (12) u1b1h0 (17) u1b1h1 (7) u1b0h0 (15) u1b0h1 (11)
let u0b1h0 = vector(16)*0
let u0b1h1 = vector(16)*0
let u0b0h0 = vector(16)*0
let u0b0h1 = vector(16)*0
let u1b1h0 = vector(16)*0
let u1b1h1 = vector(16)*0
let u1b0h0 = vector(16)*0
let u1b0h1 = vector(16)*0
let code = 0
while code < 16
  set cs = "$&code"
  let i0 = 8*code
  let u0b1h0[$cs] = pwtab[$&i0]/ui_v*100
  let i0 = i0 + 1
  let u0b1h1[$cs] = pwtab[$&i0]/ui_v*100
  let i0 = i0 + 1
  let u0b0h0[$cs] = pwtab[$&i0]/ui_v*100
  let i0 = i0 + 1
  let u0b0h1[$cs] = pwtab[$&i0]/ui_v*100
  let i0 = i0 + 1
  let u1b1h0[$cs] = pwtab[$&i0]/ui_v*100
  let i0 = i0 + 1
  let u1b1h1[$cs] = pwtab[$&i0]/ui_v*100
  let i0 = i0 + 1
  let u1b0h0[$cs] = pwtab[$&i0]/ui_v*100
  let i0 = i0 + 1
  let u1b0h1[$cs] = pwtab[$&i0]/ui_v*100
  let code = code + 1
end
print u0b1h0 u0b1h1 u0b0h0 u0b0h1 u1b1h0 u1b1h1 u1b0h0 u1b0h1
print nedges nfedges duty drift
* figures: the eight cases' vectors side by side
let c0max = vector(8)
let c15min = vector(8)
let smax = vector(8)
let smin = vector(8)
let ic = 0
while ic < 8
  set vs = "u0b1h0"
  if ic = 1
    set vs = "u0b1h1"
  end
  if ic = 2
    set vs = "u0b0h0"
  end
  if ic = 3
    set vs = "u0b0h1"
  end
  if ic = 4
    set vs = "u1b1h0"
  end
  if ic = 5
    set vs = "u1b1h1"
  end
  if ic = 6
    set vs = "u1b0h0"
  end
  if ic = 7
    set vs = "u1b0h1"
  end
  let vv = $vs
  let st = vv[1,15] - vv[0,14]
  set is = "$&ic"
  let c0max[$is] = vv[0]
  let c15min[$is] = vv[15]
  let smax[$is] = vecmax(st)
  let smin[$is] = vecmin(st)
  let ic = ic + 1
end
let pw_min_pct = vecmax(c0max)
let pw_max_pct = vecmin(c15min)
let pw_max_step_pct = vecmax(smax)
let pw_min_step_pct = vecmin(smin)
* asymmetries: bit 1 against bit 0 in the same UI and history; UI0 against UI1 with the same bit and
* history; history h1 against h0 with the same UI and bit
let a1 = max(vecmax(abs(u0b1h0 - u0b0h0)), vecmax(abs(u0b1h1 - u0b0h1)))
let a2 = max(vecmax(abs(u1b1h0 - u1b0h0)), vecmax(abs(u1b1h1 - u1b0h1)))
let asym_10_pct = max(a1, a2)
let e1 = max(vecmax(abs(u0b1h0 - u1b1h0)), vecmax(abs(u0b1h1 - u1b1h1)))
let e2 = max(vecmax(abs(u0b0h0 - u1b0h0)), vecmax(abs(u0b0h1 - u1b0h1)))
let evenodd_pct = max(e1, e2)
let h1 = max(vecmax(abs(u0b1h1 - u0b1h0)), vecmax(abs(u0b0h1 - u0b0h0)))
let h2 = max(vecmax(abs(u1b1h1 - u1b1h0)), vecmax(abs(u1b0h1 - u1b0h0)))
let history_pct = max(h1, h2)
let latency_ps = lattab[0]*1e12
let edge_errors = nedgebad
let fc_duty_min_pct = vecmin(duty)
let fc_duty_max_pct = vecmax(duty)
let drift_mv = vecmax(drift)

* UI lengths at the driver's input (the generator's out), ps: UI0 from UI 6's and UI 10's data edges to the
* next one, UI1 from UI 7's and UI 11's; the one farthest from 500 over all codes is printed
let ul0 = vector(32)*0
let ul1 = vector(32)*0
let code = 0
while code < 16
  set cs = "$&code"
  let i0 = 4*code
  let j0 = 2*code
  set js = "$&j0"
  let ul0[$js] = uilen[$&i0]*1e12
  let i0 = i0 + 2
  let ul1[$js] = uilen[$&i0]*1e12
  let i0 = i0 - 1
  let j0 = j0 + 1
  set js = "$&j0"
  let ul0[$js] = uilen[$&i0]*1e12
  let i0 = i0 + 2
  let ul1[$js] = uilen[$&i0]*1e12
  let code = code + 1
end
let ui0_ps = ul0[0]
let ui1_ps = ul1[0]
let j0 = 0
while j0 < 32
  if abs(ul0[$&j0] - 500) > abs(ui0_ps - 500)
    let ui0_ps = ul0[$&j0]
  end
  if abs(ul1[$&j0] - 500) > abs(ui1_ps - 500)
    let ui1_ps = ul1[$&j0]
  end
  let j0 = j0 + 1
end
let ui0_min_ps = vecmin(ul0)
let ui0_max_ps = vecmax(ul0)
let ui1_min_ps = vecmin(ul1)
let ui1_max_ps = vecmax(ul1)
* complement pulses against (100 - pw) % of the UI, pw the code's PW averaged over its eight cases
let cerr = vector(128)*0
let cw15 = vector(8)*0
let code = 0
while code < 16
  let i0 = 8*code
  let i1 = i0 + 7
  let pwm = mean(pwtab[$&i0,$&i1])
  let ii = 0
  while ii < 8
    let ix = 8*code + ii
    set xs = "$&ix"
    let cerr[$xs] = abs(compw[$&ix] - (ui_v - pwm))/ui_v*100
    if code = 15
      set is = "$&ii"
      let cw15[$is] = compw[$&ix]*1e12
    end
    let ii = ii + 1
  end
  let code = code + 1
end
let complement_error_pct = vecmax(cerr)
let comp15_min_ps = vecmin(cw15)
let compw_ps = compw*1e12
print compw_ps
print ul0 ul1
echo "edge_errors = $&edge_errors"
* the loop's figures rest on the lock run alone, the duty on the forwarded clock's out alone
if nbadlock = 0
  echo "relock_ns = $&relock_ns"
  echo "creep_mv = $&creep_mv"
  echo "vbn_mv = $&vbn_mv"
  echo "ripple_mv = $&ripple_mv"
  echo "ripple_delta_ps = $&ripple_delta_ps"
  echo "line_ps = $&line_ps"
  echo "static_error_pct = $&static_error_pct"
  echo "vbp_mv = $&vbp_mv"
else
  echo "pwgen bench: $&nbadlock lock-run measures failed; no loop figures printed"
end
if nbadduty = 0
  echo "fc_duty_min_pct = $&fc_duty_min_pct"
  echo "fc_duty_max_pct = $&fc_duty_max_pct"
else
  echo "pwgen bench: $&nbadduty duty measures failed; no duty figures printed"
end
* the pulse-width figures: every measure of every code run, and no edge error
if nbad = 0 & nbadlock = 0
  echo "drift_mv = $&drift_mv"
  echo "latency_ps = $&latency_ps"
  echo "asym_10_pct = $&asym_10_pct"
  echo "evenodd_pct = $&evenodd_pct"
  echo "history_pct = $&history_pct"
  if edge_errors = 0
    echo "pw_min_pct = $&pw_min_pct"
    echo "pw_max_pct = $&pw_max_pct"
    echo "pw_max_step_pct = $&pw_max_step_pct"
    echo "pw_min_step_pct = $&pw_min_step_pct"
    if nbadc = 0 & nbadref = 0
      echo "known_answer_ok = 1"
      echo "ui0_ps = $&ui0_ps"
      echo "ui1_ps = $&ui1_ps"
      echo "ui0_min_ps = $&ui0_min_ps"
      echo "ui0_max_ps = $&ui0_max_ps"
      echo "ui1_min_ps = $&ui1_min_ps"
      echo "ui1_max_ps = $&ui1_max_ps"
      echo "complement_error_pct = $&complement_error_pct"
      echo "comp15_min_ps = $&comp15_min_ps"
    else
      echo "pwgen bench: $&nbadc complement measures and $&nbadref known-answer checks failed; no UI-length or complement figures printed"
    end
  else
    echo "pwgen bench: $&edge_errors code runs with a wrong edge count; no pulse-width figures printed"
  end
else
  echo "pwgen bench: $&nbad code-run measures failed; no pulse-width figures printed"
end
.endc
.end
