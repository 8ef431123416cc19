# pwgen r11a: tap 2 without its splitter's last stage moves bit 1 against bit 0 by 8 % of the UI at slow

Tried (2026-12-22, schematic; scratch copy of the pwgen bench with codes 0 and 15, through signoff sim,
runs q4-slow and q4-fast): the select stage of runs/pwgen-r11a-20261222, with tap 2 of each line (ta2,
tb2) stripped of its splitter's last inverters and cross-coupled pair (ta2p/ta2i and tb2p/tb2i drive
nothing once the gated selects o1, c0, o3, c2 come from the splitter nodes; the holder (d0, ta2p)
taken on o1 instead): 16 MOS fewer, 216 in all.

Seen (% of the UI, UI0 h0 / UI1 h0, bit 1 against bit 0):

| run | code 0 | code 15 |
|---|---|---|
| q4-slow (trimmed) | 45.5 / 45.6 against 50.7 / 50.7 | 74.9 / 75.1 against 86.0 / 85.2 |
| q5-slow (full splitters, otherwise the same) | 53.5 / 53.8 against 51.4 / 51.4 | 85.9 / 85.7 against 87.6 / 87.1 |
| q4-fast (trimmed) | 49.8 / 50.1 against 51.6 / 51.8 | 73.5 / 74.0 against 74.9 / 75.8 |

Probes (slow, code 0): with the trim, tap 2's closing c0 comes 33 ps earlier after the cell's edge
(233 against 266 ps), its opening o1 only 7 ps earlier (237 against 244 ps); at code 15 the gap grows
(240 against 272 ps, 243 against 250 ps).

Cause: bit 1 is closed at tap 2 by c0 and bit 0 opened there by o1; the inverter branch (ta2_b1) and the
pass-gate branch (ta2_b2) of the splitter lose different parts of their load when the last stage goes,
and without the cross-coupled pair nothing holds their edges together, so bit 1 loses what bit 0 does
not, by more as the tap cell's ramp slows with the code.

Fix taken: the four taps keep their full splitters (runs/pwgen-r11a-20261222, 232 MOS).
