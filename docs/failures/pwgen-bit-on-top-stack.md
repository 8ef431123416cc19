# pwgen: the held bit on top of the window stacks keeps a one's charge under it; the windows open late

Tried (2026-12-21, scratch copies of the pwgen bench through signoff sim, schematic, codes 0 / 8 / 14 /
15 only, and the history deck of runs/pwgen-r8-20261221 at slow, code 8): the generator of
runs/pwgen-r8-20261221 before its c0d and clamp changes (late line from ck through two inverters,
third restoring inverter e_x, c0d's PMOS still 2.8u), with every window NAND3 reordered to held bit on
top, opening select in the middle, the other select at the bottom, and no clamp. The aim: a window whose
held bit is 0 then has both stack nodes at vss whenever its selects are on, instead of the recorded
stacks' floating nodes.

Seen:
- the stacks open late: at tt codes 14 and 15 lost UI0's bit-0 cases and UI1's (20 edges a period
  against 24), at slow code 8 lost UI1's bit 0; at slow code 0 bit 0 read 5.3 to 5.9 % of the UI longer
  than bit 1 (UI0 44.0 / 49.3 %, UI1 47.7 / 53.6 %);
- history (slow, code 8, 24 zeros before each isolated one): the widths drift 1.30 ps over a run, step
  by 5.41 ps across a one and move 6.02 ps over the zeros after it. The zero two UIs after a one in
  UI0 reads +5.2 ps and the first after a one in UI1 -5.1 ps: the node between the held bit's device and
  the opening select charges from nw through that NMOS (a source follower's tail over hundreds of ps)
  only while the bit is 1, so an opening finds it at a level set by how long the bit has been 1. The
  recorded stacks (runs/pwgen-margin-20261221's netlist, same deck): 0.70 / 1.14 / 1.01 ps.

Fix taken: the recorded order (opening select on top, held bit at the bottom: the fastest opening) and a
clamp from the top stack node to vss gated by the complement of the opening select, which empties both
stack nodes before every opening whatever the bit and its history: 0.35 / 0.49 / 0.41 ps at slow and
0.93 / 0.52 / 0.29 ps at tt on the same deck (c0d's PMOS still 2.8u there).
