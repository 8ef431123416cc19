# Lane bench: the parts' union eye refused the model's windows at every corner

Seen (the CI run of 3e506cc on a clean clone, 2026-12-24, stopped by hand in its faults): bench lane stopped at
tt, slow, fast and slow_cold after its deck's parts had run, "ValueError: windows starting -44.1 ps apart on the
UI grid: not one fold" (83.6 ps at slow, 29.8 at slow_cold), so every lane row had no figure.

Where it comes from: with the lane deck in parts (vupe/lane.py, LANE_PARTS) the eye is the union of the parts'
windows (measure.eye_segments), which folded each window from its own start and refused windows whose starts
were not whole UIs apart. The transistor parts' starts were (the first compared decision of each, 195 to 196 ps
into the UI at tt in both), but the model's eye of the same bits (model_width_error_pct) cuts the first window
to the span where the model has every bit, and that start lies anywhere in the UI.

Cause: a fold taken from each window's own start, where the windows share one time base.

Fix: eye_segments folds every window from one reference (the first window's start, or ref), which is what one
time base means (vupe/measure.py; tests: a window 100 ps off the first folds as the first, ref moves the centre
and not the eye, and the model's windows cut to its span and 44 ps off one another give the one-window width).
Re-reduced from that run's records (two parts of 144 bits): 0 errors of 272 / 272 / 274 / 274 bits at tt /
fast / slow / slow_cold, eyes 0.733 / 0.733 / 0.714 / 0.628 UI, model agreement 2.4 / 2.9 / 2.1 / 6.8 %.

Runs: the CI run of 3e506cc (its lanes' part decks and parameter files), re-reduced with the fixed code,
2026-12-25.
