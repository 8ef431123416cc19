# deskew: cap_cmim behind an NMOS switch widened the step from fast to slow

Seen: a scratch chain of 1u/2u inverters with 4 load units on one node, each unit a cap_cmim
(1.6u x 1.6u) to an NMOS switch (0.5u) to vss. The delay added by the 4 units was 7.5 ps at fast,
11.5 ps at tt and 18.5 ps at slow: 2.46x from fast to slow. The deskew rows need a range of at
least 1 UI at fast and steps of at most 20 ps at slow, which with 63 even steps allows 2.52x in
all, nonlinearity included.

Cause: the MIM capacitance itself moves with the corner (cap_carea 0.9x bcs, 1.1x wcs) on top of
the gate delay's 1.85x, and the switch's on-resistance, which moves like a gate, shields the
capacitor less at fast.

Fix: the load unit is a pair of MOS gate capacitors (NMOS with source/drain on a line at 0 when
the bit is set, PMOS with source/drain on a line at vdd), switched by the potential of their
source/drain lines. The same test gave 1.80x from fast to slow (thicker oxide at ss, thinner at
ff, work against the gate delay) with equal rising and falling weights.
