# pwgen: the bank unit trades fast's longest code against slow's top step; 1.45u misses one row, 1.46u the other

Tried (2026-12-20, the pwgen bench through signoff sim, schematic, the three corners; the generator of
runs/pwgen-dll-nand-20261220 with its NAND-tree mux, skewed restoring inverters N 1.2u / P 1.8u, late fixed
caps 1.35u and bank switches 0.5u / 1.5u; the loop, driver and leaves as in runs/pwgen-dll-20261220),
with the bank unit cap_cmim 1.45u and 1.46u (tt run for 1.45u only). pw_min / pw_max / largest step /
smallest step in % of the UI:

| unit | fast | tt | slow |
|---|---|---|---|
| 1.45u | 53.33 / 74.92 / 2.13 / 1.00: pw_longest missed by 0.08 | 53.10 / 75.76 / 3.15 / 1.28 | 52.29 / 75.32 / 3.87 / 1.26 |
| 1.46u | 53.35 / 75.15 / 2.15 / 1.01 | not run | 52.31 / 75.90 / 4.02 / 1.26: pw_step missed by 0.02 |

Seen: the smallest code-15 case is UI1 bit 1 at fast (74.92 / 75.15) and UI0 bit 0 at slow and tt;
the largest step is slow's UI1 bit 0 from code 14 to 15 (78.85 -> 82.72, then 79.29 -> 83.30), where
the steps had been 1.7 to 3.0 up to code 14. At slow the bit-0 cases stretch at the top codes: the
high complement pulse before them (134 to 142 ps at the lines in the scratch deck) comes out of the mux short of the rail,
so the next data edge crosses vdd/2 early. In the scratch deck the same step was 3.9 (1.45u) and 4.1
(1.46u), and with the skew N 1.15u / P 1.85u 5.45 (fast and tt then met: 52.5 / 75.5 and 52.6 /
75.0); with N 1.25u / P 1.75u slow's UI1 bit 0 was lost from code 13 while fast's code 15 rose to
76.2. Longer switches (2.0u, unit 1.5u, skew 1.15u / 1.85u, scratch) took slow's top step to 3.5 but tt's code 15 down to 74.1:
they make UI1's range larger than UI0's at tt and slow (tt 1.45u: UI0 bit 0 25.5 %, UI1 bit 0 31.5 %).

What it means: the design has about 0.1 % of the UI to spare between fast's longest code and slow's
top step, because two things the bank cannot fix remain: the four cases part by 4 to 7 % of the UI
(evenodd 4.7 / 5.2 / 7.4 % at fast / tt / slow: the lines' UI0 and UI1 ranges differ), and at slow
the mux stretches bit 0 once its complement pulse falls under about 135 ps. A 1.455u unit, the middle,
met the four rows at the three corners (fast 53.34 / 75.04 / 2.14 / 1.00, tt 53.11 / 75.93 / 3.21 /
1.27, slow 52.30 / 75.60 / 3.94 / 1.26: runs/pwgen-dll-nand-20261220) with 0.04 and 0.06 to spare. The next steps: UI0 and UI1 alike at the lines (each line
with an even number of cells, or the bank split by rising and falling node rather than by cell), and
faster splitter outputs ep / ln (105 ps 10-90 % at slow against 70 to 85 ps for en / lp).
