# pwgen: cells with 24u PMOS sources split the bank's rising and falling ranges 62 / 153 ps at fast

Tried (2026-12-21, scratch deck of the generator alone, not committed: vbn forced to the scratch loop's
locked value, vbp from a copy of the loop's mirror, q from vupe_txmux, out on vupe_txdrv, vupe_pad and
1 pF; codes 0 and 15): the delay cells (and the loop's replica and vbp mirror) with sources N 6u / P 24u
at 0.3u, doubled from N 3u / P 12u so that vbn sits lower (note pwdll-steering-and-headroom.md).

Seen (the early line's ep at vdd/2, code 0 to code 15, from the ck edge that causes it): fast
ck rising +62 ps, ck falling +153 ps (the recorded cells: +120 / +130); the data lane's code 15 at out
then 84 % in UI0 and 66 % in UI1, with edges lost. Cells in that line rose about 35 ps faster than they
fell at fast (e1: 102 / 157 ps). The same netlist with N 3u / P 12u cells gave +113 / +127 ps.

Cause (partly analysed): the PMOS source's drain (the cell's internal node, 24u of junction) charges
to vdd while its switch is off and shares that charge with the output when the switch turns on, a step
that is a large part of a code-0 edge and a small part of a banked one; at fast it dominates the rising
edge.

Fix taken: sources N 6u / P 12u (vbp mirror N 6u / P 12u): fast +118 / +126 ps; the low vbn of the
wider NMOS source kept. A PMOS source of 12u in two fingers (drain area 44 % lower) moved the early
line's rise/fall difference at fast by 2.6 ps only (30.2 against 32.8 ps), so the remaining asymmetry
is not that charge.
