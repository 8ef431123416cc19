# pwgen: a transmission-gate tree (x0 = de ? ep : en) puts 25 to 60 ps more on the complement path

Tried (2026-12-21, the scratch deck of note pwgen-wide-pmos-source.md, slow / tt / fast, codes 0 and 15):
the NAND tree (four NAND3 windows, two NAND2, two inverters, an output NAND2) replaced by x0 = de ? ep :
en and x1 = do ? en : ep (transmission gates on the static held bits), lp and ln through always-on
transmission gates of the same size, ga = NAND2(lp', x0), gb = NAND2(ln', x1), out = NAND2(ga, gb) =
lp.x0 + ln.x1: two logic stages instead of four, 134 MOS (138 with an off gate beside each matching
gate).

Seen (PW at out minus PW at the selects, % of the UI, code 0): +5 to +12 % in every case (slow), +2 to
+9 % with the off gates; at code 15 most bit-0 cases lost. At slow ep -> x0 took 34 to 54 ps and x0 ->
ga 87 to 103 ps, against lp -> lp' 31 ps and lp' -> ga 67 to 75 ps.

Cause: an early select drives one or two conducting gates, by the two held bits (ep feeds x0 when de =
1 and x1 when do = 0), so its load and edge depend on the data; the late selects drive one. The tree is
faster, but its complement path is neither matched nor data-independent.

Dropped: the NAND tree, whose selects each drive one top and one middle NAND3 input whatever the data,
stays (resized: note pwgen-slow-single-window.md).
