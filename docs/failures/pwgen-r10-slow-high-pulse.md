# pwgen r10: the bit-0 complements (high pulses) are lost at slow from code 10, whatever the pull-ups

Tried (2026-12-22, the pwgen bench through signoff sim, schematic): the window-NAND2 generator of note
pwgen-r10-window-nand-skew.md, select gates' PMOS 5u, side cell 2.8u, with (window NAND2 PMOS /
output NAND2 PMOS) 7u / 5u (runs r10b-tt / r10b-slow / r10b-fast), 5u / 5u (run r10b5-slow), 7.5u /
8u (runs r10c-*, the netlist of runs/pwgen-r10-20261222) and 8.5u / 10u (run r10c2-slow); r10b5 and
r10c2 from a scratch copy of the sources.

Seen (% of the UI, UI0 h0 bit 1 / bit 0; edges counted a pattern period, 24 expected):

| run | code 0 | last code with 24 edges at slow | slow, that code | tt code 15 | fast |
|---|---|---|---|---|---|
| r10b (7u / 5u) | slow 48.6 / 54.5 | 9 | 70.2 / lost | codes 14, 15: 26, 22 edges | 49.9 / 53.8 at code 0, pw_max 73.95 |
| r10b5 (5u / 5u, slow) | 54.0 / 49.2 | 11 | 82.5 / 88.9 | - | - |
| r10c (7.5u / 8u) | 51.9 / 51.5 | 9 | 74.2 / 81.1 | 20 edges (bit 0 at 87.7 at code 14) | every row met |
| r10c2 (8.5u / 10u, slow) | 52.0 / 51.6 | 8 | 72.0 / 77.5 | - | - |

Bit 1 keeps every pulse at slow up to code 14 (91.2 %: its complement is a low pulse between two
window NAND2s, w0 rising and w2 falling, which cannot vanish). Bit 0 grows faster than bit 1 from
about code 8 (slow r10c: code 8 -> 9 +5.7 % against +2.7 %) and is then lost.

Cause, from the figures (no node probe was run this round): bit 0's complement is one window NAND2's
low pulse (w1 or w3) through its gate and out's rise, and its data edge is the end of the previous
UI's such pulse; when the window is short the pulse does not reach the rail before its closing edge
arrives, so both ends move toward each other and bit 0 lengthens, then the pulse is lost. Stronger
pull-ups made it worse (the pulse's fall, through the 2.5u NMOS legs into the larger PMOS drains, is
the slow part): 7.5u / 8u lost the same codes as 7u / 5u, 8.5u / 10u one code more. What is left: the
window NAND2's pull-down (wider legs, fewer drains on w) or a window shorter at slow (the bank range
at slow at out, bit 1 51.9 -> 91.2 % at code 14, against 51.5 -> 84.4 at tt and 51.6 -> 77.2 at fast).
