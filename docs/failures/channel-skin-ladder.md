# channel: skin-effect ladder fitted to resistance alone

- Seen: three parallel R-L branches fitted (least squares) so that Re Z rose as R0 sqrt(1 + f/fs)
  matched within 2 %, but the branches added 0.54 nH/mm of inductance at low frequency, 1.7x the
  external 0.32 nH/mm, where a conductor's internal inductance is a small fraction of it.
- Cause: a fit on the real part only leaves Im Z free; each branch is its whole L_k below its corner.
- Fix: fit the complex impedance of a skin term, Zs = Rs (sqrt(j f/1 GHz + 0.2) - sqrt(0.2)), whose
  reactance equals its resistance increase in the skin regime and which saturates below 0.2 GHz:
  within 7 % from 10 MHz to 30 GHz with three branches, 0.35 nH/mm of added low-frequency inductance
  (bench/channel.spice header). The DC resistance, not the skin term, carries most of the loss.
