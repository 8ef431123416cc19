# pwgen r12c: wider switching devices after the banked nodes, or a higher tap-2 trip point, do not lower the slow / fast range ratio

Tried (2026-12-22, schematic, a scratch deck through `signoff sim` with a scratch configuration, runs
s-VARIANT-CORNER, not kept): one vupe_pwgen (both lines) behind vupe_txmux, loaded by vupe_txdrv,
vupe_pad and 1 pF, clock through kit inv_8, the bench's d0 / d1 patterns through kit buf_2, code bits
through kit inv_1, vbn / vbp from DC sources at the corners' locked values (556.9 / 688.2 / 490.1 mV and
471.3 / 291.2 / 605.5 mV at tt / slow / fast) through a kit rppd 1u x 2u with a 20u x 20u cap_cmim each.
Codes 0 and 15; "taps" = as falling to an4 falling, "splitters" = ta1p to ta2p rising, "out" = PW at the
generator's out averaged over the bench's eight cases; range = code 15 - code 0 (ps); ratio = slow / fast.
On round 11b's netlist the deck reads 1.18 / 1.24 / 1.42 (runs s-a-*), the bench's 1.14 to 1.2.

Variants, all with the bank split evenly between an2 and an3 and no fixed caps on them (run s-c1-*:
ratio 1.026 / 1.076 / 1.084 at the taps / splitters / out):
- c2: Xn3 and Xn4 (gated by an2 and an3) with switching devices N 4u / P 8u (were 2u / 4u), so that
  the starver limits the current earlier in a slow input edge;
- c5: the same at N 3u / P 6u on variant c4 (Xs's cap 1.3u, bank areas x 0.885);
- c6: c4 with the tap-2 restoring inverter's PMOS 2.5u (was 1.75u): a higher trip point on an4's fall.

| variant | code 0, taps, slow / fast | range taps | range splitters | range out | ratio taps / splitters / out |
|---|---|---|---|---|---|
| c1 (runs s-c1-*) | 215.5 / 223.3 | 143.5 / 139.9 | 149.3 / 138.7 | 151.3 / 139.5 | 1.026 / 1.076 / 1.084 |
| c2, 4u / 8u (s-c2-*) | 272.1 / 331.7 | 106.0 / 78.4 | 108.9 / 77.4 | 113.5 / 65.9 | 1.352 / 1.407 / 1.72 |
| c4 (s-c4-*) | 248.8 / 255.9 | 133.1 / 132.2 | 138.2 / 131.6 | 153.4 / 132.3 | 1.007 / 1.050 / 1.159 |
| c5, 3u / 6u (s-c5-*) | 274.5 / 314.1 | 112.7 / 100.8 | 116.3 / 100.7 | 135.5 / 103.2 | 1.119 / 1.156 / 1.312 |
| c6, tap-2 P 2.5u (s-c6-*) | 251.0 / 260.0 | 133.4 / 131.9 | 138.2 / 131.7 | 144.8 / 132.3 | 1.011 / 1.050 / 1.095 |

Seen: the wider switching devices add gate load on the banked nodes: code 0 grows by 57 ps at slow and
108 ps at fast (c2), fast's range shrinks much more than slow's, and at fast's code 15 the banked nodes
no longer finish their swing within the half period (an2 0.10 .. 1.15 V, an3 0.15 .. 1.03 V, against
0.06 .. 1.18 and 0.10 .. 1.15 in c1), so that an edge starts from the previous one's tail and lines a
and b part (taps 433.8 against 386.5 ps). c4's out ratio (1.159) is slow's code 15 at 81.7 % (complement
88 ps at out, shortened by the output stage). The tap-2 inverter's trip point moves both corners'
splitter figures alike (splitters minus taps 4.8 / -0.2 ps in c6, 5.1 / -0.6 in c4): the ratio stays
1.050.

Cause: what is left of the ratio after the even split and the removed fixed caps is mostly not the next
cell's slope: with the bank's cap_cmim areas divided by 1.1 at slow and by 0.9 at fast (a typical-corner
MIM on the bank alone, runs s-c1s-slow, s-c1f-fast) c1's out range is 143.3 / 144.4 ps, ratio 0.99. The
kit's MIM is 1.1 times typical at slow (cap wcs) and 0.9 at fast (bcs), while the locked replica cells'
node is only partly MIM (a 2.6u cap_cmim and MOS gate and junction loads), so the lock does not scale the
bank's delay by the same factor. Wider switching devices only add MOS load to the banked nodes (the
mechanism of their larger effect at fast was not analysed further).

Fix taken: none of c2, c5, c6. The round keeps 11b's cells (switching devices 2u / 4u, tap-2 inverter N
1.25u / P 1.75u) with the even bank and no fixed caps (c1), Xs's cap 1.3u (c4) and the unit sizes of the
netlist's header, and lands code 15 at 76.5 to 76.6 % at tt, slow
and fast with code 0's own corner shift (51.8 % at slow, 53.5 % at fast; bench pwgen, runs r12c2-*, header
of runs/pwgen-r12c-20261222/vupe_pwgen.spice).
