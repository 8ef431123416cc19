# Receive side at ss, 1.14 V, -20 C: no forwarded clock, and slicers that do not resolve in time

Seen (schematic, ss devices with the slow corner's passives (res, cap, hbt wcs) at 1.14 V and -20 C, signoff
sim, 2026-12-23, the netlists of fe40ef3; records in runs/slow-cold-20261223 and runs/receive-cold-20261223):
bench fcrx gives ck and cke 0 of 20 full-swing periods (vupe_clkrx's amplifier output oa 0.20 to 0.60 V, ck at
0 V); bench slicer (2 samples) finds no edge of q at +-20 mV, so no figure; bench lane stops in its block runs
("the threshold at trim code 0 is at the edge of its search bracket"). tt, slow and fast, and tt and ff at
-20 and 105 C, give every figure.

Cause: at ss, 1.14 V, -20 C both device thresholds are about 0.48 V (0.38 at slow, 105 C), and a gate at
vdd / 2 has about 90 mV of drive: 5.6 uA/um of drain current against 14.6 at slow and 23.8 at tt (a DC run
of a 1u device, scratch). Three blocks rest on devices gated at vdd / 2:
- vupe_clkrx's self-biased amplifier stacks a PMOS tail, the pairs and an NMOS tail: its reference-side
  devices need the tails within about 80 mV of the rails, and the current collapses;
- vupe_slicer's input pair: the decision's first phase (x and y falling a threshold below op and on) runs on
  the pair's current, and a falling decision on the reference device's alone (in below vdd / 2): with a
  20u pair and a 24u tail, on fell through vdd / 2 492 ps after clk at -40 mV and 486 ps at -100 mV;
- vupe_rxsw's gates pass vdd / 2 with about 90 mV of drive on each device: gate A (N 8u / P 12u) 2.4 kohm
  against 0.53 at tt (a DC run); pad to out -3 dB at 0.53 GHz with 24u slicer pairs on out (0.40 with 40u
  pairs), against 1.6 GHz at slow (105 C) with the same slicers.

Tried (scratch runs of the cells in bench fcrx's, bench slicer's and the front end's circuits):
- vupe_clkrx as an AC-coupled inverter chain (no device stacked on another): ck in 20 of 20 periods at every
  crossing. The restoring inverter at P:N 1.75 put ck 0.5 to 1.6 % above the pad's duty, P:N 2 within 1 %;
  a splitter after it added 1.4 %; the coupling's resistor at 13.5 kohm (1.2 ns with the plate) left ck's
  edge 12.8 ps from its settled phase 5 ns after the clock started at slow (run fcset), and the lane bench
  stopped at its forwarded-clock check ("not settled after 5.0 ns", tt); at 5.4 kohm (0.5 ns) 0.8 ps.
- vupe_slicer, sizes (decision at +-20 mV, q rising / falling, ss, -20 C): pair 16u with tails of 6u to
  24u no edge of q; pair 24u (4 fingers of 6 um), tail 24u 438 / 512 ps; pair 32u,
  tail 20u 440 / 508 ps; pair 40u, tail 24u, trim cells 0.3u 446 / 512 ps. Latch and output sizes moved
  them by under 20 ps.
- The larger pairs kick rxin: with ref on the divider's 7.8 pF and rxin behind vupe_rxsw, the kick stays on
  in alone. The front end's deck at tt, trim code 16: pair 16u, tail 16u +4.3 mV (cal = 1); pair 24u, tail
  20u +22.7; pair 32u, tail 20u +47.4; pair 40u +48.3 and +32.8 mV in mission mode, beyond the trim's range
  (the lane bench stopped at its front-end bracket at tt, slow and -20 C). rxsw's gates at N 24u / P 36u
  took the mission-mode figure of the 24u pair from +22.1 to +7.9 mV at tt, -20 C, while cal stayed at +32.9
  (gate B small); both gates at that size: +11 to +14 mV at tt, slow and fast (+1 to +3 at ss, -20 C). The
  slicer bench (in behind 50 ohm, ref behind 8 kohm and 7.8 pF) gave +7.4 / +12.5 mV at code 16 with the 40u
  pair at tt / fast (no mismatch), and 0.35 mV with its ref behind the same 50 ohm and 150 fF as in.

Fix:
- vupe_clkrx: in AC-coupled (cap_cmim 7u x 7u) onto g, held at vref by rhigh 1u x 3.5u (5.4 kohm at tt);
  inverters 2u / 4u to x, to ck, and ck to ckb.
- vupe_rxsw: gates A and B N 24u / P 36u (6 fingers): 0.55 kohm at ss, -20 C; pad to out 0.94 GHz there.
- vupe_rx: a second vupe_rxsw (xswr) from vref to the slicers' ref (refs), cal tied low: ref meets the same
  switch as in, so the kick is common to both inputs: code 16 within -1.6 .. +1.3 mV in both modes at tt,
  slow, fast and ss, -20 C (the front end's deck, search off). bench/slicer.sp's ref behind the same source
  as in.
- vupe_slicer: pair 24u (4 fingers), tail 24u (6 fingers), trim cells 0.25u x 0.25u (range about code 16
  -14.5 / +14.0 mV at ss, -20 C, -19.5 / +18.5 at slow); +-20 mV decided 468 / 549 ps at ss, -20 C (the
  16u pair none). The figures of each block are in its header.

After the fix (signoff sim, 2026-12-23): bench fcrx 20 of 20 periods of ck and cke at ss, 1.14 V, -20 C and at
every crossing of 1.14 / 1.26 V and -20 / 105 C with tt, ss and ff devices; bench slicer, 16 samples at ss,
1.14 V, -20 C: trimmed offset at most 1.13 mV, trim codes 9 to 23, clk-to-q at +-20 mV 450..486 / 524..580 ps;
bench lane at tt, slow and fast: no error in 283 / 283 / 282 bits. Bench lane at ss, 1.14 V, -20 C got past
the receive side's block runs (the front end, the slicer and clock decks) and stopped on the transmitter:
vupe_txdrv's pre-driver there swallows code 15's complement (docs/failures/txdrv-cold-code15-complement.md),
so that crossing has no PRBS figure yet.

Runs: runs/receive-cold-20261223 (README: the decks and the commands).
