# The pulse-width generator, eleventh round (r11b): out = P xor Q from edge-set latches, 2026-12-22

Not yet the slice's (as rounds 9 and 10: the lane's and the block runs' decks hold no vupe_pwdll). This
is the third recorded attempt on the two-line family (round 9, round 10, this one). The goal: an output
in which a short complement does not have to pass a gate as a whole pulse, so that slow keeps every
code, with the four pulse-width rows met at tt, slow and fast and the round's targets where reachable.

Result (schematic): slow keeps every code (edge_errors 0 at all three corners, against round 9's codes
12 to 15 lost at slow) and the two UIs, the histories and the UI lengths are now alike to within a few
tenths of a % wherever the complement is longer than about 110 ps. The four rows are met at tt and fast;
at slow pw_min, pw_max and the smallest step are met, the largest step is not: 6.42 % at code 14 -> 15
(the row's 4), because slow's top codes open complements of 94 to 110 ps at the taps, near the output's
swing, and out's complements there come out 20 to 50 ps short. Figures in the tables.

## What is here

- vupe_pwgen.spice: the generator, 288 MOS, 24 cap_cmim, 24 wire estimates. Its header gives the
  topology, which edges time which window, why the two UIs are alike, the reason of each size and the
  figures. In short:
  - round 9's two lines (line a on ck for UI0, line b on ckb for UI1), taps and splitters, bank and
    static held-bit latches, with the side cell at 2.6u (3.0u) and the bank unit 1.91u / 2.05u (1.96u /
    2.1u);
  - a pulse chain on each tap (three inverters, the first with a long NMOS): enables of 300 to 400 ps at
    slow from the tap's rising-wave edge, restored within 60 ps after its falling-wave edge;
  - two edge-set latches, P (sp, spb) and Q (sq, sqb), each a node pair with weak cross-coupled
    keepers, written by one branch per tap: for each node an NMOS stack (tap device on top, the bit's
    complement, a tail on the chain shared by the pair) and a PMOS stack, with a clamp on each stack node
    under the tap device. ta1 writes P = d0, tb1 P = not d1, ta2 Q = 1, tb2 Q = 0 (Q is P's copy with its
    bits tied to the rails);
  - two-inverter buffers on each latch node, xn = not(P xor Q) by four transmission gates (each of P,
    Pb, Q, Qb once a pass input and once a gate pair), out = not xn;
  - so UI0's data edge is P's flip at ta1 and its complement edge Q's rise at ta2, UI1's P's flip at tb1
    and Q's fall at tb2: one tap edge through one latch, its buffers and the XOR, for every out edge; no
    window passes a gate; UI1 is UI0 with each latch's two nodes exchanged, and the XOR is symmetric under
    that exchange and under P <-> Q.
- pwgen.sp: round 9's bench as run on this netlist: the two `lane state` / `lane record` blocks list
  this generator's 129 nodes (per generator, 258 in all) and are written by nodes.py; its header says so.
  Nothing else changed.
- nodes.py: the generator of those node lists (reads the subcircuit, writes the two blocks of a bench).
- vupe_pwdll.spice and vupe_tx.spice are round 9's, unchanged (runs/pwgen-r9-20261222), as is pwhist.sp.

To run: as round 9's README says (the three netlists in spice/, the two benches in bench/, "vupe_pwdll"
in [library] cells and the [[bench]] entries pwgen and pwhist in signoff/vupe.toml), with this
folder's vupe_pwgen.spice and pwgen.sp; then `taskset -c K signoff sim signoff/vupe.toml pwgen --corner C
--out build/NAME`. A changed netlist needs `python3 nodes.py NETLIST BENCH_IN BENCH_OUT`.

## Runs

`signoff sim signoff/vupe.toml pwgen --corner C --out build/r11b-C`, schematic, 2026-12-22, on branch
pwgen-r11b with this folder's netlist and bench (run folders not kept); each run on its own core
(taskset), one ngspice thread; about 13 minutes of one core each. PW figures in % of the UI as the
bench prints them (the largest over all codes); UI lengths and complement pulses at the generator's out.

| corner | pw_min / pw_max / largest step / smallest step | asym_10 / evenodd / history | UI0, UI1 (ps, over all codes) | complement_error | shortest complement at code 15 | edge errors | latency | fc duty (code 8) |
|---|---|---|---|---|---|---|---|---|
| tt | 53.54 / 79.93 / 2.48 / 1.16 | 1.51 / 0.28 / 0.30 | 503.4 .. 504.5, 495.5 .. 496.6 | 1.57 % | 88.3 ps | 0 | 705.5 ps | 49.23 .. 49.24 % |
| slow | 53.65 / 85.68 / **6.42** / 0.93 | 3.51 / 3.72 / 4.06 | 502.1 .. 508.0, 489.8 .. 497.7 | 4.67 % | 40.0 ps | 0 | 877.2 ps | 49.27 % |
| fast | 54.13 / 76.44 / 2.34 / 0.58 | 1.65 / 1.12 / 0.88 | 503.5 .. 504.1, 496.0 .. 496.5 | 1.95 % | 105.6 ps | 0 | 597.0 ps | 49.15 .. 49.20 % |

known_answer_ok = 1 at every corner. Over codes 0 to 12 (the same runs' PW tables): tt asym_10 1.39,
evenodd 0.24, history 0.15, largest step 2.48; slow 1.95 / 0.48 / 0.30, largest step 3.03 (12 -> 13:
3.54, 13 -> 14: 3.91, 14 -> 15: 6.42); fast 1.11 / 0.81 / 0.19, largest step 2.34.

Against the rows (signoff/vupe.limits.toml): tt and fast meet all four; slow meets pw_min (53.65 <=
55), pw_max (85.68 >= 75) and the smallest step (0.93 >= 0.1) and misses the largest step (6.42 > 4).
Against the round's targets:

| target | tt | slow | fast |
|---|---|---|---|
| every code kept at slow | - | met (24 edges at every code) | - |
| pw_min <= 54 | met (53.54) | met (53.65) | not met (54.13) |
| pw_max >= 76 | met (79.93) | met (85.68) | met (76.44) |
| every step <= 3 and >= 0.1 | met (2.48 / 1.16) | not met (6.42; 3.03 over codes 0..12) | met (2.34 / 0.58) |
| UIs within 5 ps of 500 | met (4.5) | not met (10.2: 502.1 .. 508.0, 489.8 .. 497.7) | met (4.1) |
| UI0 against UI1 within 1 % | met (0.28) | not met (3.72; 0.48 over codes 0..12) | not met (1.12) |
| bit 1 against bit 0 within 1.5 % | not met (1.51) | not met (3.51; 1.95 over codes 0..12) | not met (1.65) |
| complement within 2 % of (100 - pw) | met (1.57) | not met (4.67) | met (1.95) |
| code 15 near 76 to 78 % at every corner | 79.9 .. 81.6 | 85.7 .. 90.0 | 76.4 .. 78.2 |
| fewest devices | 288 MOS (round 9: 220) | | |

Against round 9 (r9c): slow now keeps codes 12 to 15; bit 1 against bit 0 3.2 times smaller at tt
(1.51 against 4.81), the complement error 1.57 / 1.95 against 3.67 / 2.48, UIs within 4.5 ps of 500 at
tt against 9.8; the price is 68 MOS and more latency (705.5 against 629.9 ps at tt, 597.0 against 550.1 at fast).

## History

pwhist.sp (round 9's deck, unchanged), `signoff sim signoff/vupe.toml pwhist --corner C --out
build/h11b-C`, schematic, 2026-12-22, this netlist, code 8; the figures it prints (ps, the largest over
the two isolated ones and both UIs): spread of one UI's widths over the 24 zeros before a one, step
across the one, spread over the zeros after. hist_ok = 1 (the known-answer source read 2.0 / 1.0 / 1.0
ps).

| corner | hist_drift / step / after (ps) | round 9 (r9c) | CPU |
|---|---|---|---|
| tt | 0.34 / 0.28 / 0.53 | 0.34 / 0.24 / 0.39 | about 5 min |
| slow | 0.30 / 0.36 / 0.42 | 0.45 / 0.18 / 0.24 | about 5 min |
| fast | 0.59 / 0.34 / 0.60 | 0.73 / 0.34 / 0.69 | about 5 min |

## Where slow's top codes go

At slow the bank's range at the taps is 28.5 % of the UI against 23.6 % at fast (taps 263.8 -> 406.5 ps
at slow, 267.3 -> 385.4 ps at fast, scratch runs s14-*; note pwgen-r9-bank-range-corners.md): fast's
pw_max sets the bank, and slow's code 15 then opens a complement of about 94 ps at the taps. Both latches
keep it (they flip 80 to 95 ps after their taps at slow, 500 ps apart), the buffers keep it, and it is
shortened only at xn, where its two edges (from two inputs) are 60 ps each 10-90 %: out's complements at
slow's code 15 are 40 to 74 ps, bit 1's (low pulses at out) the shortest, which is what
slow's asym_10, evenodd, history and complement error show (codes 13 to 15 only). Code 0 is PW at the
taps within 0.2 % of the UI at slow and fast (the output adds no offset); fast's code 15 likewise.

## What was run and what was not

- run: the pwgen bench at tt, slow and fast on this netlist (r11b-*); the history deck (pwhist.sp, code
  8) on this netlist at tt, slow and fast (h11b-*, table above; every history step under 0.5 ps, the
  drift and the spread after a one under 0.6 ps); scratch copies
  of the bench (codes 0 and 15, or 13 to 15, a 30 ns lock run, node probes written per code run, through
  scratch configurations of signoff sim; runs s1 to s17, not kept) for the variants of the failure notes;
- not run: the lane and model benches (their decks hold no vupe_pwdll); mismatch; extraction; a lock
  from power-up with the generators on the bias; the history deck at fast and at code 15;
- not done: slow's largest step (6.42 %, code 14 -> 15); fast's pw_min within 54 (54.13); bit 1
  against bit 0 within 1.5 % at any corner (1.51 / 3.51 / 1.65); fewer devices than round 9. Tried on
  the way and dropped (scratch, slow, codes 13 to 15): the bank a further 4 % smaller (s15: step 14 -> 15
  4.96 %), with it the out inverter N 3u / P 4.5u and second buffers N 6u / P 12u (s16: 4.44 %), and
  everything wider again (s17: 5.25 %: xn carries more drain). What is left: a bank whose range at slow is
  no larger than at fast (the output passes complements of 110 ps at slow cleanly), or an XOR node
  with less drain (two gates rather than four, with the symmetry kept another way).
- tests: not run on the branch (no Python file changed).

Failure notes of this round (docs/failures/): pwgen-r11b-aoi-xor-slow-edges.md,
pwgen-r11b-latch-history.md, pwgen-r11b-tg-xor-slow-runt.md, pwgen-r11b-slow-top-code-step.md.
