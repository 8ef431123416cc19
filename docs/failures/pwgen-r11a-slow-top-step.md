# pwgen r11a: slow keeps every code, but bit 0 steps 4.9 % of the UI from code 14 to 15

The folder's netlist (runs/pwgen-r11a-20261222), full pwgen bench through signoff sim, schematic,
2026-12-22, runs r11a-slow, r11a-tt, r11a-fast.

Seen: slow keeps all 16 codes with 0 edge errors (round 9 lost codes 12 to 15, round 10 codes 10 to
15) and meets pw_min (53.06), pw_max (80.62) and the smallest step (0.88), but misses the largest step:
4.91 % (UI0 bit 0 h1, code 14 -> 15; row at most 4). Bit 1 stays regular at slow (steps 0.88 .. 2.59 %,
81.3 % at code 15); bit 0 grows faster from about code 9 (code 0 -> 15: 53.0 -> 89.4 %, UI0 h1's steps 2.3, 3.1, 3.0,
3.0, 4.9 % from code 10 up), and asym_10 reaches 8.17 % at code 15 (1.5 % at code 0). fast meets
every row, bits within 0.78 %.

Probes (scratch run q13-slow, code 15, the same netlist): the cells' taps are 394 ps apart (106 ps of
complement at the cells); UI1's bit-0 complement W3 (a low pulse of x1, opened by o3 and closed by c3)
does not reach 10 % of vdd, so out's high pulse does not complete and the next UI's data edge (x1
rising, out falling) comes 27 ps after x1 instead of 53 ps: bit 0 reads long and its complement pulse
at out short (46.9 ps, the shortest of slow's code-15 complements; bit 1's low ones 90 to 99 ps).

Cause: the bank's range is larger at slow than at fast (the cells' taps 264 -> 394 ps at slow against
266 -> 380 ps at fast, 130 against 114 ps), and fast's pw_max (75.76 %, 0.76 over its row) leaves no
room to shrink it; at slow the last codes leave windows shorter than the select stage's fall plus
rise. The ungated-opening structure (note pwgen-r11a-ungated-openings.md) did not change that.

Not solved in this round. What is left: a bank whose range tracks between slow and fast (note
pwgen-r9-bank-range-corners.md), or a code-15 complement of about 120 ps at slow's cells.
