# lane: one error at fast with the redesigned receive side and the swept codes

Seen: a whole CI run (2026-12-19, clean clone, 4835 s) of a receive side that had an input switch
(vupe_rxsw) before both slicers, slicers resized for their estimated wiring (input pair 16u, tail 6u,
x/y reset 1.5u), wire estimates at the kit platform's Metal2/3 capacitance, deserialiser flops reading
the decisions in the lane, and the codes of `make sweep` at tt (pw 6, deskew 18): 0 errors in 283 bits
at tt (eye 0.676 UI / 611 mV), 0 in 284 at slow (0.735 UI / 466 mV), but 1 error in 283 bits at fast
(eye 0.816 UI / 517 mV, setup margin 561 ps, hold margin 70 ps). A 60-bit run of the same design at
fast had shown none. The design was taken back out of the lane.

Found (the same design rerun at fast with its waveforms kept, `signoff sim signoff/vupe.toml lane
--corner fast`, schematic, 283 bits: the same one error): the odd slicer's decision at 104.718 ns kept
q = 1 while the input at cko's crossing was -329 mV; the next bit is a one, and the input crossed 0 V
58 ps after cko's crossing. At deskew 18 the even slicer's clock edge sits 138 ps after the eye's
centre at fast (+2.8 ps at tt, where the code was chosen; +10.7 ps at slow), so the edge is 66 ps ahead
of the eye's right edge. The slicers do not sample at their clock's vdd/2 crossing: taking din at the
edge plus tau, every decision of the even slicer agrees with din's sign up to tau = 60 ps and 5 disagree
at 70 ps; the odd slicer's decisions disagree from 60 ps on, and the failing one agrees only from
+58 ps. The effective instant lies about 55 to 65 ps after the crossing, inside the last data
transition.

Cause: one deskew code for every corner, chosen at tt to put the clock's crossing at the eye's centre.
From tt to fast the data path's latency falls more than the forwarded clock's (the edge moves 135 ps
later against the eye), and the slicer's own sampling lag (about 60 ps at fast) adds to it.

Fix: each corner's deskew code puts the even slicer's clock edge at that corner's eye centre (the
sweep's rule, applied to a lane run at that corner): fast takes deskew 2 (138 ps / 8.8 ps a code at
fast, the deskew bench's mean step), slow keeps 18 (+10.7 ps). The runs are recorded in
runs/sweep/corners-20261219.txt. The slicer's sampling lag behind its clock's crossing is not yet a
figure of any bench; the model's sampling instants (the clock's crossing) leave it out too.

Since then: the codes come from the training logic on each corner's model (bench `lane`), and the
model's block runs measure the lag (deck aperture in vupe/blocks.py: a +-100 mV step through the
lane's source impedance, timed by bisection to where the decision flips), against the clock pin's
vdd/2 crossing: 62 ps for a rising step and 51 ps for a falling one at fast (56 ps on average, beside
the 55 to 65 ps read above from the lane's own decisions), 98 / 73 ps at tt (86), 143 / 98 ps at slow
(120); scratch `signoff sim` runs of the bench model and the bench lane, 2026-12-19. The model's
sampling instants (sample_s) include it. The lag depends on the step's amplitude and slope, which the
deck fixes.
