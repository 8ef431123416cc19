# pwgen: an e2-heavier bank split and a lower restoring trip point lose slow's top codes

Tried (2026-12-21, scratch copies of the pwgen bench through signoff sim, schematic, a few codes each;
the generator of runs/pwgen-r8-20261221 with bank unit 1.60u, whose UI1 cases rise faster than UI0's
with the code: at code 15 UI1 reads 4 to 7 % of the UI above UI0 at tt and slow, from the early line's
path from a rising ck edge, which the bank lengthens more than the path from a falling one: at slow
+128 against +103 ps from code 0 to 15, on e1 +28 / +17 and on e2 +59 / +37):

| variant | tt | slow | fast |
|---|---|---|---|
| bank 3 on e1 / 12 on e2 (bit 1 all on e2, bit 3 2 / 6; dummy bank 3 / 12) | code 15 75.9 .. 80.4 % | codes 14 and 15 lose cases (20 edges at 15) | code 15 74.1 .. 77.4 %: range short |
| bank 1 / 14 | not run | codes 13 to 15 lose cases | not run |
| first restoring inverters N 1.5u / P 1.5u (were 1.25u / 1.75u), both lines | codes 13 to 15 lose bit-0 cases | codes 13 to 15 lose bit-0 cases | code 15 loses UI1's bit 0 |
| the same N 1.75u / P 1.25u | not run | UI1's cases lost from code 0 | not run |

Seen: moving units to e2 brings UI0 and UI1 together at tt (code 15: 76.4 / 77.6 % for bit 1) but the
slow bit-0 windows then close too fast to pass, and fast loses range (e2's units move fast's edges less).
A lower trip point of e_r and l_r lengthens UI1's cases, not UI0's, and shortens the complement windows.

Kept: 5 on e1 / 10 on e2, restoring inverters 1.25u / 1.75u. What is left: the bank's difference
between the two ck edges (the cells' rising and falling response to a slow input), which sets slow's
largest step (UI1 bit 0, codes 13 to 15) and the smallest steps (UI0, bit 0 of the bank at the top codes).
