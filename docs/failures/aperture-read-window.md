# aperture decks: a trial's decision was read from a window of output points that the 5 ps grid could leave empty

Seen in the aperture deck's writer (vupe/blocks.py write_aperture_deck, read while its cost was cut,
2026-12-21): each bisection trial read q as `vecmax((v(q) gt vh)*win)`, win the output points within 0.4 tstep
(2 ps) of the read instant ts = clock delay + 2 ns - 50 ps. Under `.option interp` the output points lie on a 5
ps grid from 0, and the clock delay moves by 250, 125, 62.5, ... ps from trial to trial: from the third trial
on, ts falls more than 2 ps from every grid point in about a fifth of the trials, the window is empty and the
trial reads q low whatever the slicer decided (a scratch deck: ts 2.2675 ns, grid points 2.265 and 2.270 ns,
vecmax of the window 0). A rising step's trial so read is taken as a clock too early, a falling step's as one
late enough; the bisection then closes on a wrong flip, still inside its bracket, so no check saw it. The slicer
deck's read instant is fixed on the grid (2.05 ns) and not affected.

What it moved (scratch runs of the CI run's own aperture decks of d73cf95, schematic; the same decks with
only the read changed to `meas tran qts find v(q) at=ts`, interpolated; rise / fall, ps):

| corner | step | CI run | read at ts |
|---|---|---|---|
| slow | code 8 | 139.3 / 107.4 | 144.2 / 106.4 |
| slow | code 4 | 157.5 / 89.3 | 157.5 / 89.3 |
| tt | code 8 | 87.1 / 85.9 | 98.9 / 82.0 |
| tt | code 6 | 86.1 / 86.3 | 105.7 / 71.4 |
| fast | code 8 | 62.8 / 98.3 | 62.8 / 58.4 |
| fast | code 4 | 63.4 / 98.2 | 66.2 / 57.3 |

Every trial of the interpolated read is consistent (q low for every clock before the flip, high after it,
for a rising step). The lags of the CI run at tt and fast, and slicer_lag_s and sample_s with them, are
not the slicer's: at fast the falling step's lag was 41 ps long.

Fix: q interpolated at ts (`meas ... find v(q) at=`), in vupe/blocks.py's write_aperture_deck; a test
checks the deck reads q so. Tried and not kept, the same day: a read 400 ps after the second clock edge's
source crossing, to stop each trial's transient there (half the decks' Newton iterations at fast, where it
moved nothing): at slow the flip moved by 130 ps, since near the flip q settles only after the clock falls
(700 to 800 ps after its second rising edge, a scratch transient 1 ps after the flip); the read stays 50 ps
before the third clock edge.

At slow the chosen code's lags did not move (157.5 / 89.3 ps): bench model at slow with the fix and the
cheaper decks (signoff sim, build/cost-model-slow, 2026-12-21, schematic) chose code 4 again, eye opening
0.3237 UI against the CI run's 0.3236, slicer_lag_s 123.38 against 123.40 ps, the first stage's openings
0.01 UI narrower on code 8's lags (144.2 / 106.4 ps against 139.3 / 107.4). At tt and fast the lane
benches' lags move with the table above; they were not rerun here.
