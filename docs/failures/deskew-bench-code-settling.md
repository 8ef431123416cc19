# deskew bench: one transient for all 64 codes, and the code lines' settling time

Aim: the bench cost about 20 minutes a corner (64 transients of 4.6 ns, each with its own
operating point, beside the lane runs); one transient with the code stepped once a slot costs
less (one operating point, slots of tcode + tper/2 + the longest delay + tmargin).

Seen (scratch runs at tt with the earlier slicer load, codes 0..7):
- tcode = 150 ps: every code within 0.1 ps of the earlier bench except code 4 on the rising
  edge, 759.6 ps against 765.1 ps (steps 3 -> 4 of 5.0 ps and 4 -> 5 of 17.2 ps, against about
  11 ps). The falling edge, 500 ps later, was right.
- tcode = 400 ps: code 4 at 765.1 ps; every code within 0.1 ps of the earlier bench.
- time step: tmax 20 ps moved the delays by about 8 ps and the steps by up to 1 ps against 5 ps;
  8 ps moved the delays by 0.7..0.9 ps and the steps by less than 0.1 ps (CPU 64 s against 91 s).
- making the slicer loads decide (trim codes 0 and 31 instead of a balanced 16) changed neither
  the delays (within 0.01 ps) nor the run time: the time step, not the slicers' metastability,
  sets the cost.

Cause: at 3 -> 4 three bits change at once; the code lines are driven by 16u/32u inverters behind
a 1u/2u input inverter, which charges the 48 um of gate of the second stage slowly, so the
lines of bits 2 (on) and 0, 1 (off) were still moving when the rising edge passed stages 3 and 4.
In the lane the codes are static.

Fix: tcode = 500 ps (margin for the slow corner), tmargin = 50 ps, tmax = 8 ps.
