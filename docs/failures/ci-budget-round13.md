# CI budget on round 13 of the pulse-width generator

Seen (2026-12-24): the whole `.ci/run` was over its budget of 200 CPU minutes before round 13: 440.8 CPU
minutes and 82 minutes of wall time (the CI run of eb9a46b, eight cores). Round 13 adds three bench pwgen runs
(the rows pw_*_fast_hot at two supplies and pw_*_slow_cold, about 35 CPU minutes each, the lock run 240 ns at
1.14 V) and makes the lane benches heavier: bench lane at ss, 1.14 V, -20 C took 110.9 CPU minutes (block runs
77.7 in 19 decks, the lane deck 30.8 with 28,063 time points; run g3b-lane-sscold of runs/pwgen-r13-20261224,
on a machine shared with other runs) against 44.5 to 49.5 a corner on round 12c. The CI run of 595345d on a
clean clone (eight cores) was stopped by hand after about 55 minutes of its sign-off part, with the lanes at
tt still in their code search; it had by then failed at fast (lock deck) and slow (code 15's records).

The CI run of 8ca8a43 (round 13): the lane bench at tt had not finished after its 110 minutes, and
the sign-off's spec checks took 8043 s.

Where it went (2026-12-24): per deck, round 13's generators and loop cost little more than round 12c's (a
40 ns copy of the lane's lock deck at tt, one core alone: 227 against 205 CPU s, 24,747 against 23,958 Newton
iterations). The rest: the lock decks twice as long at tt (160 ns) and 1.5 times at fast, run before every
other deck that holds a vupe_tx; the lane deck at tt stopped on KLU with its time step too small at 141.3 of
151.2 ns and ran again whole on the default solver (run g3b-lane-tt, 38 minutes of wall time lost); three
more bench pwgen runs, two with a 240 ns lock run; and runs on a machine shared by more simulators than cores
(the CPU minutes of g3b-lane-sscold).

Fix so far (round 13b): the loop capacitor halved, so the loop locks in about half the time, and the lock
runs shortened to match: the lane's lock decks 100 / 200 / 80 ns at tt / slow / fast (were 160 / 260 / 120),
bench pwgen's lock run 100 / 180 / 80 ns at 1.2 / 1.14 / 1.26 V (were 160 / 240 / 120). Not changed: the
lane deck's fall-back to the default solver (a stop on KLU still costs the whole deck again), the count of
benches and corners.

The CI run of cc72ebb (round 13b, clean clone, eight cores, 2026-12-24): tests 439 in about 4 minutes, then the
sign-off from 15:23. Everything at the three corners started together (three lanes of four decks each, three
bench pwgen runs, deskew, the slicer's samples): bench pwgen took 41 to 47 minutes of wall time a corner
(about 25 alone), the lanes at tt / fast / slow ended at about 16:57 / 16:55 / 17:08 (99.1 / 101.9 / 109.2 CPU
minutes), bench model at slow 17:05 (76.0). The rows' `at` runs came after the corners' own: bench pwgen at
the three crossings from 16:37, the lane at ss, 1.14 V, -20 C from 17:09, and the faults' reruns after all
of them. Stopped by hand at 17:11 (108 minutes of sign-off), the slow-cold lane in its front end; of what
it had run, the lanes, bench model, bench pwgen and bench pwdll met their rows (the report was not written). So the run needs about 170 minutes here: what is left to cut is the lanes' cost (four
lane runs of about 100 CPU minutes, each with a 60 to 70 minute chain of decks) and the serial tail of the
`at` runs and the faults.
