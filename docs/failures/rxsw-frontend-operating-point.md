# rxsw front-end deck: operating points that were not the circuit's

Aim: the slicers' thresholds behind vupe_rxsw in calibration and in mission mode (vupe/frontend.py:
a DC level behind 50 ohm, vupe_pad, channel_15mm with both neighbours held low, the front end of
vupe_rx without its deskew line, both slicers on complementary clocks), by bisection, one transient
a trial, each from its operating point.

Tried: first with KLU as the linear solver (as the model's block runs use it), then with ngspice's
default solver; in both the trials followed one another in one ngspice run, each `tran` finding its
operating point from where the previous transient ended.

Seen (scratch runs, tt, 2026-12-20): with KLU, in calibration, vrefc stood at 1.91 V from a
divider on 1.18 V and the pad at 2.18 V in some trials and was right in others, so the thresholds
came out at -0.74 V. With the default solver the calibration trials were right, but in mission mode
the pad stood at -0.92 V and rxin at -0.89 V in most trials after the first (the source at 0.59 V),
with no error or warning beyond the inductive system's note and gmin stepping. `.nodeset` on the
pad, rxin and both references changed nothing.

Cause: not found. The wrong points are not solutions of the circuit (a pad at -0.92 V would forward
its ESD diode by amps); they appear only when the operating point starts from the end of a previous
transient, and the first trial of each run was always right.

Fix: every trial starts with `reset` (the circuit back to its own start) and sets every source
again; the deck keeps ngspice's default solver; a trial whose operating point puts in - ref more
than 1 mV from the one asked for fails the run (fe_dc_ok). With that, every trial's in - ref was
within 1 uV of the one asked for.
