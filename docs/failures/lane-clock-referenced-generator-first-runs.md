# lane: the clock-referenced generator in the slice's decks leaves every isolated one's tail over 1 %

Runs: `signoff sim signoff/vupe.toml lane --corner C --out build/NAME`, schematic, 2026-12-21, leaner driver
(runs/txdrv-energy-20261221): int-lane-tt / -slow and int3-lane-tt / -slow with the NAND-tree generator of
runs/pwgen-dll-nand-20261220, r8-lane-tt, r8-lane-slow and r8b-lane-slow with the eighth round's
(runs/pwgen-r8-20261221); scratch copies of their decks (header and cells of the run, every node saved). Their
build is the generator's integration build, not merged (its vupe/lane.py lock deck, write_lock_deck, and the
decks' `.ic` from tx_bias, bank_ic and drive_ic); this tree holds the RC generator (signoff/pending
pwgen-clock-referenced). None reached the lane deck, so no lane figure exists on this build: int-lane-tt stopped
at the fclane deck's operating point, r8-lane-slow at a lock deck's drift gate, the others at a pulse deck's
record check (a last UI over 1 % of its peak, reduce_pulses).

Operating points, fixed on the way: two C2MOS latch nodes of the clock lane's generator (de, xao) float at t =
0, so the tt fclane deck had none until their held bits were set by `.ic` (de = d0, xao = not d1); fast also
needs the clock lane's pad and its driver's drains dp, dn held at vdd * d1. A lock deck loaded with the decks'
generators moved vbn by +0.7 mV a generator at slow and left code 8 at 21.6 % (23.8 % unloaded).

Cause (scratch decks of int3-lane-slow's code 8 and int3-lane-tt's code 10, reduced as reduce_pulses does,
which gives the runs' figures to the digit):
- The generator's short even-UI complement at the driver's runt edge. In zeros the even UI's complement high at
  the driver's input is 126 to 134 ps at slow code 8 (the odd UI's 241 ps) and 92 to 101 ps at tt code 10. The
  two UIs are not timed alike: the data edges fall at x.525 and x.958 ns at slow code 8 (even UI 433 ps, odd
  567 ps) where the clock's halves are 500 ps each. At 130.4 / 131.3 / 133.3 ps the tx pad's level moves 300 /
  180 / 40 mV a ps: a width that moves by tenths of a ps moves the record's tail by tens of mV.
- Drift from the deck's start: the floating bank plates of the off bits on e2 start at 0 V and take hundreds of
  ns back (bk1e2's mean -180 mV at 0 to 1 ns, 283 mV at 30 ns); vbn and vbp start at their means, not at t = 0's
  clock phase, and vbp comes back over tens of ns: the complement grows 123.2 -> 131.8 ps over 2.8 to 18.8 ns.
- The stacks' history: each isolated one discharges W0's NAND3 stack through de, which comes back by leakage
  over 10 ns and more and, through the select lp's load, lengthens the complement by +0.63, +0.39, +0.25, +0.16
  ps in the four periods after it (s8fixpre30); the stack reordered (held bit on top, a diagnostic) gave +0.16,
  +0.07, +0.06, +0.06 ps and 0.23 / 0.14 %.
- Not the driver, line or reduction: the recorded out replayed into the driver (s8p0) gives 1.94 / 0.25 %
  against 2.10 / 0.32 %; that out made periodic around the ones (s8p1) gives 0.02 %.

| deck (scratch) | start | slow code 8: ui0 / ui1 one | tt code 10: ui1 / ui0 one |
|---|---|---|---|
| s8base, t10base | the runs' decks | 21.64 / 4.48 % | 2.99 / 8.72 % |
| s8pre30, t10pre30 | 30 ns of zeros first | 2.10 / 0.32 % | 0.13 / 1.07 % |
| fix-slow-p2, fix-tt-p3 | the runs' decks, plates' `.ic` at 0.82 vdd | 1.90 / 0.41 % | 1.13 / 4.21 % |
| s8fixpre30, t10fixpre30 | plates' `.ic` and 30 ns first | 1.18 / 0.11 % | 0.17 / 1.02 % |
| s8w10 | s8fixpre30's out, each even complement 10 ps longer | 0.34 / 0.15 % | - |

Runs with the eighth-round generator (the plates' `.ic`, the held bits, the pads; records ui1 one / ui0 one /
ui1 zero / ui0 zero at tt, ui0 one / ui1 one / ui1 zero / ui0 zero at slow; the check is 1 %):

| code | r8-lane-tt | r8-lane-slow (200 ns lock) | r8b-lane-slow (300 ns lock) |
|---|---|---|---|
| 0 | 1.89 / 1.88 / 0.56 / 0.40 % | 1.01 / 1.44 / 0.45 / 0.45 % | 1.37 / 1.32 / 0.11 / 0.12 % |
| 5 | 1.64 / 2.14 / 0.39 / 0.42 % | 1.59 / 1.40 / 0.24 / 0.43 % | 1.96 / 1.29 / 0.12 / 0.23 % |
| 8 | 1.28 / 1.94 / 0.37 / 0.49 % | 2.45 / 1.62 / 0.29 / 0.45 % | 2.78 / 1.36 / 0.20 / 0.24 % |
| 10 | 1.52 / 2.38 / 0.32 / 0.53 % | not run: lock_lane refused (vbn moved 3.2 mV in 10 ns) | 35.41 / 8.54 / 0.10 / 0.27 % |

Every isolated one fails at both corners (the benches stopped at r8-lane-tt's code 8 ui1 one, 11.98 mV against
938.2 mV, and r8b-lane-slow's code 0 ui0 one, 11.18 against 817.1 mV); the isolated zeros pass. The short
complement now drifts shorter over the deck, 6 to 12 ps in its first 12 ns (slow code 10: 133.7 ps at 2.9 ns,
121.9 ps at 13.9 ns; tt code 10: 109.0 -> 100.9 ps), and slow code 10's sits lowest on the runt edge: ten times
the others' residual. vbp steps from its `.ic` (291.6 against 297.0 mV over 1 to 2 ns) and comes back with the
drift, while the plates and stacks show none (one scratch deck; that the drift is vbp's return was not shown by
changing it). That build's lock deck is now 300 ns with a 1 mV drift gate. CPU: r8b-lane-slow 42.1 CPU min (13.9
min of wall time), int3-lane-tt / -slow 30.1 / 31.8.

Fix (not done; the generator's design): a generator whose two UIs are timed alike, so that the even UI's
complement in zeros is as long as the odd one's and clear of the driver's runt edge (s8w10: 10 ps longer meets
the check with the history as it is), or a driver that passes 134 ps at full swing; and the decks started from a
settled state (the loop's whole state at t = 0's clock phase, the plates). A 30 ns pre-roll was measured and not
taken (+76 % / +110 % Newton iterations at slow / tt, still 1.18 / 1.02 %). Not run: the lane deck at any
corner, the model bench, the lane bench at fast (two fast pulse decks with the NAND-tree generator, ui0 / ui1
one: code 8 2.63 / 2.34 %, code 0 3.20 / 2.85 %).
