# pwgen: NAND3 windows merged by one NAND4 lose the complement pulse at slow; weak pull-ups and a four-high stack

Tried (2026-12-20, the scratch deck of note pwgen-decoded-tristate-mux.md, slow, codes 0 / 12 / 15):
a static mux: n_i = NAND3(turn-on select on top, the other select in the middle, the held bit at the
bottom) for the four windows (W0 = lp.ep.de, W1 = en.lp.deb, W2 = ln.en.do, W3 = ep.ln.dob), out =
NAND4(n0..n3). NAND3 N 2u / P 1u, NAND4 N 3u / P 2u; 129 MOS. Both kinds of edge cross the same two
stages, and a window whose held bit is 0 holds its n_i high, so only one input of the NAND4 moves
at an edge.

Seen (% of the UI, cases UI0 bit 1 / UI0 bit 0 / UI1 bit 0 / UI1 bit 1): code 0 59.7 / lost / lost /
lost; code 12 92.9 / 81.7 / lost / lost and code 15 87.3 / 80.6 / lost / lost, 16 edges each. At code
12 the NAND3 outputs rose in 150 to 180 ps (10-90 %, one 1u PMOS into three PMOS drains, an NMOS
drain and the NAND4's input) and out in 160 to 180 ps; the held bits moved in 150 to 200 ps (static
there, so harmless).

What it means: the pull-ups were far too weak, and a four-high NMOS stack gives each input's position
its own delay (the falling edge is fastest from the top input, slowest from the bottom one): every
window would take a different path to out. Fan-in two at the merge and stacks split in legs (note
pwgen-tree-stack-position.md) were next.
