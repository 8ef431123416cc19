# rxsw: under cal the slicers' kickback held rxin tens of millivolts off vref

Aim: the trim codes that the calibration finds with cal = 1 (both slicers' input on vref through
vupe_rxsw's gate B) should leave the slicers' thresholds near zero in mission mode (cal = 0, rxin
from the pad through gate A).

Seen: in the front-end deck of vupe/frontend.py (a DC level behind 50 ohm, vupe_pad, channel_15mm,
vupe_rx without its deskew line, both slicers on complementary 1 GHz clocks, no mismatch; scratch
runs of 2026-12-20) gate B at N 0.5u / P 1u left rxin 110 mV below vref 30 ps after cke's edge and
50 mV below 250 ps later; in mission mode rxin stayed within -1 .. +16 mV of vref. The thresholds
at trim code 16 (even / odd slicer) were +63.6 / +30.0 mV under cal against -8.6 / -9.0 mV in mission
mode at tt, +102.6 / +74.0 against -5.4 / -6.8 mV at slow and +11.6 / -8.2 against -9.8 / -10.2 mV at
fast. The search under cal ran both trims to code 0 at tt and slow, the end of the range, and left
-32.6 / -32.2 mV (tt), -24.2 / -25.2 mV (slow) and -21.8 / -2.8 mV (fast) in mission mode.

Cause: each clock edge moves the input pairs' gate charge (x, y and the tail node swing under the
16 um gates), a common kick on rxin. In mission mode gate A (N 8u / P 12u) and the pad's 157 fF
take it and the line drains it within tens of ps; under cal gate B, sized only for settling to a DC
level, is kilohms into about 60 fF, so the kick stays through the decision and builds up from cycle
to cycle. The slicer bench (one slicer straight behind 50 ohm and 150 fF) cannot see it.

Tried (the same deck, tt, code 16, cal = 1, rxin 30 / 130 / 280 ps after cke's edge; mission mode
597 / 614 / 595 mV): gate B N 2u / P 3u 588 / 608 / 595 mV; N 4u / P 6u 596 / 611 / 595 mV;
N 8u / P 12u 596 / 611 / 593 mV; N 8u / P 12u with a copy of the pad and line behind it (150 fF of
kit MIM and 50 ohm of kit rppd to vref) 596 / 611 / 593 mV, so the copy adds nothing.

Fix: gate B N 4u / P 6u (ng = 2), out on its inner diffusion. Thresholds move between the modes by
+0.45 / +0.60 mV at tt, -3.05 / +1.25 mV at slow and +0.45 / +0.25 mV at fast at the codes found under
cal, which leave -0.70 / -0.90, -3.50 / +0.10 and -0.10 / -0.30 mV in mission mode. The price is
capacitance on rxin: -3 dB from the pad node to rxin with one slicer evaluating and one resetting
3.52 / 2.06 / 6.45 GHz against 3.67 / 2.18 / 6.68 GHz before (tt / slow / fast). Gate B at N 8u / P 12u
matched slow better (shift -0.80 / -1.25 mV, residual -0.90 / -2.15 mV) for a further 9 % of
bandwidth (both clocks high 1.63 against 1.80 GHz at slow); not built.
