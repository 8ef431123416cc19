# slicer: NAND SR latch straight on the StrongARM outputs

Seen: with a NAND SR latch on op/on (and output inverters), the offset at code 16 with no
mismatch was -2.5 mV when q was loaded by a flip-flop and qb by an inverter, and -0.2 mV with
an inverter on each (tt, hand runs).

Cause: the NAND inputs present a load to op/on that depends on the held decision and on what
follows; the load difference shows as offset and as hysteresis.

Fix: isolation inverters sa = not op, sb = not on (both 0 after every reset) in front of the
latch; offset at code 16 then +0.2 mV with either load.

Then: a NOR SR latch on sa/sb made q fall about 250 ps after sa rose at slow (q falls only
after the other NOR pulls up through two series PMOS). Replaced by a latch after Nikolic et al.
("Improved Sense-Amplifier-Based Flip-Flop: Design and Measurements"): each output node is pulled
down by sa (sb) and up by on (op) directly, with a weak keeper; q and qb now move together.
