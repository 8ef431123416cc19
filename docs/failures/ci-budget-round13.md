# CI budget on round 13 of the pulse-width generator

Seen (2026-12-24): the whole `.ci/run` was over its budget of 200 CPU minutes before round 13: 440.8 CPU
minutes and 82 minutes of wall time (the CI run of eb9a46b, eight cores). Round 13 adds three bench pwgen runs
(the rows pw_*_fast_hot at two supplies and pw_*_slow_cold, about 35 CPU minutes each, the lock run 240 ns at
1.14 V) and makes the lane benches heavier: bench lane at ss, 1.14 V, -20 C took 110.9 CPU minutes (block runs
77.7 in 19 decks, the lane deck 30.8 with 28,063 time points; run g3b-lane-sscold of runs/pwgen-r13-20261224,
on a machine shared with other runs) against 44.5 to 49.5 a corner on round 12c. The CI run of 595345d on a
clean clone (eight cores) was stopped by hand after about 55 minutes of its sign-off part, with the lanes at
tt still in their code search; it had by then failed at fast (lock deck) and slow (code 15's records).

Cause: not analysed. A suspect: the bank's switches at 0.13u, whose time constants against their units are a
few ps, against 3u-long switches before; the replica line's 28 more nodes.

Fix: none yet. Levers: the switches' length (a longer switch with its time constant still well under an edge),
the lock runs' lengths, the crossings' rows.
