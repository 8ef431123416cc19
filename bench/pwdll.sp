vupe pwdll bench: the pulse-width generators' bias loop started as the chip starts it
* Usage: signoff sim CONFIG pwdll --corner tt|slow|fast (signoff supplies the models, the temperature,
*   {vdd} and the cells vupe_txmux, vupe_pwgen, vupe_pwdll, vupe_txdrv and vupe_pad; the deck includes the
*   level spice/vupe_tx.spice).
* Purpose: vupe_pwdll with both of the slice's generators on its bias locks its replica line to one clock
*   period from each order of supply and clock that a chip can give it, with no state imposed on any node:
*     low  : the supply at its value from t = 0, the transient from the operating point (no .ic, no uic),
*            ck held low until tclk, then running;
*     high : the same with ck held high until tclk;
*     ramp : the supply ramping from 0 V in tramp, every node from 0 V (uic), the clock running from tck0.
*   The deck writes vbn and the replica line's r1, r3 and r7 from t = 0 to the stated time tstated after the
*   clock's start (pwdll.wr, with the constant columns t0, tend and vsupc: the clock's start, the deck's end, the supply), from which the post script
*   (vupe/loopstart.py, its measure timing.line_per_period and timing.loop_start, with tests) prints
*     start_line_error_pct = the largest abs(line - tper) / tper * 100 over the 5 clock periods that end at
*                            the stated time; line = r1 rising to r7 rising six cells later (r3's rise,
*                            two cells in, fixes the whole periods, so a line parked at two periods reads
*                            two); a period with no such edges gives no figure (the row fails)
*     start_lock_ns        = from the clock's start, the end of the last period whose line is missing or
*                            outside 2 % of tper (a figure to read, no row)
*     start_vbn_mv         = vbn at the stated time
* Stimulus: ck and ckb from complementary 1 GHz pulse sources (40 ps edges) through one kit inv_8 each,
*   which drive the clock pins of both vupe_tx and of vupe_pwdll. The data lane's d0 and d1 (1 Gb/s each)
*   from PWL sources of an 8-cycle pattern through kit buf_2, the forwarded clock's from DC sources (high,
*   low) through kit buf_2; code bits from DC sources through kit inv_1: the data lane on code 0, the
*   forwarded clock's on FC_PW = 8 (as bench pwgen's lock run). In the cases low and high the clock
*   sources sit at their first level until tclk (the bench supply has no edge before it); in ramp both the
*   bench supply and the slice's ramp together.
* Loads: both lanes are the level vupe_tx (its wire estimates on q, qb, out and pad); each out drives
*   vupe_txdrv with its vupe_pad, and each pad 1 pF for the trace it sees.

* ---------------------------------------------------------------- Sources
.param tper = 1n          $ clock period (half-rate clock of the 2 Gb/s lane)
.param tedge = 40p        $ source edges, 10-90 %
.param tclk = 5n          $ low / high: the clock's first edge (the supply settled from t = 0)
.param tck0 = 200p        $ ramp: the clock's first edge
.param tramp = 1n         $ ramp: the supply's rise, 0 to vdd
.param tstated = 120n     $ the stated time after the clock's start by which the line is within 2 % of tper
.param tmaxs = 10p        $ largest time step
.param dlaunch = 90p      $ data source edge after each clock edge of the source
* the case: 0 low, 1 high, 2 ramp (one a run: the row's at sets it)
.param case = 0
.param clkpol = {case == 1 ? 1 : 0}
.param tfirst = {case == 2 ? tck0 : tclk}
.param vramp = {case == 2 ? 1 : 0}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/vupe_tx.spice

* the supply: at vdd from t = 0 (low, high), or ramping from 0 V in tramp (ramp)
vdd vdd 0 pwl(0 {vdd*(1-vramp)} {tramp} {vdd})
* clock sources: sa is ck's complement (kit inverter between), held at its first level until tfirst; in the
* case high sa starts low (ck high) and its first edge rises (ck falls)
vsa sa 0 pulse({vdd*(1-clkpol)} {vdd*clkpol} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
vsb sb 0 pulse({vdd*clkpol} {vdd*(1-clkpol)} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
* the data lane's sources, one 8-cycle pattern each (bench pwgen's), from the clock's start
vd0s d0s 0 pwl(0 {vdd} 0.04n {0} 2n {0} 2.04n {vdd} 4n {vdd} 4.04n {0} 7n {0} 7.04n {vdd} 8n {vdd}) r=0 td={tfirst+dlaunch}
vd1s d1s 0 pwl(0 {vdd} 3n {vdd} 3.04n {0} 5n {0} 5.04n {vdd} 6n {vdd} 6.04n {0} 7n {0} 7.04n {vdd} 8n {vdd}) r=0 td={tfirst+dlaunch}
* code sources: vcN holds not(pwN), the kit inverter restores pwN (data lane code 0, forwarded clock 8)
vc0 c0 0 pwl(0 {vdd*(1-vramp)} {tramp} {vdd})
vc3f fc3 0 0

* ---------------------------------------------------------------- Circuit
xick ck sa vdd 0 sg13g2_inv_8
xickb ckb sb vdd 0 sg13g2_inv_8
xdll ck ckb vbn vbp vdd 0 vupe_pwdll
xbd0 d0 d0s vdd 0 sg13g2_buf_2
xbd1 d1 d1s vdd 0 sg13g2_buf_2
xk0 pw0 c0 vdd 0 sg13g2_inv_1
xk1 pw1 c0 vdd 0 sg13g2_inv_1
xk2 pw2 c0 vdd 0 sg13g2_inv_1
xk3 pw3 c0 vdd 0 sg13g2_inv_1
xdat d0 d1 ck ckb pw0 pw1 pw2 pw3 vbn vbp pad vdd 0 vupe_tx
xcpad pad 0 cparasitic c=1p
xbf0 fd0 vdd vdd 0 sg13g2_buf_2
xbf1 fd1 0 vdd 0 sg13g2_buf_2
xkf0 fpw0 c0 vdd 0 sg13g2_inv_1
xkf1 fpw1 c0 vdd 0 sg13g2_inv_1
xkf2 fpw2 c0 vdd 0 sg13g2_inv_1
xkf3 fpw3 fc3 vdd 0 sg13g2_inv_1
xfc fd0 fd1 ck ckb fpw0 fpw1 fpw2 fpw3 vbn vbp fpad vdd 0 vupe_tx
xcfpad fpad 0 cparasitic c=1p
* ---------------------------------------------------------------- Analysis
.csparam case_v = {case}
.csparam tclk_v = {tclk}
.csparam tck0_v = {tck0}
.csparam tstated_v = {tstated}
.csparam tmaxs_v = {tmaxs}
* KLU as the linear solver (the lane's decks': the same equations as ngspice's default solver, whose operating
* point failed at ss, 1.14 V, -20 C with the clock held high; KLU found it)
.options klu
* Newton and truncation tolerance reltol 2e-3 (ngspice's default 1e-3), as bench pwgen's lock run: on a 20 ns
* copy of the lane's lock deck (the same loop and generators) at tt 10 % fewer Newton iterations; the row's
* figure is a line within 2 % of the period, read to 0.01 %
.options reltol=2e-3
.save v(vbn) v(xdll.r1) v(xdll.r3) v(xdll.r7) v(xdll.st) v(vdd)
.control
* one case a run: signoff sets case (the row's at); 0 low, 1 high, 2 ramp
let kc = case_v
let t0 = tclk_v
if kc = 2
  let t0 = tck0_v
end
let tend = t0 + tstated_v
if kc = 2
  tran $&tmaxs_v $&tend 0 $&tmaxs_v uic
else
  tran $&tmaxs_v $&tend 0 $&tmaxs_v
end
let st_0 = -1
let vbn_0 = -1
meas tran st_0 find v(xdll.st) at=$&t0
meas tran vbn_0 find v(vbn) at=$&t0
echo "case $&kc: at the clock's start (t = $&t0 s) st = $&st_0 V, vbn = $&vbn_0 V"
* the record for the post script: the constant columns give the clock's start, the deck's end and the supply
let t0c = 0*time + t0
let tendc = 0*time + tend
let vsupc = 0*time + v(vdd)[length(time) - 1]
set wr_singlescale
set wr_vecnames
wrdata pwdll.wr v(xdll.r1) v(xdll.r3) v(xdll.r7) v(vbn) t0c tendc vsupc
rusage totiter traniter tranpoints
quit
.endc
.end
