# Vupe

Vupe is a die-to-die data slice at 2 Gb/s per lane in IHP SG13G2 CMOS at 1.2 V. One data lane and its
forwarded clock cross about 15 mm of narrow package trace. The transmitter serialises two 1 Gb/s bits on
a 1 GHz half-rate clock. It shapes each bit by pulse-width pre-emphasis: the bit for a programmable
fraction of the UI, then its complement. A source-terminated driver of about 50 ohm sends the result.
At the far end the line is unterminated: two StrongARM slicers with offset trim sample it, one on each
edge of the forwarded clock, against a mid-supply reference; an input switch (rxsw) puts both slicers'
inputs on that reference while cal = 1, for the offset calibration. Each lane has its own deskew line.
Everything is hand-written SPICE on the kit's devices. The channel is the bench's own RLGC model.

```
 TX die                                                              RX die
 d0,d1 (1 Gb/s each)                        15 mm trace                        vref
   |      pw[3:0]                      (bench: RLGC, 2 neighbours)     [refdiv]--+-------------+
   v         v                                                                   v             v
 [txmux]--q,qb-->[pwgen]--out-->[txdrv]-->[pad]=================[pad]-[rxsw]--rxin-->[slicer E] [slicer O]--> qe, qo
   ^ ck,ckb         ^ ck,ckb                                                          ^ cke      ^ cko   ^ te/to[4:0]
 1 GHz ------------+--------------------------------+                                 |          |
                                                    v                          k[5:0] |          |
 1,0 -->[txmux]-->[pwgen]-->[txdrv]-->[pad]=========================[pad]-->[clkrx]-->[deskew]---+
        forwarded clock lane: the same build as a data lane, sending 1010 (a 1 GHz clock)
```

## Results

All figures are from the schematic: transistor netlists on the kit's devices with the kit's junction
areas and estimated wire loads, no layout. They come from `signoff sim signoff/vupe.toml BENCH --corner C`
runs of 2026-12-19 (the lane: `make lane`), unless the row says otherwise.

| Figure (specification's limit) | tt | slow | fast | Source, run |
|---|---|---|---|---|
| PRBS7 errors through pads and channel (0) | 0 of 283 bits | 0 of 284 bits | 0 of 283 bits | schematic, lane bench (290 bits sent); codes pw 6, deskew 18 (tt, slow), deskew 2 (fast) |
| Eye width at the slicer input (>= 0.60 UI, slow, extracted) | 0.676 UI | 0.735 UI | 0.840 UI | schematic, lane bench; the pulse-width generator is not drawn, so not the extracted figure |
| Eye height at the slicer input (>= 180 mV, slow, extracted) | 611 mV | 466 mV | 511 mV | schematic, lane bench |
| Energy per bit, data lane (stretch <= 6 pJ/bit, tt) | 4.55 pJ/bit | 2.57 pJ/bit | 5.09 pJ/bit | schematic, lane bench (see below) |
| Where q is read: latest settling after its clock edge; flop setup / hold margin | 297 ps; 503 / 109 ps | 493 ps; 207 / 155 ps | 191 ps; 659 / 69 ps | schematic, lane bench: kit sg13g2_dfrbpq_1 on the next rising edge of the slicer's own clock, setup 200 / 300 / 150 ps and hold 70 / 100 / 60 ps (the kit's Liberty, rounded up) |
| cke duty; cke rising to cko rising | 51.0 %; 504 ps | 42.3 %; 416 ps | 51.3 %; 510 ps | schematic, lane bench (no limit: the model's input) |
| Channel loss at 1 GHz (8.0..8.5 dB) | 8.25 dB | | | bench model (RLGC ladder), channel bench |
| Channel far-end coupling at 1 GHz (-30..-29 dB) | -29.6 dB | | | bench model, channel bench |
| Pad and ESD capacitance (150..165 fF, tt) | 157 fF | 170 fF | 145 fF | schematic, pad bench |
| Slicer offset after trim, worst of 16 mismatch samples (<= 12 mV) | 1.13 mV | 1.60 mV | 1.45 mV | schematic, slicer bench (`signoff sim ... slicer --samples 16`, figures in vupe_slicer's header) |
| Deskew range (>= 1 UI), largest step (<= 20 ps), smallest step (>= 0.5 ps) | 1.41 UI, 11.8 ps, 10.2 ps | 1.87 UI, 15.8 ps, 13.6 ps | 1.11 UI, 9.5 ps, 7.9 ps | schematic, deskew bench, loaded by two slicers (figures in vupe_deskew's header) |
| Pulse width 55..75 % of the UI, steps <= 4 %, monotonic | not met | not met | not met | the generator as built misses the rows on its bench; three redesigns recorded (signoff/pending) |
| Reset test: output bits of vupe_link unknown after reset (0) | 0 | | | logic (Icarus), bench logic |
| Model eye opening at 1e-12 (>= 0.30 UI, slow), model agreement (<= 20 %) | 0.526 UI (code 9) | not measured | not measured | model (estimate: RJ 4 ps rms data and 4 ps rms clock, DJ 20 ps pp dual Dirac, residual offset one trim step, both neighbours, no voltage noise) of the tt block runs, `make model-tt` of 2026-12-19; slow and fast: the block runs do not yet pass there (signoff/pending); model agreement: the lane does not yet run the model |
| Logic bench around the model: failures (0), lanes up (>= 15 of 16), the lane beyond the trim range down (1), training time (<= 100 us) | 0, 15, 1, 73.7 us | | | logic (Icarus, cocotb) on the tt model run tests/cases/model_tt.json, bench logic; training trace docs/training_trace.png (`make training-trace`) |
| OpenROAD flow rows | not built | | | |

The lane figures are from `signoff sim signoff/vupe.toml lane --corner C` runs of 2026-12-19 on the
design as committed (runs/sweep/corners-20261219.txt holds slow and fast); CI's `signoff run` repeats
them. Codes: `make sweep` at tt chose pulse width 6 and deskew 18; at fast the same deskew code put the
even slicer's clock edge 138 ps after the eye's centre and gave 1 error in 283 bits, so fast takes
deskew 2 by the sweep's rule (docs/failures/lane-fast-one-error-receive-redesign.md). The slicers
sample about 55 to 65 ps after their clock's vdd/2 crossing (read from the decisions at fast); no bench
measures that lag yet. At slow the odd slicer's clock rises 416 ps after the even one's, not 500: cke's
duty there is 42.3 % in the lane against 51 % in the deskew bench, so the distortion comes from the
forwarded clock's receiver, and the odd slicer samples 84 ps earlier in its UI than the even one.
The data lane's energy rose from 2.85 pJ/bit (tt, pulse-width code 8) on the earlier receive side to
4.55 (code 6). The code, not the receive side, moved it: a scratch run of the tt lane deck with the
transmitter, the receive side and the deserialiser's flops on separate supplies (25 ns averaged,
2026-12-19) gave the transmitter 6.29 mA at code 6 against 3.80 mA at code 8, the receive side
1.15 mA and the flops 0.05 mA at both: a shorter pulse leaves a longer complement, which swings the
line further every UI. The sweep chose code 6 for its eye (0.746 against 0.726 UI at code 8, 89 bits).

What the lane sees of the channel (vupe/channel.py's NumPy cascade of bench/channel.spice, `make
channel`, bench model): between 50 ohm ports the trace loses 8.25 dB at 1 GHz, of which 7.5 dB is the
flat division by its 137 ohm of series resistance (2 x 50 / (100 + 137) at DC). Driven from 50 ohm
into the open receiver, with 150 fF at each end, it is -1.3 dB at 0.5 GHz, -3.5 dB at 1 GHz (-3 dB
near 0.9 GHz) and -7.1 dB at 2 GHz, and one neighbour's far-end crosstalk is -18.9 dB at 1 GHz.

Not met or not built, with reasons: signoff/pending. The eye at the slicer input at tt: docs/eye_tt.png
(`make eye-plot`, lane bench at tt, schematic, 283 bits). The channel's loss: docs/channel_loss.png
(`make channel`, bench model).

The model's figures are estimates: the rate 1e-12 is far below what any simulation here counts, and
they rest on the jitter and offset named in the table. The lane's bits are few: a few hundred bits in ngspice prove no low error
rate, and ngspice's devices are silent in transient, so those bits carry no device noise.

## Commands

    make lane      # the transistor lane at tt: PRBS7 through pads and channel, prints its figures
    make test      # the project's tests (pytest); the test command CI runs

Other targets: `make` lists them. `make signoff` runs `signoff run` on every configuration in
signoff/. `make channel` makes the
channel's S21, its vector fit and docs/channel_loss.png. `make rtl-test` runs the logic's fast checks
(PRBS, checker, sequencer, Yosys read_slang and synth, reset test); `make reset-test` the reset test.
`make model-tt` runs the model's block runs at tt and regenerates tests/cases/model_tt.json; `make logic`
runs the logic bench on it and `make training-trace` draws docs/training_trace.png from that run;
`make bathtub` runs the model bench at slow and draws docs/bathtub_slow.png.

## Tools it needs

- `signoff`, the sign-off command on this machine (`signoff help`). It supplies each corner's models
  and the cells' netlists to every bench, and holds each figure to the specification's limits in
  signoff/vupe.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
  everything that failed is on the pending list, signoff/pending, which CI prints.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (its OSDI models and standard cells). The benches
  take the kit's standard cells as bench drivers.
- Icarus Verilog 13 and Yosys with its built-in read_slang, for the logic (`.ci/run` installs Icarus
  from Debian's packages where it is missing).
- Python 3.11 with the packages in requirements.txt (NumPy, SciPy, scikit-rf, Matplotlib, pytest,
  cocotb). `.ci/run` installs them.

## Layout of the repository

- spice/: one leaf block a file (vupe_txmux, vupe_pwgen, vupe_txdrv, vupe_pad, vupe_clkrx,
  vupe_deskew, vupe_slicer, vupe_refdiv, vupe_rxsw). The levels vupe_tx, vupe_rx and vupe_fcrx are included by
  the lane's deck.
- bench/: the block benches (plain ngspice decks) and the channel model (channel.spice).
- vupe/: the lane (lane.py), the PRBS and the measurements (prbs.py,
  measure.py; timing.py: clock edges, duty, when q settles against the flop that takes it), the channel's S21 and vector fit (channel.py), and the statistical-eye model
  (model.py: exact amplitude distribution over all patterns, crossing-time jitter, both UIs of the
  half-rate clock, two aggressors), its block runs at a corner (blocks.py: short transistor decks
  reduced to the model's parameter file) and the bathtub plot (bathtub.py); the training logic's run
  on one lane of a corner's model (train.py, train_bench.py: vupe_link in Icarus through cocotb), the
  model's analog side of a lane that both logic benches use (lanestim.py), the APB master and register
  map of those benches (apb.py) and the RTL file list and tool runs (rtl.py).
- rtl/: the training logic vupe_link for 16 lanes (SystemVerilog; its header holds the register map
  and the training-time arithmetic: 9,196 words, 73.6 us, at the reset settings).
- tests/: pytest tests of the measurements, the channel, the model and the logic; tests/logic/ the
  logic's benches (reset test, RTL checks, the bench around the model); tests/faults/ the planted
  faults. tests/cases/ holds inputs the project writes; tests/fixtures/ holds files from elsewhere.
- runs/: records of longer runs (runs/sweep/: the code sweeps on the transistor lane that chose the
  codes before the training logic did; vupe/sweep.py, which made them, is retired with its codes
  file and stays in the history).
- docs/: plots and docs/failures/, a short note for each design failure met, with its cause and fix.
- signoff/: the configuration (vupe.toml), the locked limits (vupe.limits.toml, pwgen.limits.toml,
  unchanged) and the pending list.

## Notes on the tools

- signoff's reader of the cells' netlists does not take the kit's `cparasitic` subcircuit inside a listed
  cell (it stops with "has no .subckt cparasitic"). Inside vupe_txdrv, vupe_slicer and vupe_rxsw the estimated wire loads are
  therefore written as the kit's model writes them, a capacitor times the corner's `cap_cpara`; the
  levels vupe_tx, vupe_rx and vupe_fcrx, which the lane's deck includes directly, use `cparasitic`.
- The lane costs about 20 to 30 CPU minutes a corner in ngspice (about 1300 PSP device instances); the
  slicer bench's 48 mismatch runs cost about as much again. The whole `.ci/run` on a clean clone of
  2026-12-19 took 39 minutes (169 CPU minutes), longer than the 30 minutes CI aims at; the model's block
  runs, once in the configuration, add about 27 CPU minutes a corner.
