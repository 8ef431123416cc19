# pwgen: at the lines the bank moves 1.05 to 1.21 times from fast to slow; the mux cuts the short complement pulses

Tried (2026-12-20, schematic, the generator and loop of runs/pwgen-dll-20261220; scratch decks run with
ngspice directly, one process each, plus the pwgen bench through signoff sim): (1) a line deck, the generator
with q held and its lines on a forced vbn (the bench's locked 592.5 / 679.9 / 863.1 mV at fast / tt / slow),
E = ck edge to ep at vdd/2, L = ck edge to lp (a replica line gave 1045.4 ps at 678.7 mV at tt, the loop
679.9 mV); (2) code runs of the bench at slow, codes 0, 6, 12, 15, from the locked vbn, each edge at out traced
back to ep or lp; (3) mux variants on those runs, then one bench run of a bank variant at the three corners
(the recorded netlists' tt bench run gave the recorded 48.0 / 76.0 / 2.67 / 1.30 again).

Seen at the lines (recorded netlist; code 0 -> 15, ps and % of the 500 ps UI):

| corner | E from ck rising (UI1's complement) | E from ck falling (UI0's complement) | L |
|---|---|---|---|
| fast | 528.9 -> 651.4: 122.5 (24.5 %) | 551.2 -> 682.1: 130.9 (26.2 %) | 816.1 / 815.4 |
| tt | 580.5 -> 716.4: 135.9 (27.2 %) | 590.1 -> 727.9: 137.8 (27.6 %) | |
| slow | 668.1 -> 816.0: 147.9 (29.6 %) | 658.1 -> 795.4: 137.3 (27.5 %) | 938.8 / 938.6 |

The falling-edge range moves 1.05 times from fast to slow, as the locked cells do (the loop leaves
the line 2.7 / 8.7 % long at fast / slow); the rising-edge range moves 1.21 times. At every corner
the step falls with the code (slow: 9.9 ps at 0 -> 1, 6.3 ps at 14 -> 15): at the lines the step
does not grow with the code at slow. Bank layouts at fast (E rising / falling range): all 15 units on
e1 101.9 / 109.1 ps, all on e2 113.7 / 83.7, bit 0 on e2 instead of e1 121.8 / 129.7 (slow 144.2 /
138.1), spread over three cells (early line 4, late line 6) 122.2 / 127.5, over four cells (5 and 7)
134.3 / 134.6 at fast but 177 / 140 at slow. One cell carrying the whole bank gives the least range.

Seen in the mux (slow, code runs of item 2). PW minus (ep - lp), in ps, for the cases UI0 bit 1 /
UI0 bit 0 / UI1 bit 0 / UI1 bit 1: code 0 +19 / +32 / +18 / +24, code 6 +46 / +48 / +27 / +37;
code 12 PW 124 (lost) / 74.8 / 97.6 / 95.3 %. The complement edge runs ep -> level 1 (me/mo, 82 to
98 ps) -> the data input of level 2 (mx, 103 to 117 ps) -> out (60 to 68 ps); the data edge lp -> the
matching stage (89 to 116 ps) -> the select of level 2 (38 to 84 ps) -> out. At slow ep, me/mo and mx
each take about 100 ps from 10 to 90 %: already at code 6 (about 180 ps at mx) mx
has not finished its swing when the next data edge comes, that data edge crosses early and the next
UI's PW grows (the step growing with the code); near 110 ps the pulse is lost (example, a level-1
variant at code 12: ep - lp 134 ps, 108 ps at mx, 56 ps at out). So the slow corner's failure is the
mux's bandwidth and the complement path's extra delay, not the bank.

Mux variants at slow, code 12 (the four cases, % UI; code 15 lost edges in each):

| variant | code 12 |
|---|---|
| level 1 and matching stage N 3u / P 6u | 80.7 / 83.5 / 69.8 / 80.9 |
| as above, level 2 4u / 8u, output inverter 3u / 6u | 121 / 78.3 / 74.9 / 87.7 |
| level 1 and matching 2.25u / 4.5u, level 2 2u / 4u | 116 / 83.4 / 77.1 / 80.9 |
| as the second, the splitters' last stages 4u / 8u | 82.9 / 82.5 / 74.6 / 81.5 |
| restoring chain and splitter doubled, level 1 and matching 2.25u / 4.5u | 79.6 / 88.5 / 75.6 / 77.2 |
| recorded mux, out loaded by 8 fF instead of vupe_txdrv | 124 / 74.6 / 96.8 / 95.0 |

Two other muxes (the generator at 115 and 141 MOS, against 139): both levels as transmission gates: at tt
code 0 bit 1 and bit 0 12 % apart, at slow 12 edges at code 12 (mx to out about 100 ps); a window mux (w = ep
xor lp from two AOI22, out from two tristates on w): all 20 edges at fast codes 0 and 15, 18 at tt code 15, 14
at slow codes 12 and 15 (w and its complement 30 to 40 ps apart, the last stage 80 to 120 ps at slow).

Bench run (signoff sim, pwgen, schematic, the three corners at once, 14.1 / 13.6 / 13.1 minutes of
one process each at fast / tt / slow): the recorded generator with the late line's fixed caps 1.35u
(from 1.96u), 156 devices:
- fast: 51.4 / 76.9 / 2.10 / 1.50 (the four rows met), codes 9 and 10 with 19 edges;
- tt: no figures: code 0 51.9..53.9, steps 1.3..2.6 up to code 11 (74.4..76.9 %), then 2.5..2.8,
  3.9..4.5 and 5.3..5.9 (code 14 86.4..90.1 %), code 15 with 16 edges and its UI1 cases lost;
- slow: no figures: code 0 52.1..57.4, UI1 bit 0 not measurable from code 5, edges lost from code 7.
The same growth as at slow appears at tt once the complement pulse falls below about 110 ps.

What is left: a mux whose complement path has no more stages than the data path and whose last nodes
swing in well under 100 ps at slow with a 100 to 125 ps pulse (the window mux, with w and its
complement aligned and a stronger last stage, is the nearest tried); then the bank: more range at fast
on the rising-edge latency (the four-cell spread gave it, with too much at slow) and a code-0 shift of
about 4 %. The fast corner's lost edges at codes 9 and 10 are not yet traced.
