# pwgen: the bank's rising and falling ranges move apart by corner; a 5 / 10 split with bit 0 and bit 1 on different nodes is not monotonic

Tried (2026-12-21, the scratch deck of note pwgen-wide-pmos-source.md, cells N 6u / P 12u, the loop's
locked vbn 490 / 557.5 / 691 mV at fast / tt / slow): the bank (NMOS bottom-plate switches 0.5u / 1.5u)
spread over e1 and e2 in several ways; the early select ep's delay from code 0 to code 15 from ck
rising (UI1's complement) and from ck falling (UI0's complement), in ps:

| bank | slow rising / falling | fast rising / falling |
|---|---|---|
| all 15 units on e1 (unit 1.5u) | 150 / 72 | 90 / 113 |
| all on e2 | 69 / 114 | 68 / 85 |
| 8 on e1, 7 on e2 (each bit halved, bit 0 on e1) | 135 / 104 | 123 / 131 |
| 5 on e1, 10 on e2, unit 1.64u | 126 / 116 | 112 / 138 |
| the same, input inverter c0's NMOS 1.6u (from 2u) | 132 / 105 | 123 / 128 |
| the same, c0's NMOS 3u | 115 / 128 | 97 / 150 |

At slow a unit loads a rising node about twice as much as a falling one, at fast the other way on e1;
two nodes together give more than the sum. No split balances both corners: every unit moved to e2 moves
both corners towards the falling range. c0's edge rate moves the split as much as the bank does.

Also seen: with bit 0 (1 unit) on e1 and bit 1 (2 units) on e2, fast went down from code 13 to 14 (UI0
bit 1 76.45 -> 75.44 %, UI1 bit 1 74.86 -> 73.64 %): a unit on e1 moved more than one on e2. With each
bit split 1 : 2 as far as it goes (bit 0 on e2, bit 1 1 / 1, bit 2 1 / 3, bit 3 3 / 5) every step at fast
was 0.5 % or more. Bank switches 2.2u long (unit 1.75u, the split 7 / 8) parted fast's code 0 into UI0
56.9 % and UI1 47.4 %.

Taken: the 1 : 2 split with each bit divided as evenly as its units allow (the design of
runs/pwgen-margin-20261221).
