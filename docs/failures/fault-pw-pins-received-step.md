# Fault check: vupe_tx's pulse-width pins tied low stop the model bench instead of failing its row

Seen (CI run of 84fcadc on a clean clone, 2026-12-22): the planted fault tests/faults/tx_pw_pins_tied_low.patch
(a deliberate test bug: vupe_tx's code pins on vss, so every code sends code 0) was not counted as caught:
bench model at slow on the patched copy stopped with "ValueError: received step: a run of ones settles
-236.9 mV from the zeros' level, not above it", so eye_opening_1e12 had no figure, and signoff's fault check
asks for the row to go from pass to fail ("no item of spec:eye_opening_1e12 went from pass to fail").
The same fault was caught in the CI runs with the RC generator (0 UI against 0.307).

Cause: with round 12c's generator and the eleven-stage driver every code of the patched copy is code 0 at
slow (about 52 % of the UI: the bit for 52 % and its complement for 48 %), whose received step, the pulse
records of one code summed over a run of ones, settles below the zeros' level; the aperture decks' step
check (vupe/blocks.py) then raises before the opening is computed. A lane that cannot send a step has a
closed eye, so the row should read a failing figure there, not stop.

Fix (2026-12-24, docs/failures/received-step-notch.md): the received step's half swing A is the run of ones'
top over its last UI, not its last sample, which for a pulse-width-shaped run can lie in the complement's dip.
On the block runs of run f-lane-slow (round 13b, re-reduced, the aperture decks run again on code 0's step)
code 0's step at slow has A = 199 mV and the slicer's aperture lags 98.1 / 71.0 ps (rise / fall), so the
patched copy, every code sending code 0, now reaches the model's opening; the fault is out of
signoff/pending, and the CI run says whether it is caught.

Runs: the CI run of 84fcadc (its fault check, 1,323 s).
