# Block runs: the received step stops the lane at tt when a record ends in the run of ones' dip

Seen (the CI run of ad1c937 on a clean clone, round 13b, 2026-12-24): bench lane at tt stopped in its block
runs, "ValueError: received step: a run of ones settles -114.7 mV from the zeros' level, not above it", on
code 8's records (the aperture decks' step); the same code gave +-295 mV at fast and +-233 mV at slow.

Where it comes from (those records, re-reduced): a pulse-width-shaped run of ones is not flat; summed over a
run, S(t) repeats every UI between -244 and +849 mV at tt (the bit's part against the complement's dip).
received_step took S's last sample as the settled level; the records end 8 UI after their bit's UI start,
and on round 13b (Xn0 without its cap) the data edges come earlier, so that last sample fell in the dip. At
fast on round 13 the same code's step was +-211 mV, on round 13b +-295 mV: the figure moved with the
transmitter's latency at every corner.

Cause: the step's half swing A read at one phase of a level that is not constant over the UI.

Fix: A = half the run's top over its last UI (vupe/blocks.py, received_step; tests: a record that ends in
its dip, and records shorter than a UI). Code 8 at tt then gives A = 424 mV. The aperture lags move with the
larger A (on run f-lane-slow's block runs, re-reduced: code 11 at slow 93.9 / 68.2 ps against 98.1 / 69.9).

Runs: the CI run of ad1c937 (lane bench at tt, its block runs' records); scratch re-reductions of those and
of run f-lane-slow's block runs (runs/pwgen-r13-20261224), 2026-12-24.
