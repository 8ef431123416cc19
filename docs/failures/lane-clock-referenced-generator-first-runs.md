# lane: the first lane runs with the clock-referenced generator and the leaner driver in the slice

The build these runs used is not the slice's: its lock deck and the decks' `.ic` of the loop and of the generator's latches (vupe/lane.py write_lock_deck, reduce_lock, tx_bias with the `.ic`, bank_ic, drive_ic) and the generator's netlists were not merged into this tree; this tree still holds the RC generator (signoff/pending pwgen-clock-referenced).

Tried: the lane bench (`signoff sim signoff/vupe.toml lane`) at tt and slow with the slice holding
the clock-referenced pulse-width generator (spice/vupe_pwgen.spice from runs/pwgen-dll-nand-20261220,
pins vbn vbp), its delay-locked bias (spice/vupe_pwdll.spice: one in every deck that holds a vupe_tx,
started from the lock deck's end state by `.ic`) and the driver sized by its RMS current
(spice/vupe_txdrv.spice from runs/txdrv-energy-20261221). Schematic, 2026-12-21, runs int-lane-tt and
int-lane-slow (two cores each). Neither run reached the lane deck; no lane figure came out.

1. Both runs, first try: the lock deck ran (194 s) but its wrdata file had no vector names and a time
   column for each vector, which measure.read_wrdata refuses, so the block runs stopped after their
   first decks. Fix: the lock deck sets wr_singlescale and wr_vecnames before wrdata, as the block runs'
   decks do (vupe/lane.py write_lock_deck; a test checks the order). Then: lock at tt 78.1 ns from the
   fast end, vbn 678.8 mV (ripple 1.59 mV pp), vbp 478.5 mV, 85 CPU s; slow 122.8 ns, vbn 861.0 mV
   (1.79 mV pp), vbp 318.9 mV, 76 CPU s. Bench pwgen at tt (run int-pwgen-tt) locked its own loop at
   679.9 mV, 77.1 ns: the lock deck agrees with it.

2. tt, second try: the fclane deck stopped at its operating point ("Transient op failed, timestep too
   small", trouble with the clock lane's pad diode): dynamic and true gmin stepping, source stepping and
   the transient op all failed. Slow's fclane deck reached an operating point by source stepping (its
   pulse decks too), main's by dynamic gmin stepping. Scratch copies of the tt deck, 10 ps of transient
   each, narrowed it:
   - without the `.ic` of the loop: the same failure; with the leaner driver replaced by the wide build:
     the same failure; with vupe_pwdll replaced by fixed bias voltages (a diagnostic only): the same
     failure. So neither the loop, its `.ic` nor the driver is the cause; what is left of the change in
     that deck is the clock-referenced generator in the clock lane's vupe_tx.
   - `.options itl1=400/1000`, more gmin and source steps, the default sparse solver instead of KLU:
     no operating point.
   - `optran 0 0 0 10p 5n 0` (or `1 1 1 10p 5n 0`) in the control block: an operating point in 30 s, but
     the transient op does not hold the `.ic`: vbn came out at 1.072 V (0.979 V) where the `.ic` said
     0.679 V, so each deck would start the loop unlocked. Not adopted.
   - the loop replaced by fixed bias voltages and `optran 0 0 0 10p 5n 0`: an operating point with vbn at
     its 0.679 V, so the generator's nodes do have a solution there that Newton does not reach from the
     default start. The `.ic` deck with a `.nodeset` of every node but the loop's from the transient op
     of the `optran` copy (vbn 1.072 V there): gmin stepping failed, source stepping completed, vbn held
     at 0.679 V; 200 s for the operating point alone. A `.nodeset` of the clock lane's vupe_tx nodes
     alone (148, from the fixed-bias copy's transient op): no operating point.
   Not found yet: which of the generator's nodes make the default start fail in the larger deck (its
   own bench's decks reach an operating point by dynamic gmin stepping); the generator's nodes alone
   as a start are not enough. Next: find the nodes of the whole deck that the default start gets
   wrong (a `.nodeset` of parts of the deck at a time, from the same transient op), then give the
   decks that hold a vupe_tx that start where the bias is written (lane.tx_bias), and check that the
   fclane, pulse and lane decks reach their operating point by it at every corner.

3. slow, second try: the pulse deck of code 8 stopped at its record check: "pulse code 8 ui0 isolated
   one (stream bit 12): 219.69 mV over its last UI against a peak of 889.5 mV (> 1%)". Codes 0, 5 and
   10 passed (code 10: last UIs within 0.38 %). The isolated one's record, largest |r| a UI from its
   start: 889, 364, 224, 77, 221, 76, 220, 75 mV: it does not decay but alternates every other UI, so
   the zeros that follow the one are not the zeros that came before it. At the driver's input the
   zeros' short high pulses are 126 to 128 ps in one UI of the clock period before the one and 128 to
   140 ps after it (code 5: 159 to 170 ps, even); the generator at slow code 8 keeps a state across the
   isolated one. A copy of that deck with the wide driver in place of the leaner one (scratch run,
   same `.ic`, same cells otherwise): the record's last UIs 54 to 64 mV against a peak of 855 mV, its
   short highs 122 to 137 ps: smaller, and still over the check's 1 %. So the generator's state across
   UIs at code 8 is the cause and the leaner driver, whose 125 ps pulses reach 0.83 / 0.91 of the swing
   at slow (runs/txdrv-energy-20261221/README.md) against the wide build's 0.94, makes it about 3.5
   times larger at the receiver. Bench pwgen at slow (run int-pwgen-slow, schematic, 2026-12-21) meets
   the four pulse-width rows (52.302 / 75.610 / 3.920 / 1.254 %) with UI0 and UI1 7.38 % apart
   (evenodd_pct; 5.33 % at tt): the rows average the cases and do not see it. Cause not fixed.

Seen on the way (not a failure of its own): slow's fclane deck gave cke's duty 54.79 % (48.4 % in the
fclane deck as signoff/pending cke-duty records it), and bench pwgen at tt the forwarded clock's duty at the
generator's out 46.71 to 47.78 % (FC_PW = 8): cke's duty row (signoff/pending cke-duty) moves with this
generator and was not measured in a lane deck.

What was not run: the lane deck at either corner; fast; the model bench. The lane rows of the CI run of
d73cf95 (errors 0, eye, energy, model agreement, eye_opening_1e12) have no figure on this build.

## Scratch decks: the margin round's generator in the same decks, and the operating point's cause

Tried (scratch decks, schematic, 2026-12-21, not the lane bench; one ngspice run a core): the failing
decks of runs int-lane-tt (fclane) and int-lane-slow (pulse2, code 8 alone) with their header and cells,
first as they are, then with the vupe_pwgen and vupe_pwdll of runs/pwgen-margin-20261221 in the cells in
place of the slice's (vupe_tx is the same file in both: same ports). The `.ic` of the loop came from the
lock deck (vupe/lane.py write_lock_deck) rerun on the margin round's loop: tt vbn 556.7 mV, vbp 473.5 mV,
ripple 3.03 mV pp, lock 67.0 ns; slow vbn 690.1 mV, vbp 293.4 mV, ripple 3.74 mV pp, lock 158.0 ns
(reduce_lock; 93 and 95 CPU s).

| deck | generator | operating point | code 8's worst last UI against its peak | CPU |
|---|---|---|---|---|
| fclane tt | slice's | none: dynamic and true gmin, source stepping and the transient op failed (xtxc's pad diode) | - | 66 s |
| fclane tt | margin | none: the same steps and message | - | 45 s |
| pulse2 slow | slice's | source stepping | ui0 one (stream bit 12): 219.69 mV / 889.5 mV = 24.7 % | 169 s |
| pulse2 slow | margin | source stepping | ui0 one (stream bit 12): 10.65 mV / 883.7 mV = 1.21 % | 184 s |

The rerun of the slice's pulse2 gave the block run's figure to the digit. With the margin round's design
the other three records of code 8 are within 0.41 / 0.16 / 0.29 % (ui1 one, ui1 zero, ui0 zero); the
ui0 one still fails the check's 1 %, by 0.21 points. So the margin round's design passes neither deck;
its netlists were not copied into spice/.

1. The operating point: two floating nodes of the clock lane's generator. The transient op of the margin
   copy (`optran 0 0 0 10p 5n 0`, 31 CPU s; its values at t = 0 written out) has every node of the clock
   lane's vupe_tx at a rail or in a stack but xtxc.xpw.de at 0.517 V and xtxc.xpw.xao at 0.695 V (and do
   at 37 mV after xao). These are two of the retiming's four dynamic C2MOS latch stages: at t = 0 ck is low,
   so cxp is low and cxn high, and de's and xao's clocked inverters are both off (PMOS gate high, NMOS
   gate low); the node then has no DC path but off transistors and its held bit is not defined, while
   deb, do and the window gates after it have gain there. The slice's generator
   (runs/pwgen-dll-nand-20261220) has the same latches (xmpbec/xmnbec, xmpaoc/xmnaoc). Its own bench
   reaches an operating point in spite of them; the larger fclane deck does not. Scratch runs:
   - `.ic v(xtxc.xpw.de)=vdd v(xtxc.xpw.xao)=vdd` (the bits the clock lane's 1010 holds there: even 1,
     odd 0), added to the deck with the loop's `.ic`: operating point by dynamic gmin stepping, with the
     slice's generator and with the margin one; vbn stays at its `.ic` in both (678.8 / 556.7 mV). The
     whole 11.8 ns fclane run then completes (reduce_fclane at deskew code 32): slice's generator 106 CPU
     s, cke rises 820.0 ps and falls 395.6 ps, spread 0.90 ps, cke duty 0.5755, cke -> cko 570.5 ps;
     margin generator 115 CPU s, cke 827.2 / 387.7 ps, spread 1.25 ps, cke duty 0.5605, cke -> cko 555.5
     ps. Both duties lie well off the 48.4 % of signoff/pending cke-duty (seen, not a check of its own).
   - the same two nodes as a `.nodeset` instead: no operating point (every step failed, 40 CPU s). The
     held bit has to be held through the operating point, not only started from.
   - slow, margin generator: the fclane deck with the same `.ic` (vdd 1.14 V) reaches its operating point
     by dynamic gmin stepping (200 ps run, 18 CPU s; the block run's slow fclane deck, slice's
     generator and no such `.ic`, took source stepping), and the code-8 pulse deck with
     `.ic v(xtxd.xpw.de)=0 v(xtxd.xpw.xao)=vdd` (its zeros) also by dynamic gmin stepping.
   Fix (not done): every deck that holds a vupe_tx sets the held bits of its generator's dynamic latches
   by `.ic` where it writes the loop's (lane.tx_bias), from the bits its d0 / d1 hold at t = 0 (de = d0,
   xao = not d1), and a test checks it; or the generator gets a weak keeper on those nodes (a design
   change, which its bench would have to rerun).

2. Code 8's record at slow with the margin generator: at the driver's input the zeros' complement highs
   are 200 ps in UI0 and 143 ps in UI1 (the slice's: 241 / 131 ps), full swing in both. UI0's edges stay
   within 0.7 ps from 6 ns on; UI1's short high moves: rising 812.3 -> 810.2 ps and falling 955.7 -> 952.6
   ps in the clock period between the background window (4.8 ns) and the record's end (12.8 ns), most of
   it before the one reaches the driver (8.3 ns): a drift from the deck's start, not a state the one
   leaves behind. A copy with vbn and vbp saved (152 CPU s; 10.58 mV, 1.20 %, the same record): vbn
   rises 1.8 mV from its `.ic` in the first 2 ns, then falls by 0.1 to 0.15 mV a ns (691.5 mV over 4..5 ns, 690.3
   over 12..13 ns, 687.9 at 38 ns): the loop with the two generators on its bias is not at the lock
   deck's end state (the lock deck runs the loop alone) and is still moving at the deck's end. The
   alternation of the record every other UI is UI1's edges moving while UI0's do not.
   With the slice's generator the same UI1 pulse drifts 127.6 -> 130.2 ps before the one and 131.1 to
   131.9 ps after it, yet rxin's highest level in those UIs steps from -365 mV (stream bits 4..12) to
   -227 mV (bits 18..24) across the one, while the driver's input stays full swing (1.10 to 1.12 V). So
   at 131 ps the leaner driver's output changes steeply with a pulse's width (inference: the pad was not
   saved); at 143 ps it does not, hence the factor of about 20 between the two.
   Fix (not done): give the lock deck the generators' load on vbn / vbp (or start the decks from a lock
   run with them), so that the `.ic` is the loaded loop's state; then rerun code 8 at slow.

What was not run: the lane bench; the pulse decks of codes 0, 5 and 10 with the margin generator; fast;
a lock deck with the generators' load; the `.ic` of the dynamic latches in vupe/lane.py.

## The two fixes in the decks: the latches' held bits, and the lock deck with the generators' load

Done (vupe/lane.py, vupe/blocks.py; tests in tests/test_lane.py and tests/test_blocks.py):

- Every deck that holds a vupe_tx (the fclane and pulse decks of the block runs, the lane deck) writes,
  in the line after the loop's `.ic` (lane.tx_bias, its new argument held), `.ic` of the held bits of
  each generator's two opaque latch nodes, from the bits its d0 / d1 hold at t = 0 (lane.PWGEN_HELD:
  de = d0, xao = not d1). The netlist's chain, as a test reads it: de's and xao's clocked devices are
  the PMOS on cxn and the NMOS on cxp, both off while cxp is low; cxp is ckb through five inversions
  (the input inverter, l1, l2, the tap's t_a and cxp), so it is low at t = 0, where every deck's clock
  source starts low; de is the even flip-flop's second stage (the bit at cxp rising), xao the odd one's
  first (not q, open while cxp is high). The bits come from the arrays the decks' PWL sources are
  written from (the stream's bits 0 and 1 in the lane and pulse decks: the zeros background, de = 0,
  xao = vdd) and from the clock lane's ties (1, 0: de = xao = vdd). tx_line refuses a biased vupe_tx
  whose held bits were not written; a missing held, a bit other than 0 or 1 (2, 0.5, "1", True, None)
  or a pair of the wrong length fails. Checked in a scratch copy of the tt fclane deck (3 ns, schematic,
  69 CPU s): de stays at 1.14 to 1.31 V and xao is at vdd at every falling cxp from the second clock
  period on, so the written bits are the ones the lane's 1010 keeps there. (q is high for the first
  1.9 ns, the mux's own start-up state, so xao is 0 for the first period and do 1 for one: a start of
  the mux, not of the held bits.)
- The lock deck carries the generators of the deck that takes its state (lane.write_lock_deck load):
  one real vupe_pwgen per generator on ck/ckb and vbn/vbp, its code from kit tie cells, q held low and
  qb high by tie cells (the delay lines, the only part on vbn/vbp, switch with the clock alone), out on
  5 fF, its held bits by `.ic` (d0 = d1 = 0). The block runs' lock deck `lock` (whose state the fclane and
  pulse decks take) holds one generator on FC_PW (blocks.lock_load_one: each of those decks holds one);
  the lane bench also runs `lock_lane` beside the first decks with the lane deck's two generators, the
  data lane's at PW's reset code 8 and the clock's on FC_PW (blocks.lock_load_lane; the data lane's PW is
  known only after the training), and its lane deck takes model/lock_lane.json (refused unless its load
  is two generators). The pulse decks' and the lane's data generators are on other codes than the lock
  deck's; the code moves the lock by far less than the count does (below: code 15 against code 8, -0.04 mV).

Scratch runs (schematic, 2026-12-21, this tree's decks written by the code above with the header and
cells of runs int-lane-tt / int-lane-slow and the fast header of another lane run; one thread an ngspice
run, on core 0 while the CI run held the other cores, some of them two at a time on it; the later ones
on cores 0 to 2):

| deck | corner | operating point | CPU |
|---|---|---|---|
| fclane, 100 ps | tt | dynamic gmin stepping (the block run failed here) | 24.5 s |
| pulse code 8, 100 ps | tt | dynamic gmin stepping | 7.1 s |
| lane, 100 ps | tt | dynamic gmin stepping | 20.1 s |
| fclane, 100 ps | slow | dynamic gmin stepping (the block run: source stepping) | 17.8 s |
| pulse code 8, 100 ps | slow | dynamic gmin stepping | 7.0 s |
| lane, 100 ps | slow | dynamic gmin stepping | 15.7 s |
| fclane, 100 ps | fast, guessed bias | none: dynamic and true gmin, source stepping and the transient op failed ("trouble with" xtxc's pad diode, as at tt before) | 73.5 s |
| pulse code 8, 100 ps | fast, guessed bias | dynamic gmin stepping | 7.2 s |
| lane, 100 ps | fast, guessed bias | source stepping, after both gmin steppings failed | 54.5 s |
| fclane, 100 ps | fast, lock deck's bias | none: every step failed | 45.9 s |
| lane, 100 ps | fast, lock deck's bias | none: every step failed | 49.8 s |

The first fast decks' `.ic` of the loop was not a fast lock deck's: vbn 592.5 mV (bench pwgen's fast lock)
and vbp 560 mV (a guess); the fclane copy with vbp left to its mirror failed the same way (47.6 CPU s).
The lock deck at fast with one generator (code 8) then gave vbn 591.6 mV, vbp 610.3 mV (2.81 mV pp), lock
at 46.0 ns, 270 CPU s, and with that `.ic` neither the fclane nor the lane deck reaches an operating
point (the pulse deck was not rerun with it). The first fclane copy's
transient op (`optran 0 0 0 10p 5n 0`, which does not hold the `.ic`: vbn 1.104 V there) has of the clock
lane's vupe_tx only de (0.785 V) and stack nodes off the rails, as at tt. A copy with an `.ic` of all 148
nodes of the clock lane's vupe_tx from that transient op (de and xao at vdd) reached its operating point
by source stepping only (81.7 CPU s). So at fast the two held bits are not enough for the fclane deck, the
trouble is not (only) in the clock lane's vupe_tx, and the cause is not found: fast is not fixed.

The lock deck loaded, slow, 200 ns from the fast end (reduce_lock):

| load | vbn | vbp | ripple pp | lock | CPU |
|---|---|---|---|---|---|
| none (run int-lane-slow) | 861.04 mV | 318.94 mV | 1.79 mV | 122.8 ns | 76 s |
| one vupe_pwgen, code 8 | 861.72 mV | 318.59 mV | 1.82 mV | 127.1 ns | 298 s |
| one vupe_pwgen, code 15 | 861.68 mV | 318.65 mV | 1.89 mV | 127.1 ns | 219 s |
| two, codes 8 and 8 | 862.47 mV | 318.20 mV | 2.75 mV | 134.0 ns | 478 s |

Each generator moves the lock by about +0.7 mV of vbn, its code by 0.04 mV (8 against 15); the loaded
lock decks cost 3 to 4 and 6 times the unloaded one (the CPU seconds of runs that shared core 0 with
others are less steady: code 8's and code 15's decks differ by 79 s for the same circuit size).

Code 8's pulse deck at slow (the block run's pulse2 deck of int-lane-slow, code 8 alone, with the held
bits' `.ic` added and vbn / vbp saved), before (the unloaded lock's `.ic`) and after (the one-generator
lock's): both reach their operating point by dynamic gmin stepping (the block run: source stepping).

| start | ui0 one (bit 12): last UI / peak | ui1 one | ui1 zero | ui0 zero | vbn over 0..0.2 / 1.5..2.5 / 12..13 / 37..38 ns | CPU |
|---|---|---|---|---|---|---|
| block run int-lane-slow (no held bits) | 219.69 / 889.5 mV = 24.7 % | - | - | - | - | - |
| unloaded lock | 211.77 / 888.5 mV = 23.84 % | 4.62 % | 0.13 % | 0.68 % | 861.03 / 862.85 / 862.09 / 861.08 mV | 165 s |
| loaded lock (one generator) | 192.12 / 888.4 mV = 21.63 % | 4.51 % | 0.18 % | 1.06 % | 861.71 / 863.51 / 862.60 / 861.34 mV | 189 s |

The check is 1 %: code 8 at slow still fails, in both. The record still alternates every other UI (ui0
one, largest |r| a UI from its start after the peak: 119, 194, 29, 190, 28, 192 mV loaded). vbn in the
deck rises 1.8 mV in the first 2 ns from either start and falls back by 0.05 to 0.08 mV a ns, ending near
861.1 to 861.3 mV at 38 ns: the deck's drift is a start-up step of the loop, the same size with the load,
not the unloaded lock state; the loaded lock moved the start by 0.68 mV and the residual by 2.2 points.
So the second fix (the load) is done and does not make code 8 pass. The start-up step of vbn (the
detector's first pairing from PWDLL_START, or the pump's first pulse: not measured apart) is there with
either lock state; at slow the zeros' level steps at the isolated one, not with vbn (below).

### The lane bench with both fixes (runs int3-lane-tt and int3-lane-slow)

`signoff sim signoff/vupe.toml lane --corner tt --out build/int3-lane-tt` (cores 0-2) and the same at
slow (cores 3-5, build/int3-lane-slow), at once, schematic, 2026-12-21, on commit a78aa81 (this section's
code). Neither reached the lane deck: both stopped at a pulse deck's record check, so no lane figure
(codes, PRBS errors, eye width and height, energy, model opening, model agreement, cke duty in the lane
deck) came out. tt: 30.1 CPU min, 10.6 min of wall time; slow: 31.8 CPU min, 11.5 min.

| | tt | slow |
|---|---|---|
| lock (one generator, code 8) | 83.1 ns, vbn 678.6 mV (2.50 mV pp), vbp 478.6 mV, 248 CPU s | 127.1 ns, vbn 861.7 mV (1.82 mV pp), vbp 318.6 mV, 220 CPU s |
| lock_lane (two, codes 8 and 8) | 88.0 ns, vbn 678.7 mV (3.75 mV pp), vbp 478.5 mV, 416 CPU s | 134.0 ns, vbn 862.5 mV (2.75 mV pp), vbp 318.2 mV, 386 CPU s |
| the loop alone (runs int-lane-tt / -slow) | 78.1 ns, 678.8 mV (1.59 mV pp), 85 CPU s | 122.8 ns, 861.0 mV (1.79 mV pp), 76 CPU s |
| fclane deck | operating point (dynamic gmin stepping); cke 820.2 / 395.8 ps, spread 0.79 ps, cke duty 57.55 %, cke -> cko 570.5 ps | operating point; cke 731.4 / 279.2 ps, spread 0.52 ps, cke duty 54.78 %, cke -> cko 541.3 ps |
| pulse decks (codes 0, 5, 8, 10: each reached its operating point by dynamic gmin stepping) | stopped: "pulse code 8 ui1 isolated one (stream bit 11): 10.51 mV over its last UI against a peak of 966.0 mV (> 1%)" | stopped: "pulse code 0 ui0 isolated one (stream bit 12): 19.90 mV over its last UI against a peak of 717.9 mV (> 1%)" |

At tt the load moves the lock by -0.2 / -0.1 mV (one / two generators), at slow by +0.7 / +1.4 mV. The
fclane deck now runs at tt, where it found no operating point before; its cke duty (57.55 %, 54.78 % at
slow) lies far off the row's 50 +- 1.5 % (signoff/pending cke-duty), as the scratch runs above found.

Each pulse deck's four records, reduced from the runs' waveforms as reduce_pulses does (last UI against
the peak; the check is 1 %): ui1 one / ui0 one / ui1 zero / ui0 zero.

| code | tt | slow |
|---|---|---|
| 0 | 1.70 / 2.28 / 0.43 / 0.47 % | 2.91 / 2.77 / 0.18 / 0.48 % |
| 5 | 1.47 / 2.24 / 0.36 / 0.32 % | 0.94 / 2.25 / 0.13 / 0.44 % |
| 8 | 1.09 / 2.27 / 0.23 / 0.45 % | 4.48 / 21.64 / 0.18 / 0.98 % |
| 10 | 2.99 / 8.72 / 0.20 / 0.43 % | 0.37 / 0.10 / 0.08 / 0.05 % (passed) |

So every isolated one in zeros fails at tt and all but code 10's at slow; the isolated zeros in ones
pass. Correction to section 3 above: codes 0 and 5 at slow did not pass in run int-lane-slow either;
only code 10's deck had been reduced when code 8's failed. Its code-0 and code-5 waveforms, reduced the
same way, give 2.78 % and 2.24 % (ui0 one), the figures of this run to 0.1 point: the held bits and the
loaded lock did not change them. The tails do not decay: code 8 at tt, ui0 one, largest |r| a UI after
the peak 113, 22, 17, 22 mV; code 0 at slow 73, 7, 15, 18, 17, 20 mV; they alternate every other UI where
they are large (code 8 at slow: 119, 194, 29, 190, 28, 192 mV). The zeros' background (rxin - vref
averaged over a clock period, code 8) at tt is -203.1 / -190.0 / -187.9 / -186.2 mV at 3.2 / 4.2 / 5.2 /
6.2 ns, still moving when the records' background window ends (the ones' background: 211.0 to 211.2 mV
over 16 to 18 ns); at slow (the scratch copy with vbn saved) it is -309.1 to -306.9 mV over 4.2 to 7.2 ns,
then -263 to -266 mV after the first isolated one and -239 to -248 mV after the second, while vbn moves
smoothly by 0.07 to 0.1 mV a ns: the zeros that follow an isolated one are not the zeros before it, and
the step is not the loop's.

Where the isolated one's state sits (scratch copies of the slow code-8 deck with the loaded lock, 152
CPU s each, with the generator's window stacks and the driver's stages saved; what follows is what was
seen, the cause is not found):
- the window stacks' internal nodes of the windows whose held bit is 0 creep over nanoseconds (w0_2's low
  level 0.27, 0.35, 0.37, 0.38, 0.39 V at every other UI from the start; the same values again after the
  isolated one discharged them), but nw0 and nw2 come back within two periods;
- the generator's out moves by 1 ps or less across the one: its high time in UI1 126.0 ps at 3.7 ns,
  130.0 ps at 7.7 ns, 131.0 ps after the one, 132.5 ps at 19.7 ns; in UI0 240.0 to 241.5 ps throughout;
- the driver's last-stage gate n7 reaches 1.158 V in UI1's short pulse at 3.7 ns and 1.198 V at 7.7 ns
  (an incomplete swing that settles over nanoseconds); n1 and n3 do not reach ground in it (0.06 to 0.13 V);
- at the pad, UI0's low level is -35.0 to -33.7 mV over 4.2 to 7.2 ns, then -13.1 to -10.9 mV after the
  one, -28 mV in the UI after the second and -3 to +3 mV after that; UI1's high level 896.7 to 901.0 mV
  before, 909 to 914 mV after.
  n7's swing in UI0 is the same before and after, so the step is at the last stage (dp, dn) or past it.

What was not run: the lane deck at any corner (no lane figure on this build); the pulse decks at fast;
the model bench; a fast lane bench; the lock deck at the data lane's own PW (the lane's lock_lane is at
code 8 for both).

Next: (1) find what holds the isolated one's state past the driver's input (the pad's step while n7's
UI0 swing is unchanged points at the last stage or the line; a deck with the wide driver gave the
smaller residual in section 3); (2) the fast corner's operating point of the fclane and lane decks, which
the held bits do not give; (3) tt's zeros background, still moving 2 mV a ns at the background window
(5 ns from the start): the loop's start-up step (vbn +1.8 mV in the first 2 ns at slow from either lock
state) or the stacks' creep, not measured apart at tt.

## What carries the isolated one's state: the generator's out, read by a driver at its runt edge

Tried (scratch decks, schematic, 2026-12-21; one ngspice thread a run on cores 4 and 5, two at a time; the
decks, raw files and scripts lie under build/, none of them product): copies of the block runs' pulse decks
of runs int3-lane-slow (pulse2, code 8) and int3-lane-tt (pulse3, code 10) with those runs' header and
cells, every node saved, each stopped after its zeros segment (19.5 ns at slow, 15 ns at tt, plus any
pre-roll). Their records were reduced as reduce_pulses forms them (blocks.event_records on the same schedule,
background window and subtraction), which gives the block runs' figures to the digit (slow code 8 ui0 one /
ui1 one 21.64 / 4.48 %, tt code 10 ui1 one / ui0 one 2.99 / 8.72 %). Diagnostic variants: a pre-roll (the
stream shifted by N clock periods of zeros, "preN"), `.ic` starts, and copies in which a PWL source of a
recorded generator out drives vupe_txdrv directly (generator, mux and loop removed: an ideal source between
blocks, for the diagnosis only).

The answer, in short: every residual comes from the generator's out, and the driver makes it large.
- (c) The driver, pad, line and receiver hold no state of their own, but at these codes the even UI's
  complement pulse in zeros (UI0's short high at the driver's input, vdd/2 to vdd/2: 126 to 134 ps at slow
  code 8, 92 to 101 ps at tt code 10; UI1's is 241 ps at slow) is at the driver's runt edge: at slow its
  level at the tx pad moves by about 300 mV a ps at 130.4 ps, 180 mV a ps at 131.3 ps, 40 mV a ps at 133.3
  ps. So a width that moves by tenths of a ps moves the record's tail by tens of mV.
- (a) The decks' start moves that width by picoseconds over tens of ns: the bank plates of the generator's
  off bits on e2 start 0.4 to 0.5 V off their clocked level and take hundreds of ns to come back (fixed in
  the decks, below), and, at tt as much again, the loop's start: vbn and vbp are started at their means, not
  at their values at t = 0's clock phase, and vbp comes back over tens of ns (point 3b; proposed, not done).
- (b) The generator's own history moves it by tenths of a ps for nanoseconds after each isolated one: the
  NAND3 stack of the window whose held bit the one sets is discharged and comes back slowly, and with it
  the load of the select that closes the even UI's complement. A design property: not fixed here.
- (d) The reduction is not at fault: fed a periodic out around the one the same reduction gives 0.02 %.

Correction to the sections above: the short complement in zeros is the even UI's (UI0, where the ui0 one
sits), not UI1's. In s8pre30 zeros have out high from x.283 to x.525 ns and from x.825 to x.958 ns (data
edges, the UI starts, at x.525 and x.958); the ui0 one (stream bit 12) holds out high from 38.288 to 38.845
ns, in the UI from 38.525 ns whose complement is the short one, and the ui1 one (bit 25) from 44.829 to
45.292 ns, in the UI from 44.958 ns. So "UI1's short high" and "UI0's 240 ps" above are UI0's and UI1's.

| deck (slow code 8) | start | ui0 one | ui1 one | UI0 complement in the background window | CPU |
|---|---|---|---|---|---|
| s8base | the block run's deck | 21.64 % | 4.48 % | 127.4 to 129.0 ps, still growing | 68 s |
| s8pre30 | 30 ns of zeros before the stream | 2.10 % | 0.32 % | 132.9 ps | 179 s |
| s8state | `.ic` of 204 nodes (generator, mux, loop, q, qb, out) from s8pre30 at 30 ns, same clock phase | 2.10 % | 0.29 % | 132.9 ps | 76 s |
| s8bk | `.ic` of the two floating plates bk1e2, bk2e2 at 0.943 V | 1.83 % | 0.41 % | 133.2 to 133.3 ps | 74 s |
| s8bk0.90 / s8bk0.99 | the same at 0.90 / 0.99 V | 1.80 / 2.47 % | 0.43 / 0.43 % | - | 74 / 70 s |
| fix-slow-p2 | the block run's whole deck with the plates' `.ic` the code now writes (0.935 V) | 1.90 % | 0.41 % | - | 130 s |
| s8fixpre30 | that `.ic` and 30 ns of zeros before the stream | 1.18 % | 0.11 % | 133.7 ps | 221 s |
| s8p0 | PWL: s8pre30's out replayed into the driver | 1.94 % | 0.25 % | 132.9 ps | 380 s |
| s8p1 | PWL: s8pre30's out period at 35.7 ns repeated, the recording kept only over 37.7 to 40.7 and 43.7 to 47.7 ns (each one and the UI0 complements beside it) | 0.02 % | 0.02 % | 132.9 ps | 384 s |
| s8w10 / s8w25 | PWL: s8fixpre30's out with every UI0 complement's falling edge 10 / 25 ps later (its history kept) | 0.34 / 0.27 % | 0.15 / 0.17 % | 143.7 / 158.7 ps | 345 / 349 s |

| deck (tt code 10) | start | ui1 one | ui0 one | UI0 complement in the background window | CPU |
|---|---|---|---|---|---|
| t10base | the block run's deck | 2.99 % | 8.72 % | 95.8 to 96.8 ps, still growing | 70 s |
| t10bk | `.ic` of the floating plate bk2e2 at 0.996 V | 1.12 % | 4.21 % | 98.5 to 99.1 ps, still growing | 57 s |
| t10pre30 | 30 ns of zeros before the stream | 0.13 % | 1.07 % | - | 170 s |
| t10fixpre10 | the code's `.ic` (0.984 V) and 10 ns before the stream | 0.33 % | 1.74 % | - | 123 s |
| t10fixpre30 | the code's `.ic` and 30 ns before the stream | 0.17 % | 1.02 % | 100.33 to 100.38 ps | 199 s |

The check is 1 %. No change to the decks' start brings both under it: the best, the plates' `.ic` with 30 ns
of pre-roll, leaves slow code 8 at 1.18 % and tt code 10 at 1.02 %. Only an out whose even complement does not
move (s8p1) or is 10 ps longer (s8w10) does, or a generator copy whose window stacks leave the selects alone
(s8swap / t10swap, point 3a).

Evidence, by part:

1. The runt (s8base, UI0's short pulse along the driver, each stage's extremum): at 3.8 ns (126.0 ps at the
   input) n5's low is 381 mV, n6's high 260 mV, n7's low 1122 mV and the tx pad's peak 111 mV; at 6.8 ns
   (129.0 ps) n7 754 mV, pad 124 mV; at 7.8 ns (129.9 ps) 522 / 269 mV; at 9.8 ns, after the one (130.9
   ps), 362 / 550 mV; at 13.8 ns (131.7 ps) 245 / 709 mV; s8pre30 at 35.8 ns (132.9 ps) 130 / 790 mV. The
   step of the pad's UI0 low level seen across the one in run int3-lane-slow's copy falls where this width
   crosses the steepest part (129.9 ps before the one, 130.9 ps after it), and the one itself leaves no
   state in the driver (point 4): inference, that the step is this pulse's tail growing with its width. At
   tt (t10base) the pad's peak is 791 mV at 94.1 ps, 846 mV at 95.8, 864 at 96.8 and 886 at 99.1 ps (n7
   reaches ground from about 100 ps on): 10 to 30 mV a ps, less steep than at slow, on a record whose tail
   is as sensitive.
2. The start (a). At t = 0 ck is low, so c0 is high, e1 low and e2 high; the plates of the bits that are off
   sit at 0 V in the operating point, which on e2 puts the whole vdd across their caps. At slow (s8base,
   code 8: bits 1 and 2 on e2) bk1e2's mean over a clock period is -180 mV at 0 to 1 ns, 58 mV at 3 ns, 147 at
   6, 199 at 10, 249 at 18 and (s8pre30) 283 at 30 and 310 at 48 ns; its lowest level -387 mV at 2 ns, -185 at
   30, -166 at 45 ns. The plates on e1 are at their 505 mV mean from 1 ns on. tt's bk2e2 (code 10) goes the
   same way (-183 mV at 0 to 1 ns, 232 mV at 14 ns, 275 mV at 30 ns). Started by `.ic` near the clocked level
   they stay (s8bk: mean 422 mV, lowest level -60 mV, from 2 to 18 ns; fix-slow-p2's start: 414 mV over 5 to
   45 ns in s8fixpre30). The UI0 complement at slow: 123.2 ps at 2.8 ns, 126.0, 127.4, 128.3, 129.0, 129.9 ps
   at 7.8 ns and 131.8 ps at 18.8 ns from the default start; 131.3, 132.8, 133.2 ps at 4.8 ns and 133.2 to
   133.3 ps up to the one with the plates' `.ic`. Other nodes creep from the start too, by 1 to 2 mV a ns at
   20 to 30 ns: the NAND3 stacks of the windows whose held bit is 0 (w0_1, w0_2, w2_1, w2_2), the retiming's
   stack nodes (ae_t2, be_t1, ao_t2, bo_t1) and vupe_txmux's latch stacks; at tt they still moved the UI0
   complement from 97.4 to 100.5 ps over 3.7 to 13.7 ns with the plates held (t10bk), which a pre-roll
   takes out (t10fixpre30: 100.33 to 100.38 ps from 28.7 to 34.7 ns). s8state shows that a start from a
   settled state does what the pre-roll does, at no cost, but it needs the long run to take it from.
3. The history (b), s8fixpre30 (slow, plates held, 30 ns before): UI0's complement is 133.64 to 133.73 ps
   from 28.8 to 36.8 ns, 134.05 ps in the clock period before the one's (while de takes the one), then
   134.35, 134.11, 133.97 and 133.88 ps in the four clock periods after it (+0.63, +0.39, +0.25, +0.16 ps);
   the tx pad's peak 812 mV before, 832, 822, 818, 815 mV after. tt (t10fixpre30): 100.36 ps before, +0.4
   and +0.6 ps in the two periods after the ui0 one. The node: W0's NAND3 stack (xmnw0a gate lp, source
   w0_1; xmnw0b gate ep, source w0_2; xmnw0c gate de). In s8pre30 w0_1's mean over a clock period is 771 mV
   before the one, 175 mV in its period, then 481, 632, 669, 686, 697 and 706 mV; w0_2 658, 6, then 394,
   525, 561, 576, 586 mV. The edges in s8pre30 in the four periods after the one, against the period before
   it: l5's rising edge +0.06 to +0.11 ps, lp's falling edge (three stages later, the splitter) +0.27,
   +0.22, +0.20, +0.17 ps, nw1's rise +0.33 to +0.20, ha's rise +0.55 to +0.27, out's UI0 complement fall
   +0.60, +0.44, +0.34, +0.30 ps. So lp, whose fall closes W1 (the even UI's complement in zeros: deb = 1),
   drives xmnw0a, whose channel charge depends on w0_1; the one discharges W0's stack through de and the
   stack comes back by leakage over more than 10 ns. Inference: the path through lp's load is read from
   edge shifts of 0.1 to 0.3 ps, near what these runs resolve (ck's own edges, a pulse source through kit
   inverters, move by 0.0 to 0.3 ps from one clock period to the next); the width's shift itself (0.6 ps,
   repeated in every run) is resolved.
3a. The node, shown by changing it (a diagnostic copy of the cells, not a design: W0's and W2's NAND3 NMOS
   stacks reordered, the held bit's device on top and the late select's at the bottom, so that the select's
   device no longer sits on the node the held bit discharges; same function). With the plates' `.ic` and 30
   ns of pre-roll (s8swap, t10swap): slow code 8 ui0 one / ui1 one 0.23 / 0.14 %, tt code 10 ui1 one / ui0
   one 0.13 / 0.62 %; UI0's complement at slow 136.51 to 136.54 ps before the one (2.8 ps longer than with
   the netlist's order), +0.16, +0.07, +0.06, +0.06 ps in the four periods after it (against +0.63, +0.39,
   +0.25, +0.16). With the plates' `.ic` and no pre-roll (s8swap0, t10swap0, the block runs' decks to the end
   of their zeros segment): slow code 8 0.58 / 0.40 % (passes), tt code 10 1.04 / 3.20 %, its UI0 complement
   still growing from 98.1 ps at 2.7 ns to 102.2 ps at 13.7 ns (t10bk, the netlist's order: 95.2 to 100.5
   ps). So the history (b) is the select devices' source node, as point 3 reads it. CPU 177 / 187 / 77 / 70 s.
3b. tt's start drift after the plates, by parts (the block run's tt code 10 deck with the plates' `.ic` to
   15 ns, plus an `.ic` of one group from t10pre30 at 30 ns, the same clock phase; ui1 one / ui0 one): the
   window stacks (w0_1 .. w3_2) 1.13 / 4.21 %, the retiming's stacks (ae_t1 .. bo_t2) 1.13 / 4.21 %, the mux's
   latch stacks (20 nodes) 1.08 / 4.06 %, against 1.13 / 4.21 % with the plates alone: none of them. The loop
   (vupe_pwdll's 68 nodes with vbn and vbp, in place of the lock deck's `.ic`): 0.55 / 2.76 %, UI0's
   complement 98.9 ps at 2.7 ns against 95.2, and still 99.9 ps at 6.7 ns. The lock deck's `.ic` starts vbn
   and vbp at their means (678.6 / 478.6 mV) where the loop at that clock phase has 680.0 / 482.6 mV (ripple
   2.4 / 12.4 mV pp); vbp's mean over the first ns is then 473.0 mV and comes back to 477.7 mV at 14 ns and
   478.3 mV at 35 ns (t10pre30); at slow 314.7 mV over the first ns against 318.6, 318.2 mV at 18 ns. All 99
   of the generator's nodes from the settled run (the plates among them) with the lock deck's loop start:
   0.59 / 2.70 %, UI0's complement 96.6 ps at 2.7 ns, 99.7 at 6.7 ns; the generator's and the loop's 167
   nodes together: 0.17 / 1.00 % (9.72 mV against a peak of 974.8 mV: within the check by 0.03 mV), UI0's
   complement 100.0 ps from 2.7 ns on, as t10pre30 (0.13 / 1.07 %). So tt's start drift is the plates and the
   loop's start together, each about half of it, and what is left is the history (b). CPU 82 / 81 / 69 / 63 /
   60 / 65 s.
   Proposed, not done: the lock deck to write the loop's whole state at the clock phase of t = 0 (a period's
   start near its end) for the decks' `.ic`, in place of vbn's and vbp's means; it would take tt code 10 to
   the history's 1.0 %, and slow code 8 stays at 1.18 % (s8fixpre30) without the generator's change.
4. The driver holds nothing (c): s8p0 replays the generator's out and gives 1.94 / 0.25 % against the
   generator's 2.10 / 0.32 %; s8p1, the same out made periodic except around the two ones, gives 0.02 % on
   both: the record's tail in s8pre30 is made by the UI0 complements after the one, none of it by the driver,
   the pad diodes, the line or the receiver's vref.
5. The reduction (d): the background window (2 clock periods ending 0.4 ns before the first event) is steady
   once the start is (s8p1). What the records do assume is that a bit's effect ends with its record: at tt the
   ui0 one comes 7 UI after the ui1 one and its tail carries both ones' history (t10fixpre30: ui1 one 0.17 %,
   ui0 one 1.02 %). That is the lane's own long tail, not an error of the reduction.

Done (commit 65c9b24): every deck that holds a vupe_tx starts the bank plates of the bits that are off at
t = 0 on e2 at 0.82 vdd by `.ic` (lane.bank_ic on the bank that lane.pwgen_bank reads from the netlist,
lane.PWGEN_HIGH_AT_0, lane.PWGEN_PLATE_HIGH; tx_bias takes the instances' codes at t = 0 beside their held
bits and refuses a deck without them): the pulse decks from their first code, the fclane deck from FC_PW,
the lane deck from PW and FC_PW, the lock decks' load generators from their codes. Tests: the lines for codes
8, 7, 5, 10, 0 and 15 (a swapped bit order or a lost bit fails), the refusals (a code of 16, -1, 8.0, "8",
True, None; no vdd; codes missing or for other instances), the bank read from the netlist (bit 0 on e1
alone, bits 1 to 3 on e1 and e2, each plate on its own NMOS on pw<B>; a cap without its switch and a netlist
without a bank refused), e2 three inversions from ck (so high at t = 0), and the pulse, fclane, lane and
lock decks' lines. Its cost: none (the same Newton iterations within 1 %: below).

The block run's pulse decks (runs int3-lane-tt and int3-lane-slow) rerun whole with that one line added
(fix-tt-p0..3, fix-slow-p0..3; last UI against the peak, in the schedule's order; the check is 1 %):

| deck | records | block run | with the plates' `.ic` | Newton iterations | CPU (block run, 4 decks at once / alone) |
|---|---|---|---|---|---|
| tt code 0 | ui1 one / ui0 one / ui1 zero / ui0 zero | 1.70 / 2.28 / 0.43 / 0.47 % | 1.13 / 1.48 / 0.42 / 0.38 % | 14997 / 15038 | 158 / 106 s |
| tt code 5 | the same | 1.47 / 2.24 / 0.36 / 0.32 % | 0.97 / 1.29 / 0.35 / 0.31 % | 14908 / 14920 | 158 / 114 s |
| tt code 8 | the same | 1.09 / 2.27 / 0.23 / 0.45 % | 0.93 / 1.46 / 0.24 / 0.44 % | 13584 / 13562 | 133 / 98 s |
| tt code 10 | the same | 2.99 / 8.72 / 0.20 / 0.43 % | 1.13 / 4.21 / 0.23 / 0.31 % | 13865 / 13879 | 145 / 96 s |
| slow code 0 | ui0 one / ui1 one / ui1 zero / ui0 zero | 2.77 / 2.91 / 0.18 / 0.48 % | 0.26 / 0.43 / 0.17 / 0.27 % (passes) | 16807 / 16737 | 178 / 128 s |
| slow code 5 | the same | 2.25 / 0.94 / 0.13 / 0.44 % | 0.21 / 0.33 / 0.10 / 0.24 % (passes) | 16897 / 16915 | 192 / 121 s |
| slow code 8 | the same | 21.64 / 4.48 / 0.18 / 0.98 % | 1.90 / 0.41 / 0.09 / 0.28 % | 17652 / 17479 | 146 / 130 s |
| slow code 10 | the same | 0.10 / 0.37 / 0.08 / 0.05 % | 0.05 / 0.29 / 0.08 / 0.05 % (passes) | 17399 / 17326 | 143 / 112 s |

(The block runs' CPU seconds were taken with four decks at once beside the other corner's run; the
iterations, which the load does not move, are the cost's measure.) So the lane bench would still stop at
the pulse decks at both corners: tt's four codes at 1.29 to 4.21 % on their isolated ones, slow's code 8 at
1.90 %.

Proposed, not done (the generator's design, on the branch that works on it): the even UI's complement in zeros
at slow code 8 (134 ps at the driver's input, against 241 ps for UI1's; the even UI itself lasts 433 ps there
and the odd one 567 ps, data edges at x.525 and x.958 ns in s8pre30, against 500 ps each at the clock source)
sits where the leaner driver passes it as a runt (about 40 mV a ps at the tx pad at 133 ps and steeper below),
and W0's / W2's NAND3 stack, discharged by each isolated one through de / do, moves that pulse by +0.6 ps for
several ns through the load of the select lp (ln, ep, en alike for the other windows, not measured apart).
With that history kept and the pulse 10 ps longer (s8w10, 143.7 ps) the isolated ones are at 0.34 / 0.15 %: a
generator whose even UI's complement is some 10 ps longer at slow code 8 (or a driver that passes 134 ps at
full swing: a copy with the wide driver gave a smaller residual: the first section, point 3) meets the check
with its history as it is. The floating bank plates' own drift (the bit's plate off behind its switch, back
over hundreds of ns) is also the generator's: in the lane every code change would leave the same slow drift
behind it. A deck pre-roll (+30 ns of zeros: 13.2 thousand Newton iterations more at slow, 15.2 at tt, +76 %
and +110 % on a whole pulse deck) was measured and not adopted: with the plates' `.ic` it still leaves slow
code 8 at 1.18 % and tt code 10 at 1.02 %. The diagnostic reorder of W0's and W2's stacks (point 3a) is
evidence for the node, not a design: it moved UI0's complement by 2.8 ps, which the generator's bench would
have to measure.

Not covered by the `.ic`: a code step inside a deck (the model bench's decks of more than one code), where a
bit's plate is let go at whatever e2 holds then; PWGEN_PLATE_HIGH at fast (measured at slow and tt only).

Seen on the way (not a check of its own): at the driver's input the two UIs are far from equal. In zeros the
data edges (out's falls, the UI starts) come at x.525 and x.958 ns at slow code 8 (s8pre30: the even UI 433 ps,
the odd 567 ps) and at x.341 and x.779 ns at tt code 10 (t10base: 438 / 562 ps), where the clock source's
half periods are 500 ps each; the late line's selects toggle at x.265 and x.722 ns at slow (lp and ln,
457 / 543 ps apart), against x.479 and x.994 ns (515 / 485 ps) at its last cell l5. The lane deck's eye and
the pwgen bench's evenodd row (7.38 % at slow) were not compared with it here.

What was not run: the lane bench with the plates' `.ic` (its pulse decks still fail at both corners, above);
the fclane and lock decks with it (cke's duty and the lock state not remeasured; their lines are written
and tested); the model bench; a lock deck that writes the loop's state at t = 0's clock phase (proposed in point 3b).

## Fast's operating point: the clock lane's pad and its driver's last stage

Tried (scratch decks, schematic, 2026-12-21, 100 ps each; cores 4 and 5): the failing fast fclane deck of
the scratch runs above (the fast lock deck's vbn 591.6 mV / vbp 610.3 mV, the held bits, fast's header,
the cells of run int3-lane-tt, which are every corner's), with the bank plates' `.ic` added and then an
`.ic` of parts of the deck from the values of that deck's transient op (`optran`, in which the clock lane's
nodes all sit at a rail or in a stack). Each row is one run; "none" is: dynamic and true gmin stepping,
source stepping and the transient op all failed (ngspice: trouble with the clock lane's pad diode, or an
r3_cmc warning on a pad resistor before it).

| `.ic` beside the held bits and the bank plates | operating point | CPU |
|---|---|---|
| nothing more | none | 39 s |
| the clock lane's mux (34 nodes) | none | 59 s |
| the clock lane's generator (97 nodes) | none | 52 s |
| out, q, qb, every driver node and the pad's capacitor's inner node (15) | source stepping | 51 s |
| out alone | none | 44 s |
| every driver node (n1..n7, dp, dn, the resistors' thermal nodes) | none | 59 s |
| the pad (with its capacitor's inner node) | none | 27 s |
| q, qb | none | 52 s |
| out and every driver node | none | 65 s |
| out, every driver node and the pad | source stepping | 39 s |
| the pad and every driver node | none | 49 s |
| the pad, dp, dn and the resistors' thermal nodes | source stepping | 30 s |
| the same as a `.nodeset` | none | 61 s |
| dp, dn | none | 45 s |
| dp, dn and the thermal nodes | none | 40 s |
| the pad and the thermal nodes | none | 28 s |
| the pad, dp and dn | source stepping | 36 s |

So the node the default start gets wrong is the clock lane's pad together with its driver's last stage
(dp and dn, which the kit resistors join to the pad): held there, source stepping finds the rest; held
anywhere else, or only in part, no step does. Which Newton path fails inside (the pad diodes' exponential
against the 240u / 86u last stage, the r3_cmc pad resistors' warnings) was not traced, and one run (the
pad with every driver node but not out) failed where a smaller set passed: the search by parts is not
monotonic, and the rows above are single runs. The fast lane deck (the scratch copy of the same start) with
both lanes' pad, dp and dn held: source stepping.

Done (commit 371d1ff): every deck that holds a vupe_tx holds its pad and its driver's two last-stage drains
at vdd * d1 through the operating point (lane.drive_ic, tx_bias pads; the drains read from vupe_txdrv's
netlist by lane.txdrv_output, the driver's instance by lane.txdrv_in_tx): at t = 0 ck is low, so ep is low,
en high, lp low and ln high, W2 is on and out is do = d1 (PWGEN_HELD), and the driver does not invert; in
the project's decks d1 is 0 at t = 0 (zeros first, PRBS7's first bits, the clock lane's d1 tie), so the
three nodes are at 0 V, where the operating point has them (the transient op above: the pad at 20 uV).
tx_line refuses an instance on another pad net than tx_bias held. Tests: the lines for d1 = 0 and 1 (d0 does
not count), the refusals (no pads, a pad net "0", "", "pad tx", another instance, a list), the two drains
read from the netlist (each on one MOS drain and a kit resistor to pad, the chain from them to in of even
length), a driver netlist with one pad resistor refused, and the pulse, fclane and lane decks' lines.

Checked, decks written by this code (fclane at FC_PW 8 and deskew 32, pulse code 8, lane at PW 8), 100 ps
each unless said, the lock states above:

| deck | fast | tt | slow |
|---|---|---|---|
| fclane | source stepping; the whole 11.8 ns run: cke rises 224.3 ps and falls 793.7 ps (spread 1.91 ps), cke duty 56.92 %, cke -> cko 566.7 ps, 135 CPU s, 8775 Newton iterations | dynamic gmin stepping | dynamic gmin stepping |
| pulse code 8 | dynamic gmin stepping | - | dynamic gmin stepping; the block run's whole deck with the three nodes held (fix2-slow-p2): records 1.90 / 0.41 / 0.09 / 0.28 %, as without them, 17467 Newton iterations against 17479 |
| lane | source stepping | dynamic gmin stepping | - |

Fast's cke duty, 56.92 %, lies as far off signoff/pending cke-duty's row as tt's and slow's do (section
"The lane bench with both fixes"): seen, not a check of its own here.

Two whole pulse decks at fast written by this code (codes 8 and 0, fast's schedules, the same lock state;
the slicer clocks at guessed instants, not from a fast fclane and clkcal), dynamic gmin stepping: code 8
ui0 one / ui1 one / ui0 zero / ui1 zero 2.63 / 2.34 / 0.20 / 0.30 % (174 CPU s, 17567 Newton iterations),
code 0 3.20 / 2.85 / 0.22 / 0.20 % (185 CPU s, 19024). So fast's isolated ones fail the 1 % check as well.
Their tails are flat (code 8's ui0 one: 26.5, 22.3, 19.0, 26.5 mV over its last four UIs) rather than
alternating, and the start still moves: the even UI's complement at code 8 is 121.8 ps at 2.55 ns, 124.8 at
4.55, 126.0 at 6.55 and 126.5 to 127.0 ps from 7.5 ns on; the zeros background at the receiver -199.0,
-192.0, -189.9, -188.5 mV over the clock periods from 3.2 to 6.2 ns. Not separated into its parts (the
window and latch stacks, the lock state, which came from a lock deck without the plates' `.ic`, and the loop's
start step) at fast.

What was not run at fast: a lock deck with the plates' `.ic`, a pulse deck with a pre-roll, the lane deck's
transient, the lane bench; PWGEN_PLATE_HIGH was not measured at fast (0.82 vdd from slow and tt).

## The eighth-round generator in the decks (runs r8-lane-tt, r8-lane-slow, r8b-lane-slow)

What changed in the build (schematic throughout): spice/vupe_pwgen.spice is the netlist of
runs/pwgen-r8-20261221 (each bit timed by one splitter branch, clamped window stacks, 161 MOS; that
folder's README, "What is here"), spice/vupe_pwdll.spice the loop of runs/pwgen-margin-20261221 (its
static error within 1.2 %), vupe_tx.spice unchanged (its ports and instances are those of
runs/pwgen-margin-20261221's copy). What the decks write, against the new netlist:
- the held latch nodes (lane.PWGEN_HELD: de = d0, xao = not d1) are the same nodes; the retiming is
  unchanged, and its tap cxp still follows ck, now from ck through the late line's two input inverters
  (ck, c0i, c0d, l1, l2, t_a, cxp: six inversions; it was ckb through one, five); the test reads that chain;
- the bank: bit 0 sits on e2 alone (it was on e1 alone), bits 1 to 3 on e1 and e2 (units 1 / 1, 1 / 3,
  3 / 5 of 1.60u), so the plates of off bits on e2 that lane.bank_ic starts at 0.82 vdd now include
  bk0e2 (code 8: bk0e2, bk1e2, bk2e2; code 10: bk0e2, bk2e2). lane.pwgen_bank reads the bank from the
  netlist, so only the tests' expected lines changed. PWGEN_PLATE_HIGH (0.82) was measured on the margin
  round's bank (unit 1.455u) and not remeasured on this one;
- at t = 0 (ck low) e2 is still high, and ep, en, lp, ln (now e_p, e_i, l_p, l_i) still low, high, low,
  high: W2 is on, out = do = d1, so lane.drive_ic's pad and drains at d1's level still hold;
- the lock deck starts from the fast end (vbn at vdd), not from a recorded lock value, so no start value
  of the lane's decks is per design. Its length is: see the slow lock below.
Tests: `python3 -m pytest -q tests -x` 380 passed with the netlists and the new expected lines, and 380
again after the lock deck's change below (its known-answer test is part of an existing one).

Runs: `signoff sim signoff/vupe.toml lane --corner tt --out build/r8-lane-tt` (cores 2, 3) and the same at
slow (cores 0, 1, build/r8-lane-slow), at once, schematic, 2026-12-21, on commit 3eb32c7 (the netlists and
the tests' lines); then, after the lock deck's change below, `... lane --corner slow --out
build/r8b-lane-slow` alone on cores 0 to 3 (commit f5f5287). None reached the lane deck.

| | r8-lane-tt | r8-lane-slow | r8b-lane-slow |
|---|---|---|---|
| lock (one generator, code 8; 200 / 200 / 300 ns) | 74.0 ns, vbn 556.9 mV (3.43 mV pp), vbp 473.2 mV, 259 CPU s | 166.0 ns, vbn 693.2 mV (4.95 mV pp), vbp 290.6 mV, 246 CPU s | 188.0 ns, vbn 686.2 mV (3.07 mV pp), vbp 297.0 mV, 432 CPU s |
| lock_lane (two, codes 8 and 8) | 83.0 ns, vbn 556.7 mV (3.74 mV pp), vbp 473.4 mV, 452 CPU s | refused: vbn's mean still moved 3.2 mV between the last two 10 ns (697.4 mV at the end) | 203.0 ns, vbn 686.8 mV (3.71 mV pp), vbp 296.4 mV, 676 CPU s |
| fclane (deskew code 32) | cke 844.1 / 424.7 ps, spread 2.11 ps, cke duty 58.06 %, cke -> cko 575.6 ps | cke 760.2 / 303.4 ps, spread 0.61 ps, cke duty 54.32 %, cke -> cko 536.6 ps | cke 763.3 / 307.5 ps, spread 0.30 ps, cke duty 54.42 %, cke -> cko 537.6 ps |
| stopped at | pulse code 8 ui1 isolated one: 11.98 mV over its last UI against a peak of 938.2 mV | the lock_lane deck (above), after pulse decks 0 to 2 had run | pulse code 0 ui0 isolated one: 11.18 mV against 817.1 mV |
| CPU, wall | about 27 CPU min (estimated, below), 17.8 min | about 26 CPU min (estimated), 17.0 min | 42.1 CPU min (measured), 13.9 min |

The slow lock. In r8-lane-slow's lock deck vbn's mean over 10 ns fell 5.0, 4.0, 3.1, 2.4 mV from one 10 ns
to the next over 150 to 190 ns (the loop alone locks in 156 ns at slow: runs/pwgen-r8-20261221, "The
loop"); the 3 mV gate passed it at 693.2 mV, and the pulse decks started from a loop still 7 mV off (686.2
mV in the 300 ns run). The lock deck is now 300 ns and its drift gate 1 mV (lane.T_LOCK, lane.LOCK_DRIFT_V,
with a test of a creep of 1.5 mV a 10 ns refused and 0.5 mV passed); tt's vbn is within 0.3 mV of its end
value from 100 ns on (557.13 mV at 100 ns, 556.87 mV from 140 ns), so r8-lane-tt's lock state is the one the
new deck would give (not rerun).

Each pulse deck's four records (reduced from the run folders' waveforms as reduce_pulses forms them, the
bench's own stop reproduced to the digit; last UI against the peak, the check is 1 %). tt: ui1 one / ui0 one
/ ui1 zero / ui0 zero; slow: ui0 one / ui1 one / ui1 zero / ui0 zero. The previous build's figures are the
block runs' decks with the plates' `.ic` (fix-tt-p*, fix-slow-p*: the section on what carries the
isolated one's state).

| code | tt, r8-lane-tt | tt, previous build | slow, r8-lane-slow (200 ns lock) | slow, r8b-lane-slow (300 ns lock) | slow, previous build |
|---|---|---|---|---|---|
| 0 | 1.89 / 1.88 / 0.56 / 0.40 % | 1.13 / 1.48 / 0.42 / 0.38 % | 1.01 / 1.44 / 0.45 / 0.45 % | 1.37 / 1.32 / 0.11 / 0.12 % | 0.26 / 0.43 / 0.17 / 0.27 % |
| 5 | 1.64 / 2.14 / 0.39 / 0.42 % | 0.97 / 1.29 / 0.35 / 0.31 % | 1.59 / 1.40 / 0.24 / 0.43 % | 1.96 / 1.29 / 0.12 / 0.23 % | 0.21 / 0.33 / 0.10 / 0.24 % |
| 8 | 1.28 / 1.94 / 0.37 / 0.49 % | 0.93 / 1.46 / 0.24 / 0.44 % | 2.45 / 1.62 / 0.29 / 0.45 % | 2.78 / 1.36 / 0.20 / 0.24 % | 1.90 / 0.41 / 0.09 / 0.28 % |
| 10 | 1.52 / 2.38 / 0.32 / 0.53 % | 1.13 / 4.21 / 0.23 / 0.31 % | not run (the bench stopped) | 35.41 / 8.54 / 0.10 / 0.27 % | 0.05 / 0.29 / 0.08 / 0.05 % |

So with the eighth-round generator every isolated one fails the check at both corners (tt 1.28 to 2.38 %,
slow 1.29 to 2.78 % and code 10's 35.41 / 8.54 %); the isolated zeros pass (at most 0.56 %). Against the
previous build tt's code 10 ui0 one improved (4.21 to 2.38 %) and every other isolated one got worse.

What the waveforms show (the same run folders, v(xtxd.out): the high pulses at the driver's input,
vdd/2 to vdd/2, linear between samples; the records' per-UI levels from the same reduction): in zeros the
generator's short complement pulse, the one at x.87 to x.89 ns at slow and x.70 to x.72 ns at tt, shrinks
over the whole deck and does not settle; the other complement pulse moves by 1 to 3 ps over the same time
(slow code 10: 167.8 to 164.4 ps; tt code 10: 172.0 to 175.2 ps, longer):
- slow code 10 (r8b): 133.7, 130.4, 128.3, 126.7, 125.5, 124.6 ps over 2.9 to 7.9 ns, the isolated one,
  then 123.4, 123.1, 122.5, 122.2, 121.9 ps over 9.9 to 13.9 ns (the other complement 164.4 to 167.8 ps);
  the receiver's extremum in every other UI window of the zeros goes with it, -474, -481, -490, -498,
  -508, -517 mV over 3 to 8 ns, then -536, -543, -552 mV after the one (the windows between: -467 to
  -476 mV, then -471 to -493 mV), so the ui0 one's record alternates and grows (largest |r| a UI: 79,
  17, 130, 836, 945, 80, 242, 49, 283, 57, 335 mV): the pulse is at the driver's runt edge and still moving;
- slow code 8 (r8b): 156.4 ps at 2.9 ns to 149.8 ps at 7.9 ns, 148.0 ps at 13.9 ns; code 5: 185.8 to
  178.6 ps; code 0: 238.8 to 232.4 ps;
- tt code 10 (r8-lane-tt): 109.0 ps at 2.7 ns to 102.8 ps at 6.7 ns and 100.9 ps at 13.7 ns; code 8:
  131.4 to 125.7 ps; code 0: 224.1 to 220.3 ps.
This is a drift of 6 to 12 ps over the first 12 ns, shortening the short complement (the previous build's
grew, 126 to 133 ps at slow code 8, the bank plates' start), where the generator's history deck of
runs/pwgen-r8-20261221 (vbn held at the lock's mean, the loop open) saw the first run settle by at most
1.07 ps. The isolated one's own step in this width is not resolved against the drift (slow code 10: 124.6 ps
before, 123.4 ps two periods after). The drift's cause was not traced: candidates are the loop's start from its
means (point 3b above: half of tt's drift in the previous build), the bank plates (PWGEN_PLATE_HIGH not
measured on this bank; bk0e2 is new on e2, and the off plates on e1 start at the operating point's 0 V)
and the clamped stacks' start; no scratch deck separated them. One scratch copy of r8b-lane-slow's code-10
deck (its header and cells, one ngspice thread on core 0, stopped at 14 ns, vbn, vbp, the off plates and
two stack nodes saved; 63 CPU s): vbp's mean over a ns is 291.6 mV at 1 to 2 ns against its `.ic` of 297.0
mV, then 295.1, 295.4, 295.6, 295.7, 295.8, 295.9 mV at 3, 5, .., 13 ns; vbn 688.2 mV at 1 ns (`.ic` 686.2)
falling to 687.5 mV; bk0e2 and bk2e2 394 to 419 mV and bk2e1 469 to 514 mV without a trend; w0_1 and w2_1
steady from 3 ns (325 to 372 mV); the short complement 137.1, 133.8, 131.7, 130.1, 128.9, 128.1 ps over 2.9
to 7.9 ns, 126.8 to 125.6 ps over 9.9 to 12.9 ns (vdd/2 fixed at 570 mV). A second copy without vbp's
`.ic` gave the same figures to the digit (the operating point puts vbp at 296.9 mV from vbn's `.ic`). So vbp's
step at the start and its slow return come with the drift, and the plates and stacks show none; that the
drift is vbp's return was not shown by changing it (inference). Slow code 10's short complement (122 to
134 ps against 148 to 156 ps at code 8) sits lower on the driver's runt edge, which is why its residual is
ten times the others'.

CPU: r8b-lane-slow's is the process tree's count (user + system of the bench and its ngspice runs, sampled
every 5 s by a scratch script). r8-lane-tt's and r8-lane-slow's were not counted; their estimate is the sum
of their ngspice analysis times (3413 and 3289 s) times the lock decks' CPU against analysis time (259 /
554 s), with the two benches and a test run sharing cores 0 to 3; each is bounded by 2 cores times its
wall time (35.6 and 34.0 CPU min).

What was not run: the lane deck at any corner, so no lane figure on this build (codes, PRBS errors, eye
width and height, energy, model opening and agreement, the lane deck's cke duty); the model bench; the fast
corner; r8-lane-tt with the 300 ns lock deck (its lock settled by 80 ns); a scratch deck that changes the loop's
start (the loop's whole state at t = 0's clock phase from a settled run) to show the drift is vbp's return; PWGEN_PLATE_HIGH on the new bank.
The pwgen bench (bench/pwgen.sp) of this branch still starts its lock run as before; runs/pwgen-r8-20261221's
bench starts it at this loop's recorded lock (vnear) and was not brought here.

Next: (1) trace the short complement's drift in a pulse deck of this build (the loop's whole state at t =
0's clock phase from a settled run, as point 3b proposed, then the plates, then the stacks); (2) the
generator's short complement at slow code 10 (122 ps) against the leaner driver's runt edge: either
longer at slow or a driver that passes it at full swing, as the section on what carries the isolated
one's state proposed for code 8.
