# txdrv: a skewed pre-driver chain lost the short pulse of the other sense

Tried: to line up the far pad's rising and falling edges of the seven-stage vupe_txdrv (240u / 86u
last stage, seven stages of 1.83, docs/failures/txdrv-seven-stage-rise-fall.md), every pre-driver
stage from the second skewed towards the pad's rising edge: in the stages whose output falls when in
rises the NMOS times k and the PMOS divided by k, in the others the reverse. Scratch ngspice runs of
the schematic of 2026-12-21, corners as signoff's headers give them; vupe_txdrv's header's runs P
(125 ps pulses of each sense into vupe_pad + 50 ohm to vdd/2 || 1 pF) and T (PRBS7 NRZ, 270 bits).

Seen at slow:

| pre-driver | delay rise / fall, run P | 125 ps pulse at pad, high / low | eye at the far pad, run T |
|---|---|---|---|
| P/N 2.33 in every stage | 361 / 356 ps | 0.78 / 0.92 | 0.923 UI / 788 mV |
| stages 2 to 7 skewed, k = 1.15 | 331 / 399 ps | 1.01 / 0.00 | 0.830 UI / 781 mV |
| stages 2 to 7 skewed, k = 1.3 | 304 / 434 ps | 1.02 / 0.00 | 0.685 UI / 760 mV |
| stages 6 and 7 skewed, k = 1.15 | 352 / 368 ps | 0.91 / 0.83 | |
| stage 7 alone, k = 1.08 | 357 / 357 ps | 0.83 / 0.91 | 0.935 UI / 788 mV |
| stage 7 alone, k = 1.15 / 1.2 / 1.25 / 1.3 | 355 / 359 .. 351 / 363 ps | 0.86 / 0.90, 0.88 / 0.89, 0.89 / 0.88, 0.90 / 0.87 | 0.944 UI (k = 1.15), 0.957 (1.25), 0.953 (1.3) |
| xn7 alone times 1.3 / 1.5 / 1.7, xp7 kept | 357 / 359 .. 354 / 364 ps | 0.84 / 0.90, 0.85 / 0.89, 0.86 / 0.87 | |
| P/N 2.0 in every stage | 357 / 350 ps | 0.47 / 0.94 | |
| P/N 2.6 in every stage | 366 / 362 ps | 0.83 / 0.88 | |
| nine stages of 1.6, P/N 2.33 | 413 / 409 ps | 0.95 / 0.95 | |

With every stage skewed the rising crossings at the far pad came 63 ps before the falling ones (k =
1.15), and the low pulse did not reach pad at all.

Cause: a 125 ps pulse is at the edge of what seven stages of 1.83 pass at slow. The sum of the two
senses' fractions stays at 1.70 to 1.77 for every skew and P/N ratio tried: a skew only moves the loss
from one sense to the other, and skewing several stages adds their shifts (about 70 ps of rise-to-fall
delay for k = 1.15 over six stages). Only a lower taper raises both senses: nine stages of 1.6 reach
0.95 / 0.95, at 3.56 pJ a bit at tt in run T with a 375 ps pulse-width shaping against 3.11 for seven
stages (0.45 pJ a bit more).

Fix: stage 7 alone skewed, by 1.08 in the end (xn7 60.72u, xp7 121.47u; the skew of 1.25 in the
table cost the lane's eye, docs/failures/txdrv-stage7-skew-lane.md): the 125 ps pulse reaches
0.83 / 0.91 of the swing at slow (1.00 / 0.99 tt, 1.01 / 1.01 fast), a 140 ps pulse 0.98 / 0.97 at
slow. The wide build's nine stages reached 0.94 / 0.94 at slow for 125 ps; seven stages were kept for
the energy, so the pulse-width generator's longest code at 125 ps loses up to a sixth of the high
pulse's swing at slow, and a complement part of 140 ps or more passes.
