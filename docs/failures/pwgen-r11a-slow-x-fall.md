# pwgen r11a: with a 3u x pull-down, slow loses bit 0's complement at code 15 once bit 1 and bit 0 are balanced

Tried (2026-12-22, schematic; scratch copies of the pwgen bench with codes 0 and 15, a 40 ns lock run and
node probes, through signoff sim): the gated-select stage of runs/pwgen-r11a-20261222 with x0/x1's
NMOS 3u, closing PMOS 5u and NOR2 PMOS 4u, balanced by the splitter's inverter b (the c-path's
driver): 2u / 5u (run q5-slow), 2.4u / 6u (q9-slow), 3u / 7.5u (q8-slow, q8-fast); and q10-slow (2.4u /
6u, out's PMOS 6u).

Seen (slow, % of the UI, bit 1 against bit 0, UI0 h0; edges a pattern period, 24 expected):

| run | code 0 | code 15 | edges at code 15 |
|---|---|---|---|
| q5 (b 2u / 5u) | 53.5 against 51.4 | 85.9 against 87.6 | 24 |
| q9 (b 2.4u / 6u) | 52.0 against 52.9 | 83.4 against 92.1 | 28 |
| q10 (q9, out P 6u) | 53.5 against 51.4 | 85.3 against 90.5 | 26 |
| q8 (b 3u / 7.5u) | 50.3 against 54.6 | 80.8 against lost | 18 |

Probes (q9, slow, code 15): the cells' taps are 394 ps apart (106 ps of complement at the cells); W3's
x1 low pulse (opened by o3, a NOR2 rise of 84 ps 10-90 %, into x's 3u + 3u stacks, whose fall takes 103
to 105 ps at code 0) does not reach 10 % of vdd, out's high pulse does not complete, and the next UI's data edge (x1 rising,
out falling) comes 21.7 ps after x1 instead of 54 ps: bit 0 reads 9 % long and out shows runts. The
bit-1 complement (a high pulse of x through one 5u PMOS, 85 ps) survives.

Cause: bit 0's complement is a low pulse of x, whose fall (a rising NOR2 output into a two-high stack)
is the stage's slowest edge at slow; once the closing path is made as fast as the opening (balance),
the window left at x at code 15 is shorter than that fall plus its rise.

Fix taken: x's NMOS 4.5u (NOR2 PMOS 5u, NAND2 NMOS 4.5u, closing PMOS 6.5u, inverter b 3u / 7.5u): x
falls in 74 to 82 ps at slow, every code keeps its edges (run q13-slow: code 15 80.4 .. 81.6 % for
bit 1, 87.8 .. 89.0 for bit 0; the bit-0 figure still reads long, the W3 pulse at out still short).
The stage's other sizings on the way (x NMOS 4.5u with the closing PMOS 5u: bit 1 6 % of the UI
longer, runs q6-slow, q11-slow, q12-slow; out's NAND2 N 2u / P 4.5u: 7 %, q7-slow) are in the README
of runs/pwgen-r11a-20261222.
