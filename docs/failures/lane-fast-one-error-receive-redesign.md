# lane: one error at fast with the redesigned receive side and the swept codes

Seen: a whole CI run (2026-12-19, clean clone, 4835 s) of a receive side that had an input switch
(vupe_rxsw) before both slicers, slicers resized for their estimated wiring (input pair 16u, tail 6u,
x/y reset 1.5u), wire estimates at the kit platform's Metal2/3 capacitance, deserialiser flops reading
the decisions in the lane, and the codes of `make sweep` at tt (pw 6, deskew 18): 0 errors in 283 bits
at tt (eye 0.676 UI / 611 mV), 0 in 284 at slow (0.735 UI / 466 mV), but 1 error in 283 bits at fast
(eye 0.816 UI / 517 mV, setup margin 561 ps, hold margin 70 ps). A 60-bit run of the same design at
fast had shown none.

Cause: not found in the time there was; the run left no waveform to read. The codes were swept at tt
only, and at fast the deskew line's step (9.5 ps against 11.8 at tt) and the faster data path move the
sampling instant against the eye, so a single set of codes for every corner is the first suspect.

Fix: none landed. The receive redesign and the swept codes were taken back out of the lane, which runs
the design that had passed at every corner; the redesign waits for per-corner codes (from the logic on
each corner's model) and a lane run at fast that shows where the error falls.
