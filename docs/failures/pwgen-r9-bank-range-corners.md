# pwgen r9: the bank's range at the cells is 13 % smaller at fast, and longer switches widen the gap

Tried (2026-12-22, the two-line generator of runs/pwgen-r9-20261222, scratch copies of its pwgen bench
with codes 0 and 15 and node probes on line a, schematic): bank unit 1.75u behind switches 0.5u/3u;
then switches 0.5u/8u with unit 2.0u and 0.5u/5u with unit 1.85u, to hide more of the bank behind
the switch at slow (hot, ss) than at fast.

Seen (the two taps' cells, Xn4 minus Xs, code 0 -> code 15):

| variant | tt | slow | fast | fast / slow |
|---|---|---|---|---|
| unit 1.75u, switch L 3u (runs q7-*) | 265 -> 393 (128) | 268 -> 397 (129) | 266 -> 378 (112) | 0.87 |
| unit 2.0u, switch L 8u (runs q10-v1-*) | - | 269 -> 497 (228) | 267 -> 443 (176) | 0.77 |
| unit 1.85u, switch L 5u (run q10-v2-slow) | - | 268 -> 437 (169) | - | - |

Code 0 tracks to 3 ps over the corners. The range does not: the cap_cmim corner (0.9 at fast, 1.1 at
slow) explains about 5 % of it; the rest grows with the bank's share of the node (the next cell's
delay depends on its input's ramp more where the switches' threshold is a larger part of vdd).
Longer switches did not hide the bank at slow; the larger units made the gap wider.

Kept: switches 0.5u/3u. Fast's pw_max is then the row closest to its limit, and slow's range is spent
in the select stage (note pwgen-r9-slow-select-stage.md).
