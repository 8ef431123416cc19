# model bench: the block runs' cost, 60 CPU minutes a corner against 20 aimed at

Aim: the model's parameter file from short transistor decks (vupe/blocks.py, bench `model`) within 20 CPU
minutes a corner (35 at most), every figure from the run's own simulations, every check kept. Cause: the method
the specification asks for (an isolated one in zeros and an isolated zero in ones in each UI, for each of 16
codes) needs 32 settled backgrounds a code, each a step, its settling, two clock periods of background and two
records of 7 to 9 UI that may not overlap: 58 to 69 UI a code. ngspice spends 92 % of a pulse deck's analysis in
device loading (every transistor at every Newton iteration, about 64 time points a UI and 4 iterations a point),
so cost = transistors x time points x iterations, and the pulse decks are about 80 % of a run: the first whole
tt run took 59.8 CPU min (23 min of wall time, four decks at once). Of a pulse deck the transmitter side
(vupe_tx, 378 MOS, vupe_pwgen 296 of them) is two thirds and sets the time steps (a code-8 deck without the
receive side: 88 against 131 CPU s, 3474 against 3539 time points).

Fix, first pass (each measured on scratch decks at tt, schematic): the data path of the specification's list in
place of the whole vupe_rx (754 MOS against 992, -35 %); KLU (-14 %, records within 0.01 mV); sine slicer clocks
in the pulse decks, their instants set by a clkcal deck (249 Newton iterations a UI against 324 with trapezoids,
whose corners are breakpoints; an uncalibrated sine put them 7.7 ps off at slow), trapezoids kept in the
crosstalk deck (sines there: background 0.7 mV, not 0.04); schedules from each corner's responses
(PULSE_SCHEDULE: 58 / 69 / 60 UI a code at tt / slow / fast; 52 at fast and 46 at slow put a record's last UI at
1.46 % and 1.22 %); the fclane measured from 7.5 ns at slow (its clock's phase moved 8 ps before); the deskew
slots on cke's rising edge only (114 ns against 146); the crosstalk deck on a 5 ps step (TMAX_X) with a 150 ps
quiet start. Not kept: a 20 ps largest step (a last UI 0.13 -> 1.2 %), Gear integration (+30 % time points).
Runs, bench model, three decks at once (slow's crosstalk at 10 ps):

| corner | tt | slow | fast |
|---|---|---|---|
| CPU min, wall min, eye_opening_ui | 24.9, 9.4, 0.5258 | 30.3, 12.0, 0.5194 | 29.4, 10.4, 0.6425 |
| CPU min with the aperture deck, a second fclane, 5 ps crosstalk | 40.7 + 1.5 | 41.6 + 1.9 | 48.0 + 2.0 |

Fix, second pass (2026-12-20; baseline bench model at tt 51.6 CPU min, pulse decks 76 %): codes 8 to 15 at tt on
48 UI (PULSE_SCHEDULE_CODES; records within 1.4 mV, 0.13 % of the peak); KLU in the lane deck (317 against 375
CPU s on 60 bits, waveforms within 0.01 mV). Block runs 49.8 -> 39.9 CPU min (the second run on a tree with wire
estimates added); the lane deck (290 bits, run at other times) 34.6 -> 25.9 CPU min, the same figures to the
fourth digit (eye 0.6931 UI, 668.1 mV, 3.08 pJ/bit). Not kept: identical parallel MOS as one instance of m = 2^K
(9 to 41 % less, but a netlist derived from the one sign-off supplies; failure note on the trim DAC's unit
cells), one tie cell for all static pins (the lane's eye moved 0.6931 -> 0.7005 UI: shared nets couple the code
pins), a sine clock for the transmitter (-7 % iterations, the response 66 ps later).

Slow's records of 11 UI: the clean-clone CI run of 141b0e5 stopped at pulse deck pulse1, code 4's odd-UI
isolated one 11.64 mV against a 919.3 mV peak (1.27 %) over its last UI, after the driver and the input switch
were resized; codes 4 to 7 alone on 11 UI were refused by the parameter file (one record length, bench lane at
slow on 34c191b). Fix: every code at slow on 11 UI, gap 13, tail 12 (305 UI for four codes).

The deskew sweep and the slicer deck (scratch ngspice runs on the block-run decks of the CI run of 1f9dd23,
reduced by deskew_edges and deskew_figures; ngspice repeated the CI waveforms to the last digit): 91 % of the
sweep's points sat at its 8 ps largest step, 30 % of them where the line is still. Kept: 200 ps of settling
after the 48 steps that flip only bits 0 and 1 (T_DSK_RISE_LOW; 300 ps after every step moved a delay 4.3 ps, a
Gray order up to 53 ps at slow), a 100 ps margin. The slicer deck's output step 10 ps (SLICER_TSTEP_PS; a 20 ps
largest step beside it never read q, a 25 ps step moved two thresholds by one bisection step):

| corner | sweep Newton iterations (thousand) | largest delay move | slicer deck iterations (thousand) |
|---|---|---|---|
| tt | 65.2 -> 57.7 (-11.4 %) | 0.004 ps | 36.7 -> 23.5 (thresholds to the printed digit) |
| slow | 73.7 -> 65.9 (-10.5 %) | 0.006 ps | 39.6 -> 26.0 |
| fast | 57.9 -> 51.1 (-11.8 %) | 0.006 ps | 36.0 -> 23.0 |

Quiet neighbours as a kit rppd (w=5u l=0.655u, 48.1 ohm at tt) in place of a held-low vupe_txdrv: scratch copies
of the tt pulse deck of code 0 (block runs of a clean-clone CI run of 1a707a8), each alone on a core: 14965 ->
14968 iterations, 117.9 -> 115.4 CPU s (-2 %: drivers held low switch nothing, so they cost their 32 devices'
evaluation only), the victim's record moved by up to 3.6 mV (0.7 % of its 510 mV peak). Not kept.

Shared cores: that deck took 147 CPU s in the CI run's block run (cores shared by more simulators than they run)
against 118 s alone, 25 % more; a 2 ns deck 13.4 against 10.7 CPU s (3605 against 361 involuntary context
switches; user time of the process from the time command). ngspice's "Total analysis time" is not that count on
a shared core (400 s printed where the process took 123 CPU s). Core slots (a lock file a core under
build/slots) held every ngspice run for the CI run of cb8f856 and were taken out after it: they are state one
bench holds for another; a lane bench at tt on two cores took 64.2 CPU min with them, 63.0 without.

Not met: 20 CPU minutes a corner (each is under the 35 at most). Left: the lean generator in every pulse deck,
the receive side run once (at most a third of the pulse decks), the pulse decks' own time step.
