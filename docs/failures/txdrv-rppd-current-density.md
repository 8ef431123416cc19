# txdrv: the series resistor ran at 2.8 times the kit's current density at its peak

Seen: vupe_txdrv with one rppd w=5u l=0.5u on each side of the last stage (40 ohm at tt), driving
PRBS7 NRZ at 2 Gb/s into bench/channel.spice's channel_15mm (near end vupe_pad + 15 fF, far end open
on a vupe_pad; 0 V sense sources in series with each resistor in a scratch copy of the netlist):
peak current 17.0 mA at fast, 14.1 mA at tt, 11.1 mA at slow (pull-down resistor), i.e. 3.40, 2.82
and 2.21 mA per um of width. The kit's limit is 1.2 mA/um (SG13G2 Process Specification, Section 2.8
Rppd, Max. Current Density IMRPPD, for 11 years at 105 C); the document does not say whether it holds
for the mean, the rms or the peak. The rms (0.62 mA/um at fast) and the mean of |i| (0.28 mA/um)
were under it, the peak 2.8 times over it. The same driver's last stage carried 7.7 of the 11.8 ohm
by which its output impedance moved over the corners (large-signal at mid-swing, 45.6 .. 57.4 ohm),
so the header's "output impedance set by kit resistors" held only at 80 %.

Cause: each edge charges the near pad's capacitance and the trace through one resistor; the peak is
set by the source resistance and the edge rate, not by the bit pattern, and a 5 um resistor carries
it on too narrow a width. A wider resistor of the same value must be longer, which makes the body
(whose sheet resistance moves with the corners) dominate over the contact heads (which no corner
moves), and that widened the spread (docs/failures/txdrv-body-resistor.md).

Fix: five segments of w=22u l=0.5u in series on each side. A segment at the shortest body that the
layout rules allow (SG13G2 Layout Rules, Section 6.3 Rppd, Rppd.e) has the same 35 % head share at any
width, so five in series at 22 um give 45.5 ohm at tt at 4.4 times the width. Peak 20.0 mA at fast:
0.91 mA/um (76 % of the limit), 0.78 tt, 0.66 slow. The last stage was doubled (xpo 400u, xno 144u)
so that the MOS carry 10 % of the impedance (5.2 / 4.6 ohm at tt) and the resistor most of the
spread: 46.7 .. 54.9 ohm large-signal, 8.2 ohm of spread (resistor 4.7, MOS 3.4). The pre-driver
grew to nine stages to drive it (docs/failures/txdrv-taper.md). Cost: the driver's supply current
rose from 2.11 to 3.18 mA at tt in the same PRBS7 run (from 4.99 to 8.15 mA with a 55 % pulse-width
stand-in, about 1.9 pJ a bit more at 2 Gb/s), and its delay from 259 to 311 ps at tt.
Figures of the new netlist are in vupe_txdrv's header (scratch runs of 2026-12-20).
