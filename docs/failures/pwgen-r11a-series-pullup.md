# pwgen r11a: gated openings with a two-high pull-up in the select stage leave bit 1 17 % of the UI longer than bit 0 at slow

First of the two variants of round 11 (the third recorded attempt on the two-line generator of
runs/pwgen-r9-20261222, after rounds 9 and 10).

Tried (2026-12-22, schematic; scratch copies of the pwgen bench with codes 0 and 15, a 40 ns lock run and
node probes, through signoff sim, runs q1-slow and q1-tt): round 9's lines, taps, bank and latches; the
held bit taken out of the select stacks and folded into a NOR2 beside each tap's last splitter
inverter (o0 = ta1p.d0, o1 = ta2p.d0b, o2 = tb1p.d1, o3 = tb2p.d1b; PMOS 5u + 5u, the bit's PMOS at
vdd); x0 = not(o0.ta2i + o1.tb1i) with two-high NMOS 3u (gated opening on top, the closing select at
the bottom, so no clamp is needed), its pull-up two branches of two PMOS 4u in series (the other
window's gated opening at vdd, static while this window closes; the closing select at x0) and a 0.3u
holder; x1 the same; out = NAND2 as in round 9. 216 MOS.

Seen:
- tt: every code kept (24 edges), but bit 1 against bit 0 54.8 / 43.1 % at code 0 and 88.2 / 78.2 %
  at code 15 (asym_10 11.7 %);
- slow: code 0 bit 1 58.3 / 57.7 %, bit 0 41.1 %, UI1's bit-0 cases not measured; code 15 lost;
- probes at slow, code 0 (UI 6, bit 1): the opening ta1p -> x0 falling 71 ps (10-90 % 92 ps), x0 ->
  out 67 ps; the closing ta2i -> x0 rising 110 ps with a 242 ps 10-90 % time, x0 -> out 78 ps. At code
  15 the complement window at the selects is 76 ps (ta2i falling to tb1p rising) and x0 does not rise
  before x1 falls.

Cause: the rising x is still two PMOS in series (one static, one switching) into x's junctions (two
NMOS and two PMOS drains, the holder) and the NAND2's 10u of gate: the closing is as slow as round 9's
AOI33 (119 ps), while the opening got faster, so bit 1 (opened by a fall of x, closed by its rise)
grew and bit 0 shrank.

Fix taken (the next variant, runs/pwgen-r11a-20261222): the held bit folded into the closing select too
(c0 = ta2i + d0b etc., a NAND2 on the tap's inverter node with the bit's NMOS at vss), so that every
rising x is one PMOS on a gated closing.
