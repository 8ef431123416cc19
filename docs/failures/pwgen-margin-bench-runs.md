# pwgen: with the loop's static error gone, slow's top codes and fast's code 0 miss on the two-generator bench

Tried (2026-12-21, the pwgen bench of runs/pwgen-margin-20261221 through signoff sim, schematic, the
three corners; both generators of the slice on one vupe_pwdll, eight cases a code): the generator of
that folder (cells N 6u / P 12u, loads matched, two restoring inverters, the resized tree, the bank 5 on
e1 / 10 on e2) on the loop of that folder (static error -0.50 / -1.17 / +0.41 % at tt / fast / slow).
pw_min / pw_max / largest step / smallest step in % of the UI:

| run | bank unit, l3 and l4 | tt | fast | slow |
|---|---|---|---|---|
| pw-C-1 | 1.64u, 2.67u | 54.38 / 79.39 / 3.28 / 1.00 | 55.88 / 78.64 / 2.64 / 0.58 | codes 14, 15: UI0's bit-0 cases lost |
| pw-C-2 (recorded) | 1.60u, 2.72u | 53.61 / 77.78 / 3.01 / 1.07 | 55.16 / 77.18 / 2.47 / 0.70 | code 14 with 26 edges, code 15 three cases lost |

Seen: at slow codes 0 to 13 were whole (steps 1.15 to 2.98 %), then the bit-0 cases jumped (UI0 bit 0
h0 73.6 -> 78.7 %, UI1 bit 0 h0 76.6 -> 83.2 % from code 13 to 14): the tree shrinks a single
window's pulse of about 120 ps (note pwgen-slow-single-window.md). At fast code 0 UI0 bit 1 read 55.16
% against 52.1 to 53.4 % for UI1: UI0 and UI1 part by up to 3 % at fast and tt, 4 % at slow (evenodd),
which the late input inverter's skew takes down at tt but not at every corner. On the bench, vbn moved
2.7 / 5.2 / 1.4 mV over each code run with the two generators on it (the lock run is the loop alone),
and fast's PW read about 1 % (code 0) to 2.7 % (code 15) higher than the scratch deck's fixed bias with
one generator, so the scratch deck's margins did not hold at fast.

What it means: the recorded generator met slow's top codes because the loop left slow's cells 8.7 %
long, which lengthened slow's delta by about 21 ps and its top windows with it; with that error gone
the tree's bandwidth at slow sets the longest code, and fast's longest code needs the same range. A
unit between 1.60u and 1.64u does not open a window for both. Next: a tree that passes 110 ps single
windows at slow (fewer stages, select loads independent of the data), UI0 against UI1 within 1 % at
every corner (the lines' rise and fall delays), and a lock run that carries the generators' load.
