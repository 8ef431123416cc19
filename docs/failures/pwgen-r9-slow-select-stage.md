# pwgen r9: at slow the AOI33 select stage cannot pass complement windows under about 150 ps

Tried (2026-12-22, the two-line generator of runs/pwgen-r9-20261222, schematic; pwgen bench through
signoff sim, and scratch copies of it with codes 0, 5, 10, 15 and node probes):

Seen:
- slow loses its top codes: with bank unit 1.75u (run r9a-slow) codes 0 to 11 keep their 24 edges,
  codes 12 to 15 show 26, 30, 26 and 12 (PW of UI0 bit 1 83.3 % at code 11); the bench then prints no
  pulse-width figure at slow;
- at slow, UI0 bit 1 runs ahead of the cells: at code 5 the taps are 312 ps apart at the selects and
  PW at out is 71 % (355 ps), bit 0 66 %; at code 10 85 % against 80 %. At code 0 the stage's edges
  (ta1p to x0, ta2i to x0, slow) take 98 ps falling and 119 ps rising; W1's opening and W3's closing
  take 83 and 86 ps (run q11-slow); at tt 76 / 86 ps, at fast 60 / 61 ps;
- resized variants at slow, codes 0 and 15 (runs q9-v1..v3, q8-v1..v3): NMOS 5u / 6u, PMOS 4u / 5u,
  the output NAND2 N 1.5u..2u / P 3u..4u, the splitter's last inverters 4u/8u and 5u/10u, a
  stack-matched output stage (series devices so that out's stacks are the AOI's): none brought the
  stage's edges under 82 / 103 ps at slow, and code 15 stayed lost in every one; the wider ones moved
  bit 1 against bit 0 by 6 to 13 % of the UI at code 0.

Cause: the stage's pull-up is two PMOS in series at slow's weak PMOS (ss, 105 C, 1.14 V) into its
own junctions (two NMOS and six PMOS drains) and the NAND2's gates: widening it adds as much junction
as drive. A window shorter than about its rise plus fall comes out short (bit 1's low complement) or
long (bit 0's high one) and finally not at all; the same held in round 8's four-stage tree (115 ps
windows left 64 to 75 ps).

Not solved in this round. What is left: a select stage with single PMOS pull-ups (the held bit
taken out of the stack, for instance into the splitter's last gate), or a bank whose range at slow is
smaller than at fast (at the cells it is 128 / 129 / 112 ps at tt / slow / fast, note
pwgen-r9-bank-range-corners.md).
