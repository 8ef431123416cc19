# slicer: slow-corner metastability window (open)

Seen (hand runs, slow, code 16, no mismatch): with in - ref held at -1.5 mV or -0.5 mV, op and on
both sit near 0.6 V when clk falls (about 450 ps into the high phase) and no decision reaches the
latch; successive clocks then alternate. The trim steps measured by bisection are uneven next to
code 16 at slow (15 -> 16: 3.3 mV, 16 -> 17: 0.6 mV, elsewhere about 1.5 mV), while at tt they are
2.3 mV either side.

Cause: at 1.14 V and 105 C the cross-coupled pairs regenerate slowly once op/on reach mid-supply
(both devices near threshold), so a decision of about 1.5 mV or less does not finish in 500 ps.
The bisection in the bench reads an unfinished decision as whatever the latch held.

Effect: the residual after trim stays within 3.3 mV at slow over 16 samples, so the offset row is
met; a 20 mV input resolves in 334 ps. Not fixed: a faster latch (wider cross-coupled pairs) was
slower in earlier trials because of its own load.
