# The pulse-width generator, twelfth round (r12c): round 11b with the bank split evenly, 2026-12-22

The fourth recorded attempt at the pulse-width rows on the two-line generator (rounds 9, 10, 11, this
one). Round 11b (runs/pwgen-r11b-20261222) met the four rows at tt and fast and missed slow's largest step
(6.42 %): its bank's range between the taps at slow was 1.14 to 1.2 times fast's, so slow's code 15 opened
complements shorter than its output stage passes (docs/failures/pwgen-slow-top-step.md). This round keeps
round 11b's lines, taps, latches and output and changes the bank alone: each bit's units split evenly
between the two banked cells, no fixed cap on them, the side cell's cap 1.3u (2.6u), new unit sizes.

Result (schematic): the four rows are met at tt, slow and fast with 1 % of the UI to spare (pw_min at most
53.55 %, pw_max at least 76.46 %, every step 0.78 to 2.70 %), code 15 at 76.5 to 76.6 % at all three
corners. In the slice with the nine-stage driver (branch slice-r12) the lane is error-free at tt and fast;
at slow bench lane and bench model stop at code 15's pulse records; with the eleven-stage driver (branch
slice-r12-t11f, runs/txdrv-fast-20261222) bench lane at slow runs to its end (below).

## What is here

- vupe_pwgen.spice: the generator, 294 MOS (310 with m), 22 cap_cmim (38 with m), 24 wire estimates; its
  header gives the topology, which edges time which window, why the two UIs are alike, each size's reason
  and the figures. It is spice/vupe_pwgen.spice of branch slice-r12.
- pwgen.sp: bench/pwgen.sp as run: its two `lane state` / `lane record` blocks list this generator's 131
  nodes (262 in all) and are written by runs/pwgen-r11b-20261222/nodes.py (`python3 nodes.py NETLIST
  BENCH_IN BENCH_OUT`, the generator of those node lists, unchanged); nothing else changed from round
  11b's bench.
- Failure note of the round: docs/failures/pwgen-r12c-slope-insensitive-cells.md (what else was tried on
  the slow / fast range ratio: wider switching devices after the banked nodes, a higher tap-2 trip point).

## Runs

`taskset -c K signoff sim signoff/vupe.toml pwgen --corner C -j 1 --out build/r12c2-C` on branch slice-r12,
schematic, 2026-12-22 (run folders not kept); one ngspice thread on a core shared with other benches of
the machine (eight cores, nine to ten runs at a time): 23.3 / 22.0 / 22.8 CPU minutes and 25 / 26 / 50
minutes of wall time at tt / slow / fast (round 11b's took about 13 CPU minutes each on unshared cores).
PW in % of the UI as the bench prints it; UI lengths and complements at the generator's out.

| corner | pw_min / pw_max / largest step / smallest step | asym_10 / evenodd / history | UI0, UI1 (ps, over all codes) | complement_error | shortest complement at code 15 | latency | fc duty (code 8) |
|---|---|---|---|---|---|---|---|
| tt | 52.47 / 76.46 / 2.69 / 0.82 | 1.36 / 0.30 / 0.13 | 503.4 .. 503.9, 496.2 .. 496.6 | 1.50 % | 106.3 ps | 665.1 ps | 49.25 % |
| slow | 51.83 / 76.54 / 2.68 / 0.90 | 1.95 / 0.48 / 0.44 | 502.1 .. 504.3, 495.5 .. 497.8 | 1.55 % | 105.2 ps | 836.5 ps | 49.28 % |
| fast | 53.55 / 76.64 / 2.70 / 0.78 | 1.02 / 0.40 / 0.06 | 504.1 .. 504.6, 495.6 .. 496.0 | 1.54 % | 105.8 ps | 558.2 ps | 49.23 .. 49.25 % |

edge_errors 0 and known_answer_ok 1 at every corner. The loop (the bench's 60 ns lock run): relock 21.8 /
38.9 / 12.8 ns, creep -0.03 / -0.85 / -0.00 mV, ripple 3.35 / 3.42 / 3.55 mV pp, static error -0.47 /
+0.55 / -1.12 %. An earlier set of bank units (run r12c1, same bench, run log not kept) gave fast 53.56 /
76.74 / 3.02 / 0.67 and slow 51.85 / 76.69 / 2.77 / 1.10.

Against the targets of the round (the rows with 1 % of the UI to spare, and the generator's own):

| target | tt | slow | fast |
|---|---|---|---|
| pw_min <= 54 | met (52.47) | met (51.83) | met (53.55) |
| pw_max >= 76 | met (76.46) | met (76.54) | met (76.64) |
| every step <= 3 and >= 0.1 | met (2.69 / 0.82) | met (2.68 / 0.90) | met (2.70 / 0.78) |
| UIs within 5 ps of 500 | met (3.9) | met (4.5) | met (4.6) |
| UI0 against UI1 within 1 % | met (0.30) | met (0.48) | met (0.40) |
| bit 1 against bit 0 within 1.5 % | met (1.36) | not met (1.95) | met (1.02) |
| complement within 2 % of (100 - pw) | met (1.50) | met (1.55) | met (1.54) |
| code 15 near 76 to 78 % at every corner | 76.5 .. 78.0 | 76.5 .. 78.6 | 76.6 .. 78.0 |

## In the slice (branch slice-r12: the loop's lock deck in every deck that holds a vupe_tx)

`signoff sim signoff/vupe.toml lane --corner C -j 2 --out build/r12c2-lane-C`, schematic, 2026-12-22, two
cores each, shared as above.

| run | result |
|---|---|
| r12c2-lane-tt (63.2 CPU minutes, 48 minutes of wall time) | every lane row met: 0 errors of 283 bits; eye 0.736 UI / 626 mV at the slicer input; codes 13 / 55 / 22 / 23; model agreement 0.59 %; 5.66 pJ/bit; cke duty 49.87 %, cke to cko 493.5 ps; the loop 1307 uW on vddc; logic 0 failures, 15 lanes up, the bad lane down, 73.7 us |
| r12c2-lane-fast-klu | block runs passed (codes 15 / 54 / 22 / 22, opening 0.421 UI at 1e-12); the lane deck found no operating point on KLU (docs/failures/lane-fast-klu-operating-point.md) |
| r12c2-lane-fast (70.6 CPU minutes, 57 minutes of wall time) | the lane deck on the default solver after KLU found no operating point: 0 errors of 282 bits; eye 0.762 UI / 669 mV; codes 15 / 54 / 22 / 22, opening 0.421 UI at 1e-12; agreement 0.85 %; 6.47 pJ/bit; cke duty 49.97 %, cke to cko 496.7 ps |
| r12c2-lane-slow-80ns, r12c2-lane-slow (lock deck 80 / 160 ns), r12c2-model-slow | codes 0, 5, 8, 10 passed; code 15's pulse records 1.60 / 1.08 % off over their last UI (> 1 %), the bench stops (docs/failures/lane-slow-code15-short-complement.md) |

With the eleven-stage driver (spice/vupe_txdrv.spice of branch slice-r12-t11f), the same command, runs
t11f-*:

| run | result |
|---|---|
| t11f-lane-tt (66.5 CPU minutes) | every lane row met: 0 errors of 283 bits; eye 0.734 UI / 628 mV; codes 13 / 55 / 22 / 23; model opening 0.424 UI at 1e-12; agreement 0.85 %; 5.74 pJ/bit; cke duty 50.03 %, cke to cko 495.2 ps; logic 0 / 15 / 1 / 73.7 us |
| t11f-lane-slow (72.7 CPU minutes) | code 15's pulse records within 0.56 % over their last UI; 0 errors of 283 bits; eye 0.690 UI / 593 mV; codes 12 / 38 / 18 / 21; model opening 0.352 UI at 1e-12 (code 12); agreement 6.0 %; 4.88 pJ/bit; cke duty 47.19 %, cke to cko 465.6 ps |
| t11f-model-slow (52.4 CPU minutes) | eye_opening_1e12 0.3521 UI at slow (code 12; the row 0.30, its stretch 0.40) |
| t11f-lane-fast | block runs passed (code 15, opening 0.424 UI at 1e-12; the logic's codes 15 / 54 / 22 / 22); stopped in its lane deck (after KLU found no operating point, on the default solver) to free the cores for the CI run, which runs it |

cke's duty in the fclane deck at deskew code 32 (nine-stage driver): 49.86 / 46.84 / 49.93 % at tt / slow / fast (the clock
lane's generator gives 49.25 to 49.28 % at its out at every corner; the clock receiver takes 2.4 % off at
slow: signoff/pending cke-duty).

## What was run and what was not

- run: bench pwgen at tt, slow and fast on this netlist (r12c2-*); bench lane at tt, slow and fast and bench
  model at slow on branch slice-r12, and bench lane at tt and slow and bench model at slow on branch
  slice-r12-t11f (tables above); scratch decks of the failure note (pwgen-r12c-slope-insensitive-cells.md,
  runs s-*, not kept);
- not run: the history deck (pwhist.sp) on this netlist; mismatch; extraction; bench lane at fast with the
  eleven-stage driver to its end (the CI run does);
- not met: bit 1 against bit 0 within 1.5 % at slow (1.95); the lane at slow with the nine-stage driver
  (code 15's records, docs/failures/lane-slow-code15-short-complement.md).
