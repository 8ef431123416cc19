# Vupe

Vupe is a die-to-die data slice at 2 Gb/s per lane in IHP SG13G2 CMOS at 1.2 V. One data lane and its
forwarded clock cross about 15 mm of narrow package trace. The transmitter serialises two 1 Gb/s bits on
a 1 GHz half-rate clock. It shapes each bit by pulse-width pre-emphasis: the bit for a programmable
fraction of the UI, then its complement. A source-terminated driver of about 50 ohm sends the result.
At the far end the line is unterminated: two StrongARM slicers with offset trim sample it, one on each
edge of the forwarded clock, against a mid-supply reference. Each lane has its own deskew line.
Everything is hand-written SPICE on the kit's devices. The channel is the bench's own RLGC model.

```
 TX die                                                              RX die
 d0,d1 (1 Gb/s each)                        15 mm trace                        vref
   |      pw[3:0]                      (bench: RLGC, 2 neighbours)     [refdiv]--+-------------+
   v         v                                                                   v             v
 [txmux]--q,qb-->[pwgen]--out-->[txdrv]-->[pad]=========================[pad]--rxin-->[slicer E] [slicer O]--> qe, qo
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
| PRBS7 errors through pads and channel (0) | 0 of 283 bits | 0 of 284 bits | 0 of 283 bits | schematic, lane bench (290 bits sent) |
| Eye width at the slicer input (>= 0.60 UI, slow, extracted) | 0.728 UI | 0.769 UI | 0.793 UI | schematic, lane bench; the pulse-width generator is not drawn, so not the extracted figure |
| Eye height at the slicer input (>= 180 mV, slow, extracted) | 638 mV | 501 mV | 570 mV | schematic, lane bench |
| Energy per bit, data lane (stretch <= 6 pJ/bit, tt) | 2.85 pJ/bit | 2.37 pJ/bit | 3.50 pJ/bit | schematic, lane bench |
| Channel loss at 1 GHz (8.0..8.5 dB) | 8.25 dB | | | bench model (RLGC ladder), channel bench |
| Channel far-end coupling at 1 GHz (-30..-29 dB) | -29.6 dB | | | bench model, channel bench |
| Pad and ESD capacitance (150..165 fF, tt) | 157 fF | 170 fF | 145 fF | schematic, pad bench |
| Slicer offset after trim, worst of 16 mismatch samples (<= 12 mV) | 2.8 mV | 3.2 mV | 3.9 mV | schematic, slicer bench (16-sample runs during design) |
| Deskew range (>= 1 UI), largest step (<= 20 ps), smallest step (>= 0.5 ps) | 1.41 UI, 11.9 ps, 10.2 ps | 1.87 UI, 15.7 ps, 13.5 ps | 1.11 UI, 9.4 ps, 7.9 ps | schematic, deskew bench, loaded by two slicers |
| Pulse width 55..75 % of the UI, steps <= 4 %, monotonic | not measured | not measured | not measured | the bench is not in the configuration yet |
| Reset test: output bits of vupe_link unknown after reset (0) | 0 | | | logic (Icarus), bench logic, in the `.ci/run` of 2026-12-19 |
| Model eye opening at 1e-12 (>= 0.30 UI, slow), model agreement (<= 20 %) | not measured | | | the model (vupe/model.py) is written and tested; its block runs at each corner are not yet in the configuration |
| Logic bench around the model, training time (<= 100 us) | not measured | | | written (tests/logic/); it waits for a committed typical-corner model run |
| OpenROAD flow rows | not built | | | |

Not met or not built, with reasons: signoff/pending. The eye at the slicer input at tt: docs/eye_tt.png
(`make eye-plot`, lane bench at tt, schematic, 283 bits). The channel's loss: docs/channel_loss.png
(`make channel`, bench model).

No model figure exists yet. The lane's bits are few: a few hundred bits in ngspice prove no low error
rate, and ngspice's devices are silent in transient, so those bits carry no device noise.

## Commands

    make lane      # the transistor lane at tt: PRBS7 through pads and channel, prints its figures
    make test      # the project's tests (pytest); the test command CI runs

Other targets: `make` lists them. `make signoff` runs `signoff run` on every configuration in
signoff/. `make sweep` runs the short code sweep at tt; each run is recorded in runs/sweep/, failures
too (the codes in use still come from the hand runs: see signoff/pending). `make channel` makes the
channel's S21, its vector fit and docs/channel_loss.png. `make rtl-test` runs the logic's fast checks
(PRBS, checker, sequencer, Yosys read_slang and synth, reset test); `make reset-test` the reset test.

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
  vupe_deskew, vupe_slicer, vupe_refdiv). The levels vupe_tx, vupe_rx and vupe_fcrx are included by
  the lane's deck.
- bench/: the block benches (plain ngspice decks), the channel model (channel.spice), and the lane's
  codes (codes.toml, written by `make sweep`).
- vupe/: the lane (lane.py), the code sweep (sweep.py), the PRBS and the measurements (prbs.py,
  measure.py), the channel's S21 and vector fit (channel.py), and the statistical-eye model
  (model.py: exact amplitude distribution over all patterns, crossing-time jitter, both UIs of the
  half-rate clock, two aggressors; no corner figure yet).
- rtl/: the training logic vupe_link for 16 lanes (SystemVerilog; its header holds the register map
  and the training-time arithmetic: 9,196 words, 73.6 us, at the reset settings).
- tests/: pytest tests of the measurements, the channel, the model and the logic; tests/logic/ the
  logic's benches (reset test, RTL checks, the bench around the model); tests/faults/ the planted
  faults. tests/cases/ holds inputs the project writes; tests/fixtures/ holds files from elsewhere.
- runs/: records of longer runs (runs/sweep/).
- docs/: plots and docs/failures/, a short note for each design failure met, with its cause and fix.
- signoff/: the configuration (vupe.toml), the locked limits (vupe.limits.toml, pwgen.limits.toml,
  unchanged) and the pending list.

## Notes on the tools

- signoff's reader of the cells' netlists does not take the kit's `cparasitic` subcircuit inside a listed
  cell (it stops with "has no .subckt cparasitic"). Inside vupe_txdrv the estimated wire loads are
  therefore written as the kit's model writes them, a capacitor times the corner's `cap_cpara`; the
  levels vupe_tx, vupe_rx and vupe_fcrx, which the lane's deck includes directly, use `cparasitic`.
- The lane costs about 25 to 40 CPU minutes a corner in ngspice (about 1300 PSP device instances); a
  whole `signoff run` takes longer than the 30 minutes CI aims at.
