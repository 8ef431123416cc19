# pwgen r11a: gated closings that settle through a 0.5u PMOS make bit 1 depend on the bit before it (2.4 % of the UI at slow)

Tried (2026-12-22, schematic; scratch copy of the pwgen bench with codes 0 and 15, a 40 ns lock run and
node probes, through signoff sim, runs q3-slow and q3-tt): the select stage of runs/pwgen-r11a-20261222
(gated openings o0..o3 as NOR2s, gated closings c0..c3 as NAND2s on the taps' splitter nodes, x0 =
not(o0.c0 + o1.c1) with one PMOS per closing) with the NAND2s' held-bit PMOS 0.5u and round 9's
latch inverters (N 0.6u / P 1.2u), which now drive two NOR2 and two NAND2 inputs and a holder each.

Seen: every code kept at slow and tt (24 edges; slow code 15 85.2 .. 86.2 %, where round 9 lost codes 12
to 15), but at slow code 0 UI0 bit 1 read 49.34 % after a 0 in the UI before (h0) and 51.79 % after a
1 (h1), UI1 49.66 / 51.57; bit 0 did not move (47.98 / 47.96). Probes (slow, code 0, UI 6 against UI 8):
the opening o0 rises at the same instant in both, x0 falls 11.6 ps later in UI 6. In UI 6 the held bit
d0 has just gone from 0 to 1 (at 389 ps after the UI's clock edge, 10-90 % in 154 ps); c1 = tb1i + d0,
low until then (tb1i is low), rises through the NAND2's 0.5u held-bit PMOS in 228 ps, so x0's pull-up
P(c1) is still partly on when W0 opens 170 ps later and fights x0's fall.

Cause: the held bit changes while the other UI is selected, as designed, but a gated closing of that
other UI's window whose own select is low at that time follows the bit alone, through the gate's
held-bit device; with a small device and a slow latch it is not settled before the next opening.

Fix taken: the NAND2s' held-bit PMOS 1.5u and the latch inverters N 1.2u / P 2.4u: h0 against h1 at
slow code 0 0.5 % of the UI (runs q4-slow, q5-slow).
