# Block runs: the check of the driver's gate searched too short a lag

Seen: the clean-clone CI run of aba3d6d (2026-12-21, eight cores) stopped bench lane at slow in its first
pulse deck: "pulse0: v(xtxd.xdrv.n7): the gate is not the inverse of the driver's input (correlation
-0.63)". The neighbours' alignment is timed at the drivers' last-stage gates (vupe_txdrv's n7), and
inverse_delay checks first that the gate is the inverse of the driver's input, at the lag of their most
negative correlation, searched over 0 to half a UI.

Cause: the seven stages take longer than that at slow. Read from that run's slow block runs (schematic):
input to gate 314 to 316 ps in the five pulse decks that ran, 312 ps for both neighbours in the crosstalk
deck (226 ps at tt, where the search was tried first; the fast deck of that run, about 180 ps). At slow
the correlation over 0 to 1.2 ns: -0.63 at 250 ps (the search's end), -0.996 at 310 ps, and the next
minimum a UI later (-0.65 near 800 ps).

Fix: the search spans a UI (0 to 500 ps); the known-answer test takes delays of 40, 110, 310 and 480 ps.
With it the slow decks of that run give 314 / 316 / 314 / 314 / 314 ps and 312 ps, and the neighbours'
delays from their bits' UI starts to their gates 405.8 / 391.9 ps (rising / falling), inside the UI that
neighbour_edge_delay allows.
