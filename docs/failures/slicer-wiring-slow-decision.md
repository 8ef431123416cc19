# slicer: estimated wiring on x, y, op and on pushed the slow decision to the end of the high phase

Seen (scratch runs of the schematic in the slicer bench's circuit, slow, code 16, in - ref
alternating +-20 mV, clk 50 % to node 50 %): with 6.8 fF on x and y, 3.4 fF on op and on and
1.0..2.6 fF on the other inner nets (0.17 fF/um, the Metal2 figure of the kit's OpenROAD
platform), the sizes that gave sa/sb 337/374 ps without wiring gave 440/489 ps, and q 538/690 ps
with a 97 ps falling edge: the falling decision barely finished before clk fell at 500 ps.

Tried, same runs (sa/sb): a wider tail, 8u: 376/420 ps; a pair of 8 fingers instead of 4: no
decision within the high phase; pair 12u with tail 8u: 310/342 ps; pair 10u with tail 6u:
348/384 ps. These looked fast, but their trim range collapsed (see slicer-xy-reset-incomplete.md):
part of their speed came from x and y starting the evaluation below vdd.

Cause: x and y carry the input pair's drains, the cross-coupled sources and the 33-cell trim
array; the wiring adds about a third to their capacitance, and phase 1 of the decision (x, y
falling by a threshold before the cross-coupled NMOS conduct) lengthens in proportion.

Fix: with x/y fully reset (1.5u), pair 16u (4 fingers), tail 6u: 349/376 ps (q 438/465 ps) at
slow, 20 mV. The cost: clk pin load 16.7..18.8 fF over the corners (10.7 fF at tt before), input
kickback 12.0 mV pp at tt (6.3 before), and a trim LSB of 1.24..1.80 mV (range about +-20 mV at
slow) since the fixed capacitance on x and y grew.
