# The loop's start: vupe_pwdll locks from any order of supply and clock, 2026-12-23

vupe_pwdll had no circuit that set its start state: from a settled supply it parked at the fast end or
ran down to the slow end, depending on the clock's level before it ran (docs/failures/pwdll-start-state.md).
The loop now has a start circuit (its header: a clock-activity and power-up detector, holds on the start
flag and the detector, a divider preset of vbn on the fast side of the lock), bench pwdll (bench/pwdll.sp,
post script vupe/loopstart.py) starts it as the chip does, and the lock decks of benches lane, model and
pwgen start it the same way (no .ic).

All figures are from the schematic (the kit's junction areas and estimated wire loads), signoff sim on this
machine, 2026-12-23; run folders are not kept.

## Bench pwdll

The loop with both generators of the slice on its bias (each vupe_tx's out into vupe_txdrv, vupe_pad and
1 pF), from a settled supply with the clock held low (case 0) or high (1) until 5 ns, and from a 1 ns
supply ramp with every node at 0 V and the clock running (2); the figure is the largest abs(line - 1 ns)
over the five periods that end 120 ns after the clock starts (row pwdll_start: at most 2 %).

- pwdll-old-tt: the loop before the start circuit (its netlist as committed before 2026-12-23), the bench
  as committed, tt: case 0 no figure (vbn 7.5 mV, no edge at r9), case 1 44.62 %, case 2 44.60 % (vbn
  1.143 V, line 554 ps): the row fails.
- pwdll-r1: the loop as committed, tt / slow / fast, the bench's first form (the same figure computed in
  the deck, with a known-answer line of 1980 ps checked in each run; the sparse solver): case 0 0.43 /
  0.08 / 1.16 %, case 1 0.42 / 0.09 / 1.17 %, case 2 0.43 / 0.59 / 1.16 %; within 2 % from 72 / 67 / 51
  ns (case 2 at slow: 85 ns). 55 CPU minutes for the nine runs (about 6 each).
- pwdll-x1, pwdll-x1b (`make pwdll-crossings`, the same bench at the crossings of 1.14 / 1.26 V and -20 /
  105 C with each corner's devices and passives; pwdll-x1 in the bench's first form on the sparse solver,
  whose operating point failed at ss, 1.14 V, -20 C, case 1; pwdll-x1b that run alone in the committed form
  on KLU): every one of the 36 runs meets the row. Error at 120 ns, % / the clock's start to the end of
  the last period outside 2 %, ns:

| devices | vdd | temp | low: error % / 2 % from ns | high | ramp |
|---|---|---|---|---|---|
| tt | 1.14 V | -20 C | 0.16 / 69 | 0.13 / 69 | 0.16 / 70 |
| tt | 1.14 V | 105 C | 0.66 / 91 | 0.66 / 91 | 0.69 / 93 |
| tt | 1.26 V | -20 C | 0.74 / 62 | 0.75 / 62 | 0.74 / 62 |
| tt | 1.26 V | 105 C | 0.76 / 80 | 0.76 / 82 | 0.76 / 81 |
| ss (res, cap wcs) | 1.14 V | -20 C | 0.11 / 77 | 0.20 / 77 | 0.08 / 80 |
| ss (res, cap wcs) | 1.14 V | 105 C | 0.08 / 67 | 0.09 / 67 | 0.59 / 85 |
| ss (res, cap wcs) | 1.26 V | -20 C | 0.21 / 77 | 0.21 / 77 | 0.22 / 79 |
| ss (res, cap wcs) | 1.26 V | 105 C | 1.16 / 101 | 1.14 / 101 | 1.29 / 104 |
| ff (res, cap bcs) | 1.14 V | -20 C | 0.80 / 55 | 0.80 / 55 | 0.80 / 56 |
| ff (res, cap bcs) | 1.14 V | 105 C | 1.05 / 73 | 1.06 / 73 | 1.05 / 73 |
| ff (res, cap bcs) | 1.26 V | -20 C | 1.16 / 51 | 1.17 / 51 | 1.16 / 51 |
| ff (res, cap bcs) | 1.26 V | 105 C | 1.28 / 67 | 1.28 / 67 | 1.28 / 67 |

- pwdll-opqx: the committed bench (KLU) at every corner and crossing, 6 ns after the clock starts: every
  case 0 and 1 found its operating point (case 2 starts from 0 V, uic, and 6 ns hold too few whole
  periods for a figure: not a result).

## Scratch decks (here; scratch.toml runs them with `signoff sim runs/pwdll-start-20261223/scratch.toml NAME`)

- line.sp: the replica line against a forced vbn, 0.45 to 0.90 V (run at the corners with 0.40 to 1.2 V
  first): the lock at each corner and crossing lies between 0.49 and about 0.70 V; at vbn = 0.8 V the line
  is 437 to 900 ps, at 1.2 V 393 / 550 / 797 ps at fast / tt / slow.
- alone.sp, alone1.sp: the loop alone, three starts for 200 ns and the settled line over 300 ns;
  alone_ico.sp the loop before the start circuit, started by .ic 5 mV above its lock (for the settled
  line it had); variant.sh runs them on a variant netlist in build/var/NAME (not kept): v0 (the line
  side's precharge gate between xmpf1 and af, both 4u: settled line 1019.1 ps at slow), vA (the old
  single 2u precharge, af held low against it: 1011.6), vC (v0 with a stronger st inverter: 1018.6), vE
  (the gate at the supply side, xmpf1 2u: 996.3 / 1010.9 / 992.4 ps at tt / slow / fast, taken); the loop
  before: 995.9 / 1009.8 / 991.1 ps. lineof.py reads the line and vbn from their records.
- stop.sp: the loop alone at tt, the clock stopped high for 300 ns and started again (bench sources with
  behavioural gating, scratch only): st rose 53 ns after the clock stopped; vbn within 1 mV of its lock 70
  ns after the clock returned.
- lockrun.py (a command bench) and lockcut.py: the lane's lock deck (vupe/lane.py, started from its
  operating point) run 200 / 320 / 200 ns at tt / slow / fast, and read_lock's figures as if it ended every
  20 ns: the lengths LOCK_T_S (120 / 260 / 80 ns: creep -0.09 / -0.08 / -0.12 mV, relock 75 / 163 / 49 ns);
  9.8 / 14.6 / 12.5 CPU minutes.

## Bench pwgen on the loop as committed (its lock run from the operating point, 120 / 200 / 80 ns)

Runs pwgen-tt / -slow / -fast: the four rows met at every corner, pw_min / pw_max / largest step / smallest
step 52.48 / 76.49 / 2.69 / 0.82 (tt), 52.01 / 76.90 / 2.79 / 0.90 (slow), 53.61 / 76.70 / 2.69 / 0.76
(fast) % of the UI (the CI run of 84fcadc: 52.45 / 76.45 / 2.69 / 0.82, 51.82 / 76.56 / 2.70 / 0.90, 53.57 /
76.66 / 2.71 / 0.77); bit 1 against bit 0 1.34 / 1.92 / 0.99 %, UI0 against UI1 0.31 / 0.59 / 0.41 %, the
shortest complement at code 15 106.2 / 103.5 / 105.5 ps; edge_errors 0 and known_answer_ok 1 at each.

## Bench pwdll at the crossings on round 13b's loop (2026-12-25)

The loop of round 13b (six banked cells in the replica line, vbp mirror 8.2u, 0.75 pF; runs/pwgen-r13-20261224)
on fcd73c4, whose bench pwdll and netlists are 859d79a's: `make pwdll-crossings` run as `signoff sim
signoff/vupe.toml pwdll --corner C --at vdd=1.14,1.26 --at temp=-20,105` a corner a folder (tt's cases 0 and 1
from a first run of the whole target stopped after them, its case 2 with `--at case=2`; its post script read
their records). start_line_error_pct (%) and start_lock_ns, cases 0 / 1 / 2 (clock held low, held high, the
supply ramp):

| crossing | tt | ss | ff |
|---|---|---|---|
| 1.14 V, -20 C | 0.08 / 0.05 / 0.08 %, 64 / 64 / 62 ns | 0.71 / 0.80 / 0.61 %, 41 / 40 / 50 ns | 0.48 / 0.48 / 0.48 %, 49 / 49 / 48 ns |
| 1.26 V, -20 C | 0.33 / 0.33 / 0.33 %, 54 / 54 / 53 ns | 0.02 / 0.05 / 0.03 %, 71 / 70 / 68 ns | 0.95 / 0.94 / 0.95 %, 43 / 43 / 42 ns |
| 1.14 V, 105 C | 0.37 / 0.44 / 0.32 %, 85 / 85 / 81 ns | 1.37 / 1.45 / 1.57 %, 12 / 12 / 11 ns | 0.90 / 0.91 / 0.90 %, 64 / 64 / 62 ns |
| 1.26 V, 105 C | 0.71 / 0.72 / 0.71 %, 71 / 71 / 67 ns | 0.70 / 0.94 / 0.54 %, 93 / 98 / 88 ns | 1.28 / 1.27 / 1.28 %, 57 / 57 / 56 ns |

Row pwdll_start (at most 2 %) met in all 36 runs, the largest 1.567 % at ss, 1.14 V, 105 C (the slow corner,
case 2, as in CI). About 10 to 12 minutes of wall time a run, the machine shared by eight runs.
