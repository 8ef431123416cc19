# pwgen: the bank on the early line's last cell moves the restoring stage's lag with the code

Tried (scratch, schematic, tt, fixed bias): early line of two current-starved cells, the 4-bit bank
on both, the second cell driving the restoring inverter; late line of four cells.

Seen: delta at the select inputs (lp against ep) fell from 270 ps (code 0) to 73 ps (code 15), but at
out the complement edges moved 208 ps where delta moved 161 ps: code 15's PW was about 96 % of the UI.

Cause: the loaded cell's output ramp is slower at the larger codes, and the first restoring inverter's
lag grows with the ramp's time (the lag failure of the RC design, note "pwgen: the restoring chain's lag on a slow ramp
spreads more than R times C", in another form): the lag no longer cancels against the late line's.

Fix taken: a third, bank-free cell ends the early line (e3), so that both lines end on the same cell
with the same load and slope; the late line has five cells (two more). The bank's effect on e3's input
slope stays in the step, where it belongs.
