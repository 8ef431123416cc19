# pwgen r11b: slow keeps every code, but its complements under about 110 ps come out short and code 14 -> 15 steps 6.4 %

Tried (2026-12-22, the pwgen bench through signoff sim, schematic, runs r11b-tt / r11b-slow / r11b-fast,
the netlist of runs/pwgen-r11b-20261222: edge-set latches P and Q with clamps, two-inverter buffers,
four-gate XOR, out inverter N 2u / P 3u, bank unit 1.91u / 2.05u, side cell 2.6u); then scratch copies
of the bench at slow with codes 13 to 15 (runs s15 to s17).

Seen: every code keeps its 24 edges at every corner; tt and fast meet the four rows (tt 53.54 / 79.93 /
2.48 / 1.16, fast 54.13 / 76.44 / 2.34 / 0.58). At slow the steps (largest of the eight cases) are 2.0 to
2.2 % up to code 11, then 3.03, 3.54, 3.91 and 6.42 % (codes 12 to 15; pw_max_step_pct 6.42, the row's 4
missed); at code 15 the cases spread from 85.7 to 90.0 % (UI0 bit 1 h0 89.6, UI1 bit 1 h1 90.0, the bit-0
cases 85.7 to 86.8), so asym_10, evenodd and history read 3.5 to 4.1 % there and 0.3 to 2.0 % below code
13; the shortest complement at out is 40 ps. At the taps (scratch run s14-slow) code 15 is 406.5 ps, a
complement of 94 ps; at fast 385.4 ps, 115 ps.

Scratch variants (slow, step 14 -> 15, worst case): bank 4 % smaller, 1.87u / 2.01u (s15): 4.96 %; with
it the out inverter N 3u / P 4.5u and second buffers N 6u / P 12u (s16): 4.44 %; out inverter N 4u / P
6u, second buffers N 8u / P 16u, XOR gates N 3.5u / P 7u (s17): 5.25 %. The bank can shrink by about 2
% more before fast's pw_max (76.44) reaches its row.

Cause: the bank's range at slow is 28.4 % of the UI against 23.6 % at fast, so the bank that fast's
pw_max needs leaves slow's top codes complements of 94 to 110 ps at the taps; those pass the latches and
buffers but xn's two edges (60 ps 10-90 % each) then overlap, and the low complements (bit 1's), whose
next data edge starts from a level short of the rail, come out shortest. Wider output stages load xn with
their own drains as fast as they drive it.

Not solved in this round; the netlist is kept with this figure. What is left: a bank whose range at
slow is no larger than at fast, or an XOR node with fewer drains than four gates' (the same symmetry
from two gates).
