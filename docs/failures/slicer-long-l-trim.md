# slicer: long-L trim devices in parallel with the input pair

Seen: first draft, trim units W=0.15 um, L=4 um (m = 1..16), gate at vdd or vss, in parallel with
each input device (source on the tail node). Hand transient at tt: x/y were not pulled back to
vdd in the reset phase (0.7..0.9 V), op and x overshot vdd by up to 0.7 V at the clock edge, and
q never followed the input.

Cause: a unit with its gate at vdd carries far more current than the input devices at vdd/2, so
it needs L of about 3 um to be one LSB; 32 such units are about 20 um^2 of gate on x, y and the
tail node (a few hundred fF), against about 8 fF of input pair.

Fix: not used. The trim is a binary-weighted MOS-capacitor array on x/y (see slicer-current-steering-trim.md
for the step between).
