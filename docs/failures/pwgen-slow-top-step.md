# The pulse-width generator's largest step at slow: the bank's range at slow is 1.14 to 1.2 times fast's

Cause. The generator's PW is the difference of two taps of a current-starved line locked to the clock
period (vupe_pwgen on vupe_pwdll); code 0 tracks within 0.5 % of the UI over the corners, but the bank's
range does not: between the taps it spans 130 ps at slow against 114 ps at fast (r11a's cells, scratch run
q13) and 28.4 % of the UI against 23.6 % (r11b). Fast's pw_max (75.8 / 76.4 % in rounds 11a / 11b, its
row 75) leaves no room to shrink the bank, so slow's codes 13 to 15 open complement windows of 94 to 110
ps at the taps, shorter than any output stage tried passes whole at slow (ss, 105 C, 1.14 V): the
complements come out 20 to 50 ps short at out and the step from code 14 to 15 grows.

Three recorded attempts on the two-line generator (both UIs timed by their own line's rising wave):

| round | record | output structure | slow, largest step (row <= 4) | tt / fast |
|---|---|---|---|---|
| 9 | runs/pwgen-r9-20261222 | AOI33 selects, NAND2 merge | codes 12 to 15 lost, no figure | rows met |
| 10 | runs/pwgen-r10-20261222 | window NAND2s, transmission-gate selects | codes 10 to 15 lost | fast alone |
| 11a | runs/pwgen-r11a-20261222 | held bits in the taps' last gates, AOI22 selects | 4.91 % (every code kept) | rows met |
| 11b | runs/pwgen-r11b-20261222 | edge-set latches P, Q; out = P xor Q | 6.42 % (every code kept) | rows met |

Of the two variants of round 11, 11b's two UIs, histories and UI lengths are alike within a few tenths
of a % of the UI wherever the complement is longer than about 110 ps (history deck at slow, code 8: step
0.36 ps across an isolated one against 11a's 7.0 ps); 11a has fewer devices (232 MOS against 288) and
the smaller step. Neither went into the slice (note pwgen-rows-not-in-slice.md).

Runs: the pwgen bench through signoff sim, schematic, 2026-12-22 (runs r9c-*, r10c-*, r11a-*, r11b-*),
and the notes of each round (pwgen-r9-*, pwgen-r10-*, pwgen-r11a-*, pwgen-r11b-*).

Fix (the fourth attempt, round 12c, runs/pwgen-r12c-20261222): round 11b's generator with each bit's
units split evenly between the two banked cells, no fixed cap on them and the side cell's cap halved (on
one line of round 11b's cells a bank spread over more cells or the banked cells without their fixed caps
had taken the slow / fast ratio from 1.125 to 0.96 .. 1.06: note pwgen-bank-spread.md; the ratio left,
about 1.03 at the taps, is mostly the kit's MIM corner on the bank: note
pwgen-r12c-slope-insensitive-cells.md). Code 15 lands at 76.5 to 76.6 % at every corner and the largest
step at slow is 2.68 % (bench pwgen, run r12c2-slow; tt 2.69, fast 2.70).
