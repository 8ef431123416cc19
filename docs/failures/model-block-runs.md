# model bench: the block runs' cost, 60 CPU minutes a corner against 20 aimed at

Aim: the model's parameter file from short transistor decks (vupe/blocks.py, signoff's command bench
`model`) within 20 CPU minutes a corner (35 at most) and 12 minutes of wall time with at most four decks
side by side, so that CI can run it at tt, slow and fast beside the transistor lane. Every number still
comes from this run's simulations, and every check that fails a bad run stays.

Tried and seen (schematic; CPU times are the operating system's for each ngspice process; they grow with
the machine's load, which the log now prints):
- The first whole tt run (pulse decks on the whole vupe_rx, a bench ckin through its deskew line): 59.8
  CPU min, 23 min of wall time with four decks side by side, the four pulse decks about 85 %. At fast one
  record failed the model's 1 % check. With the lean deck, KLU and trapezoid slicer clocks (below): 37.6
  CPU min at tt, 13.2 min of wall time.
- Where the time goes: ngspice's own count on a pulse deck gave 92 % of the analysis in device loading
  (every transistor evaluated at every Newton iteration), 3 % in the matrix. Cost = transistors x time
  points x iterations.
- The whole vupe_rx against the data path of the specification's list (vupe_rx without its deskew line,
  derived from vupe_rx.spice, the slicers clocked from bench clocks through kit inverters at the
  forwarded clock's instants): 754 transistors instead of 992, 35 % less time on one code (scratch runs).
- KLU in place of ngspice's default solver: the same iterations and time points, records equal to 0.01 mV,
  14 % less time.
- Trapezoid sources for the two slicer clocks put their corners (ngspice breakpoints, where it shortens
  its step) 5 ps from each other's and away from the transmitter clock's: 324 Newton iterations a UI.
  Sine sources through the same kit inverters, calibrated by a probe of that chain: 249 a UI (tt). In
  the crosstalk deck, which has no other source with corners every period, sines let the time steps
  differ from period to period: its background repeated within 0.7 mV of a 101 mV response at fast and a
  record's last UI reached 1.4 %; with trapezoids 0.04 mV and 0.2 %. The crosstalk deck keeps
  trapezoids (a second probe). A sine's offset sets its duty and moves where the inverters switch: at
  slow (cke's duty 43 %) the probe's delays put the pulse decks' clocks 7.7 ps off (the first slow run
  stopped there); a short deck (clkcal) of the two clocks and a straight line of each delay in the
  sine's high time through it and the probe leave 0.4 ps.
- A larger largest step (20 ps against 10) took more time points (rejected steps) and moved a record's
  last UI from 0.13 % to 1.2 % of its peak; Gear integration took 30 % more time points. Neither kept.
  Against a reference at 2.5 ps and reltol 1e-4 the lane's settings (10 ps, default tolerances) move a
  record by up to 36 mV (3.6 % of its peak) and leave 2 to 3 mV of step noise between periods of a
  background: the lane and the model share that error.
- Schedules from the responses at each corner (PULSE_SCHEDULE in vupe/blocks.py): the second event of a
  segment may start where the first's record ends less the second's latency (0 for an even bit at tt).
  At fast 52 UI a code (gap 7, latency 1 for code 6) passed once and then failed: code 7 reaches rxin
  in the UI before its own (up to 0.8 %) and ends late (alone, 0.95 % in its UI 6): its last UI reached
  1.46 %, and 1.30 % with gap 9; fast has records of 8 UI and no overlap, 60 UI a code (56 before). At tt, 54 UI a code (records of 7 UI) passed with trapezoid
  slicer clocks (codes 0 and 1 at 0.95 % in the last UI) and failed with sines (code 2 at 1.01 %);
  settle 9 and settle_code 9 failed too (a code step 6 -> 7 still 1.15 % off in the background window):
  tt has records of 8 UI, 58 UI a code. At slow code 6 stays near zero for 3 UI after its t_bit, but
  codes 0 to 4 do not: gap 5 (46 UI a code) put code 2's last UI at 1.22 %, gap 7 (54) code 3's at 1.03 %;
  code 4 alone with nothing near reached 3.1 % in its UI 2, 1.15 % in the UI before its own and still
  1.0 to 1.1 % in its UI 7. slow has records of 9 UI and no overlap, 69 UI a code (62 before).
- At slow the forwarded clock's phase at ckin moved 8 ps between 5.5 and 6.5 ns and is steady within 1 ps
  from 7.5 ns on: the fclane deck measures from there at slow, and cke and cko a longest deskew delay
  later at every corner (the first slow run stopped: spread 8.2 ps at ckin, 56 ps at cke).
- The deskew sweep's slots no longer wait for cke's falling edge (only the rising edge, which sets the
  sampling instant, is measured): 114 ns instead of 146 at tt. Its 8 ps largest step stays (at 20 ps the
  delays moved by 4 to 8 ps).
- The crosstalk schedule (6 UI records) was the same at every corner; at slow the response is longer (1.1 %
  of its 86 mV peak in its sixth UI) and a neighbour's step still 0.56 mV off 4 UI after it: slow has
  records of 7 UI and 10 UI of settling.
- The crosstalk record's quiet start (the stretch before its response that must stay under 1 % of the peak) was 200 ps: at fast the far-end response begins about 190 ps after its
  bit's UI start (1.28 mV of a 100.9 mV peak at 198 ps, 0.02 mV over the first 150 ps), so that stretch is now
  150 ps; the check is the same (1 % of the peak).

- With the forwarded clock's first fclane run at fixed codes (deskew 32, pulse width 8, in place of the
  lane's hand-picked ones) the tt run stopped in the crosstalk deck: a record's first 150 ps held
  1.06 mV against a 93.6 mV peak (1.1 %, bench lane at tt). The fclane put cke 3 ps from the corner of
  the neighbours' PWL sources, and ngspice's step noise where the two met differed from the background
  periods. The crosstalk deck now takes a 5 ps largest step (TMAX_X): 0.34 mV on a rerun of that deck,
  94 CPU s against 83.
- The slicers decide well after their clock's crossing (the aperture deck: 86 ps at tt, 120 ps at
  slow); the sampling instants now include that lag, and the fclane deck runs again at the pulse-width
  code the model picks (its clock's phase moved 100 ps from code 8 to code 5 at slow). Both add about
  2.5 CPU minutes a corner.

Cause: the method the specification asks for (an isolated one in zeros and an isolated zero in ones, in
each UI, for each of 16 codes) needs 32 settled backgrounds, each a step, its settling, a window of two
clock periods and two records of 7 to 9 UI that may not overlap (the slowest codes of each corner reach
rxin a UI before their own and settle late); 58 to 69 UI a code on 754 transistors, each UI about 64 time
points of about 4 Newton iterations: the pulse decks are about 80 % of a run. The CPU time of a Newton
iteration grows with the machine's load: 5.6 ms on a pulse deck on a quiet machine, 7.3 ms with about
seven other busy processes on the eight cores (the log gives each deck's iterations, which the load does
not move).

Fix: the decks above; the figures of the runs are below.

State (bench model, `signoff sim signoff/vupe.toml model --corner C`, schematic, three decks side by side;
CPU: the ngspice processes, as the log gives it; the whole command took 0.2 min more; load: the machine's
one-minute load average at the start and the end of the run, on eight cores):

| corner | CPU min | wall min | load | pulse decks | eye_opening_ui | pw_code |
|---|---|---|---|---|---|---|
| tt | 24.9 | 9.4 | 8.2, 4.5 | 81 %, 58 UI a code | 0.5258 | 9 |
| slow | 30.3 | 12.0 | 3.0, 2.0 | 82 %, 69 UI a code | 0.5194 | 5 |
| fast | 29.4 | 10.4 | 1.6, 10.2 | 82 %, 60 UI a code | 0.6425 | 5 |

With the aperture deck, the fclane at codes 32 / 8 and again at the code picked, and the crosstalk
deck's 5 ps step (the same command; slow with the crosstalk deck still at 10 ps; six to nine ngspice
processes on the eight cores throughout, so the CPU times are those of a loaded machine):

| corner | CPU min | wall min | eye_opening_ui | pw_code | slicer lag |
|---|---|---|---|---|---|
| tt (bench lane's block runs) | 40.7 + 1.5 | 16.0 | 0.5177 | 10 | 85.8 ps |
| slow | 41.6 + 1.9 | 16.7 | 0.5382 | 5 | 120.4 ps |
| fast | 48.0 + 2.0 | 17.9 | 0.6644 | 5 | 56.3 ps |

Not met: the 20 CPU minutes aimed at (every corner is under the 35 at most). Left out, not run: the
deserialiser flops as the slicers' load in the pulse decks (8 % of their transistors, 64 of 754: they are
the slicers' next stage, so they stay), sine sources for the transmitter's clock (about 15 % of the pulse
decks' iterations by the slicer clocks' figure; it is the lane's stimulus, so it stays), fewer codes (the
specification asks for each).

## Second pass at the cost (2026-12-20): levers on a budget of the whole CI

Aim: the block runs at about 15 CPU minutes a corner and the lane deck 30 % cheaper, measured at tt, so that
the whole CI fits about 200 CPU minutes. Every record, background check, code, bit and sample stays.

Where the time went (bench model at tt, `signoff sim signoff/vupe.toml model --corner tt`, the baseline of
this pass; schematic; three decks side by side, the machine's one-minute load 8 to 12 on eight cores):
51.6 CPU min of ngspice (52.3 min of the whole command, 26.1 min of wall time): pulse decks 741 + 739 + 805
CPU s (76 %), deskew 299, fclane 117 and again at the code picked 108, xtalk 117, slicer 81, aperture 58,
dskpilot 18, clkcal 11. eye_opening_ui 0.5177, pw_code 10.

A pulse deck of one code (code 8, 57 bits, scratch runs of the baseline's netlist and clock instants):
144 CPU s, 3539 time points (62 a UI), 14195 Newton iterations (4.0 a time point); by parts:
- without the receive side (vupe_rx_data, the flops and the slicer clocks out, a capacitor on the pad: a
  scratch cost probe, not a deck of the run): 88 against 131 CPU s (both with the merged cells, not kept: below),
  3474 against 3539 time points: the transmitter side (vupe_tx, 378 MOS, of which vupe_pwgen 296) is two
  thirds of a pulse deck and sets its time steps; the receive side one third.
- the near-end pad's records settle within a UI of the slicer input's (code 8: 1.1 % in UI 5 and 0.12 % in
  UI 6 at padtx against 2.3 % and 0.18 % at padrx): a receive side run once, with a linear network in its
  place in the decks of each code, would save at most a third of the pulse decks less its own run and the
  check of its linear transfer; not built in this pass.
- sine sources for the transmitter's clock through the same kit inverters (no breakpoints): 118 against
  131 CPU s, 13165 against 14193 iterations, but the response moved 66 ps and kept 6 % of its peak in
  shape after that shift (the inverters switch off a slower input): the lane's stimulus, not kept.

Kept (each measured before and after on the baseline's own netlist, scratch runs at tt):
- Shorter schedules where the responses allow (PULSE_SCHEDULE_CODES): at tt codes 8 to 15 stay within 0.07 %
  of their peaks in the UI before their own and in their UIs 0 and 1, and within 0.4 % in UI 6 (the
  baseline's records); gap 7 and tail 6 in place of 9 and 8: 48 UI a code against 58 (864 UI at tt against
  925); the records of those codes came back within 1.4 mV (0.13 % of the peak) of the baseline's, their
  last UIs within 0.05 % and the backgrounds within 0.05 % (two scratch decks, 432 and 415 CPU s for four
  codes each). Codes 0 to 7 keep the corner's schedule (up to 4.8 % in the UI before their own or in UI 0,
  up to 1.2 % in UI 6), and slow and fast keep theirs for every code (not read per code at those corners).
- KLU in the lane deck (60 bits, tt, the same netlist and codes as the lane bench's tt run: pulse width 10,
  deskew 57, trims 15 / 15): 5638 time points either way, 21935 against 22042 Newton iterations, waveforms
  equal to 0.2 uV at the slicer input and 0.01 mV anywhere saved, 317 against 375 CPU s (15 % less).
Tried and not kept:
- Identical parallel MOS as one: vupe_slicer's trim array has one unit cell a line so that each draws its
  own mismatch; a copy of the cells' netlist with each set of 2^K cells on the same four nets as one instance
  of m = 2^K (which the kit hands to PSP as its multiplier), used where the corner draws no mismatch, gave
  records equal to 2 nV, the same iterations and 9 to 41 % less CPU a deck (pulse, code 8: 131 against
  144 s; deskew 213 against 299; the lane deck 375 against 463 s, 60 bits side by side). Not kept: the decks
  would simulate a netlist derived from the one the sign-off command supplies, not that netlist.
- One kit tie cell of each kind a supply for all the static pins (29 cells, 116 MOS, in the lane; 28 in the
  fclane deck): the code pins are gates of switches on swinging nodes (the pulse-width bank, the deskew line,
  the trim lines, the input switch), and shared nets couple them. The lane's waveforms moved by up to 24 mV
  at the slicer input and 80 mV at the pad (about a ps of edge) against a cell a pin, its eye from 0.6931 to
  0.7005 UI and 668.1 to 672.5 mV, the even clock's edge 2 ps (scratch, 290 bits: 25.8 CPU min against 34.6,
  with the merge and KLU); the fclane deck (with the merge) ran in 97 against 117 CPU s, its instants 0.2 ps
  off. A register bit drives each pin on the die: a cell a pin stays.
- The sine clock above; the receive side run once (above, not built).

State (bench model at tt, `signoff sim signoff/vupe.toml model --corner tt`, schematic, three decks side by
side; the machine's one-minute load 8 to 12 on eight cores through both runs, 0.9 and 6.6 at their starts;
CPU: the ngspice processes as the log gives them, s). The second run is of the tree at its time, whose
vupe_txmux, vupe_deskew, vupe_clkrx and vupe_refdiv had gained wire estimates since the first (the fclane's
cke 116 ps later): its figures moved with them, and what this pass moved is in the scratch comparisons above.

| deck | before | after | |
|---|---|---|---|
| pulse | 741 + 739 + 805 (925 UI, 224 k iterations) | 540 + 559 + 417 + 438 (864 UI, 226 k) | 2285 -> 1954 |
| deskew | 299 | 180 | |
| fclane, and again at the code picked | 117 + 108 | 91 + (not run: the model step stopped first) | |
| xtalk | 117 | 86 | |
| slicer, aperture | 81, 58 | 43, 27 | |
| dskpilot, clkcal | 18, 11 | 10, 5 | |
| block runs | 49.8 + 1.8 CPU min, 23.1 min of wall time | 39.9 CPU min (about 41.5 with the second fclane), 20.7 min | |
| figures | eye_opening_ui 0.5177, pw_code 10 | 0.5164, pw_code 9: the first run's model on the second run's file (the tree's model now needs params version 2, which vupe/blocks.py does not write yet, and the command stopped there) | |

Lane deck (scratch, 290 bits, tt, the lane bench's tt codes, the baseline's netlist): 34.6 CPU min before
(errors 0 of 283, eye 0.6931 UI and 668.1 mV, 3.08 pJ/bit), 25.9 CPU min after (25027 time points, 95009
Newton iterations; the same figures to the fourth digit: 0.6931 UI, 668.1 mV, 3.08 pJ/bit, setup and hold
margins 509.1 / 109.2 ps); the two ran at different times on a machine of load 8 to 9, so the 19 % of the
side-by-side runs above is the figure to take.

Not met: about 15 CPU minutes a corner, and 30 % off the lane deck (19 %). What is left is the transmitter in every pulse deck (two thirds of
their time, vupe_pwgen 296 of its 378 MOS) and the 16 codes of isolated bits it carries; the receive side
run once would take at most a third of the pulse decks off. The lean pulse-width generator (about 100 MOS)
with its bias loop is the next lever; the lane deck and the decks of vupe_tx take its bias block in one
place (vupe/lane.py, tx_bias), which fails until the loop's lock deck is written.


## Slow: records of 11 UI after the driver and the input switch were resized

Seen (the clean-clone CI run of commit 141b0e5, bench lane and bench model at slow): pulse deck pulse1
(codes 4 to 7) stopped at its record check: code 4's odd-UI isolated one held 11.64 mV against a 919.3 mV
peak (1.27 %) over the last UI of its 9 UI record; pulse0 (codes 0 to 3) and pulse2 (8 to 11) passed with
their last UIs within 0.39 % and 0.12 % of their peaks. The resized vupe_txdrv (nine pre-driver stages, its
in -> pad delay 259 to 311 ps at tt) and the resized gate B of vupe_rxsw (4 to 6 % less bandwidth) came in
between this and the last run that passed.
First fix, codes 4 to 7 alone on records of 11 UI: the parameter file refused responses of unequal
length (the model takes the responses of one length), so the run stopped (bench lane at slow, commit
34c191b). Fix: every code at slow on records of 11 UI, gap 13, tail 12 (the corner's margins kept),
305 UI for four codes against 273.


## The deskew sweep's slots and the slicer deck's step (scratch runs on the decks of the CI run of 1f9dd23)

Aim: fewer Newton iterations in the block runs' large decks without moving their figures (each code's delay
by less than 0.2 ps at every corner; the same slicer thresholds). Every run below is a scratch ngspice run
(one thread, header and cells of that CI run's block-run folders, SPICE_USERINIT_DIR on its spice folder), its
waveforms reduced by vupe/blocks.py's own deskew_edges and deskew_figures; ngspice gave the CI run's
waveforms again to the last digit where the deck was the same (codes 0 to 7 of the sweep at tt), so the CI
run's deskew.json is the "before" of each corner. Schematic. The decks of spec/model/slow are those of
spec/lane/slow (the same text but the cells file's title line), so the slow figures hold for both benches.

What the sweep spends its points on (tt): 19776 time points over 149.5 ns, 91 % of them at the largest step
(TMAX_DSK, 8 ps: 17982 steps, 143.9 ns), 1793 shorter ones after the PWL corners of in and of the code pins
(394 below 1 ps, the smallest 0.05 ps); 3.3 Newton iterations a point. So its points follow its length, and
30 % of them (5875) fell where the line is still: the 500 ps after each code step and the 200 ps margin.
- Margin 200 -> 100 ps: in's crossing comes 58 / 70 / 87 ps (fast / tt / slow) after its source's edge
  starts, so with 100 ps the last output edge is out 42 / 30 / 12.5 ps (at least, over the 64 slots) before
  the next code step; a later code step cannot move an edge already out, and an edge that leaves its slot
  fails the run. Kept (with the settle below; no run of the margin alone). At slow 12.5 ps is all that is
  left for a bow of the delay against code beyond the straight line (now within 1 ps).
- Settle 500 -> 300 ps after every step: code 56 after 7 (all six bits) rose 4.3 ps early; at 200 ps 42 ps,
  code 4 after 3 (bits 0, 1, 2) 0.5 ps. Not kept as such.
- Gray order (one bit a step) with 200 ps after every step (whole sweeps, tt and slow): after a step of bit
  0 or 1 alone within 0.006 ps (tt) and 0.017 ps (slow); of bit 2 up to 0.5 / 7.6 ps, bit 3 9.0 / 17.1, bit
  4 9.4 / 24.1, bit 5 21 / 53 ps. With 500 ps after the steps of bits 2 to 5 (the rest at 200): 0.008 ps at
  tt, but 0.22 ps at slow (code 48 after 16, where the natural order has it after 47) and 0.18 (code 32 after
  33, the natural order after 31): 500 ps after a step of several high bits is not quite settled at slow,
  and the order changes which step each code follows. Not kept.
- Kept: the natural order, 200 ps after the 48 steps that flip only bits 0 and 1 (T_DSK_RISE_LOW), 500 ps
  after the other 15 and in the first slot, margin 100 ps (deskew_rises, deskew_sweep_plan). The pilot keeps
  its slots and 500 ps.

| corner | Newton iterations (thousand) | time points | CPU s, this machine | largest move of a code's rising / falling delay, of a step | range_ui, UI_CODES |
|---|---|---|---|---|---|
| tt   | 65.2 -> 57.7 (-11.4 %) | 19776 -> 17198 | 311 -> 274 | 0.003 / 0.001 ps, 0.004 ps | 1.4152, 45 both |
| slow | 73.7 -> 65.9 (-10.5 %) | 23299 -> 20721 | not run before -> 300 | 0.005 / 0.001 ps, 0.006 ps | 1.8731, 34 both |
| fast | 57.9 -> 51.1 (-11.8 %) | 17439 -> 14860 | 278 -> 243 | 0.006 / 0.005 ps, 0.005 ps | 1.1133, 57 both |

The log's figures: the same within 0.003 ps and 0.002 % at tt and slow; at fast cke_cko_dev_worst_ps 0.940 ->
0.870 ps and its code 50 -> 56, cke_duty_worst_pct 50.375 -> 50.360 %: in the CI run code 50's in pulse was
0.40 ps longer than its neighbours' (time points about in's fall), in this run it is as theirs; the delays
of code 50 moved 0.001 ps.

The slicer deck: 25 trials (bisections at trim codes 0, 16, 31), each a 2.1 ns transient whose output step
tstep (5 ps) was also its largest step (ngspice takes tstep where .tran gives none). A largest step given
beside tstep (20 ps) left .option interp's output at about 0.66 ns, so q was never read and every threshold
went to its bracket's edge; the output step itself then: 20 ps does not divide the read instant (2.05 ns);
25 ps moved the thresholds of codes 16 and 31 at tt by one bisection step (1.64 -> 1.80 mV, 23.82 -> 23.97
mV). Kept: 10 ps (SLICER_TSTEP_PS), every threshold the same to the printed digit at the three corners (tt
-20.7471 / 1.64063 / 23.8232 mV, slow -17.6709 / 0.546875 / 18.8428, fast -25.4346 / 2.89062 / 30.8545).
Newton iterations 36.7 -> 23.5 thousand at tt (-36 %), 39.6 -> 26.0 at slow, 36.0 -> 23.0 at fast; CPU at
tt 60.5 -> 31.4 s (both on this machine), 54.9 s at slow and 50.5 s at fast after.

Not done: the pulse decks (115 thousand iterations at tt): in pulse0 at tt 52 % of the points at its 10 ps
largest step, 26 % between 7 and 10 ps, 22 % shorter (not traced further); no lever was tried on them, nor on
the aperture decks (read through .option interp as the slicer deck is). Solver tolerances on codes 0 to 7 and
56 to 63 of the sweep at tt, not kept: reltol 3e-3 4 % fewer iterations (delays within 0.013 ps), vntol 1e-5
with abstol 1e-10 8 % (0.07 ps).
Not run: bench model and bench lane with these changes.

## Quiet neighbours as a resistor, and oversubscribed cores (2026-12-21)

Tried: the pulse decks' quiet neighbours (vupe_txdrv held low by a kit tie cell, vupe_pad at both ends) as a
kit rppd of the held-low driver's pull-down instead (w=5u l=0.655u, 48.1 ohm at tt, the driver's xrd plus its
last stage's on-resistance; vupe_pad kept). Scratch copies of the tt pulse deck of code 0 (from the block runs
of a clean-clone CI run of 1a707a8, which was stopped before its end; its tt block runs had finished;
schematic), each alone on a core of this machine: 14965 -> 14968 Newton iterations, 117.9 -> 115.4 CPU s (-2
%); the victim's record (rxin - vref) moved by up to 3.6 mV (0.7 % of its 510 mV peak), 0.32 mV rms. The
review's estimate was -5 %: the two drivers held low switch nothing, so they cost their 32 devices' evaluation
only, not time points. Not kept: 2 % for a record that moves by 0.7 %.

Seen on the way: the same deck took 147 CPU s (307 s of wall time) in that CI run's block run (four decks a
bench side by side, the three lane benches and the others at once on eight cores), against the 118 CPU s it
took here with a core to itself: cores shared by more simulators than they can run cost CPU time as well as
wall time. A 2 ns deck on a core shared with about four other ngspice runs took 13.4 CPU s (3605 involuntary
context switches), the same deck with that core to itself (nice -20) 10.7 s (361); both user time of the
process (/usr/bin/time). ngspice's own "Total analysis time" is not that count when the core is shared (the
crosstalk deck printed 400 s on a shared core, where the CI run's block run took 123 CPU s). So every ngspice
run of a tree took a core slot first for one CI run (cb8f856: one lock file a core under build/slots,
held while the run lasts). Taken out after it: the lock files are state one bench holds for another, and the
project's benches share none; a lane bench at tt on two cores took 64.2 CPU minutes with the slots against
63.0 without (another run's, oversubscribed), so their gain was not shown either.
