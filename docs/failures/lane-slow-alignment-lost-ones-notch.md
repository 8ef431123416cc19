# lane at slow: the ninth-round generator's short low complements do not reach the driver's last-stage gate

Tried: bench lane at slow with the ninth round's generator in the slice (runs/pwgen-r9-20261222; `signoff sim
signoff/vupe.toml lane --corner slow --out build/int-lane-r9-slow`, schematic, 2026-12-22).

Seen: the lock deck (80 ns, vbn 688.17 mV, creep -0.61 mV), the fclane deck and the pulse decks of the code
search's first stage (codes 0, 5, 8, 10, 15: every record's last UI within 0.65 %, openings 0 / 0.236 / 0.310 /
0.285 / 0.304 UI) and of its second (7, 9) ran; then the block runs stopped at the neighbours' alignment:
"code 9: the neighbours' aligned lags ['565.4', '696.6', '565.4', '696.6'] ps differ by more than a quarter UI".

Cause (that run's pulse decks, the background windows of each code): in repeated ones each UI's complement is a
low pulse at vupe_tx's out, 107 to 114 ps wide at vdd/2 at code 9 (from 197 to 311 ps into the UI, its low
0.17 V) and 94 to 101 ps at code 10; the driver's pre-driver swallows it: vupe_txdrv's n9 stays at 1.14 V over the window. With no
notch at n9 in ones, the rising data edge (the UI start after a one's low complement) does not exist there, and
the fall-back on the segment's isolated zero takes its complement's rising edge (at PW, 7 ps into the UI at n9)
as a data edge: 118 ps off the falling data edges (125 ps), which the check refuses. Codes 7 and 8 (complements
130 to 137 and 124 to 130 ps) reach n9 and give one alignment (lags within 9 ps). This is the slow corner's short low
complement of this generator (runs/pwgen-r9-20261222: bit 1's low complement shortened by the select stage)
meeting the driver's runt region below about 120 ps at slow (txdrv-nine-stage-120ps.md).

Fix (two parts): the generator's rounds 11 and 12 aim at complements of about 120 ps at code 15 at every
corner; and the alignment no longer reads an isolated bit's edges in place of a missing background edge
(blocks.victim_edge_phase): a UI-start edge exists only between two equal bits, and an isolated bit's edges
are complement edges (UI - PW early, or PW late), so a code whose notches of one polarity never reach the gate
keeps the other kind alone, and xtalk_centres averages the lags of the kinds the code has (tests in
tests/test_blocks.py: one polarity swallowed in each order, NRZ refused). That fall-back had also let codes 10
and 15 pass at slow on round 11b's generator with a rising phase taken from a complement edge (run
try-lane-r11b-slow).
Not run on this generator: bench model at slow (the same block runs, the same code search: the same stop).
