# deskew: weak code-line drivers made a unit's weight depend on its bit

Seen: with 0.5u/1u drivers on the low bits' lines the carry steps (7 -> 8, 15 -> 16, ...) were up
to 30 % larger than the mean step (10.1 ps against 7.8 ps at tt, eight stages); with 4u/8u drivers
for every bit the 15 -> 16 step of the sixteen-stage line was still 15.1 ps against a mean of
12.7 ps. With 20u/40u drivers it fell to 13.4 ps.

Cause: each edge moves the channel charge of the units on its node through the code lines; a
line with a weak driver and few units elsewhere to hold it bounces during the edge, so its units
charge less and weigh less than those of a well-held line (the MSB lines, with 16 or 32 units,
are held by their own idle units).

Fix: every line is driven by a 16u/32u inverter (with a 1u/2u inverter in front, so the code pin
stays a small load). Largest step at slow 15.7 ps against a mean of 14.9 ps.
