# txdrv: a body-dominated series resistor widened the output-impedance spread

Tried: vupe_txdrv's two series rppd made wider and longer so that the body, not the contact heads,
carries the resistance: w=15u l=2.04u in place of w=5u l=0.5u (40.0 ohm each at tt in both; heads
4.7 ohm of the 40 in place of 14), to take the heads, whose resistance no corner of the kit moves, out
of the output impedance. Scratch ngspice runs of the schematic, corners as signoff's headers.

Seen: output impedance at 1 MHz, pad held at 0.75 vdd (high) / 0.25 vdd (low):

| corner | w=5u l=0.5u (as drawn) | w=15u l=2.04u |
|---|---|---|
| tt | 50.9 / 49.7 ohm | 51.0 / 49.7 ohm |
| slow | 57.2 / 55.6 ohm | 59.0 / 57.3 ohm |
| fast | 45.5 / 46.0 ohm | 44.2 / 44.7 ohm |

The spread grew from 11.7 to 14.8 ohm. In the A/B eye deck (NRZ PRBS7, 270 bits at 2 Gb/s through
vupe_pad, channel_15mm with quiet neighbours, far vupe_pad and 40 fF; eye at the far pad) the slow
eye fell from 0.910 UI / 759 mV to 0.906 UI / 748 mV, and the fast eye rose from 0.956 UI / 922 mV to
0.958 UI / 930 mV. At tt the two resistors gave the same eye (0.941 UI, 843 / 842 mV), so the
larger resistor's own capacitance does not matter; the difference is the resistance's spread. In
the lane's deck (vupe/lane.py's, the whole transistor lane at pulse-width code 8, 130 bits sent and
124 compared, every vupe_txdrv resized) at slow: 0 errors both, eye 0.776 UI / 501 mV as drawn and
0.769 UI / 494 mV with w=15u l=2.04u, 3.7 ps and 6.6 mV less.

Cause: the body's sheet resistance moves with the resistor corners (234 bcs, 260 tt, 286 wcs ohm/sq)
and rises 170 ppm/K, so the body alone spreads about -11 / +12 % from fast to slow. The heads
(35e-6/w ohm each) move with no corner, and their -950 ppm/K lowers them at 105 C, where the body
and the MOS rise. At l=0.5u, the shortest body that the layout rules allow (SG13G2 Layout Rules,
Section 6.3 Rppd, Rppd.e), the heads have their largest share, and the resistor moves only
37.8 .. 41.9 ohm from fast to slow. The spread comes mostly from the last stage's on-resistance
(7.7 .. 15.2 ohm in the high state). A lower impedance gave the better eye at slow and at fast
(A/B runs of the earlier driver with its resistors resized for 50.0 ohm at each corner, in
the A/B eye deck above: the slow eye rose from 0.910 UI / 759 mV to 0.928 UI / 800 mV, the fast eye
fell from 0.956 UI / 922 mV to 0.949 UI / 893 mV), since the source resistance sits in series with the trace's
RC low-pass (137 ohm, 1.92 pF).

Fix: the resistor is not made body-dominated. The spread was first left as it was (one w=5u l=0.5u
segment a side). Later, sized to the kit's current density (docs/failures/txdrv-rppd-current-density.md),
each side became five segments of w=22u l=0.5u in series, which keeps the heads' share of l=0.5u (35 %)
at 4.4 times the width, and the last stage was doubled so that its on-resistance carries 10 % of the
impedance: 46.7 .. 54.9 ohm large-signal at mid-swing over the corners (8.2 ohm of spread, the
resistor 4.7 of it). The heads still carry a figure that the kit gives as a target only (SG13G2 Process
Specification, Section 2.8 Rppd, RCRPPD), and the driver's header says so.
