# txdrv: no pre-driver tried passes a 110 ps pulse at 0.95 at slow within the energy and the impedance

Tried: a vupe_txdrv whose pad, into the channel at slow, passes a 110 ps pulse at in of either sense at 0.95
of its 200 ps value (the pass ratio of runs/txdrv-taper-20261222), for at most +0.25 pJ a bit at tt (T375) and
the output impedance within 1 ohm of the nine-stage build's at each corner. Scratch ngspice runs of the
schematic of 2026-12-22, signoff's corner headers (runs/txdrv-fast-20261222: pulse decks p1 to p15 and P-*,
node decks d0 to d3, Z-*, e1 to e4, C-tt).

Seen at slow, 110 ps at in, high / low (ratio over 200 ps, channel); energy T375 at tt (the nine-stage build
3.511 pJ):

| pre-driver | 110 ps | sum | T375 tt | input |
|---|---|---|---|---|
| nine of 1.59 (the nine-stage build) | 0.820 / 0.906 | 1.73 | 3.511 | 9.0 fF |
| the same, stage 1 3.2u / 1.8u; 3.45u / 1.55u | 0.889 / 0.870; 0.019 / 0.937 | 1.76; 0.96 | | |
| the same, stages 8 and 9 widened 1.1 / 1.25 | 0.778 / 0.904 | 1.68 | | |
| eleven of 1.46 | 0.888 / 0.935 | 1.82 | 3.937 | |
| eleven or thirteen, uniform, rising or falling taper, P/N 1.6 to 2.4 (some on the smaller last stage below) | 0.86 .. 0.93 / 0.90 .. 0.94 | 1.80 .. 1.85 | | |
| eleven: six steps of 1.36, then the nine-stage build's last five | 0.925 / 0.915 | 1.84 | 3.591 | 9.0 fF |
| the same from a first stage of 7u / 10u | 0.933 / 0.926; 0.935 / 0.933 | 1.86; 1.87 | 3.627; 3.668 | 12.6; 18.0 fF |
| eleven of 1.42 from 7u | 0.940 / 0.937 | 1.88 | 4.123 | |

A smaller last stage (200u / 71.67u, rppd w=5.25u a side) saves 0.37 pJ a bit (eleven stages: 3.572 against
3.937) but raises the small-signal impedance at slow by 2.3 / 3.6 ohm (its on-resistance at mid-swing rises
faster than the width falls), so no rppd width keeps every corner within 1 ohm. At tt and fast the drivers run
there (the nine-stage build; the 1.36 row, its 7u first stage and the last row) pass 110 ps
at 0.98 or more.

Cause: the width is lost along the chain, not at the last stage: the trailing edge of a 110 ps pulse reaches
each node earlier than a 200 ps pulse's (38 ps high / 20 ps low by n9 in the nine-stage build; the last stage
takes about 4 ps more). A stage at fanout 1.2 to 1.36 loses about 1.1 ps, one at 1.59 2.5 to 4 ps; a lower
taper needs more stages, and from nine to eleven stages the sum of both senses at 110 ps rises from 1.73 to
about 1.84, then stays there for any eleven- or thirteen-stage taper shape or P/N tried. Only a larger first
stage (fewer stages for the same fanout) moved it further, to 1.87 at twice the input capacitance; 1.90 (0.95
for both) was not reached by any variant, even at +0.61 pJ a bit.

Fix: none within the limits. Taken instead, as the cheapest gain seen: the eleven-stage chain with the
nine-stage build's big end (+0.08 pJ a bit, the same impedance and input): 0.95 from about 115 ps high and
120 ps low at slow (0.925 / 0.915 at 110), now spice/vupe_txdrv.spice; with it the lane's pulse records at
code 15 at slow are time-invariant to 0.56 % of their peaks (bench lane at slow, run t11f-lane-slow,
docs/failures/lane-slow-code15-short-complement.md), against 1.08 % with the nine-stage build. Not tried: a last stage whose PMOS and NMOS have
separate gates (vupe/blocks.py reads one gate, driver_gate_node).
