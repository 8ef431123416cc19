# lane: the first lane runs with the clock-referenced generator and the leaner driver in the slice

The build these runs used is not the slice's: its lock deck and the decks' `.ic` of the loop (vupe/lane.py write_lock_deck, reduce_lock, tx_bias with the `.ic`) and the generator's netlists were not merged into this tree; this tree still holds the RC generator (signoff/pending pwgen-clock-referenced).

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
