# lane: the shaped neighbours' PWL times were rounded to 10 ps after 100 ns

Seen in the lane deck's writer (vupe/lane.py, read 2026-12-20): pwl() and pwl_shaped() wrote each time with four
decimals of mantissa (`{t:.4e}`): 5 significant digits, so 1 ps of resolution from 10 to 100 ns and 10 ps from
100 ns on, where the lane deck runs to about 151 ns. The victim's d0/d1 and the NRZ neighbours change on a
grid of whole 10 ps, which that format keeps exactly; the pulse-width-shaped neighbours (edges at pw_s after
each UI start, lags on the model's 1 ps grid) do not: in the last third of the deck each edge's start and end
could move by up to 5 ps each, the width and the edge's length with them. The lane runs of the CI runs of
e6f0025 and 5e3c3de had their neighbours so: in 5e3c3de's lane deck at slow, neighbour n1's 40 ps edges
were written 30 to 50 ps long (its PWL source line, read back).

Fix: seven decimals (`{t:.7e}`, 0.01 ps at 150 ns); for the grid times the deck's numbers are the same. A test
puts a shaped source at 120 ns with a 358.7 ps width and finds its crossings within 0.05 ps; with the old
format it fails.
