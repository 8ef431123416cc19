# The clock-referenced pulse-width generator, eighth round: each bit timed by one splitter branch, clamped window stacks, 2026-12-21

Not yet the slice's, for the reason of runs/pwgen-dll-20261220 (the lane's and the block runs' decks hold
no vupe_pwdll and no `.ic` of its bias yet). The goal of this round was each of the four pulse-width
rows met with 1 % of the UI to spare at tt, slow and fast (pw_min at most 54 %, pw_max at least 76 %,
every step at most 3 % and at least 1.1 %) on the bench with both generators of the slice on one
vupe_pwdll, and no generator node that carries a state over many UIs into a pulse edge.

Result (schematic): the four rows themselves are met at all three corners, for the first time on the
two-generator bench (runs/pwgen-margin-20261221 missed pw_shortest at fast and lost slow's codes 14
and 15); the 1 % margin is reached by 5 of the 12 row-corner pairs (below); the history deck's step
across an isolated one is at most 0.50 ps at tt, slow and fast, codes 8 and 10 (the recorded stacks: 1.14 ps at slow).

## What is here

- vupe_pwgen.spice: the generator, 161 MOS, 17 cap_cmim, 17 wire estimates (runs/pwgen-margin-20261221:
  151 MOS). Its header gives each change and its reason; in short:
  - the late line starts from ck through two inverters (it started from ckb through one) and the early
    line has a third restoring inverter e_x: the two splitters' inputs then move in opposite directions
    at a UI's data edge and at its complement edge, so both edges of each bit come from one branch (UI0
    bit 1 and UI1 bit 0 from the pass branches, UI0 bit 0 and UI1 bit 1 from the inverter branches); both
    paths keep four plain inverters, so delta holds no untracked stage (+2 MOS each);
  - ckb drives a dummy inverter of ck's two input inverters' gate load (+2 MOS);
  - each window NAND3 has a clamp (NMOS 0.5u) from its top stack node to vss, gated by the complement of
    the window's opening select, so that both stack nodes are at vss before every opening whatever the
    held bit and its history (+4 MOS);
  - c0d's PMOS 4u, c0's (it was 2.8u, a skew against the crosswise split that is gone).
  Lines, bank (unit 1.60u, 5 on e1 and 10 on e2), latches and the tree's sizes are those of
  runs/pwgen-margin-20261221.
- pwgen.sp: the bench of runs/pwgen-bench-20261221 with one change: vnear, the lock run's start, is the
  recorded loop-alone lock of the loop in use (vupe_pwdll of runs/pwgen-margin-20261221: 690.8 / 557.4 /
  490.3 mV at slow / tt / fast, plus 5 mV); with the older loop's values (863.1 / 679.9 / 592.5 mV) the
  lock run would start 100 to 170 mV off.
- pwhist.sp: the history deck (new). A lock run of the loop alone (60 ns from vnear), then one run of 52
  ns with vbn held at the lock run's average (a test condition that keeps the loop's own settling and
  ripple, 1 to 5 mV over a run, out of the figure; vbp from the loop's mirror) and the data lane alone:
  a preamble that gives every window a held 1, 30 zeros, a one in UI0, 32 zeros, a one in UI1, 30 zeros.
  It prints the width of every high pulse at out (the zeros' complement pulses), the table from 24 UIs
  before to 24 after each one, and hist_drift_ps (largest minus smallest width of one UI over the 24
  zeros before a one), hist_step_ps (first zero after against last zero before, same UI) and
  hist_after_ps (the spread over the 24 zeros after). Its known-answer check: the same routine on a
  source of known widths (drift 2.0, step 1.0, after 1.0 ps; a factor of 2 or a swapped index fails it)
  sets hist_ok; a one not found, or a zero's pulse merged into its neighbour's, clears it. The runs below used this deck with the same
  lines except comments.
- vupe_pwdll.spice and vupe_tx.spice are those of runs/pwgen-margin-20261221, unchanged (not copied).

To run: copy vupe_pwgen.spice here and vupe_pwdll.spice, vupe_tx.spice of runs/pwgen-margin-20261221 into
spice/, pwgen.sp and pwhist.sp into bench/, add "vupe_pwdll" to the [library] cells of
signoff/vupe.toml, a [[bench]] pwgen (deck = "bench/pwgen.sp", cell = ["vupe_txmux", "vupe_pwgen",
"vupe_pwdll", "vupe_txdrv", "vupe_pad"], minutes = 60) and a [[bench]] pwhist (deck = "bench/pwhist.sp",
the same cells, may_fail = ["tr", "tf"]: its pulse search ends on the first failed measure, minutes =
30); then `taskset -c K signoff sim signoff/vupe.toml pwgen --corner C --out build/NAME` (pwhist for the
history deck; its code is the deck's cb3..cb0, 8 as committed).

## Runs

signoff sim signoff/vupe.toml pwgen --corner C, schematic, 2026-12-21, run folders build/tt, build/slow,
build/fast of a scratch tree holding this folder's netlists and bench (not kept). PW figures in % of
the UI: pw_min / pw_max / largest step / smallest step; asymmetries as the bench prints them (bit 1
against bit 0, UI0 against UI1, history h1 against h0, the largest over all codes).

| corner | pulse width | rows met with 1 % to spare | asym_10 / evenodd / history | edge errors | latency | fc duty at out (FC_PW 8) | CPU |
|---|---|---|---|---|---|---|---|
| tt | 53.62 / 77.13 / 3.29 / 0.75 | pw_min, pw_max | 2.46 / 6.93 / 0.46 | 0 | 1050.4 ps | 52.16 to 52.19 % | 14.4 min |
| slow | 52.32 / 75.64 / 3.72 / 1.03 | pw_min | 5.41 / 7.09 / 1.08 | 0 | 1218.9 ps | 50.97 to 50.98 % | 14.5 min |
| fast | 54.84 / 77.80 / 2.66 / 0.59 | pw_max, largest step | 1.69 / 2.53 / 0.81 | 0 | 938.3 ps | 52.69 to 52.76 % | 15.7 min |

The rows (signoff/vupe.limits.toml: pw_min_pct at most 55, pw_max_pct at least 75, pw_max_step_pct at
most 4, pw_min_step_pct at least 0.1) are all met at the three corners. Short of the 1 % margin:
pw_min at fast (54.84 against 54: UI0 bit 1 h0 at code 0; UI1's cases 52.3 to 53.1), pw_max at slow
(75.64 against 76: UI0 bit 1 h0 at code 15), the largest step at tt (3.29: UI1 bit 0, code 13 to 14)
and slow (3.72, the same case), the smallest step at every corner (0.75 / 1.03 / 0.59 at tt / slow /
fast: UI0's cases at codes 12 -> 13 and 14 -> 15, the bank's bit 0 at the top codes).

Where the spread sits (% of the UI, from the PW tables of these runs):

| corner | code 0: spread of the 8 cases, asym_10, evenodd | codes 0 to 13: asym_10, evenodd | code 15: cases from .. to |
|---|---|---|---|
| tt | 1.45, 0.90, 1.25 | 1.75, 4.48 | 77.13 .. 84.06 |
| slow | 0.63, 0.51, 0.55 | 2.00, 5.43 | 75.64 .. 86.63 |
| fast | 2.53, 0.82, 2.53 | 1.29, 2.53 | 77.80 .. 80.30 |

At code 0 the eight cases now lie within 0.6 % of the UI at slow (the recorded generator's asym_10 and
evenodd over all codes: 1.5 to 2.0 and 3.0 to 4.0 %, the crosswise split set against the tree). What
is left grows with the code: the bank lengthens the early line's path from a rising ck edge (UI1's
complement edge) more than that from a falling one (at slow +128 against +103 ps from code 0 to 15, scratch run of the
half-size-dummy variant below), so UI1's cases run 4 to 7 % above UI0's at the top codes at tt and slow,
and at slow the bit-0 cases stretch at codes 13 to 15 (single complement windows of 100 to 130 ps
through the four-stage tree). The first gives the largest steps (UI1) and the smallest (UI0), the
second slow's asym_10. The branches' delay difference no longer enters any PW (item 1 of the header);
the code-0 evenodd left at fast (2.5 %) is what the lines (UI0's delta 4.2 ps shorter than UI1's at
the splitter inputs, same scratch run) and the branches' and the tree's rise-against-fall differences
leave.

The same netlist with bank unit 1.63u (runs of a second scratch tree, same bench): tt 53.67 / 77.49 /
3.38 / 0.74, slow 52.37 / 75.85 / 3.90 / 1.03, fast 54.90 / 78.15 / 2.77 / 0.52: slow's pw_max 0.2
closer to 76, its largest step 0.18 closer to the row's 4; not taken. The same netlist with ckb's dummy
N 2u / P 4u (half ck's load; runs of a third scratch tree): within 0.05 % of the table above at every
corner (tt 53.63 / 77.15 / 3.29 / 0.75, slow 52.33 / 75.66 / 3.72 / 1.03, fast 54.85 / 77.81 / 2.66 /
0.59).

## The loop

vupe_pwdll of runs/pwgen-margin-20261221, unchanged (there its up source was given 0.45 V of headroom
at slow and its static error taken from +2.7 .. +8.7 % to within 1.2 %). From the lock runs of the table's
runs (the loop alone, 60 ns from 5 mV above the recorded lock) and their code runs:

| corner | relock from vnear, creep | vbn | ripple (delta) | line r1 to r9 | static error | drift over a code run (both generators on) |
|---|---|---|---|---|---|---|
| tt | 12.8 ns, -0.005 mV | 557.40 mV | 3.01 mV (3.3 ps) | 995.0 ps | -0.50 % | 2.44 mV |
| slow | 36.8 ns, -0.73 mV | 688.54 mV | 3.07 mV (1.2 ps) | 1006.9 ps | +0.69 % | 0.34 mV |
| fast | 7.8 ns, 0.001 mV | 490.29 mV | 3.49 mV (5.2 ps) | 988.4 ps | -1.16 % | 4.99 mV |

The power-up lock from the fast end (vbn at vdd, 200 ns, loop alone) is that loop's own figure, measured
in runs/pwgen-margin-20261221 (pwgen bench runs pw-tt-2 / pw-fast-2 / pw-slow-2): 66.0 / 39.4 / 156.0 ns
at tt / fast / slow, static error -0.50 / -1.17 / +0.41 %; it does not depend on the generator (the lock
run holds the loop alone). Slow's +0.69 % here against +0.41 % there: the 60 ns run from vnear ends
0.73 mV short of settled (the bench's creep gate is 1 mV). ripple_delta_ps is the bench's rough
estimate from the first 5 mV of the run (runs/pwgen-bench-20261221).

## History

pwhist.sp, signoff sim ... pwhist --corner C, schematic, 2026-12-21, this netlist. Figures in ps; per
isolated one (the one in UI0 at 20 ns, the one in UI1 at 37 ns): spread of one UI's widths over the 24
zeros before, step across the one (same UI), spread over the 24 zeros after. The first column's run
starts 4 ns after the transient's start. (The recorded generator's run used an earlier copy of the
deck as the pwgen bench's deck of a scratch tree: the same lines except comments.)

| code, corner | one in UI0: before / step / after | one in UI1: before / step / after | printed hist_drift / step / after | CPU |
|---|---|---|---|---|
| 8, slow | 0.19 / 0.43 / 0.39 | 0.27 / 0.31 / 0.37 | 0.27 / 0.43 / 0.39 | 2.4 min |
| 8, tt | 0.95 / 0.25 / 0.29 | 0.60 / 0.43 / 0.12 | 0.95 / 0.43 / 0.29 | 2.5 min |
| 10, slow | 1.01 / 0.42 / 0.38 | 0.22 / 0.38 / 0.30 | 1.01 / 0.42 / 0.38 | 2.1 min |
| 10, tt | 0.94 / 0.37 / 0.36 | 0.62 / 0.50 / 0.14 | 0.94 / 0.50 / 0.36 | 2.2 min |
| 8, fast | 0.65 / 0.19 / 0.26 | 0.41 / 0.29 / 0.30 | 0.65 / 0.29 / 0.30 | 3.2 min |
| 10, fast | 1.07 / 0.10 / 0.25 | 0.25 / 0.09 / 0.23 | 1.07 / 0.10 / 0.25 | 3.2 min |
| 8, slow, the recorded generator (runs/pwgen-margin-20261221) | 0.35 / 0.54 / 0.72 | 0.70 / 1.14 / 1.01 | 0.70 / 1.14 / 1.01 | 2.2 min |

So the step across a one is at most 0.50 ps and the zeros after a one stay within 0.39 ps at the three
corners (the recorded generator: 1.14 and 1.01 ps at slow). Two things exceed 0.5 ps, neither a state carried from one bit
to the bits after it:
- the first run's widths (before the first one) settle by up to 1.07 ps over 8 to 20 ns from the
  transient's start (code 10 at slow: UI1's pulses 134.49 -> 133.48 ps) and do not come back after
  either one; vbp stays within 0.06 mV over the run (a scratch copy of the deck printing it, tt, code
  10). The zeros after either one spread by 0.12 to 0.39 ps, those between the ones by 0.22 / 0.27 ps
  at slow (codes 10 / 8), 0.25 / 0.26 ps at fast (codes 10 / 8, the latter without the precursor)
  and, at tt, by 0.24 / 0.36 ps without the precursor below;
- at tt (and fast, code 8) the zeros 1.5 and 2.5 UIs before a one read 0.35 to 0.5 ps short (code 8: 185.63 against
  186.0 to 186.2 ps), a precursor of the one itself (its bit reaching q and the latches): without the
  four UIs before each one, the spread before the second one is 0.24 / 0.36 ps (codes 8 / 10).

An earlier variant with the held bit on top of the stacks (no clamp) stepped 5.41 ps at slow, code 8
(docs/failures/pwgen-bit-on-top-stack.md). Of the recorded generator's floating nodes, the window
stacks' were the ones seen to move with the data (docs/failures/lane-clock-referenced-generator-first-runs.md,
its cause: the stacks' history); the latches are dynamic but rewritten every period, and the bank's off plates follow the
lines, which do not depend on the data (they may carry the first run's start-up settling; not traced).

## Device count

161 MOS, 17 cap_cmim, 17 wire estimates (+10 MOS against runs/pwgen-margin-20261221: the late line's
second input inverter, e_x, ckb's dummy and the four clamps; nothing of that netlist was removed).

## What was run and what was not

- run: the pwgen bench at tt, slow and fast on this netlist and on two variants (bank unit 1.63u; ckb's
  dummy half size); the history deck on this netlist at tt, slow and fast, codes 8 and 10, and on the
  recorded generator at slow, code 8; scratch copies of the bench with a few codes and the select, tree
  and line nodes written out (not committed) for the variants of the failure notes below (among them vupe_pwdll's vbp mirror
  at 6.6u, 5.4u and 4.8u: note pwgen-r8-margin.md);
- not run: the lane and model benches (their decks have no vupe_pwdll); mismatch; extraction
  (schematic only); a lock run with the generators on the bias from power-up;
  the forwarded clock through its receiver to cke;
- not done: the 1 % margins of pw_max at slow, pw_min at fast, the largest step at tt and slow and the
  smallest step at every corner (the bank's two-edge difference and slow's top-code bit-0 stretch,
  above); UI0 against UI1 within 1 % at the top codes; the bench's own start-up settling (the first
  run of the history deck) was not traced to a node.
- tests: `python3 -m pytest -q tests -x` on a clean export of the branch: 368 passed (no Python file
  changed).

Failure notes of this round (docs/failures/): pwgen-bit-on-top-stack.md, pwgen-r8-tree-resize.md,
pwgen-r8-bank-split-trip.md, pwgen-r8-margin.md.
