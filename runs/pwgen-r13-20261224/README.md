# Round 13 of the pulse-width generator: the bank locked at code 15 (2026-12-24)

Schematic runs through `signoff sim`, one bench run a core, run folders not kept. Bench pwgen as committed with
this round (both generators of the slice on one vupe_pwdll, the data lane's 16 codes, eight cases a code),
except where a run says "codes 0, 14, 15" (a scratch copy of the bench that runs those three codes only, with
the lock run 140 / 200 ns at 1.2-1.26 / 1.14 V). Corners: tt; slow = ss, 1.14 V, 105 C, wcs passives; fast = ff,
1.26 V, -20 C, bcs passives; "ff hot" = ff with bcs passives at 105 C; "ss cold" = ss with wcs passives at
1.14 V and -20 C. Figures in % of the UI: code 0's longest case / code 15's shortest case / largest step.

## The variants

| run | replica line | bank switches; unit areas | cell sources | Xn4 | other |
|---|---|---|---|---|---|
| a-* | six banked cells at code 15 | 0.35..0.5u / 3u; round 12c's | 6u / 12u | 2.6u | the rest as round 12c |
| r13a-*, r13c-* (codes 0, 14, 15) | as a | 0.5u / 0.13u; round 12c's | 9u / 18u (a), 6u / 12u (c) | 2.6u | |
| r13d-*, r13e-* (codes 0, 14, 15) | as a | 0.5u / 0.13u; round 12c's sides x 0.85 | 9u / 18u | 3.6u / 4.4u | preset 0.78 of vdd |
| r13f-*, r13g-* (codes 0, 14, 15) | as a | 0.5u / 0.13u; sides x 0.92 | 9u / 18u | 3.38u / 3.2u | preset 0.78 of vdd |
| r13h-* | as a | 0.5u / 0.13u; sides x 0.92 | 9u / 18u | 3.38u | bench with the per-period relock and comp15_swing_pct |
| f338-* | as a | 0.3u / 0.13u per unit; one unit 1.06u, m = 1, 2, 4, 8 | 12u / 24u | 3.38u | XOR gates, buffers and out inverter in two fingers, out N 2.5u / P 4.25u |
| g2-* | as a | 0.3u / 0.13u per unit; bit 0 1.26u, bit 1 2 x 1.128u, bit 2 4 x 1.055u, bit 3 8 x 1.017u | 9u / 18u | 3.38u | f338's output stage; the pump's reference rppd 0.5u x 19.3u (1.5 times the current) |
| g3b-* | as g2, the pump as before (the netlists committed with this round) | | | | bench pwgen on KLU, lock run 160 / 240 / 120 ns |

## Results

| run | tt | slow | fast | ff hot, 1.14 V | ff hot, 1.26 V | ss cold |
|---|---|---|---|---|---|---|
| a-* | 46.99 / 69.49 / 2.39 | 48.12 / 70.57 / 2.39 | 47.50 / 69.90 / 2.50 | 50.18 / 69.43 / 2.60 | no figure: lock run (80 ns) not settled, creep -4.76 mV | no figure: the lock run's slope measure (preset 36 mV above the lock) |
| r13c (locks) | vbn 646 mV | | | vbn 540 mV | | vbn 901 mV, line 1065 ps: not reached |
| r13a (codes 0, 15, UI0 bit 1) | 37.9 / 70.1 | vbn 795 mV at the preset, line 1038 ps | 39.9 / 70.7 | 40.2 / 69.8 | | 36.7 / 70.5 |
| r13d (same) | 54.2 / 80.1 | 51.1 / 84.5 | | 56.9 / 79.3 | | 51.2 / 86.5 |
| r13f (all eight cases) | 48.9 / 76.6; 14 to 15 2.3 | 47.0 / 77.4; 14 to 15 up to 4.0 | 51.5 / 77.7 | 51.1 / 76.0 | 53.0 / 78.1 | 46.4 / 77.3; 14 to 15 up to 4.1 |
| r13h | 48.84 / 76.60 / 2.71 | 47.46 / 78.43 / 4.49 (missed); swing 88.9 % | 51.51 / 77.66 / 2.45 | 51.12 / 76.03 / 2.32 | 52.92 / 78.04 / 2.36 | 46.66 / 77.87 / 4.48 (missed); swing 90.9 % |
| f338 | lock: creep -1.13 mV at 120 ns | lock: creep -2.62 mV at 200 ns | 51.67 / 78.84 / 4.89 (code 7 to 8, missed) | | lock: line 940 ps at 120 ns | |
| g2 | lock: relock 71 ns, creep -0.03 mV | | lock: relock 45 ns | | lock: relock 65 ns | Sparse: no operating point |

Bench pwdll (case 0, the settled supply with the clock held low): r13h at slow 0.25 % at 120 ns (the line at
the preset 954 ps); r13h at ff hot, 1.26 V 1.58 %; f338 at ff hot, 1.26 V 9.67 % (the line's delay fell as vbn
fell below about 0.36 V); g2 at tt / slow / fast 0.14 / 1.59 / 0.79 % (at slow the line went on from 1000 to
1015 ps between 64 and 112 ns: the 1.5 times pump current moved the loop's static error there).

The committed round, g3b-* (bench pwgen as committed; code 0 / code 15 / largest / smallest step, code 15's
smallest complement swing in % of vdd; the loop's relock and creep):

| run | figures | swing | asym_10 / evenodd | lock: vbn, static error, relock, creep |
|---|---|---|---|---|
| g3b-tt | 48.26 / 76.98 / 2.21 / 1.50 | 102.5 | 0.23 / 0.20 | 529.8 mV, -0.21 %, 98 ns, -0.03 mV |
| g3b-slow | 46.98 / 77.98 / 2.62 / 1.30 | 99.0 | 0.31 / 0.21 | 710.6 mV, +1.26 %, 193 ns, -0.49 mV |
| g3b-fast | 50.87 / 77.73 / 2.00 / 1.59 | 103.2 | 0.18 / 0.20 | 457.1 mV, -0.89 %, 59 ns, -0.01 mV |
| g3b-fast at 105 C, 1.14 V | 50.39 / 76.29 / 1.88 / 1.51 | 102.5 | 0.12 / 0.25 | 424.6 mV, -1.00 %, 94 ns, -0.00 mV |
| g3b-fast at 105 C, 1.26 V | 51.73 / 77.78 / 1.98 / 1.48 | 102.3 | 0.17 / 0.21 | 414.8 mV, -1.35 %, 87 ns, -0.36 mV |
| g3b-slow at -20 C | 46.21 / 77.29 / 2.64 / 1.21 | 101.5 | 0.32 / 0.25 | 677.1 mV, +0.86 %, 170 ns, -0.19 mV |

Every row met at the six, code 15 within 76.29 to 77.98 % (round 12c: 72.83 to about 83 %). Not run: the
other seven crossings of 1.14 / 1.26 V and -20 / 105 C with tt, ss and ff devices (tt at all four, ss at
1.26 V, ff at 1.14 V and -20 C; `make pwgen-crossings`), and bench pwdll at the crossings on this line.

Trial after the CI run of 595345d (the lane at slow stopped at code 15's records, shortest complement 106.4 ps):
Xn4 at 3.3u, runs g4-* (not committed): slow 46.40 / 77.28 / 2.50 / 1.30, swing 100.1 %, shortest complement
110.6 ps; ff at 105 C, 1.14 V 49.77 / 75.68 / 1.89 / 1.50, swing 102.6 %. Bench lane on it: at fast its lock
deck did not lock at 120 ns (creep -7.0 mV, run g4-lane-fast); at tt and slow stopped by hand before their ends.

## Scratch decks (not kept)

- The cells alone: a chain of eight banked cells on a fixed vbn (vbp from the loop's mirror), with the bank on
  and off, swept over vbn at each corner: the vbn at which a cell is 166.7 ps, code 0's cell there, the
  cell's delay at vbn 0.9 V and its slope. Round 12c's cell with its 2.6u cap at 125 ps: slope at slow
  0.18 ps a mV a cell; the banked cell with 9u sources: 0.17 (round 12c's areas) and 0.24 to 0.27 (the
  committed areas, 9u to 12u sources); the cell at 0.9 V 143 ps at slow against 166.7.
- The generator alone (one vupe_tx) on DC vbn / vbp at each corner's lock, codes 0 and 15: the taps (ta1p,
  ta2p, tb1p, tb2p) against out (run r13h-diag and its variants): code 15's complement at out against that
  between the taps 8.5 / 11.4 ps narrower (out low / high) at slow, within 3.2 ps at tt, on r13h's output
  stage; 2 ps on the committed one. The taps' ta2p - ta1p at code 15 382 to 393 ps over the six corners.
- The lock run's operating point alone at ss, 1.14 V, -20 C on the g2 netlists: Sparse failed in every
  stepping (gmin 1e-10, gminsteps / srcsteps 50, gear tried), KLU found it in dynamic gmin stepping at all six
  corners; `option klu` in the control section does not change the solver of a parsed circuit.

## Round 13b: the loop's vbp mirror and capacitor, Xn0 and Xn4 (after the lane benches on round 13)

Why: on round 13 the lane's lock deck at fast did not lock (docs/failures/lane-lock-fast-r13.md) and the lane
at slow stopped at code 15's records (shortest complement 106.4 ps). Scratch decks of the lane's lock circuit
at fast with vbn held by a source (2026-12-24) found the replica's falls about 20 ps a cell slower than its
rises there and r7's low phase squeezed; vupe_pwdll's vbp mirror xmnbp 8.2u (against 9u) balances them
(the note's figures). The loop capacitor was halved at the same time (0.75 pF). Runs as above, one bench
run a core, the machine shared by up to twelve runs; the lock run 180 / 120 / 100 ns at 1.14 / 1.2 / 1.26 V
for h2-*, 180 / 100 / 80 ns for f-* (the bench as committed).

| run | change against round 13 (g3b) | tt | slow | fast | ff hot, 1.14 V | ff hot, 1.26 V | ss cold |
|---|---|---|---|---|---|---|---|
| h2-* | mirror 8.2u, loop cap 0.75 pF, Xn4 3.3u | 46.84 / 75.52 / 2.24 | 46.41 / 77.40 / 2.52 | 48.18 / 74.83 / 1.94 (missed) | 48.41 / 74.26 / 1.87 (missed) | 48.18 / 74.00 / 1.91 (missed) | 45.52 / 76.57 / 2.53 |
| k1-*, x1-*, x2-* | h2 with Xn0 3.6u / 2.0u / 1.6u | | 78.40 / 76.95 / 76.68 (code 15) | | x2: 74.22 | 74.01 / 74.10 / 74.10 (code 15) | x2: 76.00 |
| x3-* | h2 with Xs 1.6u | | 75.85 (code 15) | | | 72.79 (code 15) | |
| k4-* | h2 with the pump's sink 4.0u | | 75.99 (code 15), static error +0.10 % | | | 73.14 (code 15), static error -2.41 % | |
| f-* (committed) | h2 without Xn0's cap, Xn4 3.42u | 47.49 / 76.12 / 2.20 | 46.89 / 77.33 / 2.48 | 48.99 / 75.85 / 1.96 | 49.13 / 75.11 / 1.89 | 49.04 / 75.02 / 1.89 | 45.98 / 76.56 / 2.52 |

Lock runs only (bench pwgen killed after its lock run; the loop's static error, % of the period, at ff hot
1.26 V / tt / slow): h2 -1.24 / -0.21 / +1.55; a banked cell ahead of r1 and after r7 (sym) -0.71 / +0.55 /
+1.37 (slow's creep -1.31 mV at 180 ns); the pump's sources and mirrors at L 3u (p1) +0.32 / +1.59 / +4.28;
steering switches P / N 2u / 2u (s1) -1.93 / -0.68 / +0.97, 4u / 4u (s2) -3.03 / -1.40 / +1.75, 4u / 2u (s3)
-1.75 / -0.44 / +1.82. None kept.

The committed round, f-* (code 0 / code 15 / largest / smallest step; code 15's smallest complement swing
and shortest complement; the loop):

| run | figures | swing, shortest complement | asym_10 / evenodd | lock: vbn, static error, relock, creep |
|---|---|---|---|---|
| f-tt | 47.49 / 76.12 / 2.20 / 1.49 | 103.0 %, 116.5 ps | 0.23 / 0.16 | 538.3 mV, -0.23 %, 68 ns, -0.20 mV |
| f-slow | 46.89 / 77.33 / 2.48 / 1.30 | 100.4 %, 110.7 ps | 0.29 / 0.19 | 720.2 mV, +1.55 %, 115 ns, -0.23 mV |
| f-fast | 48.99 / 75.85 / 1.96 / 1.65 | 102.6 %, 117.8 ps | 0.25 / 0.21 | 466.6 mV, -0.93 %, 41 ns, -0.004 mV |
| f-fast at 105 C, 1.14 V | 49.13 / 75.11 / 1.89 / 1.57 | 102.5 %, 121.9 ps | 0.12 / 0.15 | 436.0 mV, -0.88 %, 65 ns, -0.001 mV |
| f-fast at 105 C, 1.26 V | 49.04 / 75.02 / 1.89 / 1.53 | 102.5 %, 121.6 ps | 0.16 / 0.25 | 430.6 mV, -1.24 %, 54 ns, -0.14 mV |
| f-slow at -20 C | 45.98 / 76.56 / 2.52 / 1.18 | 102.8 %, 114.0 ps | 0.22 / 0.20 | 686.3 mV, +0.98 %, 108 ns, -0.13 mV |

Every row met at the six; code 15 within 75.02 to 77.33 %, with 0.02 and 0.11 % to spare with ff devices at
105 C. Bench lane on round 13b: at fast on h2's generator (Xn4 3.3u, Xn0 2.6u; lock deck 100 ns) run
h2-lane-fast: the lock deck relocked at 42 ns (creep -0.055 mV), 0 errors of 282 bits, eye 0.741 UI / 638
mV, model agreement 1.9 %, 6.47 pJ/bit, 105.1 CPU minutes; at slow on f's, run f-lane-slow: code 15's pulse
records within 0.48 % of their peaks over their last UI (the check that stopped round 13 there).

The other seven crossings on round 13b (runs c-*, bench pwgen as committed, 2026-12-24, stopped by hand in
their code runs at the session's end, so no pulse-width figure): their lock runs (vbn, the line, relock,
creep): tt, 1.14 V, -20 C 559.8 mV, 1000.8 ps, 71 ns, -0.001 mV; tt, 1.14 V, 105 C 537.6 mV, 998.9 ps, 102 ns,
-0.021 mV; tt, 1.26 V, -20 C 541.3 mV, 996.9 ps, 55 ns, -0.38 mV; ff, 1.14 V, -20 C 473.4 mV, 995.3 ps, 49
ns, -0.001 mV; not settled in the 80 ns that the bench gives 1.26 V: tt, 1.26 V, 105 C (creep -5.9 mV), ss,
1.26 V, -20 C (-6.4 mV), ss, 1.26 V, 105 C (line 961 ps, creep -13.9 mV). The bench picks its lock run by
the supply alone; those three need a longer one.

Run m-tt (`signoff sim signoff/vupe.toml pwgen --corner tt` on 196abb8, 2026-12-24, which ran the rows' crossings
at tt too; the same deck as 859d79a's but for its tlockset parameter): tt, 1.14 V, 105 C 47.91 / 75.77 / 2.13 /
1.51, code 15's smallest swing 102.3 %, shortest complement 118.1 ps, asym_10 / evenodd 0.21 / 0.16, lock 537.6
mV, -0.11 %, 102 ns, -0.021 mV: every row met at this crossing. tt at 1.2 V reproduced f-tt to the last digit;
tt, 1.26 V, 105 C did not settle in its 80 ns lock run again (creep -5.9 mV). Four runs side by side took 129 CPU
minutes (about 32 a run, the machine shared). The other six crossings with a 180 ns lock run (`make
pwgen-crossings`, tlockset) were started on 3e506cc (its bench as 859d79a's) and stopped by hand after about 18
minutes for the CI run of 859d79a: no figure.

Runs x-* (2026-12-25, on fcd73c4, whose bench pwgen and netlists are 859d79a's): the other six crossings, each
`signoff sim signoff/vupe.toml pwgen --corner C --at vdd=V --at temp=T --at tlockset=1.8e-7` in its own
folder, six side by side with bench pwdll on the other two cores; each 35 to 37 CPU minutes (35 to 37 minutes
of wall time). Code 0 / code 15 / largest / smallest step; code 15's smallest complement swing and shortest
complement; the loop:

| run | figures | swing, shortest complement | asym_10 / evenodd | lock: vbn, static error, relock, creep |
|---|---|---|---|---|
| x-tt, 1.14 V, -20 C | 47.34 / 75.91 / 2.20 / 1.41 | 103.3 %, 117.4 ps | 0.14 / 0.14 | 559.8 mV, +0.08 %, 71 ns, -0.001 mV |
| x-tt, 1.26 V, -20 C | 47.43 / 76.51 / 2.21 / 1.51 | 103.5 %, 114.8 ps | 0.19 / 0.24 | 541.3 mV, -0.32 %, 55 ns, +0.004 mV |
| x-tt, 1.26 V, 105 C | 47.67 / 75.90 / 2.14 / 1.59 | 102.1 %, 117.5 ps | 0.24 / 0.16 | 514.1 mV, -0.70 %, 74 ns, -0.001 mV |
| x-ss, 1.26 V, -20 C | 45.84 / 76.49 / 2.45 / 1.26 | 103.1 %, 115.1 ps | 0.18 / 0.20 | 628.1 mV, +0.03 %, 80 ns, -0.001 mV |
| x-ss, 1.26 V, 105 C | 46.43 / 76.20 / 2.36 / 1.33 | 102.3 %, 116.1 ps | 0.26 / 0.14 | 626.8 mV, 0.00 %, 120 ns, -0.089 mV |
| x-ff, 1.14 V, -20 C | 48.94 / 75.78 / 1.96 / 1.66 | 103.4 %, 118.6 ps | 0.15 / 0.19 | 473.4 mV, -0.47 %, 49 ns, -0.001 mV |

Every row met at each of the six, with 0 edge errors and the known-answer checks passed. With runs f-* and
m-tt that is all twelve crossings of 1.14 / 1.26 V and -20 / 105 C with tt, ss and ff devices (five of them
are runs f-*: f-slow, f-fast, f-slow at -20 C and f-fast at 105 C at both supplies): code 0 at most 49.13 %
(f-fast at 105 C, 1.14 V), code 15 at least 75.02 % (f-fast at 105 C, 1.26 V), steps 1.18 to 2.52 %,
monotonic at each.
