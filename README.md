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
areas and estimated wire loads, no layout. The run: the whole `.ci/run` on a clean clone of commit
4e37065 (2026-12-22, eight unshared cores, "CI run" below: SIGNOFF OPEN, 20 of 32 binding rows met, faults
3 of 3 caught, 401 tests; the commits after it change the README, the reasons of signoff/pending and the eye
and bathtub plots, made from that run, and add records; a clean clone of 1cdd88f gave every figure of the
table the same, SIGNOFF OPEN 20 of 32, faults 3 of 3, 401 tests).

| Figure (specification's limit) | tt | slow | fast | Source, run |
|---|---|---|---|---|
| Codes the logic found: pulse width (from the eye), deskew, trims even / odd | 6, 48, 22 / 23 | 4, 29, 18 / 21 | 5, 45, 22 / 22 | logic (vupe_link in Icarus) on the corner's model, 9,198 words (73.6 us) each; UI_CODES 45 / 34 / 57; the slicers' untrimmed offsets the front end's under cal (-9.45 / -9.85 mV at tt); CI run |
| PRBS7 errors through pads and channel (0) | 0 of 283 bits | 0 of 284 bits | 0 of 283 bits | schematic, lane bench on those codes, CI run |
| Eye width at the slicer input (>= 0.60 UI, slow, extracted) | 0.687 UI | 0.626 UI | 0.728 UI | schematic, lane bench, the neighbours pulse-width shaped at the model's worst lags (928 / 665 / 733 ps at tt / slow / fast against the nominal 800), CI run; the pulse-width generator is not drawn, so not the extracted figure |
| Eye height at the slicer input (>= 180 mV, slow, extracted) | 657 mV | 565 mV | 706 mV | schematic, lane bench, CI run |
| Energy per bit, data lane (stretch <= 6 pJ/bit, tt) | 5.40 pJ/bit (stretch met) | 4.59 pJ/bit | 6.20 pJ/bit | schematic, lane bench: vupe_tx and vupe_rx of the data lane (the deserialiser's flops on the bench supply), the nine-stage driver, CI run |
| Model: the lane's opening at 1e-12 (>= 0.30 UI, slow; stretch >= 0.40) | 0.436 UI (code 6) | 0.307 UI (code 4; cke on the even UI, deskew codes 24..33, the logic's 29; stretch missed) | 0.551 UI (code 5) | model (estimate: RJ 4 ps rms data and 4 ps rms clock, DJ 20 ps pp dual Dirac, each slicer's mission-mode residual offset after the trim found under cal at the worse end of its range, -0.49..+2.39 / -0.24..+2.64 mV at tt and -3.93..-1.58 / -1.43..+0.92 mV at slow, the odd slicer at cko's measured edge after cke's, the slicer's lags on the chosen code's received step, both neighbours pulse-width shaped at their worst lag about their measured alignment, no voltage noise). Slow: bench model, CI run; tt and fast: the lane benches' own block runs, CI run |
| Model agreement: eye width, model (jitter off, same bits, codes and shaped neighbours at the same lags) against transistors (<= 20 %) | 3.7 % (0.713 / 0.687 UI) | 9.3 % (0.684 / 0.626 UI) | 5.3 % (0.766 / 0.728 UI) | model and schematic, lane bench, CI run |
| cke duty; cke rising to cko rising | 50.2 %; 497 ps | 47.2 %; 465 ps | 51.1 %; 508 ps | schematic, lane bench, the forwarded clock on its own code FC_PW = 8, CI run (no limit: the model's input; signoff/pending: cke-duty) |
| Channel loss at 1 GHz (8.0..8.5 dB) | 8.25 dB | | | bench model (RLGC ladder), channel bench, CI run |
| Channel far-end coupling at 1 GHz (-30..-29 dB) | -29.6 dB | | | bench model, channel bench, CI run |
| Pad and ESD capacitance (150..165 fF, tt) | 157 fF | | | schematic, pad bench, CI run |
| Slicer offset after trim, worst of 16 mismatch samples (<= 12 mV) | | 1.60 mV (the worst of the 48 samples, slow sample 11) | | schematic, slicer bench, CI run; the CI run of cb8f856 gave 1.29 / 1.60 / 1.45 mV at tt / slow / fast, untrimmed rms 4.11 / 3.95 / 4.75 mV, on the same slicer |
| Deskew range (>= 1 UI), largest step (<= 20 ps), smallest step (>= 0.5 ps) | | largest step 15.8 ps | range 1.11 UI, smallest step 7.96 ps | schematic, bench deskew: its own decks dskpilot and deskew, both edges, loaded by two slicers, CI run (the worst corner of each row; ranges 1.11 to 1.87 UI) |
| Pulse width 55..75 % of the UI, steps <= 4 %, monotonic | not met in the slice | not met in the slice | not met in the slice | the slice's RC generator misses the rows (bench pwgen not in the configuration); of the clock-referenced rounds on their own bench, the eighth meets the four at every corner with its two UIs timed unlike, the ninth (two lines, both UIs alike) at tt and fast with slow's codes 12 to 15 lost, the tenth at fast alone, the eleventh (two variants, 11a and 11b) keeps every code at slow and meets the four rows at tt and fast and three at slow, slow's largest step 4.91 / 6.42 % (docs/failures/pwgen-rows-not-in-slice.md, pwgen-slow-top-step.md; runs/pwgen-r9-20261222, runs/pwgen-r10-20261222, runs/pwgen-r11a-20261222, runs/pwgen-r11b-20261222) |
| Reset test: output bits of vupe_link unknown after reset (0) | 0 | | | logic (Icarus), bench logic, CI run |
| Logic bench around the model: failures (0), lanes up (>= 15 of 16), the lane beyond the trim range down (1), training time (<= 100 us) | 0, 15, 1, 73.7 us | | | logic (Icarus, cocotb), run by bench lane at tt on the parameter file its own block runs have just written (the 16 lanes' offsets the front end's thresholds plus N(0, 5 mV), a stimulus of the bench), CI run; training trace docs/training_trace.png (`make training-trace`, on the committed case, an earlier run) |
| Faults: the sequencer's cal register without its reset value; vupe_tx's pulse-width code pins tied to vss; vupe_pad's pad-to-vdd ESD diode with its first two pins swapped; vupe_rxsw's gate A PMOS on calb | the first: reset_known, 16 output bits unknown after reset against 0; the third: pad_cap at tt, 195.5 fF against 157.1 | the second: eye_opening_1e12 at slow, 0 UI against 0.3067 | | signoff's fault check, CI run; the fourth stopped the model bench at slow at its record check on the switch before gate B was resized, so the row had no figure rather than a failing one: a listed miss in signoff/pending (docs/failures/fault-rxsw-breaks-model-bench.md) |
| OpenROAD flow rows, margin scan | not built | | | |

Not met or not built, with reasons: signoff/pending.

## How the figures are made

Each bench simulates what its own figures rest on and reads nothing another bench wrote. The lane bench
(vupe/lane.py) at each corner runs its own block runs (vupe/blocks.py) and statistical eye, which pick the
pulse-width code; vupe_link (the RTL in Icarus) trains lane 0 on that corner's model (the slicers'
offsets the block runs' own, no mismatch; UI_CODES from the block runs' deskew line); the transistor
lane then runs on the codes the logic found (PRBS7, 290 bits sent), and the model's eye of the same
bits (jitter and noise off) is compared with the transistors'. Bench model runs its own block runs at
slow, the corner of its rows; bench deskew runs the deskew decks alone.

The model's figure is the lane's opening: both slicers on one deskew code, the odd one at cko's measured
rising edge after cke's (the forwarded-clock lane's deck, cke_cko_s of the parameter file), the range of deskew instants at which both reach 1e-12, within the instants the
deskew line reaches (its 64 codes' sampling instants, 1.42 UI at tt), for the pairing of cke with the even
or the odd UI that the logic's deskew scan trains to (the model evaluates both and picks as the sequencer
does, vupe/model.py deskew_pick). The slice's lanes
share the forwarded clock; their edges at the drivers are aligned within +-0.25 UI (the slice's stated
lane-to-lane skew), and the model takes both neighbours at their worst lag within that range of their
measured alignment: the lag at which their UI-start edges meet the victim's (the block runs' xtalk_centre_s,
each code's own), measured at the drivers' last-stage gates (vupe_txdrv's n9, the last node that swings rail
to rail, nine stages after the input, where the inputs' edge rates have had their effect): past them every
lane has the same last stage, resistors and pad into a line of the one channel, so the alignment at the pads
is this one but for the lines' loads on the last stage (signoff/pending: model-alignment-inputs); the bench launches the neighbours at a nominal 800 ps, and in the CI run of cb8f856 (the seven-stage
driver) the alignment came out at 589 to 740 ps at slow (685.5 ps at code 4; 698 ps at the drivers' inputs in
the CI run of 1f9dd23) and 955.4 ps at tt's code 6 (956.3 ps at the inputs of the same decks); in the CI run
the neighbours' worst lags about it are 928 / 665 / 733 ps at tt / slow / fast. The block runs write a parameter file of version 3: the neighbours
carry the lane's pulse-width shaping (each code's width measured at the driver's input, pw_s, and each
neighbour's step response, xtalk_step); each slicer's residual offset in mission mode after the trim
found under cal lies within one trim step either side of the threshold's move between cal = 1 and cal = 0
in a front end like the lane's (vupe/frontend.py), and the figure takes each slicer at the worse end of that
range (with the slicer's lag per polarity the eye is not even in the threshold); and the slicer's lag is
taken for each polarity, from aperture decks whose input is the corner's own received step at the slicer's
input (the pulse records of one code summed over a run of ones, rising and mirrored falling): first PW's
reset code 8, then, once the search has chosen a code, that code's step, and every opening again on those
lags. The lags depend on the step (rise / fall): in the CI run 106.8 / 68.7 ps at tt on code 6's received
step, 157.5 / 88.3 at slow on code 4's and 65.2 / 56.3 at fast on code 5's; in the CI run of cb8f856 at tt
99.7 / 81.9 ps on code 8's and 107.5 / 68.5 on code 6's, at slow 141.5 / 101.8 on code 8's and 157.4 / 90.2
on code 4's, at fast 62.8 / 58.6 on code 8's and 61.2 / 49.7 on code 5's (98.2 / 73.3 ps at tt with the
earlier bench steps of +-100 mV in 10 ps). At slow in that run the split on code 4's own step took code 4's
opening from 0.391 UI (on code 8's lags) to 0.335. Each
aperture deck reads the slicer's decision by interpolating q at its instant; up to and in the CI run of d73cf95 it
took q in a window that could hold no output point and then read a decision as low
(docs/failures/aperture-read-window.md): that run's lags at tt (86.1 / 86.3 ps on code 6's step) and fast
were wrong, and with them its openings there (0.519 / 0.491 UI with the wide driver; 0.445 / 0.546 in the
CI run of cb8f856, with the corrected read and the leaner driver). The pulse-width code is chosen by a search that simulates some of
the 16 codes: 0, 5, 8, 10 and 15, then the neighbours of the widest so far until it is at least as wide as
both (8 / 8 / 7 of 16 codes at tt / slow / fast in the CI run). It assumes the opening has one maximum
against the code, which the runs do not bear out: at tt in the CI run code 7 (0.4132 UI) lies below both 6
(0.4362) and 8 (0.4155), two maxima; the search kept 6, the widest it simulated, and did not simulate codes
1 to 3, 9 and 11 to 14;
code 8, PW's reset code, is in it because the lane sends at it until PW is written and the logic's benches
take its eye. The lane deck's neighbours are bench sources (kit buffer -> vupe_txdrv) with the same shaping:
each bit for the block runs' pw_s at the lane's code, then its complement, each neighbour at the model's worst
lag for that code; the agreement figure compares the model's eye of the same bits with the same shaped
neighbours at the same lags.

The forwarded clock's transmitter has its own pulse-width code, vupe_link's register FC_PW (reset 8),
which nothing moves; the data lanes' PW is the code chosen from the eye. With one register for both,
cke's duty moved with the data's code (at slow 41.9 % at code 6 against 51.0 % at code 8 in the block
runs of 2026-12-20) and took the slow opening from 0.455 to 0.325 UI; the block runs now measure the
clock once, at FC_PW, and judge every data code on it, as the lane has it.


The driver (spice/vupe_txdrv.spice) has one rppd of 5 um a side and a last stage of 240u / 86u, sized by
its resistors' RMS current (runs/txdrv-energy-20261221), behind a nine-stage pre-driver (taper 1.59, its
first stage balanced for both pulse senses; runs/txdrv-taper-20261222): at slow it passes a 120 ps pulse
at 0.951 / 0.942 of its swing (high / low, into 50 ohm to vdd/2 and 1 pF; the seven-stage pre-driver
0.003 / 0.892) and reaches 0.95 from 120.5 / 121.8 ps, for +0.41 pJ/bit at tt on a PRBS7 shaped at code 6
(scratch decks of that record, schematic, 2026-12-22); the low pulse's 0.008 short of 0.95 is
docs/failures/txdrv-nine-stage-120ps.md. The wide build of the CI run of d73cf95 (five rppd a side, last
stage 400u / 144u) took 6.60 pJ/bit on the same code 6. The wide build's resistors were
sized by the kit's peak current density (IMRPPD), which the SG13G2 process specification states with no
measurement condition; the kit's rppd model gives the body a thermal time constant of about 41 ns (80 UI),
so a 50 ps peak cannot heat it: the body is judged by its RMS current and the contacts by the mean of |i|
(the driver's header). The code matters too, since a shorter pulse leaves a longer complement that swings
the line further every UI (the stretch row is printed and gates nothing). The leaner driver's impedance spreads wider over
the corners (11.9 against 8.5 ohm small-signal; its header gives the MOS and resistor shares and the contact
heads, which the kit does not bound). At tt the even slicer's clock edge is 99.9 ps before the transistor
eye's centre and, with its aperture lag of 87.7 ps, it decides 12.2 ps before it; q settles at most 283 ps
after its clock edge (setup margin 517 ps, hold 111 ps at the kit's flop, CI run). The lanes' trims are 22 / 23 at
tt: the training starts from the front end's own thresholds under cal (-9.45 / -9.85 mV at trim code 16),
where the slicer bench's lone slicer gives +1.64 mV.

The slicer's lag per polarity depends on the input's step (the paragraph above): with bench steps of
+-100 mV in 10 ps it decides a rising input later than a falling one (98.2 / 73.3 ps after its clock's
vdd/2 crossing at tt, 143.0 / 97.7 ps at slow; docs/failures/slicer-polarity-lag.md); on the received
steps it is 106.8 / 68.7 ps at tt on code 6's, 157.5 / 88.3 ps at slow on code 4's and 65.2 / 56.3 ps at
fast on code 5's (CI run). The calibration path presents the kick as
mission mode does: with gate B of vupe_rxsw at N 0.5u / P 1u the slicers' kick left the inputs 110 mV
below vref under cal, and in the lane's front end the search ran both trims to code 0 at tt; with gate
B at N 4u / P 6u the thresholds move by at most 1.2 mV between the modes at tt and fast and 3.1 mV at
slow (vupe/frontend.py, scratch runs of 2026-12-20; vupe_rxsw's header has the table).

What the lane sees of the channel (vupe/channel.py's NumPy cascade of bench/channel.spice, `make
channel`, bench model): between 50 ohm ports the trace loses 8.25 dB at 1 GHz, of which 7.5 dB is the
flat division by its 137 ohm of series resistance (2 x 50 / (100 + 137) at DC). Driven from 50 ohm
into the open receiver, with 150 fF at each end, it is -1.3 dB at 0.5 GHz, -3.5 dB at 1 GHz (-3 dB
near 0.9 GHz) and -7.1 dB at 2 GHz, and one neighbour's far-end crosstalk is -18.9 dB at 1 GHz.

Not met or not built, with reasons: signoff/pending. The eye at the slicer input at tt: docs/eye_tt.png
(vupe/eyeplot.py on the CI run's lane bench at tt, schematic, 283 bits, the neighbours pulse-width
shaped at their worst lags: 0.687 UI and 657 mV). The bathtub at slow: docs/bathtub_slow.png (vupe/bathtub.py
on the parameter file of the CI run's model bench at slow, 0.307 UI; model estimate: the pairing the logic
trains to, with the deskew line's ends, neighbours pulse-width shaped at their worst lag). The channel's loss:
docs/channel_loss.png (`make channel`, bench model).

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
- bench/: the block benches (plain ngspice decks) and the channel model (channel.spice). The deskew
  line's bench runs the block runs' decks dskpilot and deskew alone (vupe/blocks.py, `python3 -m
  vupe.blocks --deskew`, run_deskew); the benches lane and model run the same two decks among their own
  block runs for the model's sampling instants.
- vupe/: the lane (lane.py), the PRBS and the measurements (prbs.py,
  measure.py; timing.py: clock edges, duty, when q settles against the flop that takes it), the channel's S21 and vector fit (channel.py), and the statistical-eye model
  (model.py: exact amplitude distribution over all patterns, crossing-time jitter, both UIs of the
  half-rate clock, two aggressors), its block runs at a corner (blocks.py: short transistor decks
  reduced to the model's parameter file) and the bathtub plot (bathtub.py); the training logic's run
  on one lane of a corner's model (train.py, train_bench.py: vupe_link in Icarus through cocotb), the
  model's analog side of a lane that both logic benches use (lanestim.py), the APB master and register
  map of those benches (apb.py) and the RTL file list and tool runs (rtl.py); the receive front end's
  offset thresholds with cal = 1 and cal = 0 (frontend.py: channel, pad, vupe_rxsw and both slicers on
  complementary clocks; run by the block runs of benches lane and model, vupe/blocks.py).
- rtl/: the training logic vupe_link for 16 lanes (SystemVerilog; its header holds the register map
  and the training-time arithmetic: 9,196 words, 73.6 us, at the reset settings).
- tests/: pytest tests of the measurements, the channel, the model and the logic; tests/logic/ the
  logic's benches (reset test, RTL checks, the 16-lane bench around the model that bench lane runs at tt); tests/faults/ the planted
  faults. tests/cases/ holds inputs the project writes; tests/fixtures/ holds files from elsewhere.
- runs/: records of longer runs (runs/sweep/: the code sweeps on the transistor lane that chose the
  codes before the training logic did; vupe/sweep.py, which made them, is retired with its codes
  file and stays in the history; runs/pwgen-dll-20261220/: the pulse-width generator referenced to the
  clock period and its delay-locked bias vupe_pwdll, with their bench, as run on it at the three
  corners: met at tt, not at fast and slow; runs/pwgen-dll-nand-20261220/: that generator with a
  NAND-tree mux, which meets the four pulse-width rows on its bench at every corner, by thin margins;
  runs/pwgen-margin-20261221/: a round for 1 % of margin with both generators on one loop, met at tt only;
  runs/pwgen-bench-20261221/: the pulse-width bench with both generators on one loop, run on the NAND-tree
  design; runs/pwgen-r8-20261221/, pwgen-r9-20261222/, pwgen-r10-20261222/, pwgen-r11a-20261222/ and
  pwgen-r11b-20261222/: the eighth round (each bit timed by one splitter branch), the ninth (two copies of
  one line, each UI timed by its own line's rising wave), the tenth (its select stage of 2-input gates) and
  the eleventh's two variants (the held bits in the taps' last gates; edge-set latches and out = P xor Q);
  none of these generators is in the slice yet; runs/slice-pwgen-20261222/: the ninth and eleventh rounds
  in the slice on branches slice-pwgen and slice-r11b-try, with the loop's lock deck in every deck that holds
  a vupe_tx: bench lane error-free at tt and fast on round 11b, stopped at slow
  (docs/failures/pwgen-rows-not-in-slice.md); runs/txdrv-energy-20261221/: the driver sized by its
  resistors' RMS current, the slice's last stage since 2026-12-21; runs/txdrv-taper-20261222/: its nine-stage
  pre-driver, the slice's since 2026-12-22; runs/clkrx-duty-20261222/: a clock receiver that slices its
  amplifier's output about its own mean, on an exact 50 % clock, not in the slice).
- docs/: plots and docs/failures/, a short note for each design failure met, with its cause and fix.
- signoff/: the configuration (vupe.toml), the locked limits (vupe.limits.toml, pwgen.limits.toml,
  unchanged) and the pending list.

## Notes on the tools

- signoff's reader of the cells' netlists does not take the kit's `cparasitic` subcircuit inside a listed
  cell (it stops with "has no .subckt cparasitic"). Inside vupe_txdrv, vupe_slicer, vupe_rxsw, vupe_deskew,
  vupe_clkrx, vupe_txmux and vupe_refdiv the estimated wire loads are
  therefore written as the kit's model writes them, a capacitor times the corner's `cap_cpara`; the
  levels vupe_tx, vupe_rx and vupe_fcrx, which the lane's deck includes directly, use `cparasitic`.
- Cost, from the CI run (a clean clone of 4e37065 on eight cores, 2026-12-22, nothing else running): tests
  2.3 minutes (401 tests); the spec rows 41.7 minutes of wall time; the fault check 7.2 minutes (3 of 3
  caught). Each bench prints its own CPU minutes (the process and every simulator it ran): bench lane 47.5 /
  46.7 / 50.5 at tt / slow / fast (its block runs 21.8 / 24.6 / 22.2 CPU minutes in 14 to 16 minutes of wall
  time, four decks side by side; its lane deck 22.7 / 20.5 / 26.8; at tt also the 16-lane logic bench beside
  the lane deck) and 38 / 37 / 42 minutes of wall time (its log's first and last writes; fast over the 40 the
  budget allows), bench model at slow 25.3 (11 minutes of wall time), bench deskew 3.1 / 3.5 / 2.7. The deck
  benches print no CPU time: bench slicer 48 runs (16 samples a corner), channel and pad under a minute,
  logic (the reset test) seconds. The whole run: 230.0 CPU minutes (bash's account of every process the run
  waited for, printed by `.ci/run`) and 51 minutes of wall time, against 317.4 and 69 for the CI run of
  cb8f856, over the budget of 200 CPU minutes (signoff/pending: ci-budget). A clean clone of 1cdd88f
  (2026-12-22, eight cores, four of them running other lane benches of this project for the run's first
  34 minutes; every figure of the table the same) took 177.4 CPU minutes and 41 minutes of wall time:
  tests 2.1 minutes, the spec rows 33.5 and the fault check 5.7 minutes of wall time, bench lane 35.9 /
  35.4 / 38.4 CPU minutes in 30.5 / 29.9 / 33.5 minutes of wall time, bench model 19.1, bench deskew
  2.6 / 2.9 / 2.3. The same work took 23 % less CPU time than in the run of 4e37065, so the machine's
  speed differs between runs, and one run under 200 does not show the budget met. A clean clone of
  1247c82 on eight unshared cores (2026-12-22, the same figures) took 152.7 CPU minutes and 33 minutes of
  wall time, bench lane 30.4 / 30.0 / 32.7 CPU minutes in 24.3 / 23.5 / 27.0 minutes, bench model 16.2. The run of cb8f856 held every ngspice run of
  a bench to one of as many core slots as cores (lock files shared by the benches, in from 9df323f and taken
  out at f761675, since a lock one bench holds for another is shared state between benches); the runs of
  1f9dd23 and 1a707a8 had no slots. A deck on a shared core took 25 % more CPU time than alone
  (docs/failures/model-block-runs.md), and the machine was not shared in either of the two last runs; the
  nine-stage driver adds two inverters to each vupe_txdrv. The deskew sweep settles 200 ps instead of 500 after its
  48 code steps that flip only bits 0 and 1, and the block runs' slicer deck reads on a 10 ps output step,
  each with the same figures. In Newton iterations the lane deck (290 bits) takes 95 to 128 thousand (CI
  run). On two cores (a clean clone of 1a707a8 under `taskset -c 6,7`, 2026-12-21, the other six cores busy
  with other work of this project) the run passed CI's 120 minutes and was stopped at 139 minutes; a
  two-core run of this tree was not made. Not taken, measured: the slicer's trim cells as m = 2^K instances
  (docs/failures/slicer-trim-cells-as-m.md: the kit's absolute width and length draws are per instance);
  the quiet neighbours as a kit resistor instead of a held-low vupe_txdrv (2 % of a pulse deck's CPU, its
  record moved by 0.7 % of its peak; docs/failures/model-block-runs.md). Lever left: the lean generator in
  every deck (pending pwgen-clock-referenced: the RC design's vupe_tx holds 296 of a pulse deck's 766 MOS),
  the lane deck itself.
