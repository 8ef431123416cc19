# pwgen r9: the bank's bits 2 and 3 act 4.8 and 10.5 times bit 0; code 7 -> 8 steps 4.6 % of the UI

Tried (2026-12-22, the pwgen bench of runs/pwgen-r9-20261222 through signoff sim, schematic): bank
unit 1.75u x 1.75u, groups bit 0 1 unit on Xn3, bit 1 1 / 1, bit 2 1 / 3, bit 3 3 / 5 (Xn2 / Xn3).

Seen (run r9a-tt, UI0 bit 1 h0, PW minus code 0's, % of the UI): code 1 1.72, code 2 3.52, code 4
8.22, code 8 18.0; the bits add (code 7 13.41 against 13.46, code 6 11.69 against 11.74), so the step
7 -> 8 is 4.59 % (pw_max_step_pct 4.59 at tt, 4.12 at fast, over the row's 4) and 3 -> 4 3.0 %. Per
unit a group of m units on one node acts about as m^1.2 units.

Fix taken: bit 3 with 3 / 4 units (7) and bits 0 and 1 on a larger unit (2.0u against 1.87u for bits 2
and 3), the whole bank 14 % larger in area so that fast's code 15 keeps its range. With bit 3 at 3 / 4
on the 1.75u unit the step 7 -> 8 was 2.1 % at tt (scratch run q12-tt).
