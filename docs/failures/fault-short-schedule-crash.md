# fault check: a shorter pulse schedule at slow stopped the faulted model bench instead of failing its row

Seen (CI run of e6f0025, clean clone, 2026-12-20): SIGNOFF FAIL on faults. The fault tx_pw_pins_tied_low
(vupe_tx's code pins tied to vss, so every pulse-width code behaves as code 0) reruns the model bench at
slow; its block runs stopped at the pulse records' check: "pulse code 5 ui1 isolated one (stream bit 21):
8.18 mV over its last UI against a peak of 772.8 mV (> 1%): the schedule is too short for this corner". The
bench gave no eye_opening_1e12, and signoff counts a fault as caught only when the row goes from pass to
fail.

Cause: that commit gave slow's codes 5 to 15 a shorter schedule (gap 9, tail 8 against 13 and 12), read from
the responses of those codes as the design has them: latency 3, at most 0.14 % of the peak before UI 3. Under
the fault each of them is code 0, which reaches rxin earlier (0.87 % in UI 1) and ends later, so the second
record of a segment no longer fits before the next step. The check was right to refuse the record; the
schedule was fitted to the unfaulted design.

Fix: slow keeps one schedule for every code (vupe/blocks.py, PULSE_SCHEDULE_CODES), so that the bench the
fault check reruns measures any code's response the way it measures code 0's. The shorter schedule stays at
tt (codes 8 to 15) and fast (codes 8 to 15), whose model benches the fault check does not rerun; it saved
12 % of the Newton iterations of slow's pulse decks (238.6 against 272.0 thousand, the block runs of
e6f0025 and of e28f57d) and moved slow's opening from 0.3776 to 0.3808 UI. A pulse deck that falls back to
the corner's schedule when a short one's records fail was not taken: under the fault it would run slow's
eleven codes twice, about 25 CPU minutes more in every CI run.
