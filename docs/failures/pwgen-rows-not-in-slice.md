# The pulse-width rows: no generator that meets them is in the slice yet

Cause. The slice's vupe_pwgen is still the RC design (delta as R times C), which misses the four
pulse-width rows on its bench (bench/pwgen.sp, signoff sim at tt, slow and fast, schematic, 2026-12-19:
code 0 at 52.7 / 37.8 / 63.7 % of the UI at tt / slow / fast; largest step 6.1 / 4.55 / 5.1 %; the
complement lost from code 14 at tt and from code 11 at fast). Bench pwgen is therefore not in the
configuration and the rows have no figure. Three redesigns of the RC generator are recorded
(pwgen-single-restore.md, pwgen-restore-lag.md, pwgen-half-period.md).

The clock-referenced generator (vupe_pwgen on the bias vbn/vbp of a delay-locked vupe_pwdll), each round
on its own bench, schematic, signoff sim; pw_min / pw_max / largest step / smallest step in % of the UI:

| round | record | tt | slow | fast |
|---|---|---|---|---|
| 4 | runs/pwgen-dll-20261220 | met | missed (mux slew, pwgen-bank-mux-slew.md) | missed |
| 6, NAND-tree mux, 143 MOS, one generator | runs/pwgen-dll-nand-20261220 | 53.11 / 75.93 / 3.21 / 1.27 | 52.30 / 75.60 / 3.94 / 1.26 | 53.34 / 75.04 / 2.14 / 1.00 |
| 6, both generators on one loop | runs/pwgen-bench-20261221 | pw_max 74.74 | pw_step 4.85 | |
| 7, 151 MOS | runs/pwgen-margin-20261221 | 53.61 / 77.78 / 3.01 / 1.07 | codes 14, 15 lost | pw_min 55.16 |
| 8, 161 MOS | runs/pwgen-r8-20261221 | 53.62 / 77.13 / 3.29 / 0.75 | 52.32 / 75.64 / 3.72 / 1.03 | 54.84 / 77.80 / 2.66 / 0.59 |
| 9, two lines, 220 MOS | runs/pwgen-r9-20261222 (runs r9c) | 51.81 / 81.36 / 3.18 / 1.13 | codes 12 to 15 lost (pwgen-r9-slow-select-stage.md) | 52.45 / 75.14 / 2.44 / 0.70 |
| 10, NAND2 windows and held-bit selects, 212 MOS | runs/pwgen-r10-20261222 (runs r10c) | code 15 lost | codes 10 to 15 lost (pwgen-r10-slow-high-pulse.md) | 52.39 / 75.82 / 2.53 / 0.53 |
| 11a, held bits in the taps' last gates, 232 MOS | runs/pwgen-r11a-20261222 (runs r11a) | 52.83 / 79.20 / 2.46 / 1.13 | 53.06 / 80.62 / 4.91 / 0.88 | 53.35 / 75.76 / 2.22 / 0.67 |
| 11b, edge-set latches, out = P xor Q, 288 MOS | runs/pwgen-r11b-20261222 (runs r11b) | 53.54 / 79.93 / 2.48 / 1.16 | 53.65 / 85.68 / 6.42 / 0.93 | 54.13 / 76.44 / 2.34 / 0.58 |

The eighth round meets the four rows at every corner on the bench with both of the slice's generators on
one loop, with 1 % of the UI to spare in 5 of the 12 row-corner pairs, but its two UIs are not timed
alike: each UI's complement runs between edges of opposite directions, so the two complements of one
code differ by twice the cells' rise-fall difference and the bank's direction difference (at tt code 10
about 101 ps against 172 to 175 ps at the driver's input), and in the lane's pulse decks every isolated
one in zeros left more than 1 % of its peak over its last UI (lane-clock-referenced-generator-first-runs.md).

The ninth round takes that way (runs/pwgen-r9-20261222): its two UIs' complements of one code lie within
about 15 ps of each other (against 70 ps) and evenodd is 1.12 / 0.79 % at tt / fast, but at slow its AOI33
select stage loses complement windows shorter than about 150 ps, so codes 12 to 15 are gone, and bit 1
against bit 0 (4.81 % at tt) grows with the code.

The eleventh round's two variants keep every code at slow and meet the four rows at tt and fast; at slow
they miss the largest step alone (4.91 / 6.42 %, code 14 -> 15), because the bank's range at slow is 1.14
to 1.2 times fast's (note pwgen-slow-top-step.md): the third recorded attempt on the two-line family.

Fix. The twelfth round (runs/pwgen-r12c-20261222: round 11b with the bank split evenly between the two
banked cells and no fixed cap on them) meets the four rows at tt, slow and fast with 1 % of the UI to spare
(52.47 / 51.83 / 53.55 % at code 0, 76.46 / 76.54 / 76.64 % at code 15, largest steps 2.69 / 2.68 / 2.70 %;
bench pwgen, runs r12c2-*), and it is the slice's generator: vupe_pwdll in every deck that holds a
vupe_tx, each deck started from a lock deck of the loop run in the same bench process, bench pwgen in the
configuration, the lane error-free at every corner on it with the eleven-stage driver (branch
slice-r12-t11f, 2026-12-22; docs/failures/lane-slow-code15-short-complement.md).
