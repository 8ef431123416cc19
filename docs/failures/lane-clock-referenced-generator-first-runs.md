# lane: the first lane runs with the clock-referenced generator and the leaner driver in the slice

The build these runs used is not the slice's: its lock deck and the decks' `.ic` of the loop and of the generator's latches (vupe/lane.py write_lock_deck, reduce_lock, tx_bias with the `.ic`) and the generator's netlists were not merged into this tree; this tree still holds the RC generator (signoff/pending pwgen-clock-referenced).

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
