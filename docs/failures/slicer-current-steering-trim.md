# slicer: current-steering trim from a shared clocked tail

Seen: minimum-size units (W=0.15 um, L=0.13 um) from x and y to a common node with its own
clocked tail, the code choosing which side each unit steers to (32 units on, split code /
32 - code). Hand runs at tt, no mismatch:
- with one small inverter per code line, -16 mV of offset at code 16 (the x side led by 36 mV
  early in evaluation);
- with drivers sized 2^K, the systematic offset went, but the threshold was not monotonic
  (code 15: -2.1 mV, 16: -4.2 mV, 17: +1.5 mV) and the range was lopsided (-77 mV at code 0,
  +39 mV at code 31).

Cause: first, the MSB line (16 units on one weak driver) bounced more than the lines of the
lower bits, so its units carried less current. Second, every pair of on-units on opposite
sides is a resistive path from x to y through the common node (about 1 kohm at code 16) once
the units leave saturation, which shorts part of the differential signal in a way that depends
on the code.

Fix: capacitive trim (MOS capacitors on x/y switched by their source/drain line, no DC path
between x and y), drivers kept at 2^K per line. Result at tt: monotonic, -35.8..+35.6 mV,
0.3 mV at code 16.
