# Receive side at ss, 1.14 V, -20 C: no forwarded clock, and slicers that do not resolve in time

Seen (schematic, ss devices with the slow corner's passives (res, cap, hbt wcs) at 1.14 V and -20 C,
signoff sim, 2026-12-23; decks and records in runs/slow-cold-20261223):

- vupe_fcrx at the far end of channel_15mm, driven by vupe_txdrv and vupe_pad from kit inverters on a
  1 GHz clock, the neighbour lines on 50 ohm, ck on a 2u / 4u inverter (run fcrx-cold, 15 to 30 ns): the
  pad swings 0.10 to 1.06 V, the clock receiver's amplifier output oa 0.20 to 0.60 V, and ck stays at
  0 V: no clock. The same deck at slow (105 C): oa 0.04 to 1.09 V, ck up to 1.16 V; at tt, -20 C: oa
  0.01 to 1.19 V, ck up to 1.22 V.
- bench slicer, two mismatch samples (run slicer-cold): the trim search ends at codes 1 and 25 with
  1.76 / 1.99 mV left (untrimmed 14.8 / 10.8 mV), but no clk-to-q is measured at +-20 mV in either
  sample (q gives no edge in its window), so the runs give no figure; at tt, -20 C both samples give
  every figure (trimmed 0.35 mV).
- the receive front end (vupe/frontend.py, run fe-cold): under cal = 1 the even slicer's threshold at
  trim code 16 lies outside the deck's +-12.8 mV bracket, and the run stops; at slow (105 C) it gives
  every figure.

Rows of signoff/vupe.toml now run it (the slow corner with `at = {temp = [-20]}`): bench fcrx (bench/fcrx.sp:
the clock sent by vupe_txdrv through channel_15mm into vupe_fcrx, ck into a vupe_rx) gives ck and cke 0 of 20
full-swing periods at ss, 1.14 V, -20 C and 20 of 20 at tt, slow and fast and at tt and ff, -20 and 105 C
(signoff sim, 2026-12-23, the netlists of fe40ef3); bench slicer (2 samples) no figure, as above; bench lane
stops in its block runs ("the threshold at trim code 0 is at the edge of its search bracket (-0.08, -0.005) V",
13 minutes of wall time).

Cause: not analysed here. Fix: none yet (signoff/pending: the rows *_slow_cold).
