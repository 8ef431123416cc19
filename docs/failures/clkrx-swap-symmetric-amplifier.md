# clkrx: a swap-symmetric differential amplifier moved the duty further at slow

Aim: cke's duty within 50 +- 0.75 % at tt, slow and fast with an exact 50 % clock at the clock lane's
driver input (bench clkduty of runs/clkrx-duty-20261222, deskew code 32), through a receiver whose two
signal paths are the same circuit, so that its output duty does not rest on the NMOS/PMOS ratio.

Tried (scratch variants of that bench's chain, signoff sim, schematic, 2026-12-22): the self-biased
amplifier split into four equal complementary halves on the same two tails (each half N 4u / P 8u, so
that in and vref keep 24 um of gate each): a half on in and a half on vref drive the outputs on / oa,
the other two, one on each input, drive the tails' gate nb, so that nb follows the inputs' common mode
only; an equal inverter on oa and on on (1.5u / 3u), a cross-coupled pair (0.3u / 0.6u) joining them,
and the output drivers of the receiver as committed.

| variant | corner | pad at vref | oa-on crossing | ckin | cke | supply (vupe_fcrx) |
|---|---|---|---|---|---|---|
| as committed (for comparison) | tt | 50.11 | (oa at vdd/2 48.65) | 49.60 | 50.62 | 275 uA |
| four halves | tt | 50.13 | 49.52 | 48.93 | 49.91 | 321 uA |
| four halves, a second such stage at 1u / 2u halves | tt | 50.13 | 49.22 | 47.87 | 48.77 | 356 uA |
| four halves | slow | 50.07 | 47.97 | 45.17 | 46.00 | 267 uA |
| four halves, cross-coupled pair 0.8u / 1.6u | slow | 50.08 | 47.71 | 43.09 | 44.01 | 337 uA |
| four halves, inverters P:N 1.5 | slow | 50.07 | 48.01 | 44.93 | 45.92 | 264 uA |

Cause: the differential crossing of oa and on is itself 2.1 % early at slow: the halves are
equal under the exchange of in and vref, but the input's common mode rises with in and falls with
it (vref is static), so the rising and the falling crossing see opposite common-mode slopes, and the
slow self-biased tails follow them late. Every stage after it takes more off (oa's mean, 528 mV at slow,
sits below the inverters' threshold as in the committed receiver); a stronger cross-coupled pair
made it worse.

Fix: not this topology; the receiver slices the amplifier's output about its own mean instead
(runs/clkrx-duty-20261222).
