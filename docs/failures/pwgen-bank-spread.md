# pwgen: the same bank spread over four banked cells; slow / fast range ratio near 1, code 0 no longer near 265 ps

Tried (2026-12-22, schematic, scratch deck through `signoff sim` with a scratch configuration, runs
r-VARIANT-CORNER, not kept): one line of round 11b's generator (runs/pwgen-r11b-20261222/vupe_pwgen.spice:
input inverter, Xn0, side cell Xs, banked cells, Xn4, the bank with its plate-shorting gates and code
complements, both taps' restoring inverters and splitters with their pulse chains, the latch branches'
gate loads and the wire estimates), driven by a 1 GHz source with 40 ps edges through a kit inv_4; code
bits from DC sources through kit inv_1; vbn and vbp from DC sources at the corners' locked values (tt / slow
/ fast: 556.9 / 688.2 / 490.1 mV and 471.3 / 291.2 / 605.5 mV) through a kit rppd (1u x 2u) with a 20u x
20u cap_cmim on each; supplies 1.2 / 1.14 / 1.26 V, the corners' models and temperatures. Codes 0 and 15.
Delay between the taps (as falling to an4 falling, vdd/2) on the line's rising wave; cycles 6 and 7 agree
within 1 ps, a 1 ps time step moved nothing by more than 0.01 ps (runs r-at1-slow, r-b0t1-fast).

Variants (the total bank unchanged: bits of 6.6, 13.3, 23.1 and 40.5 fF at nominal):
- a: round 11b's bank on Xn2 / Xn3 as it is (29.7 and 53.7 fF of bank at code 15), fixed caps 2.0u;
- b: four banked cells (Xn2, Xn3, Xn5, Xn6, then Xn4), each with a quarter of bits 1 to 3 (cap_cmim
  1.434u, 1.91u, 2.545u; switches 0.25u, 0.5u, 0.875u at L 3u, the unit's conductance per fF kept; one
  shorting-gate pair per cap), bit 0 as two halves (1.434u) on Xn3 and Xn5: 19.2 or 22.5 fF per node;
  14 shorting-gate pairs against 7 and 8 more MOS for the two cells; fixed caps 2.0u, 1.2u or none;
- b2: b without fixed caps, tap 1 through two more cells without caps (Xn0 -> Xs1 -> Xs2 -> Xs);
- a12, a0: variant a with its fixed caps 1.2u or removed (controls for the fixed caps alone).

Seen (ps; range = code 15 - code 0; ratio = slow / fast; "splitters" = ta1p to ta2p, rising):

| variant | code 0 tt / slow / fast | code 15 tt / slow / fast | range tt / slow / fast | ratio, taps | ratio, splitters |
|---|---|---|---|---|---|
| a (r11b bank, runs r-a-*) | 265.7 / 267.5 / 268.0 | 389.5 / 391.6 / 378.3 | 123.8 / 124.1 / 110.3 | 1.125 | 1.180 |
| a12 (r-a12-*) | 230.2 / 230.4 / 235.2 | 366.1 / 363.4 / 360.5 | 135.8 / 133.1 / 125.4 | 1.061 | 1.120 |
| a0 (r-a0-*) | 208.5 / 207.5 / 214.7 | 350.8 / 345.6 / 348.8 | 142.4 / 138.1 / 134.1 | 1.030 | 1.092 |
| b, fixed 2.0u (r-b20-*) | 503.9 / 504.9 / 509.6 | 626.1 / 626.9 / 628.9 | 122.1 / 122.0 / 119.3 | 1.023 | 1.047 |
| b, fixed 1.2u (r-b12-*) | 434.2 / 431.3 / 445.1 | 565.6 / 560.1 / 576.6 | 131.5 / 128.8 / 131.5 | 0.979 | 1.000 |
| b, no fixed cap (r-b0-*) | 391.4 / 386.5 / 405.0 | 528.5 / 519.8 / 543.6 | 137.1 / 133.3 / 138.6 | 0.962 | 0.981 |
| b2 (r-b2-*) | 252.5 / 249.6 / 261.6 | 390.7 / 383.2 / 401.4 | 138.2 / 133.7 / 139.9 | 0.956 | 0.979 |

Round 11b's own figure on the full bench, 1.14 to 1.2 (note pwgen-slow-top-step.md), is matched by
variant a here: 1.125 at the taps, 1.18 at the splitters.

What it means:
- spreading the bank brings the ratio to 1 or below it: 1.02 with the fixed caps kept, 0.96 to 0.98
  without them, against 1.125 (1.18 at the splitters);
- four banked cells cannot keep code 0 near 265 ps by shrinking the fixed caps: with none it is 387 to
  405 ps. Only b2's two extra cells on tap 1 bring it back (250 to 262 ps); the range is then b0's, since
  tap 1 does not depend on the code;
- code 0 no longer tracks over the corners: fast minus slow is 12 ps in b2 and 18 ps in b0, against
  0.5 ps in a. Without fixed caps (b0, b2) the same total bank spans 11 % more at tt (138 against 124 ps);
- the ratio is not set by the bank's share of the node alone: removing variant a's fixed caps raises
  that share and lowers the ratio (1.125 -> 1.06 -> 1.03), about as far as spreading does at the same
  fixed caps (b20, 1.02). Both less fixed capacitance and less bank on each node lowered the ratio here.

Not run: the full generator or the pwgen bench with any of these banks; the other codes; the locked
vupe_pwdll in place of the DC bias; bank units resized to give back round 11b's range.
