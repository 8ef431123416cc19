# The pulse-width generator, eleventh round (r11a): the held bits folded into the taps' last gates, 2026-12-22

Not yet the slice's (as rounds 9 and 10: the lane's and the block runs' decks hold no vupe_pwdll). The
goal of this round: slow keeps every code and the four pulse-width rows are met at tt, slow and fast,
by a select stage with fewer devices in series and fewer junctions on its outputs than round 9's
AOI33 (three-high NMOS products, two PMOS in series, 83 to 119 ps edges at slow: note
pwgen-r9-slow-select-stage.md), with rise and fall matched at slow; then the targets (pw_min <= 54,
pw_max >= 76, every step <= 3 % and >= 0.1 %, UIs within 5 ps of 500 ps, UI0 against UI1 within 1 %,
bit 1 against bit 0 within 1.5 %, complement pulses within 2 %). This is the third recorded attempt on
round 9's two-line topology, after rounds 9 and 10 (runs/pwgen-r9-20261222, runs/pwgen-r10-20261222);
within it two select structures were tried (the first with a two-high pull-up, the second is this
folder's), and a third variant of the second (ungated openings) after the full runs.

Result (schematic): slow keeps all 16 codes with 0 edge errors (round 9 lost codes 12 to 15, round 10
codes 10 to 15); tt and fast meet all four rows, and so do bit 1 against bit 0 at tt and fast (1.45 /
0.78 %), UI0 against UI1 at tt and fast (0.32 / 0.99 %; slow 1.08) and fast's complement error (1.51 %).
Not met: slow's largest step, 4.91 % of the UI against the row's 4 (bit 0 from code 14 to 15: at slow
the last codes leave complement windows shorter than the stage's fall plus rise, note
pwgen-r11a-slow-top-step.md), so the rows are not met at all three corners; fast's pw_max is 75.76
(row met, target 76 not); slow's bit 0 reads up to 8.2 % of the UI longer than bit 1 at code 15; the
history deck shows the first zero after an isolated one 4.1 / 7.0 / 2.5 ps short at tt / slow / fast
(below).

## The change from round 9

The two lines, the bank's structure, the taps' restoring inverters and splitters and the latches are
round 9's. Changed:

- Round 9: x0 = AOI33(ta1p.ta2i.d0 + ta2p.tb1i.d0b) with clamps and a two-leg, two-high pull-up, x1
  the same, out = NAND2(x0, x1): 40 MOS of select stage.
- This round: the held bit folded into the last gate of each tap, one gate depth after the splitter's
  nodes (beside round 8's last inverters, which now only clock the latches and gate the holders):
  - gated openings, NOR2s on the pass-gate nodes (falling at the tap's edge): o0 = ta1p.d0 =
    nor(ta1_b2, d0b), o1 = ta2p.d0b, o2 = tb1p.d1, o3 = tb2p.d1b;
  - gated closings, NAND2s on the inverter-branch nodes (rising at the tap's edge): c0 = ta2i + d0b =
    nand(ta2_b1, d0), c1 = tb1i + d0, c2 = tb2i + d1b, c3 = ta1i + d1;
  - x0 = not(o0.c0 + o1.c1): two-high NMOS, the gated opening on top and the gated closing at the
    bottom (high before every opening, so the stack node is at vss whatever the data: no clamp), one
    PMOS per gated closing (every rising x is one PMOS at vdd), two holders of two 0.3u PMOS in series
    ((d0b, ta1p), (d0, ta2p)) for the stretches where no window of UI0 is open or closing; x1 the same;
  - out = NAND2(x0, x1) as round 9 (NMOS in two legs). A window whose held bit does not select it keeps
    its opening low and its closing high and never moves; each gated select drives the same gates
    whatever the data.
  32 MOS of gated gates and 20 of x0/x1 (52 against round 9's 40); 232 MOS in all (round 9: 220).
- Sized at slow first: splitter inverter b N 3u / P 7.5u (it balances the closing path against the
  opening path), NOR2 PMOS 5u + 5u, NAND2 NMOS 4.5u + 4.5u, x NMOS 4.5u, closing PMOS 6.5u, latch
  inverters N 1.2u / P 2.4u, the NAND2s' held-bit PMOS 1.5u. Side cell cap_cmim 2.7u (3.0u), bank unit
  1.84u / 1.97u (1.96u / 2.1u). The generator's header gives each size's reason.

## What is here

- vupe_pwgen.spice: the generator, 232 MOS, 24 cap_cmim, 25 wire estimates. Its header gives the
  topology, which edges time which window, why the two UIs are alike, the reason of each size, what an
  off bank unit adds, the device count and the measured figures.
- pwgen.sp: round 9's bench with its generator node list (the `lane state` and `lane record` blocks)
  following this netlist (216 generator nodes, 108 a lane: the select stage's nodes o0..o3, o*_m,
  c0..c3, c*_m, x0_1 .. x1_h2); nothing else changed. The lists were written from the netlist by a
  script that takes every non-port node of vupe_pwgen in the order of first appearance (the same script
  gives round 9's lists from round 9's netlist unchanged); that script is not kept; runs/pwgen-r11b-20261222/nodes.py writes
  the same 216 node names in the same order from this netlist (line breaks differ), so it is the lists'
  generator from here on: `python3 runs/pwgen-r11b-20261222/nodes.py NETLIST BENCH_IN BENCH_OUT`.
- vupe_pwdll.spice, vupe_tx.spice and pwhist.sp: round 9's, unchanged (runs/pwgen-r9-20261222); pwhist.sp
  needs no node list.

To run: as round 9 (copy the three netlists into spice/ and the two benches into bench/, vupe_pwdll in
the [library] cells of signoff/vupe.toml, the [[bench]] entries pwgen and pwhist), then `taskset -c K
signoff sim signoff/vupe.toml pwgen --corner C --out build/NAME`.

## Runs

`signoff sim signoff/vupe.toml pwgen --corner C --out build/r11a-C`, schematic, 2026-12-22, this folder's
netlists and bench, each run on its own core (taskset, cores 0 and 1), one ngspice thread; wall time on
that core 14.6 / 14.6 / 15.8 minutes at slow / tt / fast (run folders not kept). PW figures in % of the
UI; UI lengths and complement pulses at the generator's out (the driver's input).

| figure (row or target) | tt | slow | fast |
|---|---|---|---|
| edge_errors (0) | 0 | 0 | 0 |
| pw_min (row <= 55, target <= 54) | 52.83 met | 53.06 met | 53.35 met |
| pw_max (row >= 75, target >= 76) | 79.20 met | 80.62 met | 75.76: row met, target not |
| largest step (row <= 4, target <= 3) | 2.46 met | 4.91: row not met (UI0 bit 0 h1, code 14 -> 15) | 2.22 met |
| smallest step (row >= 0.1) | 1.13 met | 0.88 met | 0.67 met |
| asym_10 (<= 1.5) | 1.45 met | 8.17 not (1.5 at code 0; bit 0 long at the top codes) | 0.78 met |
| evenodd (<= 1) | 0.32 met | 1.08 not | 0.99 met |
| history_pct | 0.58 | 1.14 | 0.72 |
| UI0, UI1 (500 +- 5 ps) | 503.8 .. 506.5, 494.6 .. 496.5: not (by 1.5) | 499.4 .. 510.2, 489.3 .. 497.6: not | 504.0 .. 504.6, 495.6 .. 496.0: met |
| complement error (<= 2) | 2.28 not | 5.50 not | 1.51 met |
| shortest complement at code 15 | 88.5 ps | 46.9 ps | 110.8 ps |
| latency (ck to out, code 0) | 567.2 ps | 683.7 ps | 497.6 ps |
| fc duty (code 8) | 49.18 .. 49.20 % | 49.06 % | 49.27 .. 49.30 % |
| known_answer_ok | 1 | 1 | 1 |

Round 9 for comparison: tt 51.81 / 81.36 / 3.18 / 1.13, asym_10 4.81, evenodd 1.12, complement error
3.67, shortest complement 62.3 ps; fast 52.45 / 75.14 / 2.44 / 0.70, asym_10 2.13, evenodd 0.79,
complement error 2.48, 108.2 ps; slow lost codes 12 to 15.

Complement pulses at code 15 (ps, the eight measured): tt 88.5 .. 107.3; fast 110.8 .. 125.2; slow
90.5, 98.7, 92.5, 94.4 for bit 1 (low pulses) and 48.2, 63.3, 46.9, 63.6 for bit 0 (high pulses).

Where the spread sits (the same runs' PW tables):
- code 0: the eight cases within 0.43 % at tt (52.40 .. 52.83), 1.51 % at slow (51.55 .. 53.06, bit 1
  short) and 0.72 % at fast (52.63 .. 53.35, bit 0 short): code 0 tracks within 0.5 % of the UI over
  the corners;
- code 15: tt 79.20 .. 80.86, fast 75.76 .. 77.18, slow 80.62 .. 81.75 for bit 1 and 88.30 .. 89.45 for
  bit 0. At slow bit 1's steps are 0.88 .. 2.59 %, bit 0's grow from about code 9 (2.3, 3.1, 3.0, 3.0,
  4.9 % from code 10 up for UI0 h1): the bit-0 complement (a low pulse of x, W1 or W3) no longer
  completes at out, and the next UI's data edge comes early (note pwgen-r11a-slow-top-step.md);
- the range over the codes: about 27.4 % of the UI at tt, 23.5 % at fast, 29.4 % (bit 1) and 35.9 %
  (bit 0) at slow (code 15's average minus code 0's). At the cells (scratch probes, run q13) the taps are 264 -> 394 ps apart at slow and 266 -> 380
  ps at fast: the bank's range at slow is 1.14 times fast's, and fast's pw_max (0.76 over its row)
  leaves no room to shrink it.

The loop (vupe_pwdll of runs/pwgen-margin-20261221, unchanged; the lock runs of the table's runs, both
lanes on the bias):

| corner | relock from vnear, creep | vbn | ripple (delta) | line r1 to r9 | static error | drift over a code run | vbp |
|---|---|---|---|---|---|---|---|
| tt | 23.8 ns, -0.04 mV | 557.85 mV | 3.84 mV (4.5 ps) | 995.6 ps | -0.44 % | 0.48 mV | 471.3 mV |
| slow | 39.9 ns, -0.87 mV | 690.60 mV | 3.75 mV (1.6 ps) | 1005.4 ps | +0.54 % | 0.72 mV | 291.1 mV |
| fast | 12.8 ns, -0.004 mV | 490.72 mV | 3.72 mV (5.7 ps) | 989.1 ps | -1.09 % | 0.68 mV | 605.6 mV |

### Scratch runs

Scratch copies of the pwgen bench (codes 0 and 15 only, a 40 ns lock run, the generator's and out's
node waveforms written for the probes), through scratch configurations of signoff sim, schematic,
2026-12-22, runs q1 to q17 (not kept). % of the UI, bit 1 / bit 0 (UI0, the h0 and h1 cases' range
where they differ), at slow unless named:

| run | variant | code 0 | code 15 | note |
|---|---|---|---|---|
| q1 (slow, tt) | gated openings, two-high pull-up (first structure) | slow 57.7 .. 58.3 / 41.0 .. 41.1; tt 54.4 .. 54.8 / 43.1 | slow lost; tt 87.8 .. 88.2 / 78.2 .. 78.9 | pwgen-r11a-series-pullup.md |
| q3 (slow, tt) | gated openings and closings, x NMOS 3u, PMOS 5u, latch 0.6u / 1.2u, NAND2 bit PMOS 0.5u | 49.3 .. 51.8 / 48.0; tt 50.4 .. 51.5 / 48.0 | 85.7 .. 85.8 / 85.3 .. 86.2; tt 80.6 .. 80.7 / 78.1 .. 78.3 | pwgen-r11a-held-bit-settle.md |
| q4 (slow, fast) | q3 with latch 1.2u / 2.4u, bit PMOS 1.5u, NAND2 NMOS 4u, side 2.7u, unit 1.84u, tap 2's splitter trimmed | 45.5 .. 46.1 / 50.6 .. 50.7; fast 49.8 .. 49.9 / 51.6 | 74.8 .. 74.9 / 85.5 .. 86.0; fast 73.2 .. 73.5 / 74.8 .. 74.9 | pwgen-r11a-tap2-splitter-trim.md |
| q5 | q4 with full splitters, NAND2 NMOS 3.5u | 53.5 .. 53.8 / 51.3 .. 51.4 | 85.4 .. 85.9 / 87.6 .. 88.5 | |
| q6 | q5, x NMOS 4.5u, PMOS 6.5u, NOR2 PMOS 5u, NAND2 NMOS 4.5u | 54.8 .. 55.5 / 49.6 | 86.1 .. 86.8 / 81.6 .. 81.8 | bit 1 long |
| q7 | q6, out's NAND2 N 2u / P 4.5u | 55.7 .. 56.5 / 48.7 | 87.9 .. 88.6 / 80.2 .. 80.4 | bit 1 longer |
| q8 (slow, fast) | q5, inverter b 3u / 7.5u | 50.3 .. 50.7 / 54.6; fast 52.1 .. 52.2 / 53.6 | 80.4 .. 80.8 / lost (18 edges); fast 75.6 .. 75.9 / 76.9 .. 77.0 | pwgen-r11a-slow-x-fall.md |
| q9 | q5, inverter b 2.4u / 6u | 52.0 .. 52.3 / 52.9 | 83.0 .. 83.4 / 92.1 .. 94.5 (28 edges) | pwgen-r11a-slow-x-fall.md |
| q10 | q9, out's PMOS 6u | 53.5 .. 53.8 / 51.4 | 84.8 .. 85.3 / 90.5 .. 92.8 (26 edges) | pwgen-r11a-slow-x-fall.md |
| q11 | q9, x NMOS 4.5u, NOR2 PMOS 5u, NAND2 NMOS 4.5u, inverter b 2.6u / 6.5u | 55.4 .. 55.9 / 49.2 | 87.3 .. 87.7 / 82.9 .. 83.0 | bit 1 long |
| q12 | q11, NOR2 PMOS 6u, inverter b 2.8u / 7u | 55.6 .. 56.2 / 48.9 | 87.7 .. 88.1 / 82.1 .. 82.2 | bit 1 long |
| q13 (slow, fast) | q11, closing PMOS 6.5u, inverter b 3u / 7.5u: this folder's netlist | 51.4 .. 52.2 / 52.9; fast 53.1 / 52.6 | 81.1 .. 81.5 / 88.9 .. 89.0; fast 76.3 .. 76.7 / 75.8 .. 75.9 | |
| q15, q16 | ungated openings over NOR2-gated closings (third variant) | 55.4 .. 55.6 / 49.4 .. 50.5; 50.5 .. 50.9 / 53.6 .. 54.9 | 86.2 .. 86.7 / 78.5 .. 79.3; 79.4 .. 79.5 / 85.9 .. 87.2 | pwgen-r11a-ungated-openings.md |
| q17 | q13 with holders 1u (after the history runs) | 50.7 .. 51.4 / 53.4 | 80.8 .. 81.1 / 90.4 .. 90.5 | pwgen-r11a-history-step.md |

## History

pwhist.sp (round 9's, unchanged), `signoff sim signoff/vupe.toml pwhist --corner C --out build/h11a-C`,
schematic, 2026-12-22, this netlist, code 8 (the lock run with both lanes on the bias, then the history
run with vbn held at its average). Figures in ps, per isolated one (UI0's near 20 ns, UI1's near 36 ns):
spread over the 24 zeros before, step across the one (L+1 against L-2, L+2 against L-1), spread over
the 24 zeros after. hist_ok = 1 at every corner (the known-answer source read 2.0 / 1.0 / 1.0 ps).

| corner | printed hist_drift / step / after | first zero after the UI0 one (L+1 against L-2) | after the UI1 one | zeros' pulses | CPU |
|---|---|---|---|---|---|
| tt | 0.36 / 4.06 / 4.11 | 150.76 against 154.82 | 160.84 against 164.77 | 150.8 .. 165.0 | about 6 min |
| slow | 0.37 / 7.00 / 7.03 | 145.22 against 152.22 | 151.87 against 158.56 | 145.2 .. 158.8 | about 6.5 min |
| fast | 0.57 / 2.46 / 2.51 | 152.61 against 154.86 | 167.46 against 169.92 | 152.6 .. 169.9 | about 6 min |

Round 9 on the same deck: 0.34 / 0.24 / 0.39 at tt, 0.45 / 0.18 / 0.24 at slow, 0.73 / 0.34 / 0.69 at
fast. The drift before a one is as small as round 9's; the step is not: only the first zero after a
one reads short (by 4.1 / 7.0 / 2.5 ps), the second is back within 0.3 ps. A scratch copy of the deck
writing the select stage's waveforms (run hp-slow) puts it at x (note pwgen-r11a-history-step.md):
every tap and gated-select edge is within 0.3 ps, but x1 opens 5.9 ps late because it starts from
1.220 V after a one against 1.114 V after a zero: before W3 opens it is held only by a 0.3u holder, and
what out did in that stretch (the previous UI's bit) sets its level. With 1u holders (scratch runs
h17-slow, q17-slow) the step at slow is 3.31 ps and bit 0 reads 2.7 % of the UI longer than bit 1 at
code 0 (not taken). The zeros' pulses alternate by UI by about 10 / 6 / 15 ps at tt / slow / fast (the UI lengths above).

## Device count

232 MOS, 24 cap_cmim, 25 wire estimates (round 9: 220 MOS, 24 cap_cmim, 17 wire estimates). Lines 2 x 20,
bank 2 x 21 plus 8 for the code complements, taps 4 x 16 (restoring inverters and splitter), latches 2 x
8, gated selects 8 x 4, x0/x1 2 x 10 (four stack NMOS, two closing PMOS, four holder PMOS), output NAND2
6, input inverters 4. Trimming tap 2's splitter to its nodes (216 MOS) moved bit 1 against bit 0 by 8 %
of the UI (note pwgen-r11a-tap2-splitter-trim.md).

## What was run and what was not

- run: the pwgen bench at tt, slow and fast on this netlist (r11a-*); the history deck at tt, slow and
  fast on this netlist, code 8 (h11a-*); scratch copies of the pwgen bench with codes 0 and 15 and node
  probes for the variants above (q1 to q17); a scratch copy of the history deck at slow with node
  waveforms (hp-slow); the history deck at slow with 1u holders (h17-slow);
- not run: the lane and model benches (their decks hold no vupe_pwdll); mismatch; extraction
  (schematic only); a lock from power-up with the generators on the bias; the history deck at other
  codes; the forwarded clock through its receiver; the full bench on the variants other than this
  folder's netlist; tests (no Python file changed);
- not done: slow's largest step (4.91 %) and with it the rows at all three corners; slow's bit 1 against
  bit 0 at the top codes, its UI lengths and complement error; fast's pw_max of 76 (75.76); tt's UI0
  length (506.5 ps) and complement error (2.28 %); the history step (4.1 / 7.0 / 2.5 ps at tt / slow /
  fast). What is left: a bank whose range at slow is no larger than at fast (the cells' range is 1.14
  times fast's at slow, and slow's top windows are what the select stage cannot pass), and a strong
  hold of x over the stretch before each opening (the 0.3u holders set the history step).

Failure notes of this round (docs/failures/): pwgen-r11a-series-pullup.md, pwgen-r11a-held-bit-settle.md,
pwgen-r11a-tap2-splitter-trim.md, pwgen-r11a-slow-x-fall.md, pwgen-r11a-slow-top-step.md,
pwgen-r11a-ungated-openings.md, pwgen-r11a-history-step.md.
