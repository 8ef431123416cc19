# The clock-referenced pulse-width generator with margin, and its loop: the design as run on its bench, 2026-12-21

Not yet the slice's, for the reason of runs/pwgen-dll-20261220 (the lane's and the block runs' decks hold
no vupe_pwdll and no `.ic` of its bias yet). The goal of this round was each of the four pulse-width rows
met with 1 % of the UI to spare at tt, slow and fast (pw_min at most 54 %, pw_max at least 76 %, every
step at most 3 % and at least 1.1 %) on a bench with both generators of the slice on one vupe_pwdll.
It was not reached: tt comes within 0.03 of it, fast misses the pw_shortest row itself by 0.16 and slow
loses its two longest codes (below). The starting design, runs/pwgen-dll-nand-20261220, still meets
the four rows on its own bench, with one generator and the old loop.

What is here:

- vupe_pwgen.spice: the generator (151 MOS, 17 cap_cmim, 17 wire estimates). Its header gives each
  change and its reason; in short: the cells' NMOS sources 6u (the loop's headroom), the two lines
  loaded alike (c0d's wire, a dummy of the retiming tap on e2, a dummy bank on l1 and l2, code 0 set by
  l3's and l4's own caps instead of fixed caps), a second restoring inverter a line so that both
  splitter branches start from a sharp edge, the pass gate sized against the tree's open/close
  difference, the NAND tree resized for slow, the bank 5 units on e1 and 10 on e2. The splitter's
  branches are still used crosswise (the header says how and what is left of it); qb is a port that
  nothing uses, as the header now says.
- vupe_pwdll.spice: the loop (92 MOS). The up side's steering switch now moves one inverter after its
  dump switch at both ends of a pulse, as the down side's does; PMOS steering switches 1u, sink 4.3u;
  the replica's NMOS sources 6u (vbn at slow 0.69 V: 0.45 V under vdd for the up source); the input
  inverters the generator's (2u / 4u, 5 fF).
- vupe_tx.spice: the transmit level with vbn vbp after pw3 (that of runs/pwgen-dll-20261220).
- pwgen.sp: the bench. A lock run of the loop alone from the fast end (200 ns), then one run a code
  (11 ns) with both lanes as the level vupe_tx: the data lane on the swept code and the forwarded
  clock's lane (d0 high, d1 low) on FC_PW = 8, each out on vupe_txdrv, vupe_pad and 1 pF. A 16-UI
  pattern holds every case (UI0 / UI1, bit 1 / bit 0) in two histories (the bit before the equal one
  unequal or equal): eight cases a code. The edges are counted in a 16-UI window from a quiet instant
  (a quarter UI after UI 2's start plus the measured latency, where out's nearest edges lie at least
  80 and 125 ps away) to the same instant of the next period, at both outs (24 and 16 edges), and the
  pulse-width figures are printed only when no code run miscounts (edge_errors gates them). It also
  prints asym_10_pct (bit 1 against bit 0), evenodd_pct (UI0 against UI1), history_pct, the loop's
  lock_ns, ripple_mv, ripple_delta_ps, line_ps, static_error_pct and drift_mv, and the forwarded
  clock's duty at its out; the loop's and the duty's figures are printed even when the pulse widths'
  measures fail. Largest time step 8 ps in the code runs (4 ps moved no edge by more than 0.5 ps in a
  scratch run, at 1.4 times the CPU).

To run it: copy the three netlists into spice/ and pwgen.sp into bench/ of a worktree, add "vupe_pwdll"
to the [library] cells of signoff/vupe.toml and a [[bench]] pwgen (deck = "bench/pwgen.sp", cell =
["vupe_txmux", "vupe_pwgen", "vupe_pwdll", "vupe_txdrv", "vupe_pad"], minutes = 60), then `taskset -c 4,5
signoff sim signoff/vupe.toml pwgen --corner C --out build/pw-C-N` (a distinct --out for each run).

Its runs (signoff sim of that configuration, runs pw-tt-2 / pw-fast-2 / pw-slow-2, schematic,
2026-12-21; the driver and the other leaves as in the slice at 3143bf7; the three corners at once on two
cores), pw_min / pw_max / largest step / smallest step in % of the UI:

| corner | pulse width | 1/0, UI0/UI1, history | edge errors | lock | ripple (delta) | static error | drift | forwarded clock's duty (FC_PW = 8) | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 53.61 / 77.78 / 3.01 / 1.07: the four rows met | 1.47 / 3.10 / 0.74 | 0 | 66.0 ns | 3.0 mV (2.5 ps) | -0.50 % | 2.7 mV | 50.40 to 50.45 % | 21.0 min |
| fast | 55.16 / 77.18 / 2.47 / 0.70: pw_shortest missed by 0.16 | 1.96 / 3.03 / 0.97 | 0 | 39.4 ns | 3.5 mV (4.3 ps) | -1.17 % | 5.2 mV | 51.90 to 51.97 % | 19.3 min |
| slow | no figures: codes 0..13 52.43 (code 0) / 73.23 (code 13) / 2.98 / 1.15 | 1.81 / 3.98 / 1.22 (codes 0..13) | 1 (code 14: 26 edges; code 15: three cases lost) | 156.0 ns | 3.7 mV (1.1 ps) | +0.41 % | 1.4 mV | 48.53 to 48.54 % | 15.0 min |

(CPU: user time of each signoff sim from the time command, ngspice included, on a machine loaded by other
work; the earlier bench, one generator and 4 ps steps, took about 11 minutes a corner.) Latency ck to
out 1012 / 911 ps at tt / fast. The slow corner's figures for codes 0..13 are read from its log's PW
table, not printed by the bench. The loop against the recorded one (runs/pwgen-dll-20261220): static
error -0.50 / -1.17 / +0.41 % against +4.5 / +2.7 / +8.7 % (tt / fast / slow), lock 66.0 / 39.4 / 156.0
ns against 77.1 / 42.5 / 120.8 ns, ripple about twice as large (3.0 to 3.7 mV; the wider sources make
the line's delay move more a mV, 2.5 to 4.3 ps of delta against 0.4 to 1.7).

The same netlists with bank unit 1.64u and l3 / l4 at 2.67u (runs pw-C-1, same day, bench as above but
printing no loop figures once a pulse-width measure had failed): tt 54.38 / 79.39 / 3.28 / 1.00, fast
55.88 / 78.64 / 2.64 / 0.58, slow codes 14 and 15 without UI0's bit-0 cases.

Why it falls short (docs/failures/pwgen-margin-bench-runs.md, pwgen-slow-single-window.md): the recorded
loop left slow's cells 8.7 % long, which lengthened slow's delta by about 21 ps and kept slow's
top-code complement windows near 135 to 150 ps; with the static error gone they are 120 to 125 ps, and
the NAND tree shrinks a single window of that length at slow (118 ps at the selects, 65 ps at out), so
the bit-0 cases of codes 14 and 15 stretch or vanish. Fast's longest code needs the same range, so no
bank unit serves both. UI0 and UI1 still part by 3 to 4 % (evenodd), which costs fast's pw_min.

Forwarded clock: its duty at the generator's out is within 50 +- 1.5 % at every corner (48.5 / 50.4 /
51.9 % at slow / tt / fast), against 45.4 to 50.9 % for the recorded generator; cke's duty in the lane
was not run with it.

What was run and what was not:
- run: the bench above, twice at each corner; scratch decks (not committed) of the loop alone (200 ns
  from the fast end, at fast and slow, tt for the chosen steps; a DC sweep of the pump and of the
  follower), and of the generator alone (vbn forced to the loop's locked value, vbp from a copy of the
  loop's mirror, q from vupe_txmux, out on vupe_txdrv, vupe_pad and 1 pF; codes 0 and 15 and partial
  sweeps at the three corners) for every variant named in the notes.
- not run: the lane and model benches (their decks have no vupe_pwdll); mismatch; extraction (schematic
  only); a lock run with the generators on the bias (the code runs show vbn moving 1.4 to 5.2 mV over
  11 ns after the restart); the forwarded clock through its receiver to cke.
- not done: the splitter's branches are not equal nor is each bit timed from one branch (they are set
  against the tree instead); UI0 against UI1 within 1 %; a tree that passes slow's top windows; the
  bench back to about 11 CPU minutes a corner (two generators cost about 1.4 to 1.9 times that).

Failure notes of this round (docs/failures/): pwdll-steering-and-headroom.md, pwgen-wide-pmos-source.md,
pwgen-tg-tree.md, pwgen-bank-split-corners.md, pwgen-slow-single-window.md, pwgen-margin-bench-runs.md.
