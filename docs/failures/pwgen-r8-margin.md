# pwgen: one branch a bit and clamped stacks meet the four rows, not their 1 % margins

Tried (2026-12-21, the pwgen bench through signoff sim, schematic, the three corners, both generators of
the slice on one vupe_pwdll): the generator of runs/pwgen-r8-20261221 (each bit's two edges from one
splitter branch, clamped window stacks, c0d's PMOS as c0's; bank unit 1.60u), and the same with unit
1.63u. pw_min / pw_max / largest step / smallest step in % of the UI:

| unit | tt | slow | fast |
|---|---|---|---|
| 1.60u (recorded) | 53.62 / 77.13 / 3.29 / 0.75 | 52.32 / 75.64 / 3.72 / 1.03 | 54.84 / 77.80 / 2.66 / 0.59 |
| 1.63u | 53.67 / 77.49 / 3.38 / 0.74 | 52.37 / 75.85 / 3.90 / 1.03 | 54.90 / 78.15 / 2.77 / 0.52 |

The rows (55 / 75 / 4 / 0.1) are met at every corner; the margins (54 / 76 / 3 / 1.1) in 5 of 12
places with 1.60u.

Seen: at code 0 the eight cases lie within 0.6 % of the UI at slow, 1.5 % at tt, 2.5 % at fast (UI0
above UI1: the lines leave UI0's delta 4.2 ps shorter there). With the code the spread grows to 7 % at
tt and 11 % at slow at code 15: the bank lengthens the early path from a rising ck edge (UI1's
complement edge) more than the one from a falling edge (slow: +128 against +103 ps from code 0 to 15;
on e1 +28 / +17 ps, on e2 +59 / +37 ps, the next cell's response to a slow rising input included), and
at slow the bit-0 cases stretch once their single complement windows are 100 to 130 ps. The first sets
the largest steps (UI1 bit 0, codes 13 to 15: 3.3 to 3.7 %) and the smallest (UI0, the bank's bit 0 at
codes 12 -> 13 and 14 -> 15: 0.6 to 1.0 %); a larger unit moves pw_max and the largest step together.
The bank splits and trip points tried against it (note pwgen-r8-bank-split-trip.md) and the tree
resizes (note pwgen-r8-tree-resize.md) lost more than they gained.

Also tried (scratch copies of the bench, codes 0 and 13 to 15): the cells' pull-up against their
pull-down through vupe_pwdll's vbp mirror (xmnbp 6u -> 6.6u, 5.4u, 4.8u; the loop relocks, vbn moving
-9 / +10 / +23 mV at slow). 6.6u: slow's UI1 bit 0 stretches further (code 14 85.6 %, code 15 lost).
5.4u: slow's largest top step 3.59 % (was 3.72) and code 15's UI1 bit 0 84.6 % (was 86.6), but fast's
UI0 runs 4 % above UI1 at code 13 and fast's code 0 reads 55.7 % (UI0 bit 1 h0): pw_shortest fails.
4.8u: the same, further (fast code 0 56.6 %). Not taken: the mirror moves slow's two edges together and
fast's apart.

What is left: the early line's two edge directions given the same bank gain (a cell whose rising and
falling outputs respond alike to a slow input: its switches against its current sources, in the
generator and the replica together, or a bank on nodes whose two directions cancel), and a tree that
passes 100 ps single windows at slow without stretching bit 0.
