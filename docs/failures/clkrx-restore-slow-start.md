# clkrx: the first restore network settled too slowly for the lane's decks

Aim: cke's duty within 50 +- 0.75 % at tt, slow and fast with an exact 50 % clock at the clock lane's
driver input, also within the settling time the lane and the block runs give the forwarded clock
(5 ns at tt and fast, 7.5 ns at slow: vupe/blocks.py T_SETTLE_FC).

Tried: vupe_clkrx with its amplifier's output AC-coupled into the restoring inverter xi0 (cap_cmim
6u x 6u), xi0's input held at xi0's threshold through rhigh 0.5u x 10u from a replica inverter,
ck's driver PMOS 3u (the committed receiver otherwise). Benches clkduty_k0 / _k32 / _k63 of
runs/clkrx-duty-20261222 (signoff sim, schematic, 2026-12-22); cke's duty (%) over four periods from
its first rise after 11 ns, 7.5 ns and 5 ns:

| corner, code | after 11 ns | after 7.5 ns | after 5 ns |
|---|---|---|---|
| tt, 32 | 50.30 | 51.14 | 53.69 |
| slow, 0 | 50.45 | 52.69 | 58.46 |
| slow, 32 | 50.34 | 54.04 | 58.53 |
| slow, 63 | 50.88 | 54.01 | 59.32 |
| fast, 32 | 49.87 | 50.04 | 50.41 |

Cause: the coupling capacitor starts charged to the operating point's levels (the pad at its
idle level before the clock starts), and it discharges through the bias resistor with a time
constant of about 3.4 ns at slow (from the 5 ns and 7.5 ns figures), about twice the 1.5 ns of
the drawn values: the lane's block runs would read cke at 54 % at slow. The code 63 figure after
11 ns is higher than code 0's only because its cke edges left the receiver about 1 ns earlier, still
settling.

Fix: the bias resistor at 0.5u x 4u and the capacitor at 4.5u x 4.5u (about a quarter of the
time constant); runs/clkrx-duty-20261222 has its figures.
