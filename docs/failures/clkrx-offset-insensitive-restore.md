# clkrx: slicing the amplifier's output about its own mean (open)

Aim: cke's duty within 50 +- 1.5 % at tt, slow and fast for pulse-width codes 0, 5, 8, 10 and 15,
in the forwarded-clock lane as the lane has it (scratch decks of 2026-12-20: vupe_tx sending 1010
on the kit-driven clock, channel_15mm with its neighbours held low, vupe_fcrx, ckin into vupe_rx
at deskew code 32; duty of cke at vdd/2 over four periods after 5 ns at tt and fast, 7.5 ns at
slow, plus 2.2 ns for the deskew line).

Seen with the netlist as it stands (vref from vupe_refdiv; figures in vupe_clkrx's header):

| Corner | code 0 | 5 | 8 | 10 | 15 |
|---|---|---|---|---|---|
| tt | 51.80 | 51.70 | 49.58 | 46.39 | 51.99 |
| slow | 49.29 | 47.32 | 48.44 | 51.77 | 51.78 |
| fast | 51.92 | 51.95 | 51.04 | 46.80 | 51.62 |

The pad's mean moves with the code (559 .. 645 mV over codes and corners, against vref 601 / 571
/ 629 mV at tt / slow / fast), and the pad crosses its own mean at 48.7 .. 51.4 % of the period:
that part of the spread is the transmitter's and no receiver slicing at the mean removes it.
cke is 0.4 .. 1.1 % above ck (the deskew line). cke rising to cko rising: 459 .. 515 ps at tt,
467 .. 511 ps at slow, 465 .. 517 ps at fast (the same runs).

Tried, each in the same deck:
- xi0 at 3u/3u in place of 2u/4u (a lower threshold on oa): ck duty +7.3 % at slow, +4.6 % at tt
  (code 8): one size moves the corners apart, not together.
- the amplifier at 1.5 times its widths: ck duty at code 8 +0.7 % at slow, +0.1 % at tt; at twice
  its widths (wire estimates of nba, oa, spa, sna scaled by 1.5) about -1.8 % at slow and
  -0.5 % at tt against the next item alone; supply current of vupe_fcrx 0.32 / 0.36 / 0.43 mA
  (slow / tt / fast).
- oa AC-coupled (cap_cmim 3.5u x 3.5u) into xi0, whose input is biased through rppd 0.5u x 30u
  to vm, the self-biased point of a replica inverter (0.3u/0.6u, input tied to output) decoupled
  by cap_cmim 8u x 8u: the duty follows the pad's mean much less (slow codes 0 .. 10: 55.5 ..
  56.4 %; tt code 10 50.2 %, code 15 53.7 %; fast code 10 48.1 %), but slow sits 5 to 6 % high.
  With the replica at 1u/2u slow code 5 fell from 55.5 to 53.6 %; with that replica, rppd 0.5u x
  50u and the amplifier at twice its widths: slow code 5 52.5 %, tt code 10 49.9 %, fast code 10
  48.1 %, and xin's mean still moved from 577.6 mV at 5 ns to 585.3 mV at 10 ns (slow, code 5: too
  slow a start for the deck).
  With the replica at 2u/4u (the size of xi0), rppd 0.5u x 30u and the amplifier at twice its
  widths: slow code 5 51.2 %, but tt code 15 52.8 % and fast code 10 47.7 %; supply current of
  vupe_fcrx 0.34 / 0.40 / 0.51 mA (slow / tt / fast). The complete table of the first form is in
  the last section.
- vref from the pad's own mean: worse (the note "clkrx: vref taken from the pad's own mean made the
  duty worse").

Cause: the duty is set by three things at once: the pad's own duty about its mean (transmitter),
the pad's mean against vref, which the amplifier turns into duty with a sign and a size that
depend on the common mode too, and the receiver's own asymmetry, which is larger at slow where
oa's edges are slow (oa's duty at vdd/2 is 47.1 % at slow, code 8, with the pad 50.4 % about its
mean). No single size moves all three corners the same way.

Open: with the transmitter's present generator the pad's own duty spans 1.8 % over the codes at
tt and at fast, which leaves 1.2 % for the receiver and the deskew line over all codes. A
generator whose output no longer depends on the code at the source (its mean and its duty) leaves
only the receiver's own offset, which the AC-coupled restore with a full-size replica is the
next thing to centre. A loop that corrects ck's duty from ck and ckb was not tried: it must settle
within the 5 ns the decks give the forwarded clock.

cke's duty (%) with oa AC-coupled into xi0 and the 0.3u/0.6u replica, the amplifier at its present
widths, vref from the divider (same deck):

| Corner | code 0 | 5 | 8 | 10 | 15 |
|---|---|---|---|---|---|
| tt | 53.75 | 53.53 | 52.31 | 50.21 | 53.72 |
| slow | 56.38 | 55.53 | 55.58 | 55.89 | 55.89 |
| fast | 52.19 | 52.20 | 51.46 | 48.14 | 51.94 |

The spread over the codes falls from 5.6 / 4.5 / 5.2 % (tt / slow / fast) to 3.5 / 0.9 / 4.1 %;
at tt and fast it is still wider than the 3 % window, and the pad's own duty alone spans 1.8 %.
