# pwgen: in the NAND tree each input's place in a two-high stack moves its edges; NMOS stacks split in two legs

Tried (2026-12-20, the scratch deck of note pwgen-decoded-tristate-mux.md): the NAND tree n_i =
NAND3(turn-on select, other select, held bit), ga = NAND2(n0, n1), gb = NAND2(n2, n3), ha / hb their
inverses, out = NAND2(ha, hb); 137 MOS. Sizes tried at slow, codes 12 / 0 / 15 (NAND3 N/P, NAND2
N/P, inverter N/P, output NAND2 N/P, in um; % of the UI, cases UI0 bit 1 / UI0 bit 0 / UI1 bit 0 /
UI1 bit 1):

| sizes | result |
|---|---|
| 3/2, 2/2, 1.5/3, 4/3 | code 12: 70.6 / 69.7 / 71.4 / lost; codes 0..10 all measured, code 0 43.9 / 41.4 / 47.1 / 41.7 |
| 3/3, 2/3, 2/4, 5/4 | code 12: 68.7 / 70.7 / 71.9 / 67.0, 20 edges |
| 2/1.5, 1.5/2, 1/2, 3/2.5 | code 12: 76.0 / 69.9 / lost / lost |
| 3/3, 2/3, 2/4, 5/6 | code 0: 46.6 / 38.3 / 43.1 / 45.1; code 15: 79.8 / lost / lost / lost |
| 3/2, 2/3, 2/4, 5/6 | code 0: 53.1 / lost / lost / 51.8 |

Seen in the waveforms (3/3, 2/3, 2/4, 5/4, code 12): out rising through hb (the bottom device of the
output NAND2) took 72 ps, through ha (the top one) 57 ps: when the bottom device turns off, the
PMOS charges the internal node too; bit 1 cases cross the top inputs, bit 0 cases the bottom ones,
so the bit-1 and bit-0 widths parted by up to 8 % of the UI as the sizes moved.

Fix taken: each NAND2's NMOS stack as two legs of half width, one with each input on top (143 MOS):
at slow code 0 then 44.8 / 41.5 / 42.7 / 43.2 with the same sizes, and every window takes the same
path. Also tried on that tree, and dropped: the inverters ha / hb skewed (N 3u / P 3u, so that a
hand-over between ha and hb makes before it breaks): slow code 15 87.6 / 67.4 / 72.1 / 91.3, bit 1
and bit 0 parted by 20 %; NAND3 N 4.5u: code 15 33.3 / lost / lost / lost (its input load slowed the
splitters); a complex gate a late phase, ha = not(lp.(ep.de + en.deb)), 123 MOS: ha moved in 120 to
155 ps at slow (three drains and the output NAND's input on one node), 12 edges at code 15.
