# pwgen: widening the tree's pull-ups by 1u moves bit 1 against bit 0 by 10 to 16 % of the UI at slow

Tried (2026-12-21, scratch copies of the pwgen bench through signoff sim, schematic, slow, codes 0 and
15 only; the generator of runs/pwgen-r8-20261221 with bank unit 1.60u): the tree resized to pass slow's
short complement windows. In that generator a single window (W3, code 15) of 129 ps at the selects left
nw3 low for 164 ps, gb high for 138 ps without passing 1.003 V, hb low for 119 ps and out high for 96 ps
(stage delays nw down / up 50 / 86 ps, gb up / down 76 / 50, hb down / up 63 / 44, out up / down 64 / 41).

PW at slow in % of the UI, cases UI0 bit 1 h0 / h1, UI0 bit 0 h0 / h1, UI1 bit 1 h0 / h1, UI1 bit 0 h0 / h1:

| variant | code 0 | code 15 |
|---|---|---|
| recorded tree (NAND3 N 5u / P 2.5u, NAND2 P 2.5u, inverters 2.5u / 5u, out P 6u, legs 2u / 3.5u) | 52.3 52.3 51.8 52.2 51.8 51.8 52.2 51.7 | 75.7 76.2 79.5 80.6 81.2 80.6 86.7 85.6 |
| NAND3 P 3.5u, NAND2 P 4u, inverters N 4u, out P 8u | 59.9 60.0 44.2 44.6 59.3 59.4 44.4 44.0 | 83.6 84.5 70.1 70.9 89.1 88.6 76.7 75.8 |
| NAND2 P 3.5u only | 57.8 57.7 46.5 46.8 57.1 57.2 46.8 46.3 | 83.0 83.7 70.6 71.2 88.4 87.8 76.9 76.3 |
| NAND2 P 3.5u, NAND3 P 3.5u, inverters P 6u, out legs N 4.5u | 47.4 47.5 56.7 57.0 46.8 46.9 56.8 56.5 | six of eight cases lost |
| every stage 1.2 times (NAND3 6u / 3u) | 52.5 52.6 51.6 52.1 51.8 52.0 51.9 51.4 | 75.2 76.0 78.6 79.7 80.8 80.5 85.4 84.2 |

Seen: bit 1's PW is the time between a window's opening and its closing through the tree, bit 0's
between one window's closing and the next one's opening, so the tree's rise-against-fall difference
enters the two with opposite signs and twice: a pull-up 1u wider moves it by 25 to 40 ps. Scaling every
stage alike keeps the balance and gains only 1 % of the UI at code 15 (the top code's bit-0 stretch goes
from 4.4 to 3.4 % in UI0), for 20 % more gate on the selects.

What is left: the top codes' bit-0 stretch at slow (single windows of 100 to 130 ps through four
stages); a tree of fewer stages, or one whose stages are each balanced and fast, not a single resize.
