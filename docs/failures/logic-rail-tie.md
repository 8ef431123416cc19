# logic: an offset beyond the trim range passed calibration through the closing comparison's tie

Tried: the first rail rule of vupe_lane_seq judged the final code only: down when the final code is
31 with the majority still 1 (or 0 with it still 0). The closing comparison counts the codes lo and
lo + 1 (lo = 30 when the successive approximation ends at 31) and keeps the one nearer half, the
lower one on a tie.

Seen (tests/logic/tb_lane_seq.sv, behavioural lane with the even slicer's 50 % point at code 40,
beyond the range): every decision was 1 at codes 30 and 31, the tie kept 30, 30 is not a rail, and
the lane went on to the deskew scan and came up (te = 30, state up).

Cause: when both codes of the closing are one-sided the same way, "nearer half" cannot tell them
apart, and the rule looked at the code kept instead of the codes measured.

Fix: the rail is judged on the codes measured: the count at code 31 (the closing's upper code) still
over half, or at code 0 (its lower code) still under half, takes the lane down with the trim at
that rail, whichever code the comparison keeps. tests/test_rtl.py holds the case (x0e = 40, and
x0e = 31.2, where p(31) = 0.6).
