# logic: the time-out fired one word late

Tried: vupe_lane_seq's phase timer counts the words of a phase from 0; the lane went down when the
timer was at or over the phase's time-out.

Seen (tests/logic/tb_lane_seq.sv, calibration time-out set to 100 words): the lane went down after
101 words of training (TIME = 101), and a 5-word lock time-out gave 6 words of lock.

Cause: the timer reads 0 in the phase's first word, so "timer >= limit" is true in word limit + 1.

Fix: the word in which timer + 1 reaches the limit is the last: a phase lasts at most its
time-out's words (TIME = 100 for the case above; tests/test_rtl.py holds both cases).
