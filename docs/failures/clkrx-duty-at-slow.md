# clkrx: cke's duty at slow, 0.5 % under 48.5 %, comes from the clock receiver's slow amplifier

Aim: cke's duty within 50 +- 1.5 % at every corner with the forwarded clock on its own code FC_PW = 8
(the lane bench of the CI run of 9d47aac: 50.2 / 48.0 / 51.1 % at tt / slow / fast).

Where it goes (the block runs' fclane decks of e28f57d, 2026-12-20: the forwarded-clock lane into vupe_rx
at deskew code 32; duty at vdd/2, the pad's at vref, after the deck's settling):

| corner | pad (the received clock) | vupe_clkrx's output ckin | cke |
|---|---|---|---|
| tt | 49.3 % | 48.6 % | 49.6 % |
| slow | 50.8 % | 47.5 % | 48.3 % |
| fast | 50.5 % | 50.6 % | 51.0 % |

The deskew line adds 0.4 to 1.0 %. The clock receiver takes 3.3 % off at slow and none at fast. Alone
(scratch deck: a 1 GHz sine of 0.48 V through a kit 50 ohm rppd into vupe_pad, centred on vupe_refdiv's
vref, ck and ckb each on a kit inverter and 10 fF), its output's duty is 49.6 / 46.8 / 50.0 %; node by node
at slow, the amplifier's output oa is high 46.4 % of the period at vdd/2 (49.0 % about its own mean),
and every stage after it keeps that: the amplifier's slow, asymmetric swing at slow is the cause.

Tried in the fclane decks (cke at deskew code 32; the lane's own code moved it by +0.6 / -0.4 / +0.1 %
from these in the CI run):

| variant | tt | slow | fast |
|---|---|---|---|
| as committed | 49.6 | 48.4 | 51.0 |
| A: restoring inverter xi0 N 2.4u / P 4u (from 2u / 4u) | 50.8 | 50.3 | 51.9 |
| B: xi0 N 2.2u / P 4u | 50.2 | 49.3 | 51.4 |
| C: the amplifier at 1.5 times its widths (its wire estimates 1.25 times) | 49.7 | 49.0 | 51.1 |
| D: C and B | 50.3 | 50.0 | 51.5 |
| E: the amplifier at twice its widths (wire estimates 1.5 times) | 49.7 | 49.0 | 51.0 |
| F: C and xi0 N 2.1u / P 4u | 50.0 | 49.5 | 51.3 |

A stronger restoring inverter raises every corner, slow about 2.4 times as much as fast; the larger
amplifier raises slow alone, by 0.6 % at 1.5 times its widths and no more at twice. fast, whose
received clock is already 50.5 %, bounds what either can take: with the lane's own deskew codes C and
F would leave about 50.3 / 48.6 / 51.2 % and 50.6 / 49.1 / 51.4 % in the lane, inside the window by
0.1 to 0.6 %.

Not adopted: the clock-referenced generator that meets the pulse-width rows on its bench
(runs/pwgen-dll-nand-20261220) moves the forwarded clock's duty at the transmitter's output by about
3 % (45.4 to 45.9 % at fast, 47.9 to 50.9 % at slow), so the receiver's sizing is to be set against the
clock that generator sends, once it is in the slice. The finding that stays: at slow the receiver,
not the transmitter, takes the duty out of the window, through its amplifier's slow swing.
