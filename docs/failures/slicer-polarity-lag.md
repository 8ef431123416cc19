# slicer: a rising step is decided later than a falling one, and no size or load balances it

Aim: one aperture lag for both polarities. The model's aperture deck (the slicer behind the bench's
50 ohm and 150 fF, steps of +-100 mV about ref, q on a kit sg13g2_dfrbpq_1 and qb on an inverter)
finds the decision on in's crossing of ref 98.2 ps (rising step) and 73.3 ps (falling) after clk's
vdd/2 crossing at tt, 143.0 / 97.7 ps at slow.

Tried (scratch runs of that deck, trim code 16, no mismatch, 2026-12-20), rising / falling, ps:

| | tt | slow |
|---|---|---|
| +-100 mV steps, q on the flip-flop, qb on the inverter | 98.2 / 73.3 (mean 85.8) | 143.0 / 97.7 (mean 120.4) |
| the same, the two loads swapped (flip-flop on qb) | 98.2 / 73.3 | 143.0 / 97.7 |
| +-50 mV steps | 90.4 / 80.8 (mean 85.6) | 131.2 / 110.0 (mean 120.6) |
| +-20 mV steps | 84.4 / 88.0 (mean 86.2) | 119.3 / 116.4 (mean 117.9) |

Seen: the output loads do not move either lag by 0.1 ps. The split grows with the step (tt 3.6,
9.6, 24.9 ps; slow 2.9, 21.2, 45.3 ps at 20, 50, 100 mV) while the mean stays within 2.5 ps.

Cause: in swings on one side of the input pair while ref holds the other at a DC level. The pair's
current against in is not straight (the drain current rises faster than linearly in the gate
drive), so in - ref = +v moves the pair's current difference more than -v does: a large swing adds
a part that always favours q = 1. A rising step needs q = 1 at the flip: that part helps it, and in
may cross ref later; a falling step needs q = 0 against it and must cross earlier. It is the input
stage's even-order term of a single-ended input, not an asymmetry of the latch (its two sides are
the same devices), of the reset devices (the same on both sides) or of the loads (swapped above).

Fix: none in vupe_slicer. Sizes of the latch, of the reset devices or of the loads do not reach the
input stage's term; cancelling it needs the reference side to swing too (a differential input) or
a complementary input pair, another topology (not tried). The model must take each polarity's lag,
and that lag depends on the swing: the lane's rxin swings further than +-100 mV about ref (half of
its 456 mV eye height at slow), so its split is likely larger than the deck's; not simulated.
