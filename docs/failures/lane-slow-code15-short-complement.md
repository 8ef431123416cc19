# Lane at slow: code 15's pulse records are not time-invariant to 1 %

Seen (bench lane at slow, schematic, round 12c's generator, 2026-12-22): the block runs stop at the pulse
deck of code 15, "pulse code 15 ui1 isolated one (stream bit 41): ... mV over its last UI against a peak
of ... mV (> 1%)", where codes 0, 5, 8, 10 and 14 stay within 0.30 %. The same deck stops bench model at
slow.

| lock deck at slow | its creep | pulse decks' vbn drift | code 15, worst last UI | run |
|---|---|---|---|---|
| 80 ns | -0.58 mV | -1.1 .. -1.3 mV | 1.60 % | r12c2-lane-slow-80ns |
| 120 ns | -0.21 mV | -0.5 .. -0.7 mV | 0.98 % | lane bench at slow, stopped after its block runs |
| 160 ns | -0.06 mV | -0.3 .. -0.5 mV | 1.08 % | r12c2-lane-slow, r12c2-model-slow |

Where it comes from (the decks' waveforms): at code 15 the generator's complements at the driver's input
are 110.3 and 114.8 ps in zeros (high) and 117.5 and 122.5 ps in ones (low), the shorter of each pair in
the UI that the generator makes about 9 ps shorter than the other (bench pwgen at slow: UIs 495.5 against
504.3 ps) and the zeros' shorter again by bit 1 against bit 0 (asym_10 1.95 %). At slow vupe_txdrv's
pass ratio into the channel rises about 1 % a ps between 110 and 120 ps (0.852 / 0.901 at 110 ps, high /
low, runs/txdrv-taper-20261222), so rxin follows the width of those complements with a gain far above
a linear lane's: with the 80 ns lock the zeros background at a fixed phase fell 0.9 mV a ns while the
complements shortened by about 1 ps over 25 ns; with 160 ns the drift is gone, but the background still
differs by 2 to 11 mV from one clock period to another (the loop's ripple and the generator's sub-ps
spread, amplified), and the isolated one's record, taken against a background 12 to 24 UI before, keeps
about 1 % of its peak in alternate UIs to its end instead of decaying. A longer lock removed the drift,
not the cause; the check is unchanged.

Cause: at slow, code 15's shortest complement (110 ps) lies where the nine-stage driver does not yet pass
a pulse whole; code 14's (about 118 ps) does not.

Fix: a faster pre-driver. vupe_txdrv's eleven-stage chain (runs/txdrv-fast-20261222, variant t11f: six
steps of 1.36, then the nine-stage build's big end; +0.08 pJ a bit at tt) passes 110 ps at slow at 0.925 /
0.915 of its 200 ps value, where its pass ratio rises about 0.5 % a ps, as the nine-stage build's did near
code 14's 118 ps. With it (lock deck 160 ns) code 15's records at slow are within 0.56 % of their peaks
over their last UI, and bench lane at slow runs to its end: 0 errors of 283 bits, eye 0.690 UI / 593 mV
(run t11f-lane-slow); bench model at slow 0.352 UI at 1e-12 (run t11f-model-slow). The aim of 0.95 at 110 ps
was not reached (docs/failures/txdrv-110ps-slow.md). Left as it is: the generator's code-15 complements
could cluster nearer its pw_max case (about 117 ps at 76.5 %) with the two UI lengths alike (8.8 ps apart
at slow) and bit 1 against bit 0 within a few tenths of a %.

Runs: signoff sim signoff/vupe.toml lane / model --corner slow, branches slice-r12 and slice-r12-t11f,
2026-12-22 (table, and runs t11f-lane-slow, t11f-model-slow).

Again on round 13 (the bank locked at code 15, 2026-12-24): bench pwgen at slow gives code 15's shortest
complement 106.4 ps (run g3b-slow of runs/pwgen-r13-20261224), and bench lane at slow stopped at the same
check, "pulse code 15 ui0 isolated zero (stream bit 78): 11.08 mV over its last UI against a peak of 954.1 mV
(> 1%)" (the CI run of 595345d, clean clone, stopped by hand after that). At ss, 1.14 V, -20 C, where code
15's complements are 109 ps and wider, the same bench ran to its end (0 errors of 283 bits, run
g3b-lane-sscold). Not mended here: Xn4's cap at 3.3u (against 3.38u) takes code 15 about 0.8 % of the UI
down at every corner, toward 110 ps at slow, but leaves ff at 1.14 V and 105 C closer to its row's 75 %: bench
pwgen with 3.3u (runs g4-* of runs/pwgen-r13-20261224) gave slow 46.40 / 77.28 / 2.50 / 1.30 % with the
shortest complement 110.6 ps and its swing 100.1 %, and ff, 1.14 V, 105 C 49.77 / 75.68 / 1.89 / 1.50 %; the
lane at slow was not run on it, nor bench pwgen at the other corners.

Round 13b (Xn0 without its cap, Xn4 3.42u; pwgen-ff-hot-code15.md): code 15's shortest complement at slow
110.7 ps (run f-slow of runs/pwgen-r13-20261224), and bench lane at slow passed the same check, code 15's
records within 0.48 % of their peaks over their last UI (run f-lane-slow).
