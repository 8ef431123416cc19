# pwgen r11b: the transmission-gate XOR leaves a runt at slow's code 15 until its buffers and gates are widened and the bank trimmed

Tried (2026-12-22, scratch copies of the pwgen bench of runs/pwgen-r9-20261222, codes 0 and 15, 30 ns
lock run, node probes, through a scratch configuration of signoff sim, schematic; runs s7, s11 to s13):
the edge-set latches P and Q of note pwgen-r11b-latch-history.md (with its clamps from s11 on) and xn =
not(P xor Q) by four transmission gates, out = not xn; side cell 2.5u (s11) and 2.6u (s12, s13).

Seen (slow, code 15; the complement window ta2 -> tb1 at the taps' selects; xn's lowest level in that
window; edges counted at out in one pattern period, 24 expected):

| run | buffers (first / second inverter) | XOR gates | out inverter | bank unit (bits 2, 3 / 0, 1) | window | xn low | edges |
|---|---|---|---|---|---|---|---|
| s7 | one inverter N 2u / P 4u | N 1.5u / P 3u | N 2u / P 4u | 1.96u / 2.1u | 110 ps | 0.37 V | 15 |
| s11 | N 1u / P 2u, N 3u / P 6u | N 1.5u / P 3u | N 2u / P 4u | 1.96u / 2.1u | 88 ps | 0.20 V | 14 |
| s12 | N 1.5u / P 3u, N 5u / P 10u | N 2.5u / P 5u | N 1.5u / P 3u | 1.96u / 2.1u | 92 ps | 0.06 V | 16 |
| s13 | as s12 | as s12 | N 1.5u / P 3u | 1.91u / 2.05u | 96.5 ps | 0.06 V | 22 |

In s11 the two latches kept the window (Q crossed 88 ps after ta2p, P 92 ps after tb1p), the second
buffers' outputs rose in 60 ps 10-90 % and xn fell in 90 ps, so xn was pulled back up before it
reached 0.2 V; in s12 and s13 xn fell in 60 ps and reached 0.06 V, and out peaked at 0.85 to 0.91 V. In
s13 the two lost edges were the bit-1 complements (low pulses at out): at code 0 bit 1 was 2.2 % of the
UI longer than bit 0 (53.7 against 51.4 %), so its complement was 11 ps shorter.

Cause: xn carries the drains of four gates and is driven through one of them from a buffer; below about
95 ps the window is shorter than xn's swing at slow. The bank's range at slow is about 30 % of the UI
against 24 % at fast (note pwgen-r9-bank-range-corners.md), so fast's pw_max sets the smallest bank and
slow then has the shortest windows.

Fix taken (runs s14-slow, s14-fast; the netlist of runs/pwgen-r11b-20261222): s13 with the out inverter's
NMOS 2u (P 3u): bit 0 is then 1.8 % (slow) and 0.9 % (fast) longer than bit 1 and every complement at
slow's code 15 is kept (24 edges); fast's code 15 76.4 %.
