# channel: IFFT known answer limited by the 20 GHz band

- Seen: the pure-delay known answer (S21 = exp(-j w tau), vout = vs(t - tau)/2) of
  vupe.channel.pulse_from_s21 missed a 1 %-of-peak tolerance: 4.9 % error at the pulse's corners
  with the spectrum cut at 20 GHz.
- Cause: the 50 ps trapezoid has content above 20 GHz (the sidelobes of sinc(f x 50 ps)); a lossless
  delay passes it, so the cut shows as ripple at the corners. The ladder itself is more than 19 dB
  down at 20 GHz, so its IFFT pulse is not affected (ladder transient against IFFT: 0.46 % of peak).
- Fix: the known-answer test sweeps to 200 GHz (0.5 % ripple) and keeps the 1 % tolerance, which
  still catches a factor of 2 or a sign of the delay; the channel's own comparisons stay at 20 GHz.
