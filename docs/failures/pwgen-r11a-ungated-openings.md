# pwgen r11a: ungated openings on top of gated closings sharpen x's fall but do not keep slow's top bit-0 codes straight

Second structure of round 11 (the third recorded attempt on the two-line generator, after rounds 9
and 10), tried after the netlist of runs/pwgen-r11a-20261222 missed slow's largest step (note
pwgen-r11a-slow-top-step.md). The question: is the bit-0 complement at slow's top codes lost to the
NOR2-gated opening's slow rise (97 ps 10-90 % at slow)?

Tried (2026-12-22, schematic; scratch copies of the pwgen bench with codes 0 and 15, a 40 ns lock run and
node probes, through signoff sim, runs q15-slow and q16-slow): x0 = not(ta1p.k0 + ta2p.k1), the
splitter's own opening outputs (inverters N 3u / P 6u) on top of the stacks, the held bit folded into
the closings only: k0 = ta2i.d0 = nor(ta2_b1, d0b) (stack, PMOS 3u + 3u, NMOS 2u) and c0 = ta2i + d0b
= nand(ta2_b1, d0) (pull-up PMOS 6.5u, NAND2 NMOS 3u), k1/c1, k2/c2, k3/c3 the same; holders (d0b,
ta1p) and (d0, ta2p); 232 MOS. q16 also with the splitters' inverters c N 1u / P 2u and b N 3.5u / P
8.75u.

Seen (slow, % of the UI, UI0 h0 / h1 for bit 1, then bit 0; every code kept its 24 edges):

| run | code 0 | code 15 |
|---|---|---|
| q15 | 55.35 / 55.62, 50.45 / 49.39 | 86.67 / 86.21, 78.52 / 79.27 |
| q16 | 50.51 / 50.89, 54.92 / 53.59 | 79.49 / 79.37, 85.91 / 87.20 |
| q13 (the netlist of the folder, scratch) | 51.42 / 52.20, 52.92 / 52.90 | 81.45 / 81.05, 88.92 / 88.95 |

Probes (slow): the opening is sharper (ta1p rises in 73 to 77 ps against o0's 96; x0 falls in 57 to 82
ps against 74 to 82), but the closing nodes (inverter b's node now loaded by two gates and inverter c)
came 9 ps later in q15; in q16, balanced within 4 % at code 0, the W3 high pulse at code 15 still does
not complete at out (out falls 34 ps after x1 rises instead of 51), and bit 0 grows 31 % of the UI over
the codes against bit 1's 29 %, as in q13. Bit 0 also took a history dependence (1.1 to 1.3 % of the
UI between h0 and h1) that q13 does not have.

Cause: at slow code 15 the cells leave about 106 ps of complement; a window that short does not pass
two stages (x, out) with 70 to 90 ps edges whatever the opening's driver. What is left is the range
at slow (about 1.14 times fast's at the cells), not the select stage's drivers.

Dropped: the folder keeps the gated openings (q13's netlist).
