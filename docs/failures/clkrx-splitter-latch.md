# clkrx: the splitter's latch held the outputs when driven from the amplifier

Seen: with the splitter (inverter, always-on transmission gate, cross-coupled pair) fed straight
from the amplifier's output, ck stayed at vdd for the whole run. With a 1u/2u inverter in front of
the splitter and a 0.5u/1u latch, the receiver toggled when the input was centred on vref but at
slow with +-100 mV and a 15 mV offset the inverter's output reached only 0.61 V and the latch never
turned.

Cause: the amplifier's output is a high-impedance node (DC gain about 15) and cannot overturn a
latch; the 1u/2u inverter could not either on the narrow pulses that an offset input gives at slow.

Fix: inverter 2u/4u in front of the splitter, latch 0.3u/0.6u, and the amplifier at twice the
width (below).
