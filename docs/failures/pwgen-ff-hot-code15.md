# pwgen: code 15's pulse width under 75 % of the UI with ff devices at 105 C

Seen (bench pwgen, schematic, both generators on one vupe_pwdll, ff devices with the fast corner's passives
at 105 C; run pwgen-ff105 of runs/slow-cold-20261223, round 12c's generator on the eight-cell replica line):

| supply | code 0 (at most 55 %) | code 15 (at least 75 %) | largest / smallest step | loop |
|---|---|---|---|---|
| 1.14 V | 53.21 % | 72.83 % | 2.67 / 0.68 % | locked: line 989.7 ps (-1.03 %), creep -0.0005 mV |
| 1.26 V | no figure | no figure | no figure | the lock run of 80 ns had not settled (creep -1.81 mV) |

The same bench at fast (ff, 1.26 V, -20 C) gave code 15 at 76.70 %, and at ss, 1.14 V, -20 C code 15 ran to
about 83 % with a top step of 4.9 % (the failure note "code 15's runt at ss, 1.14 V, -20 C"): with the loop
locked at every one of them, code 15 spread over about 10 % of the UI.

Cause: the loop locked eight replica cells, each with a fixed 2.6u cap_cmim, to the period, while the bank sat
on Xn2 / Xn3 behind bottom-plate switches 3u long. Their resistance against each unit (tens of kohm into a
few fF) hid part of the bank, by an amount that fell with temperature (mobility) and moved with the devices'
corner, and the next cell's delay followed its input's ramp differently from the replica's: the lock held a
cell that was not the one carrying the bank, so the bank's share of the period was not held.

Fix (round 13, runs/pwgen-r13-20261224): the replica is the banked cell itself at code 15. vupe_pwdll's line
is six cells r1 -> r7, each a starved inverter with the full bank (every unit's switch on, the shorting gates
off) and the next cell's input as its load; the generator's Xn2 + Xn3 at code 15 are two of those six cells,
a third of the period. The bank's switches are 0.13u long (a few ps against a unit). First build (round 12c's
bank and cells, runs a-*): code 15 at 69.4 to 70.6 % at tt, slow, fast and ff at 1.14 V, 105 C, within 1.2 %
of each other, where round 12c spread 72.8 to 83 %. What the build then needed, each tried on the bench:

| trial (runs) | change | what it showed |
|---|---|---|
| r13c | switches 0.5u / 0.13u, sources 6u / 12u | the unshielded bank needs more current: vbn 646 mV at tt, 901 mV at ss, -20 C with the line still 6.5 % long |
| r13a | and sources 9u / 18u | vbn 550 mV at tt; at slow the line still 3.8 % long at the preset |
| r13d, r13e | bank areas x 0.72, preset 0.78 of vdd, Xn4 3.6u / 4.4u | code 15 at 79 to 86 %: Xn4 moves code 15 about 5 ps a fF; the raised preset slowed the lock at slow (creep -2.5 mV at 200 ns) |
| r13h | bank areas x 0.85, preset back at 0.70, Xn4 3.38u | the four rows met at tt, fast, ff at 1.14 / 1.26 V and 105 C; at slow and ss, -20 C the top step 4.48 % and code 15's swing 88.9 % (the runt note) |
| f338 | sources 12u / 24u, one unit size 1.06u, short switches, two-finger output stage | at ff, 1.26 V, 105 C the lock sat at 0.37 V where the line's delay stopped rising as vbn fell (bench pwdll 9.7 % at 120 ns); at fast the step from code 7 to 8 4.89 % |
| g2 | sources 9u / 18u, the unit areas of the header, pump reference 1.5 times | locks within 45 to 71 ns, but the static error at slow rose past +1.5 % and still grew at 120 ns; Sparse found no operating point at ss, -20 C |

Kept: g3 (g2 with the pump as before): the sizes in the headers of vupe_pwgen and vupe_pwdll, bench pwgen on
KLU (which found the operating point at all six corners and crossings), the lock run 240 / 160 / 120 ns at
1.14 / 1.2 / 1.26 V. Its figures: the README's table (CI run) and runs/pwgen-r13-20261224.

Rows: pw_shortest_fast_hot, pw_longest_fast_hot, pw_step_fast_hot, pw_monotonic_fast_hot and
pw_complement_swing_fast_hot in signoff/vupe.toml (fast corner at 105 C, 1.14 and 1.26 V).

Round 13b (2026-12-24, runs h2-* .. f-* of runs/pwgen-r13-20261224). The lane's lock deck at fast did not lock
on round 13 (lane-lock-fast-r13.md): the replica's rises and falls were unequal at ff devices, r7's low phase
shrank, and the line read short there, so the lock held the generator's cells slower than a third of the
period each and code 15 high with ff devices. With vbp's mirror at 8.2u (that note) code 15 fell at ff,
1.26 V, 105 C from 77.78 to 74.00 % (with Xn4 3.3u; run h2-ffhot126) while slow stayed at 77.40 %: the honest
spread, 3.4 % of the UI, of which the loop's static error (-1.24 % of the period there, +1.55 % at slow) is
about 1.9 %. Tried against that spread, each with code 15 at ff, 1.26 V, 105 C and at slow:

| trial (runs) | change | code 15, ff 105 C 1.26 V / slow | loop's static error there |
|---|---|---|---|
| h2 | the mirror 8.2u, loop capacitor 0.75 pF, Xn4 3.3u | 74.00 / 77.40 % | -1.24 / +1.55 % |
| sym (lock runs) | a banked cell ahead of r1 and one after r7, so both see a cell's edge and load | | -0.71 / +1.37 %; slow not settled at 180 ns |
| p1 (lock runs) | the pump's sources and mirrors at L 3u | | +0.32 / +4.28 % |
| s1, s2, s3 (lock runs) | steering switches 2u / 2u, 4u / 4u, 4u / 2u (P / N) | | -1.93 / +0.97, -3.03 / +1.75, -1.75 / +1.82 % |
| k4 | the pump's sink 4.0u | 73.14 / 75.99 % | -2.41 / +0.10 % |
| x3 | Xs 1.6u | 72.79 / 75.85 % | |
| k1, x1, x2 | Xn0 3.6u / 2.0u / 1.6u | 74.01 / 78.40, 74.10 / 76.95, 74.10 / 76.68 % | as h2 |

None narrowed the static error's spread; Xn0's cap moves code 15 at slow alone (with ss devices a starved
cell's delay follows its input's edge, with ff devices it does not). Kept (f-*): Xn0 without its cap and Xn4
3.42u: code 15 75.02 % at ff, 1.26 V, 105 C and 77.33 % at slow with a shortest complement of 110.7 ps; every
row met at tt and at the twelve crossings of supply and temperature (runs/pwgen-r13-20261224). The static
error's spread across the corners is left as it is (not analysed further).
