# txdrv: a fan-out-of-4 pre-driver swallowed the shortest pre-emphasis pulse

Seen: vupe_txdrv with three pre-driver stages of fan-out 3.8 lost a 125 ps input pulse completely at the
slow corner and reached only 0.74 of the swing at tt; five stages of fan-out 2.2 still reached only 0.10
of the swing at slow.

Cause: the pre-emphasis pulse (the complement part of a UI, 25 % of 500 ps at the longest pulse-width
code) is about one FO4 delay long at ss, 1.14 V, 105 C; each high-fan-out stage filters it further.

Fix: seven stages growing 1.77x each. A 125 ps pulse now reaches 0.99 / 0.90 / 1.00 of the swing at the
pad at tt / slow / fast, for about 60 ps more delay at tt than the five-stage chain. The pulse-width
generator's longest code must keep the complement part at or above about 125 ps at slow.

Seen again (scratch runs of 2026-12-20): with the last stage doubled (xpo 400u, xno 144u, so that the
series resistors carry 90 % of the output impedance) behind the same seven stages, retapered to 1.95 a
stage, a 125 ps high pulse at in reached only 0.34 of the swing at pad at slow (0.92 for a low pulse);
the longer taper filters the pulse as before. Fix: nine stages of 1.68 a stage (ten inversions, still
non-inverting): 0.94 of the swing at slow for either sense, 1.00 tt, 1.01 fast, for about 50 ps more
delay at tt (311 ps against 259 ps).
