# txdrv: no pre-driver tried passes a 120 ps low pulse at 0.95 at slow into run P's load

Tried: a pre-driver for vupe_txdrv (last stage 240u / 86u and one rppd w=5u l=0.5u a side kept) that passes
the pulse-width generator's shortest complement part, about 120 ps at in at slow, at 0.95 of the swing at the
pad for both senses, for at most about +0.5 pJ a bit at tt. Scratch ngspice runs of the schematic of
2026-12-22 on signoff's corner headers (runs/txdrv-taper-20261222: P2, D2, E2 and the variants p1 to p4, e1).

Seen at slow, 120 ps at in, high / low pulse (the sum of the two is what a taper buys; a skew only moves it
from one sense to the other):

| pre-driver | p50 load (run P's) | sum | into the channel, over its 200 ps value | T375 at tt |
|---|---|---|---|---|
| seven stages of 1.83 (the seven-stage build) | 0.003 / 0.892 | 0.90 | 0.003 / 0.901 | 3.10 pJ |
| nine of 1.59, P/N 2.0, first stage balanced (the new build) | 0.951 / 0.942 | 1.89 | 0.955 / 0.950 | 3.51 pJ |
| the same, stage 9 skewed by 0.95 | 0.946 / 0.948 | 1.89 | | 3.53 pJ |
| eleven of 1.46, P/N 2.33, first stage balanced | 0.958 / 0.949 | 1.91 | | 3.94 pJ |
| nine, taper 1.4 rising to 1.75, P/N 2.33 | 0.937 / 0.931 | 1.87 | | 3.26 pJ |

Into the channel (the pad's excursion over the superposed step records, divided by its 200 ps value) the new
build reaches 0.95 at 120 ps for both senses; on run P's load (50 ohm to vdd/2 || 1 pF, excursion over the
settled swing) its low pulse misses by 0.008 and reaches 0.95 from 121.8 ps (the high pulse from 120.5 ps).

Cause: once the first stage passes both senses at their width (the seven-stage build's first stage cut every
high pulse by about 9 ps and lengthened every low one by 8, and the chain carried that to its end), what is
left is the chain's own shortening of a pulse near its edge time: about 2 ps a stage at 120 ps at slow, none
at 200 ps (run D2 and d4). A lower taper shortens each edge, but every stage added shortens the pulse again,
and the energy goes with the width of the last stages: the sum of both senses rose only from 1.88 to 1.91 for
+0.43 pJ a bit more (eleven stages against nine), and no nine-stage taper shape (uniform, rising, falling) or
P/N (1.7, 2.0, 2.33) passed 1.90.

Fix: none within the energy. The new build is kept: nine stages of 1.59 at P/N 2.0, first stage 3.29u / 1.71u,
even finger counts, stage 9 unskewed (spice/vupe_txdrv.spice's header), +0.41 pJ a bit at tt (T375). A low
pulse of 120 ps at in reaches 0.942 of run P's swing at slow; the pulse-width generator's longest code should
keep its complement part at or above about 122 ps at in at slow for 0.95 on that measure.
