# The clock-referenced generator in the slice: branches slice-pwgen and slice-r11b-try, 2026-12-22

In main since round 12c (runs/pwgen-r12c-20261222), which replaced round 11b's generator on these branches'
decks and carries the lane at slow with the eleven-stage driver; this record is the branches' state before
it. Branch slice-pwgen (commits 881e8a7 to 0f88287 after 382c094) puts the ninth round's
generator (runs/pwgen-r9-20261222) into the slice; branch slice-r11b-try (b0cb30f, on slice-pwgen)
swaps in round 11b's (runs/pwgen-r11b-20261222). Neither carries the lane at slow, so neither was merged on its own:
bench lane and bench model at slow stop in their block runs on both. On round 11b bench lane at tt and
fast is error-free with a wider eye than the slice's RC generator gives (0.743 / 0.748 UI against 0.687 /
0.728 in the CI run of 4e37065), model agreement under 1 % and cke's duty within 50 +- 0.3 %.

## What the branch changes

- spice/: vupe_pwdll.spice (round 9's loop), vupe_pwgen.spice, vupe_tx.spice with vbn vbp after pw3;
  bench/pwgen.sp; signoff/vupe.toml: vupe_pwdll in [library] cells and in the cell lists of lane, model
  and deskew, [[bench]] pwgen (no pwhist).
- vupe/lane.py: the loop's lock deck (write_lock_deck, read_lock, LoopLock): one vupe_pwdll with both of
  the slice's vupe_tx on its bias, as in the lane (the data lane on PRBS7 at PW's reset code, the
  forwarded clock on FC_PW, each into its channel), 60 ns at tt and fast and 80 ns at slow from vbn 5 mV
  above the loop-alone lock with the detector in its power-up state, run once a bench process and
  corner; it must end locked (each period's mean of vbn within 2.5 mV of the final mean over the last 10
  ns, creep at most 1 mV). Every deck that holds a vupe_tx starts from its last instant: a .ic of vbn,
  vbp, the loop's 55 other nodes and every node of each lane's generator, node lists read from the
  netlist. The lane deck's loop is on vddc through a 0 V source (out of the data lane's energy) and prints
  vbn_drift_mv and pwdll_power_uw.
- vupe/blocks.py: the lock deck first, the fclane and pulse decks from its state; decks side by side at
  most the cores taskset allows; fast's short pulse schedule with tail 8; a 16-UI lead-in before a pulse
  deck's first segment; the neighbours' alignment centred on a circle of one UI.
- tests: the new vupe_tx ports, the lock deck's writer and reader (known answers, missing, garbled and
  unlocked records), the decks' loop and .ic; tests/test_faults.py (every fault patch applies);
  tests/faults/tx_pw_pins_tied_low.patch remade for the new vupe_tx. make test: 414 passed.
- docs/failures on the branch: lane-fast-short-schedule-clock-referenced.md,
  pulse-deck-generator-start-settling.md, xtalk-centre-wrap.md, lane-slow-alignment-lost-ones-notch.md.

## Runs

`signoff sim signoff/vupe.toml BENCH --corner C --out build/NAME`, schematic, 2026-12-22, each pinned
with taskset (run folders not kept).

| run | generator | result |
|---|---|---|
| int-lane-tt2 (tt, 2 cores, 29 min, 39.8 CPU min) | round 9 | 0 errors of 282 bits; eye 0.654 UI / 637 mV; model opening 0.429 UI at code 14; agreement 10.8 %; 5.42 pJ/bit; cke duty 52.9 %; vbn drift -0.05 mV; loop 1307 uW on vddc; logic 0 / 15 / 1 / 73.7 us |
| int-lane-r9-fast (fast, 2 cores, 34 min, 42.1 CPU min) | round 9 | 0 errors of 282 bits; eye 0.660 UI / 618 mV; opening 0.341 UI at code 14; agreement 1.4 %; 6.34 pJ/bit; cke duty 51.1 % |
| int-lane-r9-slow, int-model-r9-slow | round 9 | stop at code 9's neighbour alignment: its low complements (94 to 114 ps at codes 9 and 10) never reach vupe_txdrv's last-stage gate |
| int-pwgen-r9-tt / -fast / -slow | round 9 | 51.86 / 81.21 / 3.18 / 1.13 and 52.40 / 75.15 / 2.44 / 0.70 % (rows met); slow no figure (codes 12 to 15 lost) |
| try-lane-r11b-slow (slow, 4 cores) | round 11b | lock deck locked (688.3 mV, 43.0 ns); codes 0, 5, 8, 10 passed; code 15 stopped the bench at the driver-gate check (docs/failures/lane-slow-code15-runt-r11b.md) |
| try-lane-r11b-tt (tt, 2 cores, 46.1 CPU min; block runs 27.2, lane deck 16.6) | round 11b | 0 errors of 283 bits; eye 0.743 UI / 627 mV; model opening 0.427 UI at code 12 (the logic's PW code 12); agreement 0.61 %; 5.69 pJ/bit; cke duty 49.75 %, cke to cko 492.4 ps; vbn drift -0.14 mV; loop 1306 uW; logic 0 / 15 / 1 / 73.7 us |
| try-lane-r11b-fast (fast, 2 cores, 47.4 CPU min; block runs 27.0, lane deck 19.4) | round 11b | 0 errors of 282 bits; eye 0.748 UI / 655 mV; opening 0.433 UI at code 14; agreement 0.04 %; 6.55 pJ/bit; cke duty 49.86 %, cke to cko 495.5 ps; vbn drift -0.05 mV; loop 1484 uW |

Lock decks (bench lane's own, round 9): vbn 556.9 / 688.2 / 490.1 mV at tt / slow / fast, relock 15 / 44
/ 8 ns, creep -0.08 / -0.61 / +0.03 mV, 2.8 to 4.0 CPU minutes. With the loop's nodes alone in the .ic,
vbn's 1 ns means rose 3.7 / 1.2 / 2.1 mV within 2 ns of a continuation's start; with the generators'
nodes as well -0.02 / -0.6 / -0.01 mV (scratch continuations, 20 ns). A power-up lock from vbn = vdd at
slow with both generators took 250 ns to come within 2.5 mV (14.5 CPU minutes), which the lock deck's
stated start avoids.

## What is left

- A generator whose code 15 stays near 76 to 78 % of the UI (a complement near 120 ps) at every corner,
  so that slow's top codes stay out of the driver's runt region: the bank's range at slow is 1.14 to 1.2
  times fast's (docs/failures/pwgen-slow-top-step.md).
- The alignment's fall-back (blocks.victim_edge_phase) takes the isolated zero's complement edge where a
  code's low complement does not reach the driver's gate (codes 10 and 15 at slow passed its check on a
  wrong rising phase); a rule for a code with no data edge of one kind is not written.
- Then bench lane and bench model at slow, the fault check of the remade fault, a whole signoff run and
  the CI's cost.
