# Lane deck at fast: KLU finds no operating point

Seen (bench lane at fast, schematic, round 12c's generator, run r12c2-lane-fast-klu, 2026-12-22): the
block runs passed and the logic found codes 15 / 54 / 22 / 22, but the transistor lane deck stopped before
its first time point: "Dynamic gmin stepping failed", "True gmin stepping failed", "source stepping
failed", "Transient op failed, timestep too small ... trouble with diodevdd_mod-instance
d.xn1ptx.xdp.diodevdd_2kv" (neighbour 1's transmit pad).

Scratch copies of that deck (20 ps transients, one ngspice run a core, 2 minutes each), each failing the
same way on KLU:

| copy | change | KLU |
|---|---|---|
| A | no .ic of the data lane's generator | no operating point |
| B | no .ic of the data lane's code complements and bank plates | no operating point |
| C | no .ic at all | no operating point |
| F | both neighbours' sources constant | no operating point |
| G | data lane on code 14 | no operating point |
| H | itl1 1000, gminsteps 50, srcsteps 50 | no operating point |
| I | round 11b's generator, no generator .ic | no operating point |
| L | gmin 1e-11 | no operating point |
| K | the deck as it was, on ngspice's default solver (Sparse) | found in dynamic gmin stepping |

Cause: the linear solver, not the circuit: KLU and Sparse solve the same equations, and on this deck
only Sparse's pivoting carries the gmin stepping through. The bench's earlier fast runs (round 11b's
generator, code 14) found theirs on KLU.

Fix: vupe/lane.py run_ngspice: a deck on KLU whose log says the operating point could not be simulated
runs once more without the `.options klu` line (DECK_sparse.sp, its log in place of the first, which is
kept as LOG_klu.log), and the run prints that it did; any other failure, or a failure on both solvers,
still stops the bench (tests/test_lane.py). The rerun costs the failed operating point's 2 CPU minutes
and about 15 % more time on the deck (KLU's saving at tt).

Runs: r12c2-lane-fast-klu (the failure), scratch copies A to L above, r12c2-lane-fast (the bench with the
fallback).
