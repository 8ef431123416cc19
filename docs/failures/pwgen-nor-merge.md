# pwgen: a NAND2 / NOR2 merge after the NAND3 windows cuts a 103 ps pulse at slow; the NOR's series PMOS

Tried (2026-12-20, the scratch deck of note pwgen-decoded-tristate-mux.md, slow, code 12): the NAND3
windows of note pwgen-nand4-merge.md (N 2.5u / P 1.5u, then N 3u / P 2.5u), ga = NAND2(n0, n1) and gb =
NAND2(n2, n3) (N 3u / P 2u, then 4u / 3u), mx = NOR2(ga, gb) (N 1.5u / P 4u, then 2u / 6u), out = not
mx (2u / 4u, then 3u / 6u); 135 MOS.

Seen (% of the UI, cases UI0 bit 1 / UI0 bit 0 / UI1 bit 0 / UI1 bit 1): code 12 12.9 / 88.7 / 32.3 /
lost (first sizes), 72.3 / lost / lost / lost (second), 18 edges each. Second sizes, the W3 window
(ep rising to ln falling, 147 ps at the lines): n3 low for 151 ps, gb high for 103 ps without reaching
90 % (its rise, one 3u PMOS into the NOR's 8u input and its own drains, took 92 ps against 44 ps for
its fall), and mx did not cross vdd/2 at all.

What it means: a NOR2 needs wide series PMOS, whose input load slows the NAND2 before it; each stage
whose rise and fall delays differ by 40 to 50 ps eats that much of the pulse. The tree was rebuilt
of NANDs only (NAND3, NAND2, inverter, NAND2: runs/pwgen-dll-nand-20261220).
