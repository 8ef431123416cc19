# clkrx: the amplifier at 4u/8u pairs was too slow at the slow corner

Seen: Bazes amplifier with NMOS/PMOS pairs 4u/8u and tails 8u/16u (L 0.13u): ac gain from in at
1 GHz 8.7 at tt but 5.1 at slow with -98 degrees of phase (DC gain 14.6). With the pad at +-100 mV
and its mean 15 mV from vref, ck did not toggle at slow (the amplifier's output swung 0.41-1.03 V
and lagged the pad by about 300 ps).

Cause: the output node's own drain and gate capacitance against the amplifier's high output
resistance: the gain at 1 GHz is set by the current, which the self-bias point fixes for a size.
A second self-biased stage (oa against the bias node nba) made the duty insensitive to the input
offset at tt and fast but at slow gave 18 % duty at 0.35 V (its delay was 950 ps); a kit rppd
resistor between oa and nba to trade DC gain for bandwidth made it worse.

Fix: pairs 8u/16u and tails 16u/32u: gain at 1 GHz 7.1 at slow, and the offset case toggles
(duty 34.6-60.2 % at slow with 15 mV, 46.2-47.7 % centred). Supply current 0.20-0.41 mA.
