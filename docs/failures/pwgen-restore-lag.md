# pwgen: the restoring chain's lag on a slow ramp spreads more than R times C

Tried (scratch bench of one falling ramp, 7.4 kohm rppd, bank at codes 0 / 8 / 15, chains of kit-free
inverters ending in 8 fF; lag = node at vdd/2 to chain output at vdd/2; per unit = over the 15 units):

| chain (N/P um)                  | tt lag 15/8/0 ps | slow      | fast     | lag per unit tt/slow/fast |
|---------------------------------|------------------|-----------|----------|---------------------------|
| 0.5/1 -> 1/2                    | 119/164/194      | 161/229/- | 88/115/134 | 5.0 / ~9.7 / 3.1        |
| 1/2 -> 0.3/0.6 -> 1/2           | 140/161/174      | 197/231/253 | 101/112/120 | 2.3 / 3.7 / 1.3     |
| 2/4 -> 0.3/0.6 -> 1/2           | 149/164/176      | 208/235/- | 108/116/121 | 1.8 / ~3.9 / 0.9      |
| 1/2 -> 0.5/1                    | 107/130/146      | 149/187/210 | 77/91/99 | 2.6 / 4.1 / 1.5        |

The ramp alone stepped 13.3 / 16.2 / 10.8 ps a unit (tt / slow / fast: 1.50 from fast to slow, as R
times C should). A positive-feedback NMOS (gate on the first stage's output, drain on the ramp node,
0.3u to 2u) made the lag worse (it loads the first stage before it helps). Longer L (0.3u, 0.5u) in the
first stage made it slower.

Cause: the first stage is transconductance-limited near its trip point; its delay grows with the ramp's
time constant and with the corner's gate delay at once, so per unit it spreads 3 to 4 times from fast
to slow where the ramp spreads 1.5 times; with it the step spreads about 1.7 to 2.1 times.

Fix taken: a first stage with a light load (the second stage is 0.5u/1u) and four stages in all; the
early path carries one more stage than the late one, so delta loses one gate delay, which spreads the
other way. What remains is the slow corner's lag on the longest codes (see pwgen-half-period.md).
