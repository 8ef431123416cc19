# clkrx: the duty cycle follows the offset between the pad's mean and vref (open)

Seen: with the input at +-100 mV, an offset of 15 mV between the pad's mean and vref moves the
duty of ck to 43.7 / 56.6 % at tt, 34.6 / 60.2 % at slow, 44.3 / 55.8 % at fast; 30 mV at the
first sizing gave 33-72 % at tt and no toggling at slow. At 0.3 V amplitude 15 mV gave 51-53 %.

Cause: slicing a sinusoid of amplitude A at an offset d moves each crossing by asin(d/A)/(2 pi f):
15 mV at 100 mV is 4.8 % of the period on each edge before any gain or bandwidth effect. A vref
from a mid-supply divider does not follow the transmitter's supply or its duty cycle.

Tried: vref as the pad low-passed (rhigh about 117 kohm, 7.8 pF of cap_cmim) in the scratch bench
halved the error at tt (57.6 % at 30 mV) but the amplifier's balanced output still moves with
the common mode; a second stage comparing oa with the bias node removed that at tt (47.8 %) but
was too slow at slow (see clkrx-bandwidth-slow.md). AC coupling the amplifier into a self-biased
inverter was not settled within the 12 ns runs and was not pursued.

Open: derive the clock receiver's vref from the pad (low-pass) in the level above, or find a
faster offset-free second stage.

Tried since (2026-12-20, in the forwarded-clock lane as the lane has it): vref from the pad in five
forms, all worse than the divider (the note "clkrx: vref taken from the pad's own mean made the
duty worse"), and the amplifier's output sliced about its own mean, which follows the pad's mean
much less but leaves the slow corner high (the note "clkrx: slicing the amplifier's output about
its own mean"). Still open.
