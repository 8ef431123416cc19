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
areas and estimated wire loads, no layout. Runs of 2026-12-19, each named in its row.

The lane bench (vupe/lane.py) at each corner: the model's block runs and the statistical eye pick the
pulse-width code; vupe_link (the RTL in Icarus) trains lane 0 on that corner's model, the slicers'
offsets being the block runs' own (no mismatch), with UI_CODES set from the block runs' deskew line;
the transistor lane then runs on the codes the logic found (PRBS7, 290 bits sent), and the model's eye
of the same bits (jitter and noise off) is compared with the transistors'. Lane figures below: the
bench's steps 2 to 4 (vupe.lane's `on_model`) run by hand on the parameter file of that corner's block
runs (tt: the bench lane's own, `signoff sim signoff/vupe.toml lane --corner tt`; slow and fast:
`signoff sim ... model --corner C`, slow's with the crosstalk deck still at a 10 ps step), the same
code as the bench; CI's `signoff run` runs the whole bench at each corner.

| Figure (specification's limit) | tt | slow | fast | Source, run |
|---|---|---|---|---|
| Codes the logic found: pulse width (from the eye), deskew, trims even / odd | 10, 57, 15 / 15 | 5, 43, 16 / 16 | 5, 52, 14 / 14 | logic (vupe_link in Icarus) on the corner's model, 9,198 words (73.6 us) each; UI_CODES 45 / 34 / 57 |
| PRBS7 errors through pads and channel (0) | 0 of 283 bits | 0 of 284 bits | 0 of 283 bits | schematic, lane bench on those codes |
| Eye width at the slicer input (>= 0.60 UI, slow, extracted) | 0.693 UI | 0.702 UI | 0.836 UI | schematic, lane bench; the pulse-width generator is not drawn, so not the extracted figure |
| Eye height at the slicer input (>= 180 mV, slow, extracted) | 668 mV | 456 mV | 480 mV | schematic, lane bench |
| Energy per bit, data lane (stretch <= 6 pJ/bit, tt) | 3.08 pJ/bit | 2.70 pJ/bit | 5.43 pJ/bit | schematic, lane bench: vupe_tx and vupe_rx of the data lane (the deserialiser's flops on the bench supply) |
| Model eye opening at 1e-12 (>= 0.30 UI, slow; stretch >= 0.40) | 0.518 UI (code 10) | 0.538 UI (code 5) | 0.664 UI (code 5) | model (estimate: RJ 4 ps rms data and 4 ps rms clock, DJ 20 ps pp dual Dirac, residual offset one trim step, both neighbours, no voltage noise) of the corner's block runs: tt the lane bench's, slow and fast the model bench's |
| Model agreement: eye width, model (jitter off, same bits and codes) against transistors (<= 20 %) | 1.9 % (0.707 / 0.693 UI) | 4.0 % (0.731 / 0.702 UI) | 2.3 % (0.855 / 0.836 UI) | model and schematic, lane bench |
| Where the even slicer decides: its clock edge, and edge plus the slicer's aperture lag, from the eye's centre | -68.9 ps, +16.9 ps (lag 85.8 ps) | -136.7 ps, -16.3 ps (lag 120.4 ps) | -65.2 ps, -8.8 ps (lag 56.3 ps) | schematic, lane bench; the lag from the block runs' aperture deck (no limit) |
| Where q is read: latest settling after its clock edge; flop setup / hold margin | 291 ps; 509 / 109 ps | 443 ps; 257 / 158 ps | 194 ps; 656 / 69 ps | schematic, lane bench: kit sg13g2_dfrbpq_1 on the next rising edge of the slicer's own clock, setup 200 / 300 / 150 ps and hold 70 / 100 / 60 ps (the kit's Liberty, rounded up) |
| cke duty; cke rising to cko rising | 45.2 %; 446 ps | 47.2 %; 465 ps | 51.3 %; 510 ps | schematic, lane bench (no limit: the model's input) |
| Channel loss at 1 GHz (8.0..8.5 dB) | 8.25 dB | | | bench model (RLGC ladder), channel bench |
| Channel far-end coupling at 1 GHz (-30..-29 dB) | -29.6 dB | | | bench model, channel bench |
| Pad and ESD capacitance (150..165 fF, tt) | 157 fF | 170 fF | 145 fF | schematic, pad bench |
| Slicer offset after trim, worst of 16 mismatch samples (<= 12 mV) | 1.13 mV | 1.60 mV | 1.45 mV | schematic, slicer bench (`signoff sim ... slicer --samples 16`, figures in vupe_slicer's header) |
| Deskew range (>= 1 UI), largest step (<= 20 ps), smallest step (>= 0.5 ps) | 1.41 UI, 11.8 ps, 10.2 ps | 1.87 UI, 15.8 ps, 13.6 ps | 1.11 UI, 9.5 ps, 7.9 ps | schematic, deskew bench, loaded by two slicers (figures in vupe_deskew's header) |
| Pulse width 55..75 % of the UI, steps <= 4 %, monotonic | not met | not met | not met | the generator as built misses the rows on its bench; three redesigns recorded (signoff/pending) |
| Reset test: output bits of vupe_link unknown after reset (0) | 0 | | | logic (Icarus), bench logic |
| Logic bench around the model: failures (0), lanes up (>= 15 of 16), the lane beyond the trim range down (1), training time (<= 100 us) | 0, 15, 1, 73.7 us | | | logic (Icarus, cocotb) on the tt model run tests/cases/model_tt.json (`make model-tt`, 2026-12-19), bench logic; training trace docs/training_trace.png (`make training-trace`) |
| Faults: the sequencer's cal register without its reset value; vupe_tx's pulse-width code pins tied to vss; vupe_rxsw's gate A PMOS on calb | caught by reset_known (CI) | the second: eye_opening_1e12 0.0724 UI at slow (a copy run; in the configuration); the third: not caught as signoff counts it | | signoff's fault check; the third stops the model bench at slow at its record check (a pulse record at code 5 holds 20.7 mV over its first stretch against a 648 mV peak), so the row has no figure rather than a failing one (CI of 2026-12-19): a listed miss in signoff/pending (docs/failures/fault-rxsw-breaks-model-bench.md) |
| OpenROAD flow rows, margin scan | not built | | | |

The pulse-width code is the model's, not the energy's: at tt it picks code 10 (0.518 UI against 0.509
at code 6, the sweep's earlier choice), which also costs less (3.08 pJ/bit against 4.55 at code 6 in
the earlier lane runs, whose figure held the deserialiser's flops, about 0.03 pJ/bit: a shorter pulse leaves a longer complement, which swings the line further every
UI; the transmitter drew 6.29 mA at code 6 against 3.80 mA at code 8, scratch run on split supplies).
At slow and fast it picks code 5. The forwarded clock's transmitter takes the same code (one PW
register), and its 1010 puts the clock's edges PW after each UI's start: from code 8 to code 5 cke
moved 100 ps at slow and 34 ps at fast, so the block runs run the forwarded clock again at the code
picked. The slicers decide 56 to 120 ps after their clock's vdd/2 crossing (the aperture lag); the
model's sampling instants include it, and with it the logic's deskew code puts the decision within
17 ps of the transistor eye's centre at every corner. cke's duty is 45 to 51 % and depends on the
pulse-width code (at slow 47.5 % at code 8 and 47.0 % at code 5 in the block runs' forwarded clock,
47.2 % in the lane at code 5, 42.3 % at code 6 in the earlier lane); the cause is not analysed yet.

What the lane sees of the channel (vupe/channel.py's NumPy cascade of bench/channel.spice, `make
channel`, bench model): between 50 ohm ports the trace loses 8.25 dB at 1 GHz, of which 7.5 dB is the
flat division by its 137 ohm of series resistance (2 x 50 / (100 + 137) at DC). Driven from 50 ohm
into the open receiver, with 150 fF at each end, it is -1.3 dB at 0.5 GHz, -3.5 dB at 1 GHz (-3 dB
near 0.9 GHz) and -7.1 dB at 2 GHz, and one neighbour's far-end crosstalk is -18.9 dB at 1 GHz.

Not met or not built, with reasons: signoff/pending. The eye at the slicer input at tt: docs/eye_tt.png
(vupe/eyeplot.py on the tt lane run of the table, schematic, 283 bits). The bathtub at slow:
docs/bathtub_slow.png (vupe/bathtub.py on the slow model bench run of the table, model estimate). The
channel's loss: docs/channel_loss.png (`make channel`, bench model).

The model's figures are estimates: the rate 1e-12 is far below what any simulation here counts, and
they rest on the jitter and offset named in the table. The lane's bits are few: a few hundred bits in ngspice prove no low error
rate, and ngspice's devices are silent in transient, so those bits carry no device noise.

## Commands

    make lane      # the lane bench at tt: block runs and model, the logic's training, the transistor lane on its codes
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
  map of those benches (apb.py) and the RTL file list and tool runs (rtl.py); the receive front end's
  offset thresholds with cal = 1 and cal = 0 (frontend.py: channel, pad, vupe_rxsw and both slicers on
  complementary clocks; not yet run by a bench of the configuration).
- rtl/: the training logic vupe_link for 16 lanes (SystemVerilog; its header holds the register map
  and the training-time arithmetic: 9,196 words, 73.6 us, at the reset settings).
- tests/: pytest tests of the measurements, the channel, the model and the logic; tests/logic/ the
  logic's benches (reset test, RTL checks, the bench around the model); tests/faults/ the planted
  faults. tests/cases/ holds inputs the project writes; tests/fixtures/ holds files from elsewhere.
- runs/: records of longer runs (runs/sweep/: the code sweeps on the transistor lane that chose the
  codes before the training logic did; vupe/sweep.py, which made them, is retired with its codes
  file and stays in the history; runs/pwgen-dll-20261220/: the pulse-width generator referenced to the
  clock period and its delay-locked bias vupe_pwdll, with their bench, as run on it at the three
  corners: met at tt, not yet at fast and slow, and not yet in the slice).
- docs/: plots and docs/failures/, a short note for each design failure met, with its cause and fix.
- signoff/: the configuration (vupe.toml), the locked limits (vupe.limits.toml, pwgen.limits.toml,
  unchanged) and the pending list.

## Notes on the tools

- signoff's reader of the cells' netlists does not take the kit's `cparasitic` subcircuit inside a listed
  cell (it stops with "has no .subckt cparasitic"). Inside vupe_txdrv, vupe_slicer, vupe_rxsw, vupe_deskew,
  vupe_clkrx, vupe_txmux and vupe_refdiv the estimated wire loads are
  therefore written as the kit's model writes them, a capacitor times the corner's `cap_cpara`; the
  levels vupe_tx, vupe_rx and vupe_fcrx, which the lane's deck includes directly, use `cparasitic`.
- The lane deck costs about 20 to 35 CPU minutes a corner in ngspice (about 1300 PSP device instances);
  the slicer bench's 48 mismatch runs cost about as much again. The lane bench runs the model's block
  runs first and the bench model runs them again (benches share no results), about 40 to 50 CPU
  minutes a corner each on a loaded machine (docs/failures/model-block-runs.md). The whole `.ci/run` on
  a clean clone of 2026-12-19 (commit d994066, with the rxsw fault still in the configuration) took
  85 minutes (486 CPU minutes): tests 2 minutes, signoff's spec rows 67.5 minutes (the fast lane bench
  the longest, about 75 minutes with its block runs), the fault check 15 minutes (its rerun of the
  model bench at slow). That is far over the 30 minutes CI aims at and under the 120 it may take.
