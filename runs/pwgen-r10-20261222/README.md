# The pulse-width generator, tenth round: window NAND2s and a held-bit select, 2026-12-22

Not yet the slice's (as round 9: the lane's and the block runs' decks hold no vupe_pwdll). The goal of
this round: every code present at slow with the four pulse-width rows met there and at tt and fast, by a
faster select stage than round 9's AOI33 (whose edges took 100 to 120 ps at slow and lost complement
windows under about 150 ps); then fast's pw_max with room, every step within 3 %, and bit 1 against
bit 0, UI0 against UI1, the UI lengths and the complement error toward their targets.

## The change from round 9

Only the select stage, the output pull-up, the bank unit and the side cell changed; the two lines, the
taps and splitters, the latches and the bank's structure are round 9's (runs/pwgen-r9-20261222).

- Round 9: x0 = AOI33(ta1p.ta2i.d0 + ta2p.tb1i.d0b) (three-high NMOS products with clamps, a two-high
  PMOS pull-up in two legs), x1 the same for UI1, out = NAND2(x0, x1): 40 MOS of select.
- Round 10: four window NAND2s, w0 = nand(ta1p, ta2i), w1 = nand(ta2p, tb1i), w2 = nand(tb1p, tb2i),
  w3 = nand(tb2p, ta1i) (one PMOS per input, NMOS in two legs), each low during its window; x0 = d0 ? w0
  : w1 and x1 = d1 ? w2 : w3 by transmission gates on the held bits, which are static while their UI's
  windows are open; out = NAND2(x0, x1) as before. No stack is higher than two, no pull-up is a series
  stack, no stack holds a held bit (the clamps are gone): 32 MOS of select, 212 MOS in all.
- Every timing edge still comes from one rising-clock wave; from a tap to out it crosses one window
  NAND2, one conducting gate and the output NAND2, an opening as NAND2 fall + output rise, a closing as
  NAND2 rise + output fall. Each window NAND2 drives one gate whatever the data (the selected one on).
  The two UIs are copies as in round 9.
- Bank unit 2.04u (bits 2, 3) and 2.18u (bits 0, 1), 8 % more area than round 9's 1.96u / 2.1u; side
  cell cap 2.8u (3.0u): code 0 about 9 ps up, for fast's code 15.
- Sizes that set the balance of bit 1 against bit 0 (twice the closing delay minus the opening delay):
  window NAND2 PMOS, the gates' PMOS and the output NAND2's PMOS; the runs below move them.

Result (schematic): the new select keeps every code at fast and meets the four rows there with the
bits balanced (asym_10 1.89 %, against 2.13 in round 9; pw_max 75.82, against 75.14), but it does not
reach the first goal: slow now loses codes 10 to 15 (round 9: 12 to 15) and tt loses code 15, both
on the bit-0 complements (high pulses at out, one window NAND2's low pulse each; note
pwgen-r10-slow-high-pulse.md). So tt and slow print no pulse-width figure in this round; round 9's
netlist met the four rows at tt and this one does not. This round is a failed attempt at priority 1.

## What is here

- vupe_pwgen.spice: the generator, 212 MOS, 24 cap_cmim, 21 wire estimates; its header gives the
  topology, which edges time which window, why the two UIs are alike and each size's reason.
- pwgen.sp: round 9's bench with its generator node list (the `lane state` and `lane record`
  blocks) following the new netlist: the select stage's internal nodes x0_11 .. x1_mv replaced by w0,
  w0_1, w0_2 .. w3_2 (the same count, 192 nodes); nothing else changed.
- vupe_pwdll.spice, vupe_tx.spice and pwhist.sp: round 9's, unchanged (runs/pwgen-r9-20261222).

The branch's spice/ and bench/ hold this netlist and bench; signoff/vupe.toml's pwgen and pwhist
benches are round 9's entries.

## Runs

`signoff sim signoff/vupe.toml pwgen --corner C --out build/NAME`, schematic, 2026-12-22, each run on
its own core (taskset, cores 4 to 7), one ngspice thread, about 12 minutes of wall time a run (run
folders not kept). r10b5-slow and r10c2-slow ran from a scratch copy of the sources with only the
sizes named changed.

Figures of the netlist in this folder (runs r10c-tt / r10c-slow / r10c-fast), % of the UI:

| figure (row or target) | tt | slow | fast |
|---|---|---|---|
| edge_errors (0) | 1 (code 15: 20 edges) | 6 (codes 10 to 15) | 0 |
| pw_min (row <= 55, target <= 54) | not printed (51.2 .. 51.7 at code 0) | not printed (51.4 .. 51.9 at code 0) | 52.39 met |
| pw_max (row >= 75, target >= 76) | not printed (bit 1 83.8 .. 84.7 at code 15, bit 0 lost) | not printed | 75.82: row met, target not |
| largest step (row <= 4, target <= 3) | not printed (3.74 at 11 -> 12 for bit 0, 2.74 for bit 1) | not printed | 2.53 met |
| smallest step (row >= 0.1, target >= 1.1) | not printed | not printed | 0.53: row met, target not |
| asym_10 (<= 1.5) | not printed (0.3 at code 0, 5.8 at code 14) | not printed | 1.89 not met |
| evenodd (<= 1) | not printed | not printed | 0.95 met |
| history_pct | not printed | not printed | 1.55 |
| UI0, UI1 (500 +- 5 ps) | not printed | not printed | 503.3 .. 506.0, 493.7 .. 496.1: not met (by 1.0 / 1.3) |
| complement error (<= 2) | not printed | not printed | 2.26 not met |
| shortest complement at code 15 | lost | lost | 105.2 ps |
| latency | not printed | not printed | 533.8 ps |
| fc duty (code 8) | 49.71 .. 49.73 | not printed (a measure failed) | 49.22 .. 49.28 |
| lock: vbn, ripple, static error | 557.86 mV, 3.80 mV, -0.46 % | 690.61 mV, 3.75 mV, +0.53 % | 490.78 mV, 3.71 mV, -1.13 % |

The tt and slow figures in brackets are read from the run's PW table, which the bench echoes; the
bench prints no pulse-width figure when a code run loses an edge, so they are not figures of the
bench.

All runs of this round (bit 1 / bit 0 at code 0, UI0 h0, and the codes that kept 24 edges):

| run | window NAND2 P / gate P / output P | tt | slow | fast |
|---|---|---|---|---|
| r10a (side cell 3.0u) | 3u / 3.5u / 5u | 57.8 / 40.9, every code, bit 0 cases not all measured | 63.0 / none measured, codes 0..10 | 55.0 / 44.8, asym_10 11.79, pw_max 69.23 |
| r10b | 7u / 5u / 5u | 49.2 / 53.4, codes 14, 15 lost (26, 22 edges) | 48.6 / 54.5, codes 0..9 | 49.9 / 53.8, asym_10 5.23, pw_max 73.95 |
| r10b5-slow | 5u / 5u / 5u | - | 54.0 / 49.2, codes 0..11 | - |
| r10c (this folder) | 7.5u / 5u / 8u | 51.5 / 51.3, code 15 lost (20 edges) | 51.9 / 51.5, codes 0..9 | 51.6 / 52.1, every row met |
| r10c2-slow | 8.5u / 5u / 10u | - | 52.0 / 51.6, codes 0..8 | - |

r10a also ran the history deck (pwhist, code 8): slow 2.17 / 2.36 / 2.35 ps (drift / step / after),
tt 0.51 / 0.39 / 0.37 (run h10a-fast stopped: its netlist was already replaced).

Against round 9 (r9c): fast's pw_max 75.82 against 75.14, asym_10 1.89 against 2.13, complement error
2.26 against 2.48, evenodd 0.95 against 0.79, UIs 503.3 .. 506.0 / 493.7 .. 496.1 against 503.1 ..
505.3 / 494.5 .. 496.5, largest step 2.53 against 2.44, smallest 0.53 against 0.70, history 1.55
against 1.12. At code 0 the bits now agree within 0.5 % at every corner (r10c), the skew of round
9's AOI33 against its NAND2 is gone there; from about code 8 bit 0 grows faster than bit 1 (tt: code
14 87.7 against 81.9), which is the loss of the short high pulses starting.

## History

pwhist.sp (round 9's deck, unchanged), `signoff sim signoff/vupe.toml pwhist --corner C --out
build/h10c-C`, schematic, 2026-12-22, this folder's netlist, code 8 (lock run with both lanes, then the
history run with vbn held at the lock run's average). hist_ok = 1 at every corner (the known-answer
source read 2.0 / 1.0 / 1.0 ps). Figures in ps, the largest over both isolated ones and both UIs:

| corner | hist_drift / hist_step / hist_after | zeros' pulses | round 9 (h9, same deck) |
|---|---|---|---|
| tt | 0.42 / 0.34 / 0.50 | 147.5 .. 159.8 | 0.34 / 0.24 / 0.39 |
| slow | 0.64 / 0.63 / 0.64 | 119.3 .. 133.6 | 0.45 / 0.18 / 0.24 |
| fast | 0.76 / 0.35 / 0.58 | 148.5 .. 165.7 | 0.73 / 0.34 / 0.69 |

On r10a (window NAND2 PMOS 3u) slow read 2.17 / 2.36 / 2.35: the zero two UIs before a one and the
first zero after it were 2.1 and 2.3 ps short. The held bit d0 changes shortly after tb1 (its latch
opens on tb1p, and q's new bit arrives about then) while w1 is still rising at W1's closing, so the
gates' switch-over from w1 to w0 moves that edge (note pwgen-r10-window-nand-skew.md); with the
faster pull-ups of r10c it is 0.63 ps, still above round 9's 0.18 at slow. The latch timing is round
9's; it is left for the next round.

## Device count

212 MOS, 24 cap_cmim, 21 wire estimates (round 9: 220 MOS, 24 cap_cmim, 17). Lines 2 x 20, bank 2 x
21 and 8 for the code complements, taps 4 x 16, latches 2 x 8, window NAND2s 4 x 6, select gates 2 x
4, output NAND2 6, input inverters 4.

## What was run and what was not

- run: the pwgen bench at tt, slow and fast on three sizings of the new select (r10a, r10b, r10c) and at
  slow on two more (r10b5-slow, r10c2-slow); the history deck on r10a at slow and tt, and on this
  folder's netlist (section History);
- not run: the lane and model benches (as round 9: their decks hold no vupe_pwdll); mismatch;
  extraction (schematic only); node probes of the window NAND2s and x0 (the cause in note
  pwgen-r10-slow-high-pulse.md is read from the figures, not from waveforms); the unit tests;
- not done: priority 1 (slow loses codes 10 to 15, tt code 15); fast's pw_max with 1 % to spare
  (75.82) and its smallest step (0.53); asym_10 at fast (1.89), the UI lengths (up to 6.3 ps off 500
  at fast) and the complement error (2.26 %); the history step of the held bit's switch-over (section History).
  What is left: the window NAND2's pull-down and its node's drains (the short low pulses), or a bank
  range that is smaller at slow; the held bits' latches opened away from W1's and W3's closing edges.

Failure notes of this round (docs/failures/): pwgen-r10-window-nand-skew.md,
pwgen-r10-slow-high-pulse.md.
