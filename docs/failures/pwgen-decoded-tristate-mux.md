# pwgen: four decoded-window tristates on one node rise in 210 ps at slow; a static NAND tree passes the pulses

Tried (2026-12-20, scratch deck, not committed: the generator alone on the bench's locked vbn, 863.1 mV
at slow, vbp from a copy of the loop's mirror, q from vupe_txmux, out loaded by vupe_txdrv, vupe_pad and
1 pF; the lines, splitters and latches of runs/pwgen-dll-20261220; one ngspice process): the mux of the
fifth attempt replaced by one level. Each window W0 = lp.ep, W1 = lp.en, W2 = ln.en, W3 = ln.ep is
decoded by a NOR2 (w, for the NMOS enable) and a NAND2 (wb, for the PMOS enable), the turn-on input
next to the output in both; four tristate inverters (enable next to mx, held bit at the rail, N 2u /
P 4u) meet on mx, which drives an inverter (2u/4u) to out. 147 MOS. Both kinds of edge cross the same
three stages.

Seen (slow, % of the UI, cases UI0 bit 1 / UI0 bit 0 / UI1 bit 0 / UI1 bit 1):
- code 0: 40.4 / 42.8 / 40.0 / 40.8 (the recorded mux: 47.3 / 49.8 / 45.1 / 46.8): the complement path
  no longer lags;
- code 12: 78.6 / lost / lost / lost, 18 edges; code 15: 16 edges.
- at code 12 the window decode is fast (ep -> w3 61 ps, lp -> w0 65 ps, w/wb 10-90 % in 50 to 120 ps),
  but mx rising (the PMOS branch, two 4u in series into the drains of all four branches and the
  output inverter's gate) takes 211 ps from 10 to 90 %, falling about 70 ps; w3b -> mx 99 ps against
  w0 -> mx 65 ps, so a 147 ps complement window left a 75 ps pulse at out.
- branches N 1.5u / P 6u, output inverter 1.5u / 3u, NAND2 N 3u, NOR2 P 3u: code 12 44.2 / lost /
  lost / 42.8, 16 edges (wider PMOS adds as much drain to mx as it adds drive).

What it means: one node with four branches has the self-loading the three-high stack of
pwgen-stacked-mux.md had, less one device; at slow it cannot swing in a 100 to 150 ps window. The
windows are better merged by static gates of fan-in two (the tree in runs/pwgen-dll-nand-20261220), where
no node carries more than two pull-ups.
