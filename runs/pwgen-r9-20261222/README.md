# The pulse-width generator, ninth round: two copies of one delay line, each UI timed by its own line's rising-clock wave, 2026-12-22

Not yet the slice's (the lane's and the block runs' decks hold no vupe_pwdll and no `.ic` of its bias).
The goal of this round: each UI's data edge and complement edge timed by edges of one direction through
devices that are copies of each other, so that the two UIs differ by mismatch only, with the four
pulse-width rows met with 1 % of the UI to spare at tt, slow and fast, and the new figures of the bench
(UI lengths, UI0 against UI1, bit 1 against bit 0, complement pulses, history).

Result (schematic): the two UIs are now alike (evenodd_pct 1.12 / 0.79 % at tt / fast, against 6.93 / 2.53
in round 8; the two UIs' complements of one code within about 15 ps at the driver's input, against 70
ps), the bench's drift of the bias over a code run is under 0.8 mV, the step of a complement across an
isolated one is at most 0.34 ps, and the four rows are met at tt (with the margins asked for, except
the largest step, 3.18 %) and at fast (pw_max 75.14, by 0.14). Not met: slow loses its codes 12 to 15
(the select stage, below), so the bench prints no pulse-width figure at slow; bit 1 against bit 0
(asym_10 4.81 / 2.13 %) grows with the code; the UI lengths are up to 9.8 ps off 500 at tt; the
complement error is 3.67 / 2.48 %. Figures in the tables.

## What is here

- vupe_pwgen.spice: the generator, 220 MOS, 24 cap_cmim, 17 wire estimates. Its header gives the
  topology, which edges time which window, why the two UIs are alike and the reason of each size. In
  short:
  - line a on ck (UI0), line b on ckb (UI1), copies: input inverter -> cell Xn0 (split point) -> side
    cell Xs (tap 1) and Xn0 -> Xn2 -> Xn3 (the bank) -> Xn4 (tap 2); on the line's own rising clock edge
    both taps fall, so PW = t(Xn4) - t(Xs), one rise and one fall of a locked cell plus the bank;
  - each tap: two restoring inverters and round 8's splitter (tXkp rising, tXki falling);
  - windows W0 = ta1p.ta2i (UI0 bit), W1 = ta2p.tb1i (UI0 complement), W2 = tb1p.tb2i, W3 = tb2p.ta1i;
    every window opens and closes on rising-wave edges only; the falling waves time nothing;
  - select: x0 = AOI33(ta1p.ta2i.d0 + ta2p.tb1i.d0b), x1 the same for UI1 (the held bit in each
    window's NMOS product at the bottom, a clamp on each top node, the pull-up in two legs with the
    groups in opposite order), out = NAND2(x0, x1) with its NMOS in two legs: two stages from the
    selects to out;
  - held bits: static transmission-gate latches, d0 transparent while tb1p is high (it changes only
    while UI1 is selected), d1 while ta1p is high; no held bit needs an .ic;
  - bank on Xn2 and Xn3: cap_cmim to a bottom plate, NMOS switch 0.5u/3u to vss when the bit is 1, a
    transmission gate (0.3u/0.3u) from the plate to the node when it is 0, so that no plate floats and an
    off unit holds no charge; groups bit 0 1 unit on Xn3, bit 1 1 / 1, bit 2 1 / 3, bit 3 3 / 4 (Xn2 /
    Xn3), unit 1.96u (bits 2, 3) and 2.1u (bits 0, 1), pw0b..pw3b from four inverters.
- vupe_pwdll.spice: the loop of runs/pwgen-margin-20261221, circuit unchanged; its header adds the
  figures of this round's lock runs (with both generators on the bias).
- vupe_tx.spice: that of runs/pwgen-margin-20261221 (pins vbn vbp after pw3), unchanged.
- pwgen.sp: the bench of runs/pwgen-r8-20261221 with these changes: the lock run carries both lanes
  (the data lane on code 0, the forwarded clock's on 8); each code run starts (.ic) from the lock run's
  last instant at every node of the loop and of both generators (55 + 192 nodes), which took the drift
  of vbn over a code run from 3 to 7 mV to under 0.8 mV (docs/failures/pwgen-r9-code-run-drift.md);
  new figures ui0_ps / ui1_ps (with their ranges), complement_error_pct, comp15_min_ps, vbp_mv and
  known_answer_ok: the complement-pulse and UI-length measure runs in every code run also on a PWL
  source of the same pattern with known UI lengths (505 / 495 ps) and pulses (205 / 185 ps) and must
  read them within 0.5 ps, else those figures are not printed. The bench header defines each figure.
- pwhist.sp: round 8's history deck; its lock run now carries both lanes (the forwarded clock's vupe_tx
  added, code 8), the history run holds vbn at the lock run's average as before.

To run: copy the three netlists into spice/ and the two benches into bench/, add "vupe_pwdll" to the
[library] cells of signoff/vupe.toml, a [[bench]] pwgen (deck = "bench/pwgen.sp", cell =
["vupe_txmux", "vupe_pwgen", "vupe_pwdll", "vupe_txdrv", "vupe_pad"], minutes = 60) and a [[bench]]
pwhist (deck = "bench/pwhist.sp", the same cells, may_fail = ["tr", "tf"], minutes = 30), as on branch
pwgen-r9; then `taskset -c K signoff sim signoff/vupe.toml pwgen --corner C --out build/NAME`. The
bench's lane-node list follows the generator's netlist: a changed netlist needs the list of its nodes
in the bench's two `lane state` / `lane record` blocks.

## Runs

`signoff sim signoff/vupe.toml pwgen --corner C --out build/r9c-C`, schematic, 2026-12-22, on branch
pwgen-r9 with this folder's netlists and benches (run folders not kept); each run on its own core
(taskset), one ngspice thread; CPU minutes are the run's wall time on that core. PW figures in % of the
UI; asym_10 / evenodd / history as the bench prints them (the largest over all codes); UI lengths and
complement pulses at the driver's input (the generator's out).

| corner | pw_min / pw_max / largest step / smallest step | asym_10 / evenodd / history | UI0, UI1 (ps, over all codes) | complement_error | shortest complement at code 15 | edge errors | latency | fc duty (code 8) | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 51.81 / 81.36 / 3.18 / 1.13 | 4.81 / 1.12 / 0.19 | 503.3 .. 509.3, 490.2 .. 496.7 | 3.67 % | 62.3 ps | 0 | 629.9 ps | 51.85 % | 12.5 min |
| slow | not printed: codes 12 to 15 lose pulses (28, 30, 14 and no edges against 24) | - | - | - | none (lost) | 4 | - | not printed | 12.5 min |
| fast | 52.45 / 75.14 / 2.44 / 0.70 | 2.13 / 0.79 / 1.12 | 503.1 .. 505.3, 494.5 .. 496.5 | 2.48 % | 108.2 ps | 0 | 550.1 ps | 50.27 .. 50.31 % | 13.5 min |

known_answer_ok = 1 at tt and fast (the complement and UI-length measure read its source's 205 / 185 ps
pulses and 505 / 495 ps UIs within 0.5 ps in every code run).

Against the rows (signoff/vupe.limits.toml: pw_min at most 55, pw_max at least 75, largest step at most
4, smallest at least 0.1): all four met at tt and at fast (fast's pw_max by 0.14); at slow none has a
figure. Against this round's targets:

| target | tt | slow | fast |
|---|---|---|---|
| pw_min <= 54 | met (51.81) | - | met (52.45) |
| pw_max >= 76 | met (81.36) | - | not met (75.14) |
| every step <= 3 | not met (3.18: UI0 bit 1, code 11 -> 12) | - | met (2.44) |
| smallest step >= 1.1 | met (1.13) | - | not met (0.70: UI1 bit 1 h1, code 14 -> 15) |
| ui0, ui1 within 5 ps of 500 | not met (509.3 / 490.2; 503.3 / 496.7 at code 0) | - | not met (505.3 / 494.5) |
| evenodd <= 1 | not met (1.12) | - | met (0.79) |
| asym_10 <= 1.5 | not met (4.81; 0.29 at code 0) | - | not met (2.13) |
| complement error <= 2 | not met (3.67) | - | not met (2.48) |
| history step and drift < 0.5 ps (pwhist, code 8; code 15) | met at code 8 (0.24 / 0.34); code 15 not (0.60 / 1.76, the start-up) | met at code 8 (0.18 / 0.45); code 15 not run | step met (0.34 / 0.47), drift not (0.73 at code 8, 5.30 at code 15, the start-up) |

Where the spread sits (tables of the same runs):
- at code 0 the eight cases lie within 0.51 % of the UI at tt (51.30 .. 51.81), 0.83 % at slow (52.18 ..
  53.01) and 2.07 % at fast (50.38 .. 52.45, bit 0 longer); UI0 against UI1 within 0.22 / 0.06 / 0.38 %;
- with the code, bit 1 against bit 0 grows at tt and slow (tt: 0.3 % at code 0, 4.3 to 4.8 % at code
  15; slow: 5.9 to 6.9 % at code 11): bit 1's complement is a low pulse, which the select stage shortens, bit 0's
  a high one, which it lengthens, once the complement window comes near the stage's rise plus fall
  (note pwgen-r9-slow-select-stage.md). At fast the stage is quicker (about 60 ps a edge) and the
  difference stays 0.8 to 2.1 %, bit 0 longer;
- the UI lengths: UI0 is 3.3 to 4.0 ps long and UI1 as much short at code 0 (tt, fast), and the bit-0
  UIs' difference grows with the code (tt 509.3 / 490.2 at code 15): the loop's ripple (3.7 mV) reaches
  the two lines at different phases of its cycle (line b's first cell about 2 ps slower than line a's at
  tt, scratch probe run q12-tt), and short complement windows stretch the difference. The two UIs'
  complement pulses of one code differ by 5 to 14 ps at tt code 15 (UI0 71.7 / 72.8 and 97.6, UI1 62.3 /
  67.0 and 83.5 / 84.7 ps for bit 1 and bit 0) against about 70 ps in round 8 (tt code 10).

Complement pulses at code 15 (ps at the driver's input, the eight measured, shortest first): tt 62.3 (UI1
bit 1), 67.0, 71.7, 72.8, 83.5, 84.7, 97.6, 97.6; fast 108.2 (UI1 bit 0), 110.1, 120.5, 121.8, 123.1,
123.6, 127.1, 130.7; slow none (at code 11, the last code with all pulses: 72.2 to 115.6 ps; code 12
51.9 to 89.9 ps with 28 edges). All of tt's lie below 125 ps, where the driver (vupe_txdrv) has its
runt region at slow; at slow this generator does not reach code 15 at all.

Earlier full runs of this round (same bench, same corners, differing only in the bank):

| run | bank | tt | fast | slow |
|---|---|---|---|---|
| r9a | unit 1.75u, bit 3 3 / 5, side cell 3.0u | 52.12 / 79.26 / 4.59 / 1.24 | 52.76 / 74.26 / 4.12 / 0.68 | codes 12..15 lost |
| r9b | unit 1.87u (bits 0, 1 2.0u), bit 3 3 / 4 | 51.78 / 79.63 / 2.98 / 1.20 | 52.42 / 74.52 / 2.27 / 0.78 | codes 13..15 lost |
| r9c (this folder) | unit 1.96u (bits 0, 1 2.1u), bit 3 3 / 4 | 51.81 / 81.36 / 3.18 / 1.13 | 52.45 / 75.14 / 2.44 / 0.70 | codes 12..15 lost |

(r9b's figures were printed but signoff counted its rows as not measured: the deck stopped on an
unset vector after printing them; fixed for r9c.) r9b meets every row target at tt and misses fast's
pw_max row; r9c meets every row at tt and fast.

## The loop

vupe_pwdll of runs/pwgen-margin-20261221, circuit unchanged. From the lock runs of the table's runs (60 ns
from 5 mV above the loop-alone lock, both lanes on the bias):

| corner | relock from vnear, creep | vbn | ripple (delta) | line r1 to r9 | static error | drift over a code run |
|---|---|---|---|---|---|---|
| tt | 22.8 ns, -0.03 mV | 557.87 mV | 3.74 mV (4.4 ps) | 995.4 ps | -0.46 % | 0.48 mV |
| slow | 39.9 ns, -0.87 mV | 690.58 mV | 3.72 mV (1.6 ps) | 1005.4 ps | +0.54 % | 0.60 .. 0.70 mV |
| fast | 12.8 ns, +0.002 mV | 490.81 mV | 3.67 mV (5.7 ps) | 988.6 ps | -1.14 % | 0.73 mV |

The power-up lock from the fast end (200 ns, the loop alone) is that loop's own figure, measured in
runs/pwgen-margin-20261221: 66.0 / 156.0 / 39.4 ns at tt / slow / fast; it was not run with the
generators on the bias. vbp at the lock run's end 471.3 / 291.2 / 605.5 mV.

## History

pwhist.sp, `signoff sim signoff/vupe.toml pwhist --corner C --out build/h9-C`, schematic, 2026-12-22, this
netlist, code 8 (the lock run with both lanes on the bias, then the history run with vbn held at its
average). Figures in ps, per isolated one (the one in UI0 near 20 ns, the one in UI1 near 36 ns):
spread of one UI's widths over the 24 zeros before, step across the one (same UI), spread over the 24
zeros after. hist_ok = 1 at every corner (the known-answer source read 2.0 / 1.0 / 1.0 ps).

| corner | one in UI0: before / step / after | one in UI1: before / step / after | printed hist_drift / step / after | zeros' pulses | CPU |
|---|---|---|---|---|---|
| tt | 0.22 / 0.17 / 0.39 | 0.34 / 0.24 / 0.22 | 0.34 / 0.24 / 0.39 | 152.1 .. 162.9 | 5.0 min |
| slow | 0.08 / 0.18 / 0.24 | 0.45 / 0.10 / 0.16 | 0.45 / 0.18 / 0.24 | 149.8 .. 157.5 | 4.6 min |
| fast | 0.73 / 0.34 / 0.47 | 0.54 / 0.22 / 0.69 | 0.73 / 0.34 / 0.69 | 151.1 .. 167.5 | 5.2 min |

The same deck at code 15 (a scratch copy with cb3..cb0 = 1111, runs h15-tt / h15-fast, 5.5 / 5.9
CPU minutes; slow not run, it loses code 15), where the zeros' complement pulses are the shortest:

| corner | one in UI0: before / step / after | one in UI1: before / step / after | printed hist_drift / step / after | zeros' pulses |
|---|---|---|---|---|
| tt | 1.76 / 0.59 / 0.89 | 0.75 / 0.60 / 0.59 | 1.76 / 0.60 / 0.89 | 79.3 .. 100.3 |
| fast | 5.30 / 0.39 / 0.67 | 0.36 / 0.47 / 0.79 | 5.30 / 0.47 / 0.79 | 101.4 .. 132.2 |

The first figure is the run's start-up: UI0's pulses before the first one settle from 81.4 to 79.7 ps at
tt and from 106.9 to 101.8 ps at fast over the first 6 ns of the history run (whose generators start
from their operating point; vbn is held); before the second one they spread by 0.75 / 0.36 ps.

So at code 8 the step across an isolated one is at most 0.34 ps at the three corners (round 8: 0.43 / 0.50 /
0.29 at slow / tt / fast, code 8) and the drift before a one is under 0.5 ps at tt and slow; at fast it
is 0.73 ps before the first one and 0.54 before the second (0.47 and 0.69 after), not traced to a node
(the held bits are static; the plates never float; vbn is held, vbp follows it through the mirror). The
zeros' pulses alternate by UI, by about 10 ps at tt (the UI lengths above).

## Device count

220 MOS, 24 cap_cmim, 17 wire estimates (round 8: 161 MOS, 17 cap_cmim, 17 wire estimates). Lines 2 x 20
(five cells each), bank 2 x 21 plus 8 for the code complements, taps 4 x 16 (restoring inverters and
splitter), latches 2 x 8, select stages 2 x 20 (AOI33 with two clamps and a two-leg pull-up), output
NAND2 6, input inverters 4. ckb's dummy, the late line, the dummy banks and the dynamic latches of
round 8 are gone.

## What was run and what was not

- run: the pwgen bench at tt, slow and fast on this netlist (r9c) and on two earlier banks of the same
  generator (r9a, r9b: table above); the history deck at tt, slow and fast on this netlist, code 8,
  and at tt and fast, code 15;
  scratch copies of the bench (codes 0 and 15, or 0 / 5 / 10 / 15, or 0 / 7 / 8 / 15, a 30 ns lock run
  and node probes on line a's cells, taps, selects and x0; through scratch configurations of signoff
  sim, runs q1 to q12, not kept) for the variants of the failure notes below;
- not run: the lane and model benches (their decks hold no vupe_pwdll); mismatch (the claim that the
  UIs differ by mismatch only is not measured with mismatch); extraction (schematic only); a lock from
  power-up with the generators on the bias; the history deck at slow, code 15 (lost) and at other
  codes; the forwarded clock through its receiver;
- not done: slow's codes 12 to 15 (the select stage); bit 1 against bit 0 within 1.5 % (tt 4.81, fast
  2.13); the UI lengths within 5 ps of 500 (the loop's ripple phase, short windows); the complement
  error within 2 %; fast's pw_max with 1 % to spare and its smallest step of 1.1 %; tt's largest step
  within 3 %. What is left for the next round: a select stage with single PMOS pull-ups (the held bit
  out of the stacks), the bias filtered at each generator against the loop's ripple (or the pump's
  ripple moved away from both lines' edges), and a bank whose range tracks fast.
- tests: `python3 -m pytest -q tests` on the branch: 370 passed, 6 failed, all six where vupe/lane.py
  refuses the level vupe_tx with the pins vbn vbp ("a long deck needs the loop's lock deck first"): the
  in-slice wiring of this branch (spice/vupe_tx.spice with vbn vbp) is for running the two benches
  here; the lane's and the block runs' decks do not take the loop yet (no Python file changed).

Failure notes of this round (docs/failures/): pwgen-r9-banked-cell-load.md,
pwgen-r9-select-pullup-balance.md, pwgen-r9-slow-select-stage.md, pwgen-r9-bank-range-corners.md,
pwgen-r9-code-run-drift.md, pwgen-r9-bank-msb-dnl.md.
