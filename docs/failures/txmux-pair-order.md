# txmux: the odd bit left one UI before the even bit of its clock cycle

Seen: the first transistor lane at tt (64 bits, pulse-width code 8) had an open eye at the slicer
input (0.80 UI, 690 mV) and yet 10 errors in 45 compared bits, at every sampling phase. Against the
sent stream with each pair of bits swapped, the same decisions had no error.

Cause: the first serialiser captured d0 and d1 together at ck's falling edge and held d0 with one
more latch (transparent while ck is low) for the next ck-high phase, but sent d1 from its first latch
during the ck-low phase that follows the capture. So d1 of a cycle went out in the low phase before
the high phase that carried d0 of the same cycle: the stream was d1[n], d0[n], d1[n+1], d0[n+1], ...

Fix: two more latches on d1 (transparent while ck is low, then while ck is high), so it leaves in the
ck-low phase after d0 of its cycle; its held copy still changes only while d0 is selected. The lane
at tt then had no error in 45 compared bits with the stream in its natural order (64-bit run).
