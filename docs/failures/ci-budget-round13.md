# CI budget on round 13 of the pulse-width generator

Seen: the whole `.ci/run` was over its budget of 200 CPU minutes before round 13 (440.8 CPU minutes, 82
minutes of wall time: the CI run of eb9a46b, eight cores). On round 13b it is over CI's 120 minutes too: the
CI run of 196abb8 took 960.0 CPU minutes and 168 minutes of wall time (its SIGNOFF FAIL: the lane at ss, 1.14 V,
-20 C stopped in its block runs, docs/failures/received-step-rebound.md), and the CI run of cc72ebb was stopped
by hand after 108 minutes of its sign-off, the faults not reached.

Where it goes (the CI run of cc72ebb's lane folders, and runs of 2026-12-24 on a machine shared with other
runs; CPU minutes, which grow by about half when eight simulators share the machine: 10 ms a Newton iteration
against 6 to 7 alone, 91 % of it the devices' evaluation, OSDI PSP):
- bench lane 99.1 / 109.2 / 101.9 at tt / slow / fast (110.9 at ss, -20 C on round 13, run g3b-lane-sscold of
  runs/pwgen-r13-20261224): the lock deck 11.6 / 21.1 / 11.9 (22.1 at ss, -20 C), 7 to 9 pulse decks of about
  4 each in 3 to 5 stages one after the other (the code search), the lane deck 35.1 / 30.9 / 40.9, the rest
  about 15; chains of 88 to 98 minutes of wall time;
- bench model at slow 73 to 76, and once more at the end for the fault tx_pw_pins_tied_low (36 minutes of wall
  time with little else running);
- bench pwgen about 32 a run at tt (four runs side by side: 129 CPU minutes), six runs;
- bench pwdll 12.2 a run (tt, case 0), nine runs; bench slicer 1.2 a sample, 64 samples.
- signoff queues the runs in the order of the rows that need them, eight at a time: the project's rows come
  after the specification's, so the lane at ss, -20 C (the last row) started about 105 minutes in.

Fix (9887b4c, 7cfd33a, 3e506cc), each measured where said:
- the code search: one stage of four codes (8, 11, 13, 15; vupe/blocks.py SEARCH_GRID, the grid's reasons
  there), 4 pulse decks a corner against 7 to 9 in 3 to 5 stages;
- the lock deck without the channels, their far pads and the neighbour lines' drivers (each pad on 1 pF, as
  bench pwgen's): a 20 ns copy at tt 104 against 140 CPU s;
- reltol 2e-3 in the lock, lane, pulse, fclane, clkcal, crosstalk and deskew decks and bench pwdll (vupe/lane.py
  TRAN_OPTIONS: 10 to 15 % fewer Newton iterations);
- the lane deck in two decks side by side of 144 bits each (vupe/lane.py, LANE_PARTS);
- the corner slow_cold in signoff/vupe.toml for the rows at ss, 1.14 V, -20 C (its lane then queues with the
  others'), and signoff run with three tool runs a core (.ci/run), so that no run waits behind the slicer's
  samples;
- the tests beside the sign-off; each bench's time-out sized for a shared machine.
Not kept: ngspice's tmax at 20 ps (more time points), Gear (+35 % iterations), abstol 1e-10 and vntol 1e-5
(no change), sine transmit clocks (9 % fewer iterations, the clock's edges not the lane's).

Seen on the way (clean clones, eight cores, each stopped by hand): the CI run of 9887b4c, 41 minutes in, the model
not started (eight runs at once: lanes and bench pwgen held six places while 64 slicer samples took the other
two); the CI run of 7cfd33a (the corner slow_cold, twelve runs at once), 88 minutes in: the block runs 39.2 /
51.6 / 36.8 / 51.7 CPU minutes at tt / slow / fast / slow_cold (59.2 / 75.2 / 58.7 before), the lock deck 7.4 /
8.1 CPU minutes at tt / fast (11.6 / 11.9), the lane deck at tt 28.2 (35.1; 0 errors of 264 bits, eye 0.735 UI);
bench model at slow 0.4892 UI on code 11; the fast lane deck stopped on KLU and ran again whole
(docs/failures/lane-klu-timestep.md), and the runs of bench pwgen at the corners took over 60 minutes of wall
time each with 12 to 20 simulators on the eight cores: the run was on course for about 150 minutes.

The CI run of 3e506cc (the lane deck in two parts, 24 runs at once): its spec check took 6458 s (107.6 minutes)
with every row met but the lanes', which stopped at the parts' eye (docs/failures/lane-union-eye-fold.md); the
block runs 38.4 / 50.0 / 34.9 / 50.1 CPU minutes at tt / slow / fast / slow_cold, bench model's 52.1, each lane
deck part 18.8 to 19.0; the last runs to end were the slow lanes' parts and bench pwgen at 1.14 V (slow_cold and
ff at 105 C, over 40 CPU minutes each); stopped by hand in its faults, on course for about 127 minutes.

The CI run of 859d79a (the fold mended, the lane deck in three parts, eight decks at once, 24 runs at once; clean
clone, eight cores, 2026-12-25): SIGNOFF OPEN, its spec check 5950 s (99.2 minutes), the faults 1167 s (the model
bench at slow alone, 19.5 minutes), 805.6 CPU minutes and 118.7 minutes of wall time: within the 120 by a minute
and a half, over the 200 CPU minutes by four times. The last runs of its spec check were bench pwgen at 1.14 V
(single decks of over 40 CPU minutes each, from the start); what is left to cut is theirs and the fault's
serial tail (its 200 ns lock deck). The CI run of 969c4e8 (the same netlists; each lane deck part's model
window from 46557f8): spec check 5381 s, faults 1170 s, 737.3 CPU minutes and 109 minutes of wall time. The CI run
of 0777548 (documents only changed since): spec check 6077 s, faults 1357 s, 830.5 CPU minutes and 124 minutes,
over the 120; the text of every spec item the same as 969c4e8's, bench lane 79.2 / 86.9 / 81.1 / 85.3 CPU
minutes at tt / slow / fast / slow_cold (859d79a's 74.6 to 82.1), bench model at slow 51.6. The four lanes and
bench pwgen's six settings ended between 10:26 and 10:39 (the lanes and four of pwgen's started at 08:58 with
the check, pwgen's two at ff, 105 C and bench model at 09:15), so a reordering of rows wins minutes at most; the
same work cost 13 % more CPU time than in 969c4e8's run. Not mended: only less CPU time brings CI inside its 120
minutes with margin.

A rough model of signoff's queue (eight threads over the runs in row order, each run's decks, the machine's
eight cores shared; its costs those above) put the CI of 196abb8 at about 190 minutes (168 seen, its lane at
-20 C stopping early); 200 CPU minutes stay out of reach: the specification's own rows alone (three lanes,
bench model, bench pwgen at three corners, 48 slicer samples) take about 420 CPU minutes at these costs.

Runs: the CI runs named; scratch decks on the CI run of cc72ebb's lock and pulse decks (/usr/bin/time), `signoff
sim` of benches pwgen, pwdll and slicer at tt on 196abb8, 2026-12-24.
