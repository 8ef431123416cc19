# lane: the lane deck at tt stopped on KLU with its time step too small

Seen (bench lane at tt, schematic, signoff sim, 2026-12-23, the slicer with its 24u pair and vupe_rx with its
reference path): the transistor lane's deck stopped at 12.82 ns, "doAnalyses: TRAN: Timestep too small; time =
1.282e-08, timestep = 1.25e-23: trouble with node vbn", and the bench printed no figure.

Runs (scratch copies of that deck, the transient cut at 20 ns): as written (KLU, largest step 10 ps) the same
stop at 12.82 ns; on ngspice's default solver (Sparse), on KLU with Gear's method, and on KLU with an 8 ps
largest step, each ran through.

Cause: numerical. The two solvers solve the same equations; on KLU the trapezoidal step at that instant did not
converge, on the others it did. vbn, the loop's bias, is the node ngspice names, not a node that moves there.

Fix: vupe/lane.py's run_ngspice, which already ran a deck once more on the default solver when KLU found no
operating point (docs/failures/lane-fast-klu-operating-point.md), does the same when the KLU run's log says the
time step became too small; the run says so, keeps the KLU log as NAME_klu.log, and the rerun must pass by
itself. Tests: tests/test_lane.py (both reruns, and no rerun for other errors or a deck not on KLU).

Again (the CI run of 7cfd33a, stopped by hand, 2026-12-24): the lane deck at fast stopped on KLU at 80.3 of about
144 ns ("trouble with node ck", 13290 time points in), and ran again whole on the default solver. Since
3e506cc the lane deck is two decks side by side (vupe/lane.py, LANE_PARTS), so such a stop costs one part again.
