# model bench: the block runs' cost, 60 CPU minutes a corner against 20 aimed at

Aim: the model's parameter file from short transistor decks (vupe/blocks.py, signoff's command bench
`model`) within 20 CPU minutes a corner (35 at most) and 12 minutes of wall time with at most four decks
side by side, so that CI can run it at tt, slow and fast beside the transistor lane. Every number still
comes from this run's simulations, and every check that fails a bad run stays.

Tried and seen (schematic; CPU times are the operating system's for each ngspice process; they grow with
the machine's load, which the log now prints):
- The first whole tt run (pulse decks on the whole vupe_rx, a bench ckin through its deskew line): 59.8
  CPU min, 23 min of wall time with four decks side by side, the four pulse decks about 85 %. At fast one
  record failed the model's 1 % check.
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
  segment may start where the first's record ends less the second's latency (1 UI at fast, 0 for an even
  bit at tt): fast 52 UI a code instead of 56. At tt, 54 UI a code (records of 7 UI) passed with trapezoid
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
- The crosstalk record's quiet start (the stretch before its response that must stay under 1 % of the peak) was 200 ps: at fast the far-end response begins about 190 ps after its
  bit's UI start (1.28 mV of a 100.9 mV peak at 198 ps, 0.02 mV over the first 150 ps), so that stretch is now
  150 ps; the check is the same (1 % of the peak).

Cause: the method the specification asks for (an isolated one in zeros and an isolated zero in ones, in
each UI, for each of 16 codes) needs 32 settled backgrounds, each a step, its settling, a window of two
clock periods and two records of about 7 UI that may not overlap; about 50 UI a code on about 750
transistors, each UI about 64 time points of about 4 iterations.

Fix: the decks above; the figures of the runs are below.

State (bench model, `signoff sim bench/model.toml model --corner C`, schematic, three decks side by side;
2026-12-19):

| corner | CPU min | wall min | machine load | eye_opening_ui | pw_code |
|---|---|---|---|---|---|
| tt | 27.1 | 10.3 | 1.4 | 0.526 UI | 9 |
| slow | - | - | - | stopped: a crosstalk record (n1, isolated one) held 0.95 mV of its 85.9 mV peak (1.1 %) in its last UI | - |
| fast | - | - | - | not run with this version | - |

Not met: the 20 CPU minutes aimed at, and a whole run at slow and fast; so the bench is not yet in
signoff/vupe.toml (its own configuration bench/model.toml serves `make model-tt`). Left out and not tried in a run: the deserialiser flops as the
slicers' load in the pulse decks (8 % of their transistors; they are the slicers' next stage, so they
stay), sine sources for the transmitter's clock (it is the lane's stimulus), fewer codes (the
specification asks for each).
