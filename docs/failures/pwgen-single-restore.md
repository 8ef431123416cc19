# pwgen: one restoring inverter after a slow RC node adds a delay that is neither RC nor small

Tried (scratch, schematic, no bench yet; window width read at the window gate): a falling RC ramp per
clock phase (NMOS driver 3u through rppd 0.5u x 14u, about 7.4 kohm, into the node; PMOS reset; a
4-bit bank of cap_cmim 1.34u units behind PMOS bottom-plate switches, on for pwN = 0), one restoring
inverter (N 0.5u / P 1u) or two (then N 1u / P 2u), and the window gate AOI22(ck, lA, ckb, lB), so
that the window opened at the clock edge itself (no early path).

Measured (codes 7, 8, 14, 15): tt window 412 / 391 / 265 / 242 ps; slow 355 / 319 ps at codes 14 / 15,
codes 0..8 not measurable at slow (the crossing fell after the clock edge that resets the ramp). The
7 -> 8 step was 21 ps (tt) against 13.8 ps for R x unit C x ln 2, and code 15 was 242 ps where the
ramp alone crosses at about 60 ps.

Cause: the ramp crosses the inverter's threshold at about vdd/(2 tau) (1 to 5 mV/ps); near its trip
point the inverter's net current is small, so its output lags by 50 to 130 ps (waveforms: node at
0.60 V, first stage at 0.60 V 60 ps later, second 60 ps later, gate 75 ps later). That lag grows with
tau (about 5 ps per unit at tt, 10 at slow, 3 at fast) and does not cancel against anything when the
window opens at the clock edge.

Fix taken: an early path through the same kind of restoring chain opens the window, so the chain's
gate delays cancel in delta; longer chains of small stages sharpen the edge (next note).
