# The pulse-width bench with both generators on one loop, and its cost, 2026-12-21

pwgen.sp here is the bench of runs/pwgen-margin-20261221 (both generators of the slice on one
vupe_pwdll: the data lane's on the swept code, the forwarded clock's on FC_PW = 8 with d0 high and d1
low; eight cases a code, the edge count gating the figures, asym_10_pct, evenodd_pct, history_pct, the
loop's figures, the forwarded clock's duty at its generator's out), run on the netlists of the clock-referenced
generator (vupe_pwgen of runs/pwgen-dll-nand-20261220, vupe_pwdll of
runs/pwgen-dll-20261220, vupe_tx with vbn vbp), copied into spice/ of a scratch tree with a [[bench]] pwgen
(deck bench/pwgen.sp) and vupe_pwdll among the cells of signoff/vupe.toml; its ports and the nodes it reads are the
same, so no line of it had to change for them. Two changes for cost, which left every case of the PW
table and every pulse-width, asymmetry and duty figure within 0.1 % of the UI:

- the lock run starts 5 mV above the loop-alone lock recorded for the corner (picked by {vdd}) and runs
  60 ns instead of 200 ns from the fast end; it prints relock_ns and creep_mv instead of lock_ns and
  withholds every loop and pulse-width figure unless the loop has settled (creep at most 1 mV);
- `.options reltol=2e-3`.

Not in the slice's configuration: the slice's spice/vupe_pwgen.spice is still the RC generator (signoff/pending).

## Runs

signoff sim signoff/vupe.toml pwgen --corner C, schematic, 2026-12-21. "Reference" = the bench of
runs/pwgen-margin-20261221 unchanged (runs pwg-tt-1, pwg-slow-1, pwg-fast-1; fast from a copy of the
scratch tree holding that bench); "bench" = pwgen.sp here (runs pwb-tt-1, pwb-slow-3,
pwb-fast-1; their decks as signoff wrote them differ from the committed one in comments only, except
pwb-tt-1's creepmax of 0.25 mV, a gate its creep of 0.06 mV passed either way).
PW figures in % of the UI: pw_min / pw_max / largest step / smallest step.

| corner | deck | pulse width | edge errors | asym_10 / evenodd / history | latency | fc duty at out (FC_PW 8) | CPU |
|---|---|---|---|---|---|---|---|
| tt | reference | 53.90 / 74.74 / 2.65 / 1.22 | 0 | 4.35 / 5.69 / 0.64 | 1027.0 ps | 52.94 to 53.01 % | 16.2 min |
| tt | bench | 53.93 / 74.76 / 2.65 / 1.21 | 0 | 4.34 / 5.70 / 0.62 | 1026.8 ps | 52.94 to 53.00 % | 13.4 min |
| slow | reference | 52.88 / 75.78 / 4.85 / 1.26 | 0 | 5.58 / 6.91 / 1.85 | 1188.5 ps | 51.89 to 51.91 % | 14.1 min |
| slow | bench | 52.89 / 75.80 / 4.88 / 1.26 | 0 | 5.58 / 6.91 / 1.86 | 1188.3 ps | 51.89 to 51.91 % | 13.7 min |
| fast | reference | 54.37 / 76.03 / 2.14 / 1.06 | 0 | 3.56 / 4.13 / 0.61 | 929.9 ps | 54.00 to 54.09 % | 17.8 min |
| fast | bench | 54.35 / 75.97 / 2.12 / 1.05 | 0 | 3.61 / 4.21 / 0.59 | 930.2 ps | 54.00 to 54.11 % | 16.3 min |

The loop (reference: lock run of 200 ns from the fast end; bench: 60 ns from 5 mV above the lock):

| corner | deck | lock | vbn | ripple (delta) | line r1 to r9 | static error | drift over a code run |
|---|---|---|---|---|---|---|---|
| tt | reference | 77.1 ns from the fast end | 679.89 mV | 1.54 mV (0.97 ps) | 1045.4 ps | +4.54 % | 1.31 mV |
| tt | bench | relock 14.0 ns, creep -0.06 mV | 679.92 mV | 1.55 mV (1.37 ps) | 1045.3 ps | +4.53 % | 1.32 mV |
| slow | reference | 120.8 ns from the fast end | 863.09 mV | 1.73 mV (0.41 ps) | 1087.3 ps | +8.73 % | 0.29 mV |
| slow | bench | relock 28.7 ns, creep -0.53 mV | 863.32 mV | 1.80 mV (0.56 ps) | 1087.2 ps | +8.72 % | 0.35 mV |
| fast | reference | 42.5 ns from the fast end | 592.46 mV | 1.98 mV (1.71 ps) | 1027.5 ps | +2.75 % | 3.39 mV |
| fast | bench | relock 7.0 ns, creep 0.00 mV | 592.44 mV | 1.97 mV (2.37 ps) | 1027.6 ps | +2.76 % | 3.36 mV |

Agreement, bench against reference, over the whole PW table (16 codes by 8 cases): at most 0.049 %
of the UI at tt, 0.050 % at slow, 0.095 % at fast (u0b0h0, code 5); every printed % figure within
0.09 (evenodd at fast +0.085), the latency within 0.26 ps, the duty within 0.03 %. Not comparable:
ripple_delta_ps (+40 % at tt): the line's slope is now taken over the 5 mV of the start instead of
40 mV of the pull-in, so it is a rougher estimate; relock_ns is not the power-up lock time.

The rows (signoff/vupe.limits.toml: pw_shortest pw_min_pct at most 55, pw_longest pw_max_pct at least
75, pw_step pw_max_step_pct at most 4, pw_monotonic pw_min_step_pct at least 0.1), on this bench with
both generators: pw_shortest met at the three corners; pw_longest missed at tt by 0.26 (74.74, UI0 bit
0 h0 of code 15), met at slow and fast; pw_step missed at slow by 0.85 (4.85, UI1 bit 0 h0 from code
14 to 15; the other bit-0 cases' 14 -> 15 steps 4.74, 4.39, 3.99), met at tt and fast; pw_monotonic
met at the three corners. (This generator met the four rows on its own bench with one generator on
the loop: runs/pwgen-dll-nand-20261220.) Nothing of the generator was changed here.

CPU: user time of each signoff sim from the time command, ngspice included, one ngspice a core, but the
cores shared with scratch decks or the tests for part of several runs (pwb-slow-3 with the test run the
whole time), so the figures carry some 10 % of noise: the bench saves about 3 to 17 % a corner.

## Why not 4 CPU minutes a corner

Measured on one code run of the reference (code 15, tt, 11 ns, scratch decks from the run folder's
header):
- ngspice spends 91 % of the run in the device models (matrix load 87.2 s of 95.5 s); KLU against
  Sparse 1.3 changed the run by 5 %. The cost is iterations times devices (about 600 MOS).
- time step: tmax 16 ps against 8 ps took 8 % fewer iterations (6311 against 6884) and moved edges at
  the data lane's out by up to 1.8 ps: not taken (8 ps is kept; 4 ps moved no edge by more than 0.5
  ps, runs/pwgen-margin-20261221). The step is set by the truncation error, not by tmax: with two lanes
  some cell or driver stage is always switching (1714 points in 11 ns at 8 ps, 1516 at 16 ps).
- reltol 2e-3: 9 % fewer iterations, edges within 0.134 ps (taken); trtol 14: 7 % fewer, within
  0.135 ps (not taken, not combined).
- the lock run: the loop alone is 41672 iterations for 100 ns (10 ps, time-step bound), about as much
  as one code run; 60 ns instead of 200 ns saves about one and a half code runs.
- all 16 codes in one transient (17 periods of 8 ns, the code pins switched between patterns by PWL
  sources through kit inv_1; run pwn-tt-1): 11.2 CPU minutes at tt against 16.2, but the figures moved
  by up to 1.3 % of the UI (and 5.7 % on one case, from the switch instant), pw_monotonic -3.34; not
  taken (its deck: pwgen_one_transient.sp here; docs/failures/pwgen-bench-one-transient.md: the earlier bench's bias is kicked 2.3 to 3.5 mV
  above the loaded lock, and the bank's off plates float and keep their history).
So a code costs about 50 CPU s for its 11 ns; 4 minutes leave about 13 s a code, some 3 ns of the two
lanes, against the 16 UIs (8 ns) of the pattern and the 2.3 ns of pipeline before it. A 12-UI pattern
holds the eight cases (1 1 0 0 0 1 1 1 1 0 0 0: each of 011, 111, 100, 000 at both UIs), about 25 %
shorter, but loses the alternating stretch the latency is anchored on; not written.

## Not run

- the single-transient deck at slow and fast; with the switch moved one UI later it ran at tt only (a
  scratch deck, see the failure note: the switch's own error gone, period 16's anchor failed);
- a reference with each code's bias settled (a long run a code), which would say how far both benches
  are from the loaded lock;
- the lane and model benches; mismatch; extraction (schematic only); the forwarded clock through its
  receiver to cke;
- the whole test suite to its end: `python3 -m pytest -q tests -x` ran about 90 % of the tests, all
  passing, before its 15-minute time-out (no Python file was changed in that tree).
