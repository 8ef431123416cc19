# slicer bench: a longer time step under `.option interp` gave wrong decisions

Aim: cut the slicer bench's cost (16 mismatch samples at each of three corners) by a larger largest
time step. Each transient was capped at the print step, 5 ps, because `tran 5p T` leaves ngspice's
largest step at the print step: 8.1 ns of the deck took 13.0 CPU s (tt, one mismatch sample), 7.6 s
with a 10 ps cap and 5.7 s with 20 ps.

Tried: the same deck with `tran 5p T 0 20p` (and 10 ps, 7 ps), `.option interp` kept, and with KLU
and with gear integration.

Seen: the trim search ran to code 0 or 31 and the bisections ended at the edge of their brackets
(untrimmed offset +39.8 mV against -0.16 mV at 5 ps). Read at fixed instants, clk stood at 3.0 V and
op at 6.7 V at 10 ps, with KLU and with gear alike.

Cause: the deck's output, not its circuit. Without `.option interp` the same transients at 10 and
20 ps gave op, on, x, y, in and clk within 1.5 mV of the 5 ps run; the interpolated output that
`.option interp` writes at the print step is wrong once the internal steps are longer than the
print step.

Fix: no `.option interp`; q is read as its largest sample within +-tmax of the reading instant,
where it is flat (a window without a time point withholds the figure). The search runs at
tmax = 20 ps and the offset bisections at 10 ps: on sample 1 at tt every code, ones-count and
threshold came out the same at 5, 10 and 20 ps, but sample 7's threshold at the code kept was
+0.039 mV with 20 ps in the bisections against -0.430 mV with 5 or 10 ps. The clk-to-q transients stay at 5 ps: at 20 ps q's 20-80 % times read 23.0 / 26.5 ps
against 18.2 / 21.1 ps (the step is as long as the edge). Scratch runs of 2026-12-20, tt, the
bench's own sample 1.
