# pwgen r11b: the edge-set latch P flips 12 to 20 ps later when it has held its state for two UIs; the floating node under the tap device

Tried (2026-12-22, scratch copies of the pwgen bench of runs/pwgen-r9-20261222, codes 0 and 15, 30 ns
lock run, node probes, through a scratch configuration of signoff sim, schematic; runs s7 to s10): the
structure of note pwgen-r11b-aoi-xor-slow-edges.md with the XOR as four transmission gates (xn = P ? Q :
Qb and Q ? P : Pb on one node), then two-inverter buffers before it (s8 on), then a pulse chain whose
first inverter has a long NMOS (0.3u / 1u) and a short PMOS (s9 on: the pulse ends late, the restore is
quick), then the held-bit latches' inverters widened to N 1.5u / P 3u (s10).

Seen (PW, % of the UI, UI0 bit 1 h0 / h1, bit 0 h0 / h1, code 0):

| run | tt | slow | fast |
|---|---|---|---|
| s7 | - | 46.7 / 51.9 / 39.7 / 46.0 | - |
| s8 | 47.2 / 50.1 / 45.6 / 48.6 | 40.3 / 47.9 / 36.6 / 45.3 | - |
| s9 | 48.0 / 50.1 / 46.5 / 48.6 | 47.3 / 50.3 / 45.2 / 48.2 | - |
| s10 | - | 51.6 / 54.5 / 49.4 / 52.4 | 53.3 / 54.8 / 52.3 / 53.8 |

history_pct (h1 against h0) stayed 2 to 3 % at slow and 1.5 % at fast through s9 and s10. Probes (s7,
s9, slow): the Q latch flipped 81 / 66 ps after its tap (rise / fall) in every UI; the P latch flipped
at 81 / 67 ps in the h1 cases and at 93 / 84 ps in the h0 cases (P unchanged for 1000 ps before the
flip). In s8 the chain's first inverter (L 1u, both devices) had not restored the NMOS tail (0 V) when the
next pulse came: the pulse then began on the restore, not on the tap (fixed in s9 by the short PMOS).
Widening the held-bit latch's inverters (s10) left the figures as they were, so d0's settling was not it.

Cause: in each branch the node between the tap device (top) and the held bit's device floats whenever
that bit's device is off, and keeps the level it had at the branch's last pulse: the written node's
level (0 or vdd) if the bit was the same then, or vss if the bit has since changed. At the next pulse it
shares its charge (about 4 fF against the node's 25 fF) with the node being flipped, which is up to 30
% of the charge to the crossing at slow: the h0 and h1 patterns leave it at opposite levels.

Fix taken (run s11): a clamp on each such node, NMOS 0.5u to vss gated by the tap's falling select
(tXi: on until the tap edge) and PMOS 0.5u to vdd gated by tXp, so that both stack nodes are at their
rail before every pulse whatever the bit and its history. s11: slow 54.48 / 54.50 / 52.35 / 52.37,
fast 54.71 / 54.71 / 53.80 / 53.81 (history 0.05 %). 16 MOS more.
