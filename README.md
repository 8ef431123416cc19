# Vupe

Vupe is a die-to-die data slice at 2 Gb/s per lane in IHP SG13G2 CMOS at 1.2 V. One data lane and its
forwarded clock cross about 15 mm of narrow package trace. The transmitter serialises two 1 Gb/s bits on
a 1 GHz half-rate clock. It shapes each bit by pulse-width pre-emphasis: the bit for a programmable
fraction of the UI, then its complement. A source-terminated driver of about 50 ohm sends the result.
At the far end the line is unterminated: two StrongARM slicers with offset trim sample it, one on each
edge of the forwarded clock, against a mid-supply reference; an input switch (rxsw) puts both slicers'
inputs on that reference while cal = 1, for the offset calibration, and a second one of the same build
gives the slicers' reference the same path as their input. Each lane has its own deskew line.
Everything is hand-written SPICE on the kit's devices. The channel is the bench's own RLGC model.

```
 TX die                                                              RX die
 d0,d1 (1 Gb/s each)                        15 mm trace                       vref        refs
   |      pw[3:0]                      (bench: RLGC, 2 neighbours)     [refdiv]--[rxsw]--+-------------+
   v         v                                                              |            v             v
 [txmux]--q,qb-->[pwgen]--out-->[txdrv]-->[pad]=================[pad]-[rxsw]--rxin-->[slicer E] [slicer O]--> qe, qo
   ^ ck,ckb         ^ ck,ckb                                                          ^ cke      ^ cko   ^ te/to[4:0]
 1 GHz ------------+--------------------------------+                                 |          |
                                                    v                          k[5:0] |          |
 1,0 -->[txmux]-->[pwgen]-->[txdrv]-->[pad]=========================[pad]-->[clkrx]-->[deskew]---+
        forwarded clock lane: the same build as a data lane, sending 1010 (a 1 GHz clock)
```

## Results

All figures are from the schematic: transistor netlists on the kit's devices with the kit's junction
areas and estimated wire loads, no layout. The corners run are tt at 25 C, ss at 1.14 V and 105 C (slow)
and ff at 1.26 V and -20 C (fast), each with its own passives, and a corner of the project's own, slow_cold
(ss, 1.14 V, -20 C, the slow corner's passives), where the specification's rows that name no corner hold
too and the project's *_slow_cold rows (the forwarded clock, the slicer, the lane's PRBS7, the pulse width)
are taken. The pulse-width rows are also run with ff devices at 105 C at both supplies (pw_*_fast_hot); at
all twelve crossings of 1.14 / 1.26 V and -20 / 105 C with tt, ss and ff devices every pulse-width row was met
(bench pwgen, runs f-*, m-tt and x-* of runs/pwgen-r13-20261224, the x-* runs with the 180 ns lock run of
`make pwgen-crossings`; code 0 at most 49.13 %, code 15 at least 75.02 %, steps 1.18 to 2.52 % of the UI).
The loop's start (bench pwdll, `make pwdll-crossings`) met its row at the twelve crossings in each of its
three starts on this loop (at most 1.57 %, runs/pwdll-start-20261223); the receive side's benches fcrx, slicer
and deskew were run at the twelve crossings on earlier rounds (`make receive-crossings`:
runs/receive-cold-20261223). The generator is round 13b (docs/failures/pwgen-ff-hot-code15.md,
pwgen-ss-cold-code15-runt.md; runs f-* of runs/pwgen-r13-20261224). The table's figures are the CI run of
859d79a (2026-12-25, clean clone, eight cores: SIGNOFF OPEN, 47 of 55 spec items met and the other 8 pending
(the margin scan and the flow), faults 3 of 3 caught, 452 tests, 805.6 CPU minutes, 118.7 minutes of wall
time: within CI's 120 by a minute and a half, over its 200 CPU minutes; signoff/pending ci-budget,
docs/failures/ci-budget-round13.md). The CI run of 969c4e8 (the same netlists, each lane deck part's model
window from 46557f8; 2026-12-25, clean clone, eight cores) gave the same lane figures at the four corners
(errors, eye width and height, energy, model agreement, cke duty) and the same worst value of each row in the
table, to the digits shown; SIGNOFF OPEN with the same 8 pending, faults 3 of 3, 453 tests, 737.3 CPU minutes
and 109 minutes of wall time.

| Figure (specification's limit) | tt | slow | fast | Source, run |
|---|---|---|---|---|
| Codes the logic found: pulse width (from the eye), deskew, trims even / odd | 13, 35, 17 / 17 | 11, 32, 17 / 16 | 13, 19, 16 / 16 | logic (vupe_link in Icarus) on the corner's model, 9,198 words (73.6 us) each; UI_CODES 45 / 34 / 57; the slicers' untrimmed offsets the front end's under cal; at slow_cold 11, 33, 17 / 17; CI run |
| PRBS7 errors through pads and channel (0) | 0 of 264 bits | 0 of 267 bits | 0 of 264 bits | schematic, lane bench on those codes (288 bits sent in three decks side by side), CI run; at slow_cold 0 of 267 bits |
| Eye width at the slicer input (>= 0.60 UI, slow, extracted) | 0.734 UI | 0.715 UI | 0.737 UI | schematic, lane bench, the neighbours pulse-width shaped at the model's worst lags (519 / 672 / 910 ps at tt / slow / fast against the nominal 800), CI run; at slow_cold 0.628 UI; the pulse-width generator is not drawn, so not the extracted figure |
| Eye height at the slicer input (>= 180 mV, slow, extracted) | 584 mV | 523 mV | 646 mV | schematic, lane bench, CI run; at slow_cold 585 mV |
| Energy per bit, data lane (stretch <= 6 pJ/bit, tt) | 5.73 pJ/bit (stretch met) | 4.98 pJ/bit | 6.48 pJ/bit | schematic, lane bench: vupe_tx (generator, eleven-stage driver) and vupe_rx of the data lane (the deserialiser's flops on the bench supply; the loop vupe_pwdll, one a slice, on the clock lane's supply), CI run |
| Model: the lane's opening at 1e-12 (>= 0.30 UI, slow; stretch >= 0.40) | 0.539 UI (code 13) | 0.489 UI (code 11; bench model) (stretch met) | 0.561 UI (code 13) | model (estimate: RJ 4 ps rms data and 4 ps rms clock, DJ 20 ps pp dual Dirac, each slicer's mission-mode residual offset after the trim found under cal at the worse end of its range, the odd slicer at cko's measured edge after cke's, the slicer's lags on the chosen code's received step, both neighbours pulse-width shaped at their worst lag about their measured alignment, no voltage noise), the widest of codes 8, 11, 13 and 15. Slow: bench model, CI run; tt and fast: the lane benches' own block runs, CI run; at slow_cold 0.221 UI (code 11; no row there: the slicer's lags there are 208 / 78 ps, rise / fall) |
| Model agreement: eye width, model (jitter off, same bits, codes and shaped neighbours at the same lags) against transistors (<= 20 %) | 2.3 % | 2.0 % | 2.4 % | model and schematic, lane bench, CI run; at slow_cold 6.7 % |
| cke duty; cke rising to cko rising | 51.1 %; 498 ps | 51.7 %; 499 ps | 50.3 %; 494 ps | schematic, lane bench, the forwarded clock on its own code FC_PW = 8, CI run; at slow_cold 51.7 %, 497 ps (no limit: the model's input; signoff/pending: cke-duty) |
| Channel loss at 1 GHz (8.0..8.5 dB) | 8.25 dB | | | bench model (RLGC ladder), channel bench, CI run |
| Channel far-end coupling at 1 GHz (-30..-29 dB) | -29.6 dB | | | bench model, channel bench, CI run |
| Pad and ESD capacitance (150..165 fF, tt) | 157 fF | | | schematic, pad bench, CI run |
| Slicer offset after trim, worst of 16 mismatch samples (<= 12 mV) | | 1.60 mV (fast sample 16) | | schematic, slicer bench, CI run (the worst of the 48 samples at the three corners); at ss, 1.14 V, -20 C 1.13 mV (the project's row slicer_offset_slow_cold) |
| Slicer decision, clk to q at +-20 mV, q rising / falling, worst of 16 samples (the project's rows, <= 700 ps) | 247 / 257 ps | 354 / 367 ps | 171 / 175 ps | schematic, slicer bench, CI run; at ss, 1.14 V, -20 C 486 / 580 ps (slicer_decision_*_slow_cold) |
| Forwarded clock: periods of 20 in which ck, and cke out of a deskew line, swing through 0.9 and 0.1 vdd (the project's rows, 20) | 20, 20 | 20, 20 | 20, 20 | schematic, bench fcrx (vupe_txdrv sending 1 GHz through channel_15mm into vupe_fcrx, ck into a vupe_rx), CI run; 20, 20 at ss, 1.14 V, -20 C and at the 12 crossings (runs/receive-cold-20261223) |
| Deskew range (>= 1 UI), largest step (<= 20 ps), smallest step (>= 0.5 ps) | | range 1.11 UI (fast), largest step 15.8 ps (slow), smallest 7.96 ps (fast) | | schematic, bench deskew: its own decks dskpilot and deskew, both edges, loaded by two slicers, CI run (the worst corner of each row) |
| Pulse width: code 0 (<= 55 %), code 15 (>= 75 %), largest step (<= 4 %), smallest step (>= 0.1 %, monotonic), % of the UI | 47.49, 76.12, 2.20, 1.49 | 46.89, 77.33, 2.48, 1.30 | 48.99, 75.85, 1.96, 1.65 | schematic, bench pwgen: both of the slice's generators (round 13b) on one vupe_pwdll locked at the corner (its lock run started as the chip starts the loop), the data lane's 16 codes, eight cases a code (both UIs, both bits, two histories), out into vupe_txdrv, vupe_pad and 1 pF; ff at 105 C: 49.13, 75.11, 1.89, 1.57 (1.14 V) and 49.04, 75.02, 1.89, 1.53 (1.26 V); ss, 1.14 V, -20 C: 45.98, 76.56, 2.52, 1.18; UI lengths 497.7 to 502.3 ps, bit 1 against bit 0 within 0.29 %, UI0 against UI1 within 0.25 %, complements within 0.65 % of (100 - pw) % of the UI, the shortest at code 15 110.7 ps (slow), code 15's smallest swing 100.4 % of vdd (slow); runs f-* of runs/pwgen-r13-20261224 |
| The loop's start: its replica line against the 1 ns period 120 ns after the clock starts (the project's row, <= 2 %) | 0.23 % | 1.57 % | 0.95 % | schematic, bench pwdll: vupe_pwdll with both generators on its bias, from a settled supply with the clock held low or high until it starts and from a supply ramp with the clock running (no .ic), the worst of the three; CI run. At the 12 crossings on round 12c's line 0.08 to 1.29 % (`make pwdll-crossings`, runs pwdll-x1 and pwdll-x1b of runs/pwdll-start-20261223; not run on round 13b: pending pwdll-crossings-r13) |
| Reset test: output bits of vupe_link unknown after reset (0) | 0 | | | logic (Icarus), bench logic, CI run |
| Logic bench around the model: failures (0), lanes up (>= 15 of 16), the lane beyond the trim range down (1), training time (<= 100 us) | 0, 15, 1, 73.7 us | | | logic (Icarus, cocotb), run by bench lane at tt on the parameter file its own block runs have just written (the 16 lanes' offsets the front end's thresholds plus N(0, 5 mV), a stimulus of the bench), CI run; training trace docs/training_trace.png (`make training-trace`, on the committed case, an earlier run) |
| Faults: the sequencer's cal register without its reset value; vupe_tx's pulse-width code pins tied to vss; vupe_pad's pad-to-vdd ESD diode with its first two pins swapped; vupe_rxsw's gate A PMOS on calb | the first: reset_known, output bits unknown after reset; the third: pad_cap at tt | the second: eye_opening_1e12 0 UI at slow (bench model on the patched copy: the four codes alike, code 8 kept) | | signoff's fault check, CI run (3 of 3 caught); the fourth stopped the model bench at slow at its record check on the switch before gate B was resized, so the row had no figure rather than a failing one: a listed miss in signoff/pending, not among the configuration's faults (docs/failures/fault-rxsw-breaks-model-bench.md) |
| OpenROAD flow rows, margin scan | not built | | | |

Not met or not built, with reasons: signoff/pending.

## How the figures are made

Each bench simulates what its own figures rest on and reads nothing another bench wrote. The lane bench
(vupe/lane.py) at each corner runs its own block runs (vupe/blocks.py) and statistical eye, which pick the
pulse-width code; vupe_link (the RTL in Icarus) trains lane 0 on that corner's model (the slicers'
offsets the block runs' own, no mismatch; UI_CODES from the block runs' deskew line); the transistor
lane then runs on the codes the logic found (PRBS7, 288 bits sent in three decks side by side, each from
the loop's lock deck, 96 consecutive bits of the same streams a deck), and the model's eye of the same
bits (jitter and noise off) is compared with the transistors'. Bench model runs its own block runs at
slow, the corner of its rows; bench deskew runs the deskew decks alone.

The pulse-width generator (spice/vupe_pwgen.spice) times each UI from its own copy of a current-starved
delay line, line a on ck's rising edge for UI0 and line b on ckb's for UI1, its width set by a 4-bit bank
between two taps; the lines' bias vbn / vbp comes from vupe_pwdll, one a slice, which locks six copies of
the banked cell as it stands at code 15 (its bank switched in) to the 1 ns clock period, so that the bank's
two cells at code 15 are a third of the period at every corner. The loop sets its own start: a start circuit holds its detector cleared
and vbn on a preset on the fast side of the lock while the clock is stopped or the supply has just risen,
and lets the loop go about ten clock periods after the clock runs, so that it locks to one period from
any order of supply and clock; bench pwdll starts it from a settled supply with the clock held low or held
high, and from a supply ramp with the clock running, and holds the line to the period 120 ns after the
clock starts. Every deck that holds a vupe_tx starts from the loop's lock deck, run once in each bench
process and corner with both of the slice's generators on the bias (each pad on a 1 pF estimate of its trace:
no deck takes a driver's or a trace's state from it) and started as the chip starts it (no
.ic: the settled supply with the clock held low until it starts; 100 / 200 / 80 ns at tt / slow / fast;
it must end locked): a .ic of the loop's and both generators' nodes at its last instant (vupe/lane.py,
write_lock_deck, read_lock). Bench pwgen sweeps the data lane's code with the forwarded clock's
generator on the same loop, whose lock run starts the same way (bench/pwgen.sp, on KLU). A deck whose
operating point ngspice's KLU solver does not find, or whose transient stops on KLU with its time step
too small, runs once more on its default solver and says so (the lane deck at fast:
docs/failures/lane-fast-klu-operating-point.md; at tt: docs/failures/lane-klu-timestep.md). The lock, lane, pulse,
fclane, clkcal, crosstalk and deskew decks and bench pwdll take ngspice's reltol at 2e-3, as bench pwgen does
(vupe/lane.py, TRAN_OPTIONS, with the runs that set it); the slicer, aperture and front-end decks keep 1e-3.

The model's figure is the lane's opening: both slicers on one deskew code, the odd one at cko's measured
rising edge after cke's (the forwarded-clock lane's deck, cke_cko_s of the parameter file), the range of deskew instants at which both reach 1e-12, within the instants the
deskew line reaches (its 64 codes' sampling instants, 1.42 UI at tt), for the pairing of cke with the even
or the odd UI that the logic's deskew scan trains to (the model evaluates both and picks as the sequencer
does, vupe/model.py deskew_pick). The slice's lanes
share the forwarded clock; their edges at the drivers are aligned within +-0.25 UI (the slice's stated
lane-to-lane skew), and the model takes both neighbours at their worst lag within that range of their
measured alignment: the lag at which their UI-start edges meet the victim's (the block runs' xtalk_centre_s,
each code's own), measured at the drivers' last-stage gates (vupe_txdrv's n11, the last node that swings rail
to rail, eleven stages after the input, where the inputs' edge rates have had their effect): past them every
lane has the same last stage, resistors and pad into a line of the one channel, so the alignment at the pads
is this one but for the lines' loads on the last stage (signoff/pending: model-alignment-inputs); the bench launches the neighbours at a nominal 800 ps, and in the CI run of cb8f856 (the seven-stage
driver) the alignment came out at 589 to 740 ps at slow (685.5 ps at code 4; 698 ps at the drivers' inputs in
the CI run of 1f9dd23) and 955.4 ps at tt's code 6 (956.3 ps at the inputs of the same decks); in the CI run of 4e37065
the neighbours' worst lags about it are 928 / 665 / 733 ps at tt / slow / fast. The block runs write a parameter file of version 3: the neighbours
carry the lane's pulse-width shaping (each code's width measured at the driver's input, pw_s, and each
neighbour's step response, xtalk_step); each slicer's residual offset in mission mode after the trim
found under cal lies within one trim step either side of the threshold's move between cal = 1 and cal = 0
in a front end like the lane's (vupe/frontend.py), and the figure takes each slicer at the worse end of that
range (with the slicer's lag per polarity the eye is not even in the threshold); and the slicer's lag is
taken for each polarity, from aperture decks whose input is the corner's own received step at the slicer's
input (the pulse records of one code summed over a run of ones, held at its edge's top after it crosses
ref, rising and mirrored falling; docs/failures/received-step-rebound.md): first PW's
reset code 8, then, once the search has chosen a code, that code's step, and every opening again on those
lags. The lags depend on the step (rise / fall): in the CI run of 4e37065 (the RC generator) 106.8 / 68.7 ps at tt on code 6's received
step, 157.5 / 88.3 at slow on code 4's and 65.2 / 56.3 at fast on code 5's; in the CI run of cb8f856 at tt
99.7 / 81.9 ps on code 8's and 107.5 / 68.5 on code 6's, at slow 141.5 / 101.8 on code 8's and 157.4 / 90.2
on code 4's, at fast 62.8 / 58.6 on code 8's and 61.2 / 49.7 on code 5's (98.2 / 73.3 ps at tt with the
earlier bench steps of +-100 mV in 10 ps). At slow in that run the split on code 4's own step took code 4's
opening from 0.391 UI (on code 8's lags) to 0.335. Each
aperture deck reads the slicer's decision by interpolating q at its instant; up to and in the CI run of d73cf95 it
took q in a window that could hold no output point and then read a decision as low
(docs/failures/aperture-read-window.md): that run's lags at tt (86.1 / 86.3 ps on code 6's step) and fast
were wrong, and with them its openings there (0.519 / 0.491 UI with the wide driver; 0.445 / 0.546 in the
CI run of cb8f856, with the corrected read and the leaner driver). The pulse-width code is chosen from four codes in one stage of
four decks side by side: 8, 11, 13 and 15 (vupe/blocks.py, SEARCH_GRID), every second code of the upper half,
where the opening peaked at each corner in the fuller searches of round 13b (0, 5, 8, 10 and 15, then the
widest code's neighbours stage by stage: widest 13 / 11 / 14 at tt / slow / fast, 0.5419 / 0.4877 / 0.5658 UI,
from 0.00 / 0.00 / 0.12 at code 0; the CI run of cc72ebb); the widest of the four is kept (13 / 11 / 15 on
those runs' openings). The stages after the first (SEARCH_REFINE) are left out for the CI's time (signoff/pending
ci-budget); the search then says which neighbour of the chosen code it did not simulate. Code 8, PW's reset code,
is in it because the lane sends at it until PW is written and the logic's benches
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
its resistors' RMS current (runs/txdrv-energy-20261221), behind an eleven-stage pre-driver (six steps of
1.36 from a first stage balanced for both pulse senses, then four of 1.59; runs/txdrv-fast-20261222): into
the channel at slow it passes a 110 ps pulse at 0.925 / 0.915 of its 200 ps value (high / low) and reaches
0.95 from about 115 / 120 ps, for +0.08 pJ/bit at tt on a PRBS7 shaped at 375 ps against the nine-stage
pre-driver (runs/txdrv-taper-20261222: 0.820 / 0.906 at 110 ps), and +0.49 against the seven-stage one
(scratch decks of those records, schematic, 2026-12-22). The generator's top code at slow sends complements
of 110 ps, and behind the nine-stage pre-driver the lane's pulse records at code 15 were not time-invariant
to 1 % (docs/failures/lane-slow-code15-short-complement.md); 0.95 at 110 ps was not reached within +0.25
pJ/bit (docs/failures/txdrv-110ps-slow.md). The wide build of the CI run of d73cf95 (five rppd a side, last
stage 400u / 144u) took 6.60 pJ/bit on the same code 6. The wide build's resistors were
sized by the kit's peak current density (IMRPPD), which the SG13G2 process specification states with no
measurement condition; the kit's rppd model gives the body a thermal time constant of about 41 ns (80 UI),
so a 50 ps peak cannot heat it: the body is judged by its RMS current and the contacts by the mean of |i|
(the driver's header). The code matters too, since a shorter pulse leaves a longer complement that swings
the line further every UI (the stretch row is printed and gates nothing). The leaner driver's impedance spreads wider over
the corners (11.9 against 8.5 ohm small-signal; its header gives the MOS and resistor shares and the contact
heads, which the kit does not bound). At tt the even slicer's clock edge is 99.9 ps before the transistor
eye's centre and, with its aperture lag of 87.7 ps, it decides 12.2 ps before it; q settles at most 283 ps
after its clock edge (setup margin 517 ps, hold 111 ps at the kit's flop; CI run of 4e37065). The lanes' trims were 22 / 23 at
tt: the training starts from the front end's own thresholds under cal (-9.45 / -9.85 mV at trim code 16),
where the slicer bench's lone slicer gives +1.64 mV.

The slicer's lag per polarity depends on the input's step (the paragraph above): with bench steps of
+-100 mV in 10 ps it decides a rising input later than a falling one (98.2 / 73.3 ps after its clock's
vdd/2 crossing at tt, 143.0 / 97.7 ps at slow; docs/failures/slicer-polarity-lag.md); on the received
steps it is 106.8 / 68.7 ps at tt on code 6's, 157.5 / 88.3 ps at slow on code 4's and 65.2 / 56.3 ps at
fast on code 5's (CI run of 4e37065). The calibration path presents the kick as mission mode does: the
slicers' ref reaches them through a second vupe_rxsw from the divider (vupe_rx's reference path), the same
switch as in's, so that the kick of their input pairs meets equal impedances on both inputs; in the lane's
front end (vupe/frontend.py, scratch runs of 2026-12-23) the thresholds at trim code 16 lie within -1.6 ..
+1.3 mV in both modes at tt, slow, fast and ss, 1.14 V, -20 C. With ref straight on the divider, the 24u
slicer pair left +35 mV under cal and +22 mV in mission mode at tt, -20 C (vupe_rx's and vupe_rxsw's
headers).

What the lane sees of the channel (vupe/channel.py's NumPy cascade of bench/channel.spice, `make
channel`, bench model): between 50 ohm ports the trace loses 8.25 dB at 1 GHz, of which 7.5 dB is the
flat division by its 137 ohm of series resistance (2 x 50 / (100 + 137) at DC). Driven from 50 ohm
into the open receiver, with 150 fF at each end, it is -1.3 dB at 0.5 GHz, -3.5 dB at 1 GHz (-3 dB
near 0.9 GHz) and -7.1 dB at 2 GHz, and one neighbour's far-end crosstalk is -18.9 dB at 1 GHz.

Not met or not built, with reasons: signoff/pending. The eye at the slicer input at tt: docs/eye_tt.png
(vupe/eyeplot.py on the CI run's lane bench at tt, schematic, 283 bits, the neighbours pulse-width
shaped at their worst lags: 0.745 UI and 578 mV; the dip near the slicer's instant is the slicers' own kick on rxin, measured
here against vref; the slicers take their ref from refs, behind a switch like rxin's). The bathtub at slow: docs/bathtub_slow.png (vupe/bathtub.py
on the parameter file of the CI run's model bench at slow, 0.487 UI; model estimate: the pairing the logic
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

- spice/: one leaf block a file (vupe_txmux, vupe_pwgen, vupe_pwdll, vupe_txdrv, vupe_pad, vupe_clkrx,
  vupe_deskew, vupe_slicer, vupe_refdiv, vupe_rxsw). The levels vupe_tx, vupe_rx and vupe_fcrx are included by
  the lane's deck.
- bench/: the block benches (plain ngspice decks) and the channel model (channel.spice). The deskew
  line's bench runs the block runs' decks dskpilot and deskew alone (vupe/blocks.py, `python3 -m
  vupe.blocks --deskew`, run_deskew); the benches lane and model run the same two decks among their own
  block runs for the model's sampling instants.
- vupe/: the lane (lane.py), the PRBS and the measurements (prbs.py,
  measure.py; timing.py: clock edges, duty, when q settles against the flop that takes it, the loop's replica line
  period by period; loopstart.py: bench pwdll's figures from its record), the channel's S21 and vector fit (channel.py), and the statistical-eye model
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
  runs/pwgen-r12c-20261222/: the twelfth round (round 11b with the bank split evenly between its two
  banked cells), the slice's generator from 2026-12-22, with its bench figures and the lane benches run
  on it; runs/pwgen-r13-20261224/: the thirteenth round, the slice's generator since 2026-12-24 (the bank
  behind short switches, locked at code 15 by vupe_pwdll's six banked replica cells), the variants tried
  on the way and the scratch decks that sized it; runs/slice-pwgen-20261222/: the ninth and eleventh rounds in the slice on branches slice-pwgen
  and slice-r11b-try, with the loop's lock deck in every deck that holds a vupe_tx, before the twelfth;
  runs/txdrv-energy-20261221/: the driver sized by its resistors' RMS current, the slice's last stage
  since 2026-12-21; runs/txdrv-taper-20261222/: its nine-stage pre-driver; runs/txdrv-fast-20261222/: the
  eleven-stage pre-driver, the slice's since 2026-12-22, and the variants tried for 110 ps at slow;
  runs/clkrx-duty-20261222/: a clock receiver that slices its amplifier's output about its own mean, on
  an exact 50 % clock, not in the slice; runs/pwdll-start-20261223/: the loop's start circuit, its bench
  at the corners and at the crossings of supply and temperature (`make pwdll-crossings`), and the scratch
  decks that sized it; runs/slow-cold-20261223/: the first runs at ss, 1.14 V, -20 C and at ff, 105 C;
  runs/receive-cold-20261223/: the scratch decks behind the receive side's resize for ss, 1.14 V, -20 C (the
  clock receiver, the slicer's decision and trim range, the input switch's bandwidth) and the crossing
  sweeps of `make receive-crossings`).
- docs/: plots and docs/failures/, a short note for each design failure met, with its cause and fix.
- signoff/: the configuration (vupe.toml), the locked limits (vupe.limits.toml, pwgen.limits.toml,
  unchanged) and the pending list.

## Notes on the tools

- signoff's reader of the cells' netlists does not take the kit's `cparasitic` subcircuit inside a listed
  cell (it stops with "has no .subckt cparasitic"). Inside vupe_txdrv, vupe_slicer, vupe_rxsw, vupe_deskew, vupe_pwgen, vupe_pwdll,
  vupe_clkrx, vupe_txmux and vupe_refdiv the estimated wire loads are
  therefore written as the kit's model writes them, a capacitor times the corner's `cap_cpara`; the
  levels vupe_tx, vupe_rx and vupe_fcrx, which the lane's deck includes directly, use `cparasitic`.
- Cost, from the CI run of 859d79a (a clean clone on eight cores, 2026-12-25, signoff with 24 runs at once):
  805.6 CPU minutes (bash's account of every process the run waited for, printed by `.ci/run`) and 118.7
  minutes of wall time; the spec rows 99.2 minutes, the fault check 19.5 (bench model at slow alone, for
  tx_pw_pins_tied_low), the tests beside them. Per bench (CPU minutes as each bench prints them, wall time
  from its run folder; a run's wall time there is about its CPU time or more, every run sharing the cores):
  bench lane 74.6 / 82.1 / 75.3 / 80.5 at tt / slow / fast / slow_cold in 86 / 96 / 87 / 96 minutes (the
  longest runs); bench model at slow 48.0 in 68; bench pwgen 71 to 95 minutes a run, six runs (no CPU
  printed; about 32 CPU minutes a run at tt, 129 for four runs side by side in run m-tt); bench deskew 4.7 to
  5.9 in up to 23; bench pwdll nine runs (12.2 CPU minutes for tt, case 0 alone, `signoff sim` on 196abb8);
  bench slicer 64 runs (about 1.2 CPU minutes a sample); bench fcrx four runs of about 6 minutes; channel,
  pad and logic under a minute. Over the budget of 200 CPU minutes and of 40 minutes for the longest bench
  (signoff/pending ci-budget, docs/failures/ci-budget-round13.md).
  The benches that hold a vupe_tx run the loop's lock deck first (9.3 / 17.0 / 8.0 / 17.5 CPU minutes at tt /
  slow / fast / slow_cold for 100 / 200 / 80 / 200 ns from the operating point, the CI run of 859d79a) and carry the loop (vupe_pwdll) beside each
  vupe_tx, whose generator has 294 MOS (the RC design's vupe_tx held 296 MOS of a pulse deck's 766).
  Earlier runs with the RC generator (no bench pwgen): 230.0 CPU minutes and
  51 minutes of wall time (4e37065), 177.4 and 41 (1cdd88f, four cores shared for 34 minutes), 152.7
  and 33 (1247c82, eight unshared cores): the machine's speed differs between runs by up to 1.5, so one
  run under 200 would not show the budget met. A deck on a shared core took 25 % more CPU time than
  alone (docs/failures/model-block-runs.md). Not taken, measured: the slicer's trim cells as m = 2^K
  instances (docs/failures/slicer-trim-cells-as-m.md); the quiet neighbours as a kit resistor instead of a
  held-low vupe_txdrv (2 % of a pulse deck's CPU, its record moved by 0.7 % of its peak;
  docs/failures/model-block-runs.md). Levers left: bench pwgen's single runs at 1.14 V (180 ns of lock and
  16 code runs in one deck), the loop's 200 ns lock at slow before every slow deck, the pulse decks' length
  at slow.
