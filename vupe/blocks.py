"""The model's block runs at one corner: short transistor decks of the blocks whose waveforms reduce to the
parameter file of vupe/model.py, then the model on that file (signoff's command bench `model`).

Usage:   python3 -m vupe.blocks      (as signoff's command bench `model`: reads SIGNOFF_HEADER,
                                      SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER)
         python3 -m vupe.blocks --deskew   (bench `deskew`: the decks dskpilot and deskew alone, run
                                      by this bench, then the deskew line's figures: run_deskew)
         from vupe import blocks
         p, code, widths = blocks.run_model(folder, header, netlist, vdd, corner)   # the lane's call
         (p as model.load_params returns it, the widest code, {code: eye_opening_ui}); blocks.run(...)
         alone gives p
         python3 -m vupe.blocks --copy-case RUN/model_params.json tests/cases/model_tt.json
                                     (`make model-tt`: the tests' copy of a run, saying it is generated)
Purpose: every number of the parameter file from a simulation of these netlists, written to
         FOLDER/model_params.json; then the statistical eye of the pulse-width codes the code search
         simulated (search_next) and the figures eye_opening_ui (the widest code's opening at 1e-12, an
         estimate) and pw_code. The benches share nothing: bench model and bench lane each run their own
         block runs in their own folders, and bench deskew its own deskew decks. Everything is schematic: the kit's junction areas and the levels' estimated
         wire loads, no layout.

Time base (the contract's): t = 0 is the start of a UI at the transmitter's clock source, the source's
crossing of vdd/2 (T_CK0 + T_EDGE/2 + n UI; rising for an even UI, ck high). Stream bit k of the data
lane (bit 2n on d0 and bit 2n+1 on d1 in clock cycle n, launched T_LAUNCH after the source's rising edge
n, as vupe/lane.py sends them) is serialised in the UI that starts at
    t_bit(k) = T_CK0 + T_EDGE/2 + (k + UI_OF_BIT) UI,     UI_OF_BIT = 2
(vupe_txmux captures d0 and d1 at ck's falling edge of cycle n and sends d0 while ck is high in cycle
n + 1, d1 while it is low). Every pulse response is sampled from t_bit(k) of its bit.

The decks. Bench sources reach the IP only through kit cells (buffers, inverters, tie cells); every deck
is one ngspice process on one thread (one transient; the slicer deck one a trial), DECKS_AT_ONCE of them
side by side (fewer where the process may run on fewer cores: decks_at_once), with the lane's 10 ps largest step (8 ps in the deskew decks)
and KLU as the linear solver (the same equations as ngspice's default solver: identical iteration and
time-point counts, identical records to 0.01 mV, 14 % less time, scratch runs at tt). The transmitters' clock, the vupe_tx instance lines and
their bias block are written in one place each (lane.clock_sources, lane.tx_line, lane.tx_bias), and the static
pins of the fclane deck as the lane's (lane.Ties, a kit tie cell a pin).
  lock    the loop's lock deck (vupe/lane.py: write_lock_deck, read_lock, LoopLock): vupe_pwdll on the transmit
          clock with both of the slice's generators on its bias (the data lane's vupe_tx on PW's reset code, the
          forwarded clock's on FC_PW, each pad on the trace's estimate), from its operating point as the chip starts the
          loop (no .ic); it must end locked. Where vupe_tx takes vbn vbp it runs first (one a bench process: bench lane shares it with its
          lane deck), beside the decks that hold no vupe_tx, and the fclane and pulse decks start (.ic) from its
          last instant at every state node of the loop and of their lane's generator, the loop closed in them;
          each logs how far vbn moved over it. The crosstalk deck's victim (vupe_tx_quiet) has no generator
          and no bias pins, so it holds no loop.
  fclane  the forwarded-clock lane as the lane has it: vupe_tx sending 1010 (d0 tied high, d1 low) ->
          channel_15mm (neighbours held low through vupe_txdrv, padded) -> vupe_fcrx -> ckin of a whole
          vupe_rx at deskew code K_FC (its pad held low by a vupe_txdrv), the clock's transmitter at
          pulse-width code FC_PW (the forwarded clock's own register at its reset). Gives cke's and cko's
          rising and falling instants (mod 2 UI) and cke's duty. Beside it, the probes: a copy of each
          bench slicer-clock chain (a sine or a trapezoid source -> sg13g2_inv_2 -> sg13g2_inv_4) into one
          vupe_slicer's clock pin and cke's wire estimate, whose rising and falling delays let the pulse and
          crosstalk decks put their slicer clocks' edges where the forwarded clock puts cke's and cko's
          (slicer_clock: why two shapes).
  clkcal  the pulse decks' two slicer clocks (sines through the probe's chain, each into the same load) at
          the fclane's instants: a sine's offset sets its duty and moves where the inverters switch (7.7 ps
          at slow, where cke's duty is 43 %), so each edge's delay is solved from the probe and this run
          (calibrated_chains; 0.4 ps left at slow, scratch run).
  pulse   the data path of the specification's list, the blocks the bit crosses and the loads it sees:
          vupe_tx -> channel_15mm (quiet neighbours: vupe_txdrv held low, vupe_pad at both ends) -> vupe_rx
          without its deskew line (rx_data_level: the receiving vupe_pad, vupe_refdiv for vref, vupe_rxsw,
          both vupe_slicer's inputs on rxin and every wire estimate of vupe_rx), the slicers clocked by two
          bench clocks (sine sources through kit inverters) at the fclane's cke and cko instants, their q on
          the deserialiser's first flops (kit sg13g2_dfrbpq_1) as in the lane. The deskew line (178
          transistors) and the clock receiver only set where the slicers sample; left out, the deck has
          754 transistors instead of 992 and ran 35 % faster (scratch runs, tt). The transmitter's clock
          and d0/d1 are the lane's (pulse and PWL sources, kit inverters and buffers). The code pins are stepped
          by PWL sources through kit inverters; for each code an isolated one in zeros and an isolated
          zero in ones, in the even and in the odd UI (pulse_schedule). The deck also writes vupe_tx's
          driver input (v(xtxd.out), vupe_pwgen's out), whose backgrounds give each code's pulse width, and
          its driver's last-stage gate (v(xtxd.xdrv.n11), driver_gate_node), where its data edges are timed for the
          neighbours' alignment (as the crosstalk deck's neighbours' gates, v(xn1drv.n11) and v(xn2drv.n11)).
  xtalk   each neighbour alone sends an isolated one (in zeros) and an isolated zero (in ones) through its
          bench driver as in the lane (kit buffer -> vupe_txdrv -> vupe_pad), launched as the lane launches
          its neighbours; the victim quiet: vupe_tx's output network with its driver's input tied low
          (tx_quiet_level: vupe_txdrv, vupe_pad and vupe_tx's wire estimates on them), its far end the
          pulse deck's receive side, the slicer clocks from trapezoid sources; a 5 ps largest step (TMAX_X).
          Each neighbour also steps up once (into its ones segment) and down once (after it), each step
          followed by `step` quiet UIs (xtalk_schedule): the neighbours' step responses, in the same transient.
  frontend  vupe/frontend.py's deck (run_frontend): a DC level behind 50 ohm, vupe_pad, channel_15mm and
          vupe_rx without its deskew line, both slicers clocked; each slicer's threshold at trim code 16
          with cal = 1 and with cal = 0 (its search=False deck: no search of the code under cal, whose
          bisections would double its trials).
  dskpilot, deskew  a vupe_deskew driven by kit inverters (in) and kit inverters on its code pins, loaded as
          in vupe_rx (cke and cko each on one vupe_slicer's clock pin and the level's wire estimate, 10 fF on
          in). A code a slot: the code steps, in rises T_DSK_RISE later (T_DSK_RISE_LOW after a step that
          flips only bits 0 and 1, whose lines settle sooner) and falls 500 ps after that (as at 1 GHz); the next
          code steps once cke's falling edge and cko's rising edge are out. The pilot (codes 0 and 63,
          generous slots) sizes the sweep's slots; the sweep steps all 64 codes in one transient
          (deskew_sweep_plan). Its time points are nearly all at its largest step (TMAX_DSK: 91 % at 8 ps,
          CI run of 1f9dd23 at tt), so they follow its length.
          Both edges of every code are measured (deskew_edges): the rising ones give sample_s, and both
          give the deskew rows' figures (deskew_figures), written to FOLDER/deskew.json. Bench deskew
          (`python3 -m vupe.blocks --deskew`, run_deskew) runs these two decks alone and prints that file;
          the benches model and lane run them again among their block runs, for sample_s.
  slicer  a vupe_slicer, in = vdd/2 + vd through the lane's source impedance (the slicer bench's kit rppd
          and kit MIM, about 50 ohm and 150 fF: the driver and the pad), ref from vupe_refdiv; the
          threshold by bisection on vd at trim codes 0, 16 and 31 (no mismatch in this run), one transient
          a trial, q read after its second decision as the slicer bench reads it.
  aperture  the same slicer and source at trim code 16: in follows the corner's received step about ref (two
          decks, a rising and a falling step: received_step from the pulse deck of code 8, PW's reset code, or
          the middle code of the first stage where 8 is not run), the clock's delay bisected near the
          second clock edge; the step's time by bisection to where the second
          decision flips, one transient a trial (q interpolated at its read instant; the step a PWL on
          the record's knots, within APERTURE_PWL_TOL; the lag measured in the last trial). The repeat on
          the chosen code's step bisects a bracket of +-APERTURE_REFINE_S about the first flips (6
          trials, not 9), and the whole bracket again for a flip at its edge. The slicer's aperture lag is the time from its clock
          pin's vdd/2 crossing to in's crossing of ref at that flip (the instant it decides on; in the lane
          about 60 ps at fast, docs/failures/lane-fast-one-error-receive-redesign.md): each step's
          (slicer_lag_rise_s, slicer_lag_fall_s) and their mean (slicer_lag_s, which sample_s holds).

Reductions (the formulas are beside the code below):
  bit response of an event (stream bit k flipped against its background, isolated):
      r(tau) = y(t_bit(k) + tau) - bg(t_bit(k) + tau) [- r_prev(tau + t_bit(k) - t_bit(k_prev))],
      tau from PULSE_T0_S to rec UI
    with y = v(rxin) - v(vref), bg the mean of BG_PERIODS clock periods (2 UI each) that end BG_END_S before
    the segment's first event, repeated with that period, and r_prev the record of the isolated bit before
    it in the same background where the two overlap (the model's superposition of bits);
  one minus zero:  p(tau) = (r_one(tau) - r_zero(tau)) / 2
    r_one: an isolated one in zeros against the zeros background (+p for a linear lane), r_zero: an isolated
    zero in ones against the ones background (-p); the mean keeps the even-order part of the lane's
    nonlinearity out of p (the log gives max |r_one + r_zero| / max |p|); crosstalk the same on each
    neighbour's time base (neighbour bit j from T_NEIGHBOUR + j UI);
  slicer clocks: each bench clock's source precedes the fclane's instant by its chain's delay, edge by edge:
      source crossing = instant - d (rising and falling apart), mod 2 UI,
    d the probe's (trapezoids) or the clkcal's solution (sines, calibrated_chains);
  sampling instants: sample_s[c] = s_k + (d(c) - d(k)) + lag, s_k the fclane's cke rising instant at its
    deskew code k = K_FC (mod 2 UI), d(c) the deskew sweep's in -> cke rising delay at code c (the
    approximation: the delay against code does not depend on whether kit inverters or the clock receiver
    drive the line), lag the aperture deck's (slicer_lag_s). The forwarded clock's transmitter is a
    vupe_tx on its own pulse-width code (vupe_link's register FC_PW, reset FC_PW = 8, which nothing
    moves), not the data lanes' PW: its 1010 leaves edges PW after each UI's start and its pad waveform
    and cke's duty move with its code (at slow cke's duty was 41.9 % at code 6 and 51.0 % at code 8 in
    the block runs of 2026-12-20, when the clock took the data's code), so the fclane deck runs at FC_PW
    once and every pulse-width code of the data is judged on that clock, as the lane has it;
  offset_v: v_t(16) of the slicer deck, the slicer's own threshold against ref at trim code 16;
  offset_cal_v, offset_mission_v: the frontend deck's thresholds of each slicer at trim code 16 with cal = 1
    and with cal = 0 (frontend_offsets); the model's residual offset of a slicer is then the range
    (mission - cal) +- trim_lsb_v (model.residual_ranges_v), the figure taken at each slicer's worse end, logged;
  pw_s: at the driver's input over each code's background windows (repeated zeros and repeated ones, a
    whole number of UIs): UI (1 - mean |v - v_bit| / vdd), the complement's share of the UI taken from the
    UI (reduce_pw: the crossing-to-crossing width of a full-swing notch, the equivalent width of a notch that
    does not reach vdd/2); the highest code's width must not be shorter than the lowest's (check_pw_order);
  xtalk_step: S = (r_rise - r_fall) / 2 of each neighbour, r the record from the step's UI start against
    the background of the segment before it, minus that segment's bit record where they overlap; S(t) -
    S(t - UI) must agree with the bit record q within XSTEP_AGREE of its peak (step_against_bit);
  cke_duty: the fclane's cke, mean(fall - rise) / mean period;
  trim: trim_lsb_v = (v_t(31) - v_t(0)) / 31, trim_min_v = v_t(0) - v_t(16), trim_max_v = v_t(31) - v_t(16),
    v_t(c) the threshold (in - ref at which q flips) at trim code c; v_t(16) is the untrimmed offset of this
    run (no mismatch), logged.
Checks that fail the run: a background window that its next 150 ps do not repeat within 2 % of the event's
peak (the step before it has not settled), a record whose last UI is not within 1 % of its peak (the
model's own check), a crosstalk record not quiet over its first 150 ps, a record of the wrong sign, a
slicer clock of a pulse or crosstalk deck more than CLOCK_TOL_S off the fclane's instant, a deskew slot
without its one in -> cke rising edge, a trim threshold at the edge of its bracket, the forwarded clock not
steady, a pulse record not at rest at its first sample, a background window without its bit parts at the
driver's input, a step record not quiet over its first 150 ps or not settled over its last UI, a step that
its bit record does not show; and the model's load_params on the file written.
The pulse records start PULSE_T0_S (-200 ps) before their bit's UI at the source (pulse_t0_s), so that a
bit's effect before its UI (an odd-UI bit's, at tt, from vupe_tx) is in its record; a record not at rest
at its first sample fails the run, and the log gives each deck's largest level before the UI start.

Cost: the pulse decks were about 75 % of it with every code simulated, 1.3 to 2.5 CPU s a simulated UI (702
MOS instances evaluated at each of about 62 time points a UI, about 4 Newton iterations each), 48 to 69 UI a
code; their schedules (PULSE_SCHEDULE, PULSE_SCHEDULE_CODES) are set per corner, and per code where read, from
the responses' latency and length. The code search (SEARCH_GRID, search_next) simulates 4 of the 16 codes, one
a deck, in one stage (on an earlier generator, with a search of 5 to 9 codes: at tt 7 codes, 111.8 thousand
Newton iterations in the pulse decks against about 226 with every code, the whole set 281 against about 396
thousand; signoff sim signoff/vupe.toml model --corner tt, 2026-12-21: 34.4 CPU min on a machine loaded by
other runs, 10 ms a Newton iteration against the 6 to 7 of a quiet one).
Of that set the deskew sweep is 65 thousand iterations, the slicer and aperture decks 37 and 29, the
crosstalk deck 25. Since, the sweep's shorter settle after a step of bits 0 and 1 alone and its 100 ps margin
(T_DSK_RISE_LOW, DESKEW_MARGIN) took it to 57.7 / 65.9 / 51.1 thousand at tt / slow / fast (65.2 / 73.7 / 57.9
before), and the slicer deck's 10 ps step (SLICER_TSTEP_PS) to 23.5 / 26.0 / 23.0 (36.7 / 39.6 / 36.0), each
code's delays within 0.01 ps, UI_CODES the same, and the same thresholds (scratch runs on the decks of the CI
run of 1f9dd23, schematic; docs/failures/model-block-runs.md, the deskew sweep and the slicer deck). Of a pulse deck, the transmitter side (vupe_tx, 378 MOS, of which vupe_pwgen 296) is two
thirds of the CPU time and sets the time steps, the receive side (the slicers, their flops and clocks) a third
(a code-8 deck without the receive side: 88 against 131 CPU s, 3474 against 3539 time points, scratch). The log gives
each deck's CPU time (the operating system's count for its ngspice process), its Newton iterations (which
the machine's load does not move) and the total, and the machine's load, on which the CPU time depends
(docs/failures/model-block-runs.md: the runs made and their costs). What the version 2 file adds, at tt
(scratch runs of 2026-12-20, before and after): the frontend deck at its code-16 thresholds, 131 CPU s
(the whole front-end deck with its search, 5 to 7 CPU min); 9 UI of steps in the xtalk deck (65 neighbour
bits against 56: 25.1 against 22.0 thousand Newton iterations, 93 CPU s); the pulse decks' longer records
and their driver's input cost no time points (64.7 / 66.9 / 48.0 / 46.7 thousand Newton iterations either
way). The block runs took 40.5 CPU min before (machine load 7 to 9) and 39.0 after (load about 4).
"""

from __future__ import annotations

import concurrent.futures as cf
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

from vupe import lane, measure, model

UI = lane.UI                  # s, 2 Gb/s
T_CK = lane.T_CK              # s, the half-rate clock's period
T_EDGE = lane.T_EDGE          # s, 10-90 % edges of the bench's sources
T_CK0 = lane.T_CK0            # s, the first rising edge of the clock source
T_LAUNCH = lane.T_LAUNCH      # s, d0/d1 launch after the source's rising edge
T_REF = T_CK0 + T_EDGE / 2    # s, t = 0 of the time base: the source's first crossing of vdd/2
UI_OF_BIT = 2                 # stream bit k is serialised in the source's UI k + 2 (module docstring)
# The lane launches its neighbours' bits 3 UI + 300 ps after the clock source's first rising edge, so that
# they change near the victim's UI boundaries at its driver (vupe/lane.py, write_deck); neighbour bit j
# starts (its PWL edge's middle) at T_NEIGHBOUR + j UI. The crosstalk deck launches them the same way.
T_NEIGHBOUR = T_CK0 + 3 * UI + 300e-12 + T_EDGE / 2
XTALK_LAG_S = T_NEIGHBOUR - (T_REF + UI_OF_BIT * UI)   # neighbour bit 0 against victim bit 0's UI start

DT_S = 2e-12                  # sample step of every response in the parameter file, s (250 a UI)
TMAX = 10e-12                 # largest transient step, s (as the lane: 10 ps against 4 ps moved its eye < 1 %;
                              # 20 ps took more time points, 4399 against 4251 on a pulse deck at tt, and moved
                              # a record's last UI from 0.13 % to 1.2 % of its peak, scratch runs)
PW_CODES = list(range(16))
N_DESKEW = 64
TRIM_CODES = (0, 16, 31)
DECKS_AT_ONCE = 8             # decks (ngspice processes, one thread each) run side by side, at most the cores
                              # (decks_at_once): the code search's four pulse decks with the crosstalk and aperture
                              # decks beside them, so that a bench that runs alone (the fault's rerun of the model
                              # bench at slow, the last run of CI) waits for no deck; beside the other benches in
                              # CI the cores are shared either way. The decks are independent of each other's
                              # order: the figures do not depend on it
PULSE_GROUPS = 4              # pulse decks the codes are split into (pulse_plan: by schedule, then by UIs)
SOLVER = ".options klu"       # the linear solver of every deck (module docstring)
# Input-referred noise for decisions at in = ref: an assumption, 1 mV (ngspice's devices are silent in
# transient, and no bench of this run measures it)
NOISE_SIGMA_V = 1e-3

QUIET_FRACTION = 0.01         # a record's last UI must stay within 1 % of its peak (the model's own check)
BG_FRACTION = 0.02            # the 150 ps after a background window must repeat it within 2 % of the event's
                              # peak (1 % failed at fast, code 7: 11.2 mV on a 1110 mV peak, where the zeros
                              # background's own periods differed by 12 mV, scratch run)
HEAD_X_S = 0.15e-9            # s: each crosstalk record's first 150 ps must be quiet: the record starts before
                              # the response, so nothing of it falls before the model's t = 0. At fast the
                              # far-end response begins about 190 ps after its bit's UI start (1.28 mV of a
                              # 100.9 mV peak at 198 ps, 0.02 mV over the first 150 ps; bench model, fast):
                              # 200 ps, the figure once given for the neighbour's driver alone, is too long
CLOCK_TOL_S = 2e-12           # s: a pulse or crosstalk deck's slicer clock edges against the fclane's instants

# Pulse deck schedules (pulse_schedule), in UIs of the stream, by corner; a corner without its own takes
# the slow one. What sets them, from this deck's records (bench model runs, schematic; each UI's largest
# |r| / peak from t_bit on; "latency": the UIs from t_bit in which a response is still near zero):
#   tt    code 6: 1.4, 0.9, 62, 100, 4.0, 0.8, 0.13 % in UI 0..6; codes 0 and 1 end later (UI 6 up to 0.95 %).
#         An odd-UI bit reaches rxin in the UI before its own (up to 1.5 %), an even-UI bit in its own UI 0
#         (up to 1.4 %): latency -1 (odd), 0 (even). A background step is 32 % off its new background 3 UI
#         after it, 3 to 4 % after 4, 0.3 % after 5; a code step 7 -> 8 (every code bit) 54 % after 3 UI,
#         24 % after 4, 1 % after 5.
#   fast  code 6: 0.1 to 0.2, 2.0 to 2.6, 100, 82, 2.0 to 2.6, 0.6 to 1.1, 0.4 to 0.6 %: latency 1; but code
#         7 reaches rxin in the UI before its own (up to 0.8 %) and ends later (alone, records of 10 UI:
#         0.8 to 1.4, 0.3 to 0.95, 0.15 to 0.38 % in UI 5..7, scratch run): gap 7 and tail 7 put its last UI
#         at 1.46 %, gap 9 and tail 8 with records of 7 UI at 1.30 %. A background step (code 7, ones to
#         zeros) 4.1 % one UI after it arrives, 1.8 % after 2, 1.0 % after 3, 0.3 % after 4; a code step
#         6 -> 7 0.6 % 6 UI after it.
#   slow  code 6: 0.05, 0.05, 0.04, 90, 100, 24, 2.4, 0.27 % in UI 0..7: latency 3. Codes 0 to 4 reach rxin
#         earlier and end later: code 4 (records of 10 UI, nothing near, scratch run) 1.6, 2.3, 3.1 % in UI
#         0..2 and up to 1.15 % in the UI before its own (latency -1), 1.4 to 1.6, 1.0 to 1.1, 0.44 to 0.72,
#         0.17 to 0.32 % in UI 6..9 (gap 5, tail 5, rec 8 put code 2's last UI at 1.22 %; gap 7, tail 7
#         code 3's at 1.03 %). A background step 2.6 % 5 UI after it, 0.35 % after 6, 0.07 % after 7.
# So: rec, the record, ends where its last UI is within 1 % (8 UI at tt and fast, 11 at slow: below); the second
# event of a segment comes `gap` UIs after the first (odd: the other UI), its effect after the first's
# record:  gap >= rec - latency of the second;  the next step `tail` UIs after the second event:
# tail >= rec - latency of the step (its first bit's, and the precursor of an odd bit after it);  the first
# event `settle` UIs after a background step and `settle_code` after a code step, so that the background
# window (BG_PERIODS * 2 UI ending BG_END_S before it) starts where the step is within about 0.3 %.
# first = (u_zeros, u_ones): the UI of each segment's first event, chosen so that the parity of the steps
# adds the fewest UIs (and at tt so that every second event and every step is even, latency 0). At tt the
# record is 8 UI: with 7 (gap 7) code 2's last UI reached 1.01 % in one run and 0.68 % in another (the
# tails of codes 0 to 2, 0.6 to 0.95 %, and about 0.3 % of numerical noise, slicer_clock); settle 9 and
# settle_code 9 failed (a code step 6 -> 7 left 1.15 % in the window, a record's last UI 1.24 %). Where a
# record still overlaps the one before it in its segment, reduce_pulses subtracts the earlier record; it
# checks every record and fails the run if one is not quiet.
PULSE_SCHEDULE = {"fast": dict(settle=12, settle_code=12, gap=9, tail=9, rec=8, first=(0, 0)),
                  "tt": dict(settle=10, settle_code=12, gap=9, tail=8, rec=8, first=(1, 1)),
                  "slow": dict(settle=12, settle_code=14, gap=13, tail=12, rec=11, first=(0, 1))}
# slow: records of 11 UI (9 before). With the resized driver and input switch (commits ec0b2fa, 6902915) code
# 4's odd-UI isolated one held 11.6 mV against a 919 mV peak (1.27 %) over the ninth UI of its record (lane
# bench, slow, clean-clone CI run of 141b0e5), where codes 0 to 3 and 8 to 11 stayed within 0.39 % and
# 0.12 %; every code takes the longer record, since the model takes the responses of one length; gap and tail
# grow with rec, keeping the corner's margins (gap - rec 2, tail - rec 1).
# Codes whose responses allow a shorter schedule at a corner (pulse_schedule_of, pulse_plan): [(codes,
# schedule)]. At tt codes 8 to 15 are still within 0.07 % of their peaks in the UI before their own and in
# their UIs 0 and 1 (latency 2), and within 0.4 % in UI 6 and 0.06 % in UI 7 (bench model, tt, 2026-12-20,
# the records of each event); codes 0 to 7 reach 0.5 to 4.8 % in the UI before their own or in UI 0 and up
# to 1.2 % in UI 6 (code 2), and keep the corner's schedule. So for 8 to 15, rec 8 as before, and
#   gap >= rec - latency = 6 (odd: 7),  tail >= rec - latency = 6:  48 UI a code against 58.
# At slow and fast, the same reading of each segment's first event (its record against its background from 3
# UI before its bit's UI start, the largest |r| of each UI as a fraction of the record's peak; bench model,
# block runs of e28f57d's parameter files, 2026-12-20):
#   slow  codes 5 to 15: at most 0.14 % in UIs -3 to 2, 57 to 84 % in UI 3 (latency 3), at most 0.52 % from
#         UI 7; codes 0 to 4 reach 0.87 to 1.81 % before UI 3 (code 4: 1.67 % in UI 1);
#   fast  codes 8 to 15: at most 0.05 % in UIs -3 to 1, 96 to 99 % in UI 2 (latency 2), 0.8 to 1.2 % in UI 5
#         and at most 0.09 % from UI 6; codes 0 to 7 reach up to 0.83 % in UIs -1 and 1 and keep the corner's
#         schedule. For 8 to 15, with rec 8: gap >= 8 - 2 = 6 (odd: 7), tail >= 6 (tt's short schedule): 50 UI
#         a code against 60. With the clock-referenced generator (runs/pwgen-r9-20261222) the response comes a
#         UI sooner at fast: codes 0, 5 and 8 at 0.09 to 0.36 % in UIs -3 to 0, 50 to 60 % in UI 1 (latency
#         1), 0.3 to 0.5 % from UI 5 (bench lane, fast, build/int-lane-r9-fast, 2026-12-22), and tail 6 put the
#         next step's first UI into code 8's second record (588 mV of a 1041 mV peak over its last UI), so the
#         short schedule's tail is 8: tail >= rec - latency = 7, and one UI more so that the record's last UI
#         carries its own tail and the step's UI before its own (0.3 to 0.5 % and 0.16 to 0.29 %) apart; the
#         gap 7 still keeps the second event's response (from its UI 1) out of the first's record: 54 UI a code.
#         At tt (latency 2) and slow (latency 2) that generator's records keep the schedules above (the lane
#         benches at tt and slow, same runs, every record's last UI within 0.77 %).
# slow keeps the corner's schedule for every code, though its codes 5 to 15 would allow gap 9 and tail 8 (60 UI
# a code against 76; the model bench at slow gave 0.3808 UI against 0.3776 with it): the model bench at slow is
# the one the fault check reruns (eye_opening_1e12 is slow's row), and a patched copy whose every code behaves as
# code 0 (tests/faults/tx_pw_pins_tied_low.patch) put code 5's record 1.06 % off over its last UI on that short
# schedule, so the bench stopped at its record check and gave no figure (CI run of e6f0025,
# docs/failures/fault-short-schedule-crash.md). The settles stay the corner's: they are set by the steps.
PULSE_SCHEDULE_CODES = {"tt": [(tuple(range(8, 16)), dict(settle=10, settle_code=12, gap=7, tail=6, rec=8,
                                                            first=(1, 1)))],
                        "fast": [(tuple(range(8, 16)), dict(settle=12, settle_code=12, gap=7, tail=8, rec=8,
                                                              first=(0, 0)))]}
# The background window: BG_PERIODS clock periods that end BG_END_S before t_bit of the segment's first
# event, and the stretch after it up to BG_CHECK_S before t_bit, which must repeat it within BG_FRACTION of
# the event's peak (the step before has settled, the background is periodic). An odd-UI bit reaches rxin
# from about 0.2 ns before its t_bit at tt, so the window ends before that.
BG_PERIODS = 2
BG_END_S = 0.4e-9
# A pulse deck's generator starts from the lock deck's state (vupe/lane.py: the data lane at PW's reset code 8),
# not from its own code's: its first segment waits PULSE_START_UI more. At fast, code 15 (the ninth round's
# generator, bench lane, build/int-lane-r9-fast, 2026-12-22) UI0's complement at the driver's input grew 148 ->
# 159 -> 164 -> 167 -> 168 -> 169 ps over the first 6 ns (UI1's steady at 145 ps), and the first isolated one's
# record held 1.12 % of its peak over its last UI; the same deck with its stimulus 4 / 8 ns later (scratch
# copies): 169.1 / 169.5 ps by then, 0.90 / 0.83 %. Without the generators' .ic the complement started at 67 ps.
PULSE_START_UI = 16
BG_CHECK_S = 0.25e-9
PULSE_T0_S = -0.2e-9          # s: each pulse record's first sample against its bit's UI start (the parameter
                              # file's pulse_t0_s): an odd-UI bit reaches rxin from about 0.2 ns before its t_bit
                              # at tt, which a record from t_bit would leave out; the background check ends
                              # BG_CHECK_S before t_bit, so the record's head and that check do not overlap
# Crosstalk deck schedules (xtalk_schedule), in UIs of the neighbour, by corner (a corner without its own
# takes the slow one). At tt the response peaks in its first two UIs and is within 0.32 % of its 93 mV peak
# in its sixth; a neighbour's step is within 0.3 mV of its new background 4 UI after it and within 0.01 mV
# after 5 (scratch run), so the background window (the BG_PERIODS periods before the event) starts 4 UI
# after the step. At slow it is longer: 1.5, 100, 71, 45, 8.4, 1.1 % of its 86 mV peak in UI 0..5, and the
# step still 0.56 mV off 4 UI after it (bench model, slow: rec 6 failed at 1.1 %).
# step: the neighbours' step records (xtalk_step), in UIs from the step, at most `settle` (a step record ends
# where the next segment's isolated bit starts). The model forms the pulse-width-shaped neighbours from them
# (model.neighbour_response) and takes them as settled to their last value after their end: 8 UI at tt and
# fast, 10 at slow (each corner's settle), where the step is still 0.56 mV off 4 UI after it.
XTALK_SCHEDULE = {"tt": dict(settle=8, tail=6, rec=6, step=8), "fast": dict(settle=8, tail=6, rec=6, step=8),
                  "slow": dict(settle=10, tail=7, rec=7, step=10)}
XSTEP_AGREE = 0.10            # a neighbour's step record S against its bit record q: S(t) - S(t - UI) must be
                              # within this fraction of q's peak of q (the same lane, both one minus zero)

ROOT = lane.ROOT


# ---------------------------------------------------------------------------------------------------
# Stimulus and levels


def t_bit(k):
    """Start of stream bit k's UI at the transmitter's clock source, s (the simulation's time)."""
    return T_REF + (np.asarray(k, dtype=float) + UI_OF_BIT) * UI


def t_neighbour(j):
    """Start of neighbour bit j's UI (its PWL edge's middle), s."""
    return T_NEIGHBOUR + np.asarray(j, dtype=float) * UI


def code_sources(prefix: str, times: list[float], codes: list[int], width: int, vdd: float,
                 supply: str, tag: str) -> list[str]:
    """Pins prefix0..prefix{width-1} carrying codes[i] from times[i] on (codes[0] from t = 0), each bit
    from a PWL source holding its complement through a kit inverter (sg13g2_inv_1), T_EDGE edges."""
    lines = []
    for b in range(width):
        pts = [(0.0, vdd * (1 - (codes[0] >> b & 1)))]
        for t, prev, new in zip(times[1:], codes[:-1], codes[1:]):
            a, z = vdd * (1 - (prev >> b & 1)), vdd * (1 - (new >> b & 1))
            if a != z:
                pts += [(t, a), (t + T_EDGE, z)]
        body = " ".join(f"{t:.5e} {v:.4f}" for t, v in pts)
        lines += [f"v{tag}{b} {tag}{b}s 0 pwl({body})",
                  f"x{tag}{b} {prefix}{b} {tag}{b}s {supply} 0 sg13g2_inv_1"]
    return lines


def _level_path(levels: list[str], name: str) -> pathlib.Path:
    for f in levels:
        p = pathlib.Path(f) if pathlib.Path(f).is_absolute() else ROOT / f
        if p.name == name:
            return p
    raise ValueError(f"no {name} among the levels {levels}")


def _includes(header: str, netlist: str, levels: list[str]) -> list[str]:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set: the kit's standard cells are needed for the bench drivers")
    std = pathlib.Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return [f".include {header}", f".include {netlist}", f".include {std}"] + \
        [f".include {pathlib.Path(f) if pathlib.Path(f).is_absolute() else ROOT / f}" for f in levels]


def _clock_sources(vdd: float) -> list[str]:
    """The transmitter's 1 GHz half-rate clock exactly as vupe/lane.py makes it (lane.clock_sources)."""
    return lane.clock_sources(vdd)


def _quiet_neighbours(tag: str, nets: list[tuple[str, str]]) -> list[str]:
    """Neighbour lines held low: inputs tied low into vupe_txdrv at the near end, vupe_pad at both ends
    (as vupe/lane.py holds the forwarded clock's neighbours). nets: (near, far) of each line."""
    lines = [f"xtie{tag}q {tag}q_lo vddb 0 sg13g2_tielo"]
    for k, (near, far) in enumerate(nets, start=1):
        lines += [f"x{tag}{k}drv {tag}q_lo {near} vddb 0 vupe_txdrv",
                  f"x{tag}{k}ptx {near} vddb 0 vupe_pad", f"x{tag}{k}prx {far} vddb 0 vupe_pad"]
    return lines


def slicer_clock(node: str, vdd: float, rise: float, fall: float, chain: dict, tag: str, shape: str) -> list[str]:
    """A slicer clock on `node` from a bench source through two kit inverters (sg13g2_inv_2 -> sg13g2_inv_4,
    the size of vupe_deskew's output drivers), crossing vdd/2 rising at T_REF + rise and falling at T_REF +
    fall (mod T_CK) once the chain's delays are chain["rise"], chain["fall"] (the source's crossing of
    vdd/2 to the node's, s; the probe's for this shape). The source's crossings come that much earlier,
        r_s = T_REF + (rise - d_rise) mod T_CK,   f_s = r_s + H,   H = ((fall - d_fall) - (rise - d_rise)) mod T_CK
    shape "pulse": a trapezoid of T_EDGE edges (delay r_s - T_EDGE/2, high for H - T_EDGE);
    shape "sine":  v_s(t) = vdd/2 + b + (vdd/2) sin(w (t - r_s) + theta),  w = 2 pi / T_CK, which crosses vdd/2
    at w (t - r_s) + theta = theta (rising) and pi - theta (falling):  theta = (pi - w H) / 2,  b = -(vdd/2) sin(theta).
    Why two shapes: a trapezoid's four corners a period are breakpoints, where ngspice shortens its step;
    beside the transmitter's own clock they cost the pulse deck about a quarter of its Newton iterations (324
    against 249 a UI, tt), so the pulse decks take sines. Where nothing else sets breakpoints every period
    (the crosstalk deck) the corners keep the time steps alike from period to period: with sines its
    background repeated within 0.7 mV of a 101 mV response at fast, with trapezoids within 0.04 mV (scratch
    runs). In the pulse decks the sines cost about 0.3 % of a record's peak in its last UI (PULSE_SCHEDULE,
    tt); 200-ps trapezoids cost as many iterations as 40-ps ones (6471 against 6346 on 12 ns, scratch)."""
    r_s = T_REF + float(np.mod(rise - chain["rise"], T_CK))
    high = float(np.mod((fall - chain["fall"]) - (rise - chain["rise"]), T_CK))
    if not 0.3 * T_CK < high < 0.7 * T_CK:
        raise ValueError(f"slicer clock {node}: high for {high * 1e12:.1f} ps of {T_CK * 1e12:.0f}, not a clock")
    if shape == "pulse":
        src = f"pulse(0 {vdd} {r_s - T_EDGE / 2:.6e} {T_EDGE:.3e} {T_EDGE:.3e} {high - T_EDGE:.6e} {T_CK:.4e})"
    elif shape == "sine":
        w = 2 * math.pi / T_CK
        theta = (math.pi - w * high) / 2
        amp = vdd / 2
        phase_deg = math.degrees(theta - w * r_s)              # v_s = offset + amp sin(w t + phase)
        src = f"sin({amp - amp * math.sin(theta):.6f} {amp:.6f} {1 / T_CK:.6e} 0 0 {phase_deg:.6f})"
    else:
        raise ValueError(f"slicer clock {node}: shape {shape!r} is not 'pulse' or 'sine'")
    return [f"v{tag} {tag}s 0 {src}",
            f"x{tag}1 {tag}1 {tag}s vddb 0 sg13g2_inv_2", f"x{tag}2 {node} {tag}1 vddb 0 sg13g2_inv_4"]


def _instances(body: str):
    """(line, name, nets, cell) of each instance line of a subcircuit body: nets the tokens between the
    name and the cell (the last token that is not a parameter)."""
    out = []
    for line in body.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        toks = s.split()
        plain = [x for x in toks[1:] if "=" not in x]
        out.append((s, toks[0], plain[:-1], plain[-1].lower()))
    return out


def derived_level(path: pathlib.Path, name: str, new_name: str, drop: set[str], extra: list[str] = ()) -> dict:
    """A bench level derived from one of the IP's levels: the .subckt `name` of `path` without its instances
    of the subcircuits in `drop`, without the wire estimates (cparasitic) on nets that only those used, and
    without the ports that nothing left uses; `extra` lines (instances on the level's nets) added. Every
    other line is the level's own, so the derived level follows its wire estimates. Returns dict(lines
    (.subckt new_name .. .ends), ports, kept (the instances' names), dropped)."""
    text = pathlib.Path(path).read_text()
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{path}: no .subckt {name}")
    ports = m.group(1).split()
    insts = _instances(m.group(2))
    gone = [i for i in insts if i[3] in drop]
    if {i[3] for i in gone} != set(drop):
        raise ValueError(f"{path}: {name} has no instance of {sorted(set(drop) - {i[3] for i in gone})}")
    rest = [i for i in insts if i[3] not in drop]
    used = {n for i in rest if i[3] != "cparasitic" for n in i[2]} | \
        {n for ln in extra for n in [x for x in ln.split()[1:] if "=" not in x][:-1]}
    kept = [i for i in rest if i[3] != "cparasitic" or i[2][0] in used]
    new_ports = [p for p in ports if p in used]
    lines = [f".subckt {new_name} {' '.join(new_ports)}", *[i[0] for i in kept], *extra, f".ends {new_name}"]
    return dict(lines=lines, ports=new_ports, kept=[i[1] for i in kept],
                dropped=[i[1] for i in insts if i not in kept])


def rx_data_level(levels: list[str]) -> dict:
    """vupe_rx without its deskew line (the level vupe_rx_data): the receiving pad, vupe_refdiv, vupe_rxsw and
    both slicers with every wire estimate of vupe_rx but ckin's; the slicers' clocks cke and cko become its
    ports, driven by the bench. Returns derived_level's dict with vin (the vector of the net the slicers
    sample in a deck whose instance is xrx) and ck_wire (cke's wire estimate, the probe's load)."""
    path = _level_path(levels, "vupe_rx.spice")
    lvl = derived_level(path, "vupe_rx", "vupe_rx_data", {"vupe_deskew"})
    need = ["pad", "cal", *(f"te{b}" for b in range(5)), *(f"to{b}" for b in range(5)), "qe", "qo", "cke", "cko",
            "vdd", "vss"]
    if sorted(lvl["ports"]) != sorted(need):
        raise ValueError(f"{path}: vupe_rx without its deskew line has the ports {lvl['ports']}, not {need}")
    body = "\n".join(lvl["lines"])
    slicer = re.search(r"^x\w+\s+(\S+)\s+\S+\s+cke\s", body, re.M | re.I)
    wire = re.search(r"^x\w+\s+cke\s+vss\s+cparasitic\s+c=(\S+)", body, re.M | re.I)
    if not (slicer and wire):
        raise ValueError(f"{path}: vupe_rx's even slicer on cke or cke's wire not found")
    return dict(lvl, vin=f"v(xrx.{slicer.group(1)})", ck_wire=wire.group(1))


def tx_quiet_level(levels: list[str]) -> dict:
    """vupe_tx's output network with its driver's input tied low by a kit tie cell (the level vupe_tx_quiet):
    vupe_txdrv, vupe_pad and vupe_tx's wire estimates on them, without the serialiser and the pulse-width
    generator: the quiet victim of the crosstalk deck."""
    path = _level_path(levels, "vupe_tx.spice")
    drv = re.search(r"^x\w+\s+(\S+)\s+\S+\s+vdd\s+vss\s+vupe_txdrv", path.read_text(), re.M | re.I)
    if not drv:
        raise ValueError(f"{path}: vupe_tx has no vupe_txdrv")
    lvl = derived_level(path, "vupe_tx", "vupe_tx_quiet", {"vupe_txmux", "vupe_pwgen"},
                        [f"xtielo {drv.group(1)} vdd vss sg13g2_tielo"])
    if lvl["ports"] != ["pad", "vdd", "vss"]:
        raise ValueError(f"{path}: vupe_tx's output network has the ports {lvl['ports']}, not pad vdd vss")
    return lvl


def _tx_driver(levels: list[str]) -> tuple[str, str]:
    """vupe_tx's vupe_txdrv instance line: (its instance name, its input net)."""
    path = _level_path(levels, "vupe_tx.spice")
    drv = re.search(r"^(x\w+)\s+(\S+)\s+\S+\s+vdd\s+vss\s+vupe_txdrv", path.read_text(), re.M | re.I)
    if not drv:
        raise ValueError(f"{path}: vupe_tx has no vupe_txdrv")
    return drv.group(1), drv.group(2)


def tx_driver_input(levels: list[str], inst: str = "xtxd") -> str:
    """The vector of vupe_tx's driver input (vupe_txdrv's in, the pulse-width generator's out) in a deck
    whose vupe_tx instance is `inst`: where the pulse width is measured (reduce_pw)."""
    return f"v({inst}.{_tx_driver(levels)[1]})"


def driver_gate_node() -> str:
    """The node of vupe_txdrv (spice/vupe_txdrv.spice) that drives its last stage's gates: the gate of the
    MOS whose drain is the far end of the resistor xru from pad. It is the last node of the driver that swings
    rail to rail, an odd number of inversions after in (eleven today: the inverse of in), where the neighbours'
    alignment is measured
    (the comment above circular_mean). ValueError if the netlist has no such chain: no one xru between pad and
    another net, not one gate on that net's MOS, or no chain of inverters (each stage's MOS on one gate net
    and one drain net) of odd length from in to that gate."""
    text = (ROOT / "spice" / "vupe_txdrv.spice").read_text()
    body = [ln.split() for ln in text.splitlines() if ln and ln[0] in "xX"]
    ru = [f for f in body if f[0].lower() == "xru"]
    if len(ru) != 1:
        raise ValueError("vupe_txdrv has no one resistor xru")
    if len(ru[0]) < 3 or [n.lower() for n in ru[0][1:3]].count("pad") != 1:
        raise ValueError(f"vupe_txdrv: xru is not between pad and another net ({' '.join(ru[0])})")
    dp = ru[0][1] if ru[0][2].lower() == "pad" else ru[0][2]
    mos = [f for f in body if len(f) > 5 and f[5].lower().startswith("sg13_lv_")]
    gates = {f[2] for f in mos if f[1] == dp}
    if len(gates) != 1:
        raise ValueError(f"vupe_txdrv: the devices on {dp} have the gates {sorted(gates)}, not one")
    gate = gates.pop()
    node, stages = "in", 0
    while node != gate:                                        # in -> n1 -> .. -> gate, one drain net a stage
        drains = {f[1] for f in mos if f[2] == node}
        if len(drains) != 1 or stages > len(mos):
            raise ValueError(f"vupe_txdrv: no inverter chain from in to {gate} (after {node}: {sorted(drains)})")
        node, stages = drains.pop(), stages + 1
    if stages % 2 == 0:
        raise ValueError(f"vupe_txdrv: {gate} is {stages} inversions after in, not the inverse of in")
    return gate


def tx_driver_gate(levels: list[str], inst: str = "xtxd") -> str:
    """The vector of vupe_tx's driver's last-stage gate (driver_gate_node) in a deck whose vupe_tx instance
    is `inst`: where the victim's data edges are timed for the neighbours' alignment (victim_edge_phase)."""
    return f"v({inst}.{_tx_driver(levels)[0]}.{driver_gate_node()})"


def neighbour_gates() -> dict:
    """The vectors of the crosstalk deck's neighbours' driver gates (its instances xn1drv, xn2drv)."""
    g = driver_gate_node()
    return {nb: f"v(x{nb}drv.{g})" for nb in ("n1", "n2")}


def inverse_delay(t, v_in, v_gate, vdd, what, dt=DT_S):
    """The delay (s) at which v_gate best follows the inverse of v_in: the lag in 0..UI, on a dt grid, of
    the most negative correlation of v_in(t) with v_gate(t + lag). The check that a driver's gate vector is
    the inverse of its input before its edges are timed: ValueError if that correlation is not below -0.8
    (a vector of the wrong node or sign) or either input is flat or not finite."""
    t = np.asarray(t, dtype=float)
    if t.size < 2 or np.shape(v_in) != t.shape or np.shape(v_gate) != t.shape:
        raise ValueError(f"{what}: the driver's input and gate waveforms are empty or not on the times given")
    g = np.arange(t[0], t[-1], dt)
    a, b = np.interp(g, t, v_in), np.interp(g, t, v_gate)
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))) or np.ptp(a) < vdd / 2 or np.ptp(b) < vdd / 2:
        raise ValueError(f"{what}: the driver's input or its gate does not swing rail to rail")
    # the driver's pre-driver takes 226 ps at tt and 310 ps at slow from its input to this gate with seven stages
    # (block runs, 2026-12-21) and about 353 ps at slow with nine (runs/txdrv-taper-20261222): the search spans
    # a UI; the next minimum of these patterns lies a UI further (-0.65 there). At ss, 1.14 V, -20 C the
    # pre-driver loses code 15's complement and the best correlation is -0.78: the check stops the bench there
    # (docs/failures/txdrv-cold-code15-complement.md)
    n = int(round(UI / dt))
    best, lag = 1.0, 0
    for k in range(n + 1):
        x, y = a[:a.size - k], b[k:]
        c = float(np.corrcoef(x, y)[0, 1])
        if c < best:
            best, lag = c, k
    if best > -0.8:
        raise ValueError(f"{what}: the gate is not the inverse of the driver's input (correlation {best:.2f})")
    return lag * dt


def rx_level(levels: list[str]) -> dict:
    """The whole vupe_rx as the levels define it (the fclane's receiving lane): its ports (the .subckt line),
    the net its slicers sample (their first pin) and the wire estimate on cke. Returns dict(ports, vin, cke,
    cko, ck_wire): vin/cke/cko the vectors a deck with the instance xrx on padrx saves."""
    path = _level_path(levels, "vupe_rx.spice")
    text = path.read_text()
    head = re.search(r"^\.subckt\s+vupe_rx\s+(.*)$", text, re.M | re.I)
    slicer = re.search(r"^x\w+\s+(\S+)\s+\S+\s+cke\s", text, re.M | re.I)
    wire = re.search(r"^x\w+\s+cke\s+vss\s+cparasitic\s+c=(\S+)", text, re.M | re.I)
    if not (head and slicer and wire):
        raise ValueError(f"{path}: vupe_rx's ports, its even slicer on cke or cke's wire not found")
    ports = head.group(1).split()
    need = ["pad", "ckin", "cal", *(f"k{b}" for b in range(6)), *(f"te{b}" for b in range(5)),
            *(f"to{b}" for b in range(5)), "qe", "qo", "cke", "cko", "vdd", "vss"]
    if ports != need:
        raise ValueError(f"{path}: vupe_rx's ports {ports} are not the ones this bench drives ({need})")
    return dict(ports=ports, vin=f"v(xrx.{slicer.group(1)})", cke="v(cke)", cko="v(cko)", ck_wire=wire.group(1))


def _rx(pad: str, deskew: int, supply: str, rx: dict, ties: "lane.Ties") -> list[str]:
    """The whole vupe_rx in mission mode (cal low), deskew code and both trims at 16 from kit tie cells, one a
    pin (ties); the slicers' outputs on the deserialiser's first flops as in the lane."""
    net = {"pad": pad, "vdd": supply, "vss": "0", "cal": ties.net(0, supply)}
    net.update({f"k{b}": n for b, n in enumerate(ties.code(deskew, 6, supply))})
    net.update({f"{s}{b}": n for s in ("te", "to") for b, n in enumerate(ties.code(16, 5, supply))})
    hi = ties.net(1, supply)
    return [f"xrx {' '.join(net.get(x, x) for x in rx['ports'])} vupe_rx",
            f"xqef qef cke qe {hi} {supply} 0 sg13g2_dfrbpq_1", f"xqof qof cko qo {hi} {supply} 0 sg13g2_dfrbpq_1"]


def _rx_data(pad: str, supply: str, vdd: float, rx: dict, clocks: dict, chains: dict, shape: str) -> list[str]:
    """The receive side of the pulse and crosstalk decks: vupe_rx_data on `pad` in mission mode (cal low),
    both trims at code 16 from two kit tie cells, the slicers' q on the deserialiser's first flops (kit
    sg13g2_dfrbpq_1) clocked by cke and cko, and cke, cko from bench clocks at the instants `clocks`
    (cke_rise, cke_fall, cko_rise, cko_fall: s after T_REF, mod T_CK) from sources of `shape` through chains
    of the delays chains["cke"], chains["cko"] (each {rise, fall}, s)."""
    net = {"pad": pad, "cal": "tlo", "qe": "qe", "qo": "qo", "cke": "cke", "cko": "cko", "vdd": supply, "vss": "0"}
    net.update({f"{s}{b}": ("thi" if (16 >> b) & 1 else "tlo") for s in ("te", "to") for b in range(5)})
    return [*rx["lines"],
            f"xtlo tlo {supply} 0 sg13g2_tielo", f"xthi thi {supply} 0 sg13g2_tiehi",
            f"xrx {' '.join(net[p] for p in rx['ports'])} vupe_rx_data",
            f"xqef qef cke qe thi {supply} 0 sg13g2_dfrbpq_1", f"xqof qof cko qo thi {supply} 0 sg13g2_dfrbpq_1",
            *slicer_clock("cke", vdd, clocks["cke_rise"], clocks["cke_fall"], chains["cke"], "scke", shape),
            *slicer_clock("cko", vdd, clocks["cko_rise"], clocks["cko_fall"], chains["cko"], "scko", shape)]


def _analysis(t_stop: float, wrfile: str, vectors: list[str], tmax: float = TMAX) -> list[str]:
    return ["", "* ---- Analysis ----", SOLVER, lane.TRAN_OPTIONS, ".save " + " ".join(vectors), ".control",
            f"tran 5p {t_stop:.5e} 0 {tmax:.3e}", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {wrfile} " + " ".join(vectors), "rusage", "rusage totiter traniter tranpoints", "quit",
            ".endc", ".end"]


# ---------------------------------------------------------------------------------------------------
# Schedules


def pulse_schedule(codes, settle, settle_code, gap, tail, rec, first=(0, 1), start=0):
    """The pulse deck's bit stream, code steps and events, in stream bits (UIs).

    For each code two segments, one in each background (zeros, ones); the order alternates from code to
    code, so that the next code starts in the background the last one ended in and a code step never
    coincides with a background step. A segment is
        step (of the background or of the code) .. `settle` UIs .. event e1 .. `gap` UIs (odd) .. event
        e2 .. `tail` UIs .. the next step
    with e1 in the UI first[0] (0 even, 1 odd) in the zeros background and in first[1] in the ones
    background, e2 in the other UI, so that each UI has one record of each kind; after a code step
    `settle_code` UIs instead of `settle` (and one more where the parity asks for it); the first segment waits
    `start` UIs more (PULSE_START_UI: a deck whose generator starts from another code's state). An event flips one
    bit against its background: an isolated one in zeros, an isolated zero in ones. Its record is `rec` UIs
    from t_bit; both events of a segment are measured against the background that ends BG_END_S before
    e1's t_bit (PULSE_SCHEDULE: what sets the numbers). Where e2's record still overlaps e1's, reduce_pulses
    subtracts e1's record.
    Returns dict(bits, steps, step_codes, events, n): bits[k] the stream; steps the stream indices where
    the code changes and step_codes the code from there on (step 0 at k = 0); events a list of
    dict(code, ui, kind, k, prev, bg_k): prev the index in `events` of the segment's first event for its
    second one (else None), bg_k the stream bit whose t_bit the background window ends BG_END_S before."""
    if gap % 2 == 0:
        raise ValueError(f"gap must be odd (e1 and e2 in different UIs), got {gap}")
    need = BG_PERIODS * 2 + math.ceil(BG_END_S / UI)
    if min(settle, settle_code) < need + 1:
        raise ValueError(f"settle {settle} / settle_code {settle_code} UI leave no room for the background "
                         f"window ({need} UI) after the step")
    if set(first) - {0, 1} or len(first) != 2:
        raise ValueError(f"first must be two UIs (0 or 1), got {first!r}")
    bits, events, steps, step_codes = [], [], [0], [codes[0]]
    bg = 0
    for n, code in enumerate(codes):
        if n:
            steps.append(len(bits))
            step_codes.append(code)
        for seg in range(2):
            if seg:
                bg = 1 - bg                                   # the background step inside a code
            first_ui = first[bg]
            at = len(bits)
            wait = (settle_code if (n and not seg) else settle) + (start if not (n or seg) else 0)
            k1 = at + wait + ((at + wait) % 2 != first_ui)
            k2 = k1 + gap
            bits += [bg] * (k2 + tail - at)
            bits[k1] = bits[k2] = 1 - bg
            kind = "one" if bg == 0 else "zero"
            events.append(dict(code=code, ui=k1 % 2, kind=kind, k=k1, prev=None, bg_k=k1))
            events.append(dict(code=code, ui=k2 % 2, kind=kind, k=k2, prev=len(events) - 1, bg_k=k1))
    bits += [bits[-1]] * max(0, int(math.ceil(events[-1]["k"] + rec)) + 1 - len(bits))   # the last record
    return dict(bits=np.array(bits, dtype=np.uint8), steps=steps, step_codes=step_codes, events=events,
                n=len(bits))


def xtalk_schedule(settle, tail, rec, step):
    """The crosstalk deck's neighbour streams: n1 then n2, each a segment in zeros with an isolated one
    and a segment in ones with an isolated zero (`settle` UIs after the step, the event, `tail` UIs), the
    other neighbour held low; after its ones segment each neighbour steps back to zeros (n1 where n2's
    zeros segment starts, n2 `step` UIs + 1 before the streams end). Each bit record is `rec` UIs from the
    neighbour bit's UI start, against the background of the BG_PERIODS clock periods before that start.
    Each neighbour steps up once (zeros to ones, where its ones segment starts) and down once: a step
    record is `step` UIs (at most `settle`: it ends where the next isolated bit starts) from the step's
    first UI, against the background of the segment before it (its window before that segment's isolated
    bit) minus that bit's record where the two overlap (prev).
    Returns dict(n1=bits, n2=bits, events=[dict(nb, kind, j, bg_j)], steps=[dict(nb, kind ("rise" or
    "fall"), j, bg_j, prev (the index in events of the segment's isolated bit))], n)."""
    if settle < BG_PERIODS * 2 + 1:
        raise ValueError(f"settle {settle} UI leaves no room for the background window after the step")
    if not 0 < step <= settle:
        raise ValueError(f"step records of {step} UI: they must be 1 to settle ({settle}) UI long")
    streams = {"n1": [], "n2": []}
    events, steps = [], []
    for nb in ("n1", "n2"):
        other = "n2" if nb == "n1" else "n1"
        for bg in (0, 1):
            start = len(streams[nb])
            j = start + settle
            for _ in range(settle + tail):
                streams[nb].append(bg)
                streams[other].append(0)
            streams[nb][j] = 1 - bg
            events.append(dict(nb=nb, kind="one" if bg == 0 else "zero", j=j, bg_j=j))
            if bg == 1:            # the step up into this segment, against the zeros segment before it
                prev = len(events) - 2
                steps.append(dict(nb=nb, kind="rise", j=start, bg_j=events[prev]["bg_j"], prev=prev))
        # the step down after the ones segment: where the next stream bit (0) starts
        prev = len(events) - 1
        steps.append(dict(nb=nb, kind="fall", j=len(streams[nb]), bg_j=events[prev]["bg_j"], prev=prev))
    for _ in range(step + 1):                                # the last step's record, and a UI after it
        for nb in ("n1", "n2"):
            streams[nb].append(0)
    return dict(n1=np.array(streams["n1"], dtype=np.uint8), n2=np.array(streams["n2"], dtype=np.uint8),
                events=events, steps=steps, n=len(streams["n1"]))


# ---------------------------------------------------------------------------------------------------
# Decks


def write_pulse_deck(path: pathlib.Path, header: str, netlist: str, vdd: float, codes: list[int],
                     clocks: dict, chains: dict, levels: list[str], sched: dict, wrfile: str = "pulse.wr",
                     tmax: float = TMAX, lock: dict = None) -> dict:
    """The pulse deck for the given pulse-width codes (one transient; module docstring); returns its
    schedule. clocks: the slicers' instants (s after T_REF, mod T_CK: cke_rise, cke_fall, cko_rise,
    cko_fall), chains: the sine chains' delays for cke and cko (clkcal); lock: the loop's start state
    (lane.LoopLock.state) where vupe_tx takes vbn vbp, the deck then also writing v(vbn)."""
    s = pulse_schedule(codes, **sched, start=PULSE_START_UI if lane.tx_has_bias(levels) else 0)
    bits = s["bits"] if s["n"] % 2 == 0 else np.append(s["bits"], s["bits"][-1])
    t_data = T_CK0 + T_LAUNCH
    times = [0.0] + [float(t_bit(k)) for k in s["steps"][1:]]
    t_stop = float(t_bit(s["n"]))
    rx = rx_data_level(levels)
    bias, bias_lines = lane.tx_bias("vddl", levels=levels, **lane.lock_ic(lock, ["xtxd"]))
    L = [f"* Vupe model block run: pulse responses of pulse-width codes {codes}, {s['n']} bits at 2 Gb/s",
         *_includes(header, netlist, [f for f in levels if pathlib.Path(f).name != "vupe_rx.spice"]),
         "", "* ---- Sources ----", f"vddl vddl 0 {vdd}", f"vddb vddb 0 {vdd}", *_clock_sources(vdd),
         lane.pwl("vd0", "d0raw", bits[0::2], t_data, T_CK, vdd),
         lane.pwl("vd1", "d1raw", bits[1::2], t_data, T_CK, vdd),
         "xd0b d0 d0raw vddb 0 sg13g2_buf_4", "xd1b d1 d1raw vddb 0 sg13g2_buf_4",
         *code_sources("pw", times, s["step_codes"], 4, vdd, "vddb", "cpw"),
         "", "* ---- Circuit: vupe_tx -> channel (quiet neighbours) -> vupe_rx without its deskew line ----",
         *bias_lines,
         lane.tx_line("xtxd", dict(d0="d0", d1="d1", ck="ck", ckb="ckb", pad="padtx", vdd="vddl",
                                   **{f"pw{b}": f"pw{b}" for b in range(4)}), bias, levels),
         "xchd padtx padrx n1tx n1rx n2tx n2rx 0 channel_15mm",
         *_quiet_neighbours("n", [("n1tx", "n1rx"), ("n2tx", "n2rx")]),
         *_rx_data("padrx", "vddl", vdd, rx, clocks, chains, "sine")]
    L += _analysis(t_stop, wrfile, [rx["vin"], "v(xrx.vref)", "v(cke)", "v(cko)", tx_driver_input(levels),
                                    tx_driver_gate(levels), *(["v(vbn)"] if bias else [])], tmax)
    path.write_text("\n".join(L) + "\n")
    return s


# The forwarded-clock lane's ckin is measured after T_SETTLE_FC, cke and cko a longest deskew delay later
# (T_FC_LINE: 1.97 ns at slow, code 63, bench deskew), over N_FC_CYCLES periods. ckin's phase is steady within
# 0.1 ps from 4.7 ns on at tt (scratch run); at slow it moved 8 ps between 5.5 and 6.5 ns and is steady within
# 1 ps from 7.5 ns on (bench model, slow): a corner without its own figure takes the slow one.
T_SETTLE_FC = {"tt": 5e-9, "fast": 5e-9, "slow": 7.5e-9}
T_FC_LINE = 2.2e-9
N_FC_CYCLES = 4               # clock periods measured (duty_and_spacing needs 4 rising edges)
PROBE = {"rise": 0.0, "fall": 0.0}   # the probe's own source has no advance: its crossings are T_REF + n T_CK
                                     # (rising) and T_REF + T_CK/2 + n T_CK (falling)
PROBE_SHAPES = ("sine", "pulse")     # the slicer-clock sources probed: sines for the pulse decks, trapezoids
                                     # for the crosstalk deck (slicer_clock)


# The forwarded-clock lane's codes in the fclane run: the deskew code of its cke instant (K_FC, the middle
# of the line; sample_s moves by the deskew sweep's delays from it) and the pulse-width code of its
# transmitter (FC_PW, vupe_link's register FC_PW at its reset value: lane.FC_PW, module docstring)
K_FC = 32
FC_PW = lane.FC_PW


def fc_settle(corner: str) -> float:
    """When the forwarded-clock lane's ckin is steady at this corner, s (T_SETTLE_FC)."""
    return T_SETTLE_FC.get(corner, T_SETTLE_FC["slow"])


def write_fclane_deck(path: pathlib.Path, header: str, netlist: str, vdd: float, pw: int, deskew: int,
                      levels: list[str], wrfile: str = "fclane.wr", settle: float = T_SETTLE_FC["tt"],
                      lock: dict = None) -> None:
    """The forwarded-clock lane into a whole vupe_rx at deskew code `deskew`, and the probe of the bench's
    slicer-clock chain (module docstring); lock: the loop's start state (lane.LoopLock.state) where vupe_tx
    takes vbn vbp, the loop on the clock lane's supply, the deck then also writing v(vbn)."""
    t_stop = settle + T_FC_LINE + (N_FC_CYCLES + 0.6) * T_CK
    rx = rx_level(levels)
    ties = lane.Ties()
    bias, bias_lines = lane.tx_bias("vddc", levels=levels, **lane.lock_ic(lock, ["xtxc"]))
    L = [f"* Vupe model block run: forwarded-clock lane (1010, pulse-width code {pw}) into vupe_rx at "
         f"deskew code {deskew}; the probes of the slicer-clock chains", *_includes(header, netlist, levels),
         "", "* ---- Sources ----", f"vddl vddl 0 {vdd}", f"vddc vddc 0 {vdd}", f"vddb vddb 0 {vdd}",
         *_clock_sources(vdd),
         "", "* ---- Circuit: forwarded-clock lane (as vupe/lane.py) ----",
         *bias_lines,
         lane.tx_line("xtxc", dict(d0=ties.net(1, "vddc"), d1=ties.net(0, "vddc"), ck="ck", ckb="ckb", pad="padtxc",
                                   vdd="vddc", **{f"pw{b}": n for b, n in enumerate(ties.code(pw, 4, "vddc"))}),
                      bias, levels),
         "xchc padtxc padrxc c1tx c1rx c2tx c2rx 0 channel_15mm",
         *_quiet_neighbours("c", [("c1tx", "c1rx"), ("c2tx", "c2rx")]),
         "xfc padrxc ckin ckinb vddc 0 vupe_fcrx",
         "", "* ---- Circuit: the receiving lane, its pad held low by a vupe_txdrv ----",
         "xtied dq_lo vddb 0 sg13g2_tielo", "xdq dq_lo padrx vddb 0 vupe_txdrv",
         *_rx("padrx", deskew, "vddl", rx, ties),
         "", "* ---- The probes: each slicer-clock chain into one vupe_slicer's clock pin and cke's wire ----",
         "xpref pref vddb 0 vupe_refdiv", "xptlo ptlo vddb 0 sg13g2_tielo", "xpthi pthi vddb 0 sg13g2_tiehi"]
    for shape in PROBE_SHAPES:
        n = f"ckp_{shape}"
        L += [*slicer_clock(n, vdd, 0.0, T_CK / 2, PROBE, f"s{n}", shape), *_clock_load(n, rx, n)]
    L += ["", "* ---- static pins (kit tie cells, one a pin) ----", *ties.lines()]
    L += _analysis(t_stop, wrfile, ["v(ckin)", rx["cke"], rx["cko"], *(f"v(ckp_{x})" for x in PROBE_SHAPES),
                                    "v(padrxc)", *(["v(vbn)"] if bias else [])])
    path.write_text("\n".join(L) + "\n")


TMAX_X = 5e-12                # s: the crosstalk deck's largest step. At 10 ps (the lane's) the step noise where a
                              # slicer clock edge met a neighbour source's corner (the fclane's cke 3 ps from it, tt,
                              # code 32) left 1.06 mV in a record's first 150 ps against a 93.6 mV peak (1.1 %, bench
                              # lane); at 5 ps 0.34 mV (scratch rerun of that deck, 94 CPU s against 83)


def write_xtalk_deck(path: pathlib.Path, header: str, netlist: str, vdd: float, clocks: dict, chains: dict,
                     levels: list[str], sched: dict, wrfile: str = "xtalk.wr") -> dict:
    """Each neighbour alone switching through its bench driver, the victim quiet (module docstring); chains:
    the trapezoid chain's delays for cke and cko (the probe's)."""
    s = xtalk_schedule(**sched)
    t_stop = T_NEIGHBOUR + s["n"] * UI
    rx = rx_data_level(levels)
    tx = tx_quiet_level(levels)
    L = [f"* Vupe model block run: far-end crosstalk of each neighbour, {s['n']} neighbour bits",
         *_includes(header, netlist, [f for f in levels if pathlib.Path(f).name not in ("vupe_rx.spice",
                                                                                     "vupe_tx.spice")]),
         "", "* ---- Sources ----", f"vddl vddl 0 {vdd}", f"vddb vddb 0 {vdd}"]
    for k in (1, 2):
        # launched as vupe/lane.py launches its neighbours: bit j from T_NEIGHBOUR - T_EDGE/2 + j UI
        L += [lane.pwl(f"vn{k}", f"n{k}raw", s[f"n{k}"], T_NEIGHBOUR - T_EDGE / 2, UI, vdd),
              f"xn{k}b n{k}in n{k}raw vddb 0 sg13g2_buf_4",
              f"xn{k}drv n{k}in n{k}tx vddb 0 vupe_txdrv", f"xn{k}ptx n{k}tx vddb 0 vupe_pad",
              f"xn{k}prx n{k}rx vddb 0 vupe_pad"]
    L += ["", "* ---- Circuit: the victim quiet (vupe_tx's output network held low) -> channel -> receive side ----",
          *tx["lines"], "xtxq padtx vddl 0 vupe_tx_quiet",
          "xchd padtx padrx n1tx n1rx n2tx n2rx 0 channel_15mm",
          *_rx_data("padrx", "vddl", vdd, rx, clocks, chains, "pulse")]
    L += _analysis(t_stop, wrfile, [rx["vin"], "v(xrx.vref)", "v(cke)", "v(cko)", "v(n1in)", "v(n2in)",
                                    *neighbour_gates().values()], TMAX_X)
    path.write_text("\n".join(L) + "\n")
    return s


T_CAL = 2e-9                  # s: the clkcal deck's clocks are measured after this, over N_FC_CYCLES periods


def _clock_load(node: str, rx: dict, tag: str) -> list[str]:
    """A slicer clock's load as in vupe_rx: one vupe_slicer's clock pin (its input held low, ref from the
    vupe_refdiv on net pref, trim 16 from the tie cells on ptlo/pthi, q on a kit flip-flop) and cke's wire."""
    return [f"xw{tag} {node} 0 cparasitic c={rx['ck_wire']}",
            f"xsl_{tag} ptlo pref {node} ptlo ptlo ptlo ptlo pthi q{tag} qb{tag} vddb 0 vupe_slicer",
            f"xff_{tag} f{tag} {node} q{tag} pthi vddb 0 sg13g2_dfrbpq_1"]


def write_clkcal_deck(path: pathlib.Path, header: str, netlist: str, vdd: float, clocks: dict, chains: dict,
                      levels: list[str], wrfile: str = "clkcal.wr") -> None:
    """The pulse decks' two slicer clocks (sine sources through kit inverters, slicer_clock) at the fclane's
    instants with the probe's delays, each into the load it has there: how far their edges land from the
    instants (a sine's offset, which sets the duty, moves where the inverter switches)."""
    rx = rx_level(levels)
    L = ["* Vupe model block run: the pulse decks' slicer clocks against the forwarded clock's instants",
         *_includes(header, netlist, []), "", f"vddb vddb 0 {vdd}",
         "xpref pref vddb 0 vupe_refdiv", "xptlo ptlo vddb 0 sg13g2_tielo", "xpthi pthi vddb 0 sg13g2_tiehi"]
    for n in ("cke", "cko"):
        L += [*slicer_clock(n, vdd, clocks[f"{n}_rise"], clocks[f"{n}_fall"], chains[n], f"s{n}", "sine"),
              *_clock_load(n, rx, n)]
    L += _analysis(T_CAL + (N_FC_CYCLES + 0.6) * T_CK, wrfile, ["v(cke)", "v(cko)"])
    path.write_text("\n".join(L) + "\n")


def calibrated_chains(got: dict, want: dict, probe: dict) -> dict:
    """The sine chains' delays for cke and cko from the probe's (a sine of high time T_CK/2: delays p_rise,
    p_fall) and the clkcal run (the same chain, delays p, put the edges at `got` against `want`). A sine's
    offset sets its high time H, and moves where the inverters switch: each edge's delay is taken as a
    straight line in H through the two runs,
        D_e(H) = p_e + s_e (H - T_CK/2),   s_e = (got_e - want_e) / (H0 - T_CK/2),   e = rise, fall
    with H0 = ((F - p_fall) - (R - p_rise)) mod T_CK the clkcal run's high time (R, F the wanted instants);
    the source that puts both edges at R and F has H = H0 - (s_fall - s_rise)(H - T_CK/2), so
        H* = (H0 + (s_fall - s_rise) T_CK/2) / (1 + s_fall - s_rise),   d_e = D_e(H*).
    Where H0 is within 2 ps of T_CK/2 the slopes are not defined and the misses are added: d_e = p_e +
    (got_e - want_e). Misses are taken within half a period."""
    out = {}
    for n in ("cke", "cko"):
        miss = {e: float(np.mod(got[f"{n}_{e}"] - want[f"{n}_{e}"] + T_CK / 2, T_CK) - T_CK / 2)
                for e in ("rise", "fall")}
        p = probe[n]
        h0 = float(np.mod((want[f"{n}_fall"] - p["fall"]) - (want[f"{n}_rise"] - p["rise"]), T_CK))
        if abs(h0 - T_CK / 2) < 2e-12:
            out[n] = {e: p[e] + miss[e] for e in ("rise", "fall")}
            continue
        slope = {e: miss[e] / (h0 - T_CK / 2) for e in ("rise", "fall")}
        k = slope["fall"] - slope["rise"]
        h = (h0 + k * T_CK / 2) / (1 + k)
        out[n] = {e: p[e] + slope[e] * (h - T_CK / 2) for e in ("rise", "fall")}
    return out


def deskew_slots(codes: list[int], slot) -> list[float]:
    """Start times of each code's slot, s: the first at T_CK0, then slot(code) each."""
    starts, t = [], T_CK0
    for c in codes:
        starts.append(t)
        t += slot(c)
    return starts + [t]


T_DSK_RISE = 500e-12          # s: in's rising edge this long after the code step, the fall 500 ps later: the
                              # code lines settle (code 63 at tt: 1317 ps at 100 ps, 1434.78 at 400 ps, 1434.85
                              # at 1.2 ns, scratch runs; 500 ps leaves margin for the slow corner)
T_DSK_RISE_LOW = 200e-12      # s: the same after a code step that flips only bits 0 and 1 (DESKEW_LOW_BITS), 48
                              # of the sweep's 63: their lines settle sooner. Sweeps in Gray order with 200 ps after
                              # every step, against the natural order with 500 ps (CI run of 1f9dd23, scratch runs,
                              # rising delays): after a step of bit 0 or 1 alone 0.006 ps at tt and 0.017 at slow at
                              # most; of bit 2 up to 0.5 ps at tt and 7.6 at slow, of bit 5 21 ps at tt and 53 at
                              # slow. The sweep keeps the natural order: in Gray order with 500 ps after the other
                              # steps code 48 (after 16) moved 0.22 ps and code 32 (after 33) 0.18 at slow, where
                              # 500 ps after a step of several high bits is not quite settled. In the natural order
                              # with 200 ps after the 48 steps of bits 0 and 1 alone and the 100 ps margin, every
                              # code's delays within 0.006 ps of the run before at tt, slow and fast
DESKEW_LOW_BITS = 0b000011    # the code bits whose step alone takes T_DSK_RISE_LOW
TMAX_DSK = 8e-12              # s: against 5 ps the deskew line's delays moved 0.7..0.9 ps; at 20 ps they moved
                              # 4.2..7.7 ps and the steps spread from 10.3..11.8 to 8.7..12.2 ps (scratch runs, tt)
DESKEW_PILOT_SLOT = 3.2e-9    # s a code in the pilot: longer than 500 ps + the slowest delay (2 ns, slow) + 500 ps
DESKEW_MARGIN = 0.1e-9        # s added to each sweep slot beyond T_DSK_RISE + the pilot's delay (the delay's
                              # bow against code: within 1 ps of the straight line). in's crossing comes 58 / 70 /
                              # 87 ps (fast / tt / slow) after its source's edge starts, so the last output edge is
                              # out 42 / 30 / 12.5 ps before the next code step (130 / 130 / 113 with 200 ps), which
                              # cannot move an edge already out; an edge that leaves its slot fails the run
                              # (deskew_edges)


def deskew_rises(codes: list[int]) -> list[float]:
    """in's rise after each slot's code step, s: T_DSK_RISE_LOW where the step from the code before flips only
    bits of DESKEW_LOW_BITS, else (and in the first slot, whose code holds from t = 0) T_DSK_RISE."""
    return [T_DSK_RISE if i == 0 or (codes[i - 1] ^ c) & ~DESKEW_LOW_BITS else T_DSK_RISE_LOW
            for i, c in enumerate(codes)]


def deskew_sweep_plan(late) -> tuple[list[int], list[float], list[float]]:
    """The sweep's slots from the pilot's late = (code 0, code 63) of the later of cke's fall and cko's rise after
    in's fall, s: (codes 0..N_DESKEW-1, in's rise in each slot after its start (deskew_rises), the slots' starts
    and the end). A slot: the code step, in's rise, its fall UI after that, late straight between the pilot's
    codes, DESKEW_MARGIN."""
    codes = list(range(N_DESKEW))
    rises = deskew_rises(codes)
    starts = deskew_slots(codes, lambda c: rises[c] + UI + late[0] + (late[1] - late[0]) * c / 63 + DESKEW_MARGIN)
    return codes, rises, starts


def write_deskew_deck(path: pathlib.Path, header: str, netlist: str, vdd: float, codes: list[int],
                      starts: list[float], wrfile: str, ck_wire: str, rises: list[float] = None) -> None:
    """vupe_deskew through kit inverters, loaded as in vupe_rx, one clock pulse a code: codes[i] steps in at
    starts[i] (kit inverters on the code pins), in rises rises[i] later (T_DSK_RISE each where not given)
    and falls UI after that; the next slot starts once both edges are out at cke and cko (run's sweep
    sizes the slots from the pilot, deskew_sweep_plan)."""
    rises = [T_DSK_RISE] * len(codes) if rises is None else list(rises)
    if len(rises) != len(codes) or len(starts) != len(codes) + 1:
        raise ValueError(f"{len(codes)} codes, {len(rises)} rises and {len(starts)} starts (codes + 1)")
    pts = [(0.0, 0.0)]
    for t, d in zip(starts[:-1], rises):
        r = t + d
        pts += [(r, 0.0), (r + T_EDGE, vdd), (r + UI, vdd), (r + UI + T_EDGE, 0.0)]
    body = " ".join(f"{t:.5e} {v:.4f}" for t, v in pts)
    natural = list(codes) == list(range(codes[0], codes[0] + len(codes)))
    what = f"codes {codes[0]}..{codes[-1]}" if natural else f"codes {' '.join(map(str, codes))}"
    L = [f"* Vupe model block run: deskew delay of {what} ({len(codes)} codes), "
         "one clock pulse a code", *_includes(header, netlist, []),
         "", "* ---- Sources ----", f"vdd vdd 0 {vdd}", f"vsrc src 0 pwl({body})",
         *code_sources("k", starts[:-1], codes, 6, vdd, "vdd", "ck"),
         "", "* ---- Circuit ----",
         "* in: source -> inv_4 -> inv_4 (a full-swing clock as the clock receiver gives), 10 fF of wire",
         "xb1 srcb src vdd 0 sg13g2_inv_4", "xb2 in srcb vdd 0 sg13g2_inv_4", "xcin in 0 cparasitic c=10f",
         "xdut in k0 k1 k2 k3 k4 k5 cke cko vdd 0 vupe_deskew",
         "* loads as in vupe_rx: each output on one vupe_slicer's clock pin and its wire; the slicers'",
         "* inputs held low (a steady decision), ref from vupe_refdiv, trim code 16 from kit tie cells",
         "xref mid vdd 0 vupe_refdiv", "xtin slo vdd 0 sg13g2_tielo", "xtih shi vdd 0 sg13g2_tiehi",
         "xse slo mid cke slo slo slo slo shi qe qeb vdd 0 vupe_slicer",
         "xso slo mid cko slo slo slo slo shi qo qob vdd 0 vupe_slicer",
         f"xce cke 0 cparasitic c={ck_wire}", f"xco cko 0 cparasitic c={ck_wire}"]
    L += _analysis(starts[-1], wrfile, ["v(in)", "v(cke)", "v(cko)"], TMAX_DSK)
    path.write_text("\n".join(L) + "\n")


SLICER_SEARCH = {0: (-80e-3, -5e-3), 16: (-10e-3, 10e-3), 31: (5e-3, 80e-3)}   # V: vd brackets (vupe_slicer's
# header, no mismatch: codes 0 / 16 / 31 at -20.8 / +1.7 / +23.9 mV tt, -18.9 / +1.8 / +19.6 slow,
# -25.0 / +2.9 / +30.8 fast); a threshold at a bracket's edge fails the run
SLICER_RES = 0.2e-3           # V: bisection stops when the bracket is narrower (each threshold to 0.1 mV)
SLICER_TSTEP_PS = 10          # ps: each trial's output step, which is also its largest step (ngspice takes tstep
                              # where .tran gives none; .option interp writes points only up to about 0.66 ns when
                              # a larger one is given, scratch run). 10 ps against 5: the same 25 decisions, every
                              # threshold the same to the printed digit at tt, slow and fast, 23.5 against 36.7
                              # thousand Newton iterations at tt (CI run of 1f9dd23's decks, scratch runs); 25 ps
                              # moved the thresholds of codes 16 and 31 at tt by one bisection step (0.16 mV). It
                              # must divide tdck and the read instant tdck + nbis tper - tpre (20 ps does not)
SLICER_TIMES_PS = dict(tper=1000, tdck=100, tck_r=40, tck_hi=500, tpre=50)   # the trial's clock and read, ps
SLICER_NBIS = 2               # the decision read is the second


def _slicer_bench_source():
    """The slicer bench's source impedance of in (bench/slicer.sp: .param rin_w, rin_l, cin_w, cin_l)."""
    text = (ROOT / "bench" / "slicer.sp").read_text()
    got = {k: re.search(rf"\b{k}\s*=\s*(\S+)", text) for k in ("rin_w", "rin_l", "cin_w", "cin_l")}
    if not all(got.values()):
        raise ValueError("bench/slicer.sp: rin_w, rin_l, cin_w or cin_l not found")
    return {k: m.group(1) for k, m in got.items()}


def slicer_params() -> str:
    """The slicer deck's .param line: the trial's times (SLICER_TIMES_PS) and its output step SLICER_TSTEP_PS.
    ValueError where the step does not divide the first clock edge or the read instant (q is read at the one
    output point within 0.4 tstep of it)."""
    t, h = SLICER_TIMES_PS, SLICER_TSTEP_PS
    read = t["tdck"] + SLICER_NBIS * t["tper"] - t["tpre"]
    if t["tdck"] % h or read % h:
        raise ValueError(f"slicer deck: a {h} ps step does not divide tdck {t['tdck']} ps or the read at {read} ps")
    return (f".param tper = {t['tper']}p tdck = {t['tdck']}p tck_r = {t['tck_r']}p tck_hi = {t['tck_hi']}p "
            f"tstep = {h}p tpre = {t['tpre']}p nbis = {SLICER_NBIS}")


def write_slicer_deck(path: pathlib.Path, header: str, netlist: str, vdd: float) -> None:
    """vupe_slicer thresholds at trim codes 0, 16, 31 by bisection on vd (in = vdd/2 + vd); prints
    thr_cC_v (V) and thr_cC_in_range (0/1) for each code."""
    src = _slicer_bench_source()
    L = [f"* Vupe model block run: vupe_slicer threshold at trim codes {list(TRIM_CODES)} by bisection",
         *_includes(header, netlist, []), SOLVER,
         slicer_params(),
         ".csparam tper = {tper}", ".csparam tdck = {tdck}", ".csparam tstep = {tstep}",
         ".csparam tpre = {tpre}", ".csparam nbis = {nbis}",
         "* output points at multiples of tstep, so that q is read at exactly tpre before a clock edge",
         ".option interp",
         "", "* ---- Sources ----", f"vdd vdd 0 {vdd}", f"vin vin_s 0 {vdd / 2}",
         "vck ck_s 0 pulse(0 {vdd} {tdck} {tck_r} {tck_r} {tck_hi - tck_r} {tper})",
         *[f"vtc{b} tc{b} 0 0" for b in range(5)],
         "", "* ---- Circuit ----",
         "* in: the lane's source impedance as the slicer bench has it (a kit rppd, about 50 ohm, and",
         "* about 150 fF of kit MIM)",
         f"xrin vin_s in 0 rppd w={src['rin_w']} l={src['rin_l']}",
         f"xcin in 0 cap_cmim w={src['cin_w']} l={src['cin_l']}",
         "xref ref vdd 0 vupe_refdiv",
         "xck1 ck_b ck_s vdd 0 sg13g2_inv_2", "xck2 clk ck_b vdd 0 sg13g2_inv_4",
         *[f"xtb{b} t{b} tc{b} vdd 0 sg13g2_buf_1" for b in range(5)],
         "xdut in ref clk t0 t1 t2 t3 t4 q qb vdd 0 vupe_slicer",
         "* next stage as in the slicer bench: a kit flip-flop on q, a kit inverter on qb",
         "xff q_r ck_b q vdd vdd 0 sg13g2_dfrbpq_1", "xlqb qb_l qb vdd 0 sg13g2_inv_1",
         "", "* ---- Analysis ----", ".control", "op", "let vdd0 = v(vdd)", "let vcm0 = v(ref)",
         "set s_vdd = \"$&vdd0\"", "set s_vcm = \"$&vcm0\"", "destroy all", "setplot const",
         "let vddv = $s_vdd", "let vcm = $s_vcm", "let vh = vddv/2", "let tstop_bis = tdck + nbis*tper"]
    for code in TRIM_CODES:
        lo, hi = SLICER_SEARCH[code]
        for b in range(5):
            L.append(f"alter vtc{b} dc = {vdd if (code >> b) & 1 else 0.0}")
        L += [f"let lo = {lo}", f"let hi = {hi}", f"while hi - lo gt {SLICER_RES}",
              "  let mid = (lo + hi)/2", "  let vinv = vcm + mid", "  alter vin dc = $&vinv",
              "  tran $&tstep $&tstop_bis",
              "  let ts = tdck + nbis*tper - tpre",
              "  let win = (time gt ts - 0.4*tstep)*(time lt ts + 0.4*tstep)",
              "  let qhi = vecmax((v(q) gt vh)*win)", "  set s_qhi = \"$&qhi\"", "  destroy all",
              "  setplot const", "  let qhic = $s_qhi",
              "  if qhic gt 0.5", "    let hi = mid", "  else", "    let lo = mid", "  end", "end",
              f"let thr{code} = (lo + hi)/2",
              f"let inr{code} = (lo gt {lo + 2 * SLICER_RES})*(hi lt {hi - 2 * SLICER_RES})",
              f"echo \"thr_c{code}_v = $&thr{code}\"", f"echo \"thr_c{code}_in_range = $&inr{code}\""]
    L += ["rusage", "rusage totiter", "quit", ".endc", ".end"]
    path.write_text("\n".join(L) + "\n")


# The aperture deck's input is the received signal's own step, not a bench step: the lane's step response at the
# slicer's input at this corner (received_step: the pulse decks' one-minus-zero records of one code summed over a
# run of ones, from -A to +A about vref, A its settled level), rising and mirrored falling, as a PWL source behind
# the slicer bench's source impedance; the clock's delay is bisected to where the second decision flips. The
# polarity lags depend on the step (scratch runs of the earlier deck at tt, 2026-12-21, schematic, rise / fall):
# 98.2 / 73.3 ps with 10 ps steps of +-100 mV, 103.5 / 72.2 ps with 100 ps ramps of +-200 mV, 105.8 / 69.8 ps with
# 180 ps ramps of +-400 mV, 119.5 / 44.2 ps with 10 ps steps of +-400 mV: the split grows with the swing and
# shrinks with the edge's time, so the step of the corner's own received signal is the one to measure it with.
# (Those runs, and the CI run of d73cf95, read q from a window of output points that the 5 ps grid could leave
# empty: docs/failures/aperture-read-window.md, with the lags read again.) Cost of one deck (9 trials, scratch
# runs on the CI run's steps, 2026-12-21, Newton iterations): about 40 thousand with a PWL point every 5 ps
# and a tenth transient for the lag; 22 thousand with the knots and the lag from the last trial, its lags
# within 0.12 ps of the first's (read interpolated in both) at slow, tt and fast; the repeat on 7 trials, 20 to
# 23 thousand on the chosen code's step (more knots), its lags within 0.11 ps of the whole bracket's but at tt's
# falling step, 0.92 ps: one bisection step, the flip on a trial's clock (q 2.8 mV there, not decided). A set at
# slow (bench model, build/cost-model-slow): the four decks 87.0 thousand against 161.1, the set 385 against 459.
APERTURE_T_X = 1.6e-9         # s: the input step's crossing of vref (after the first clock edge, before the third)
APERTURE_SEARCH = (-0.45e-9, 0.05e-9)   # s: the second clock edge's source crossing against APERTURE_T_X, bracket
                              # (the flip came 70 to 170 ps after the clock pin's crossing at tt, 160 at slow)
APERTURE_REFINE_S = 125e-12   # s: the bracket of a repeat on another code's step about the earlier flip
                              # (aperture_bracket: 7 trials, not 9, on the whole bracket's own grid; the flip
                              # moved 13 / 17 ps at slow from code 8's step to code 4's, 7 / 11 at tt to code 6's,
                              # 3 / 1 at fast to code 4's, rise / fall); a flip at its edge runs the whole again
APERTURE_RES = 1e-12          # s: bisection stops when the bracket is narrower
APERTURE_PRE_S = 0.4e-9       # s: the step's record kept before its crossing (flat at -A before it, within 2 %)
APERTURE_POST_S = 1.5e-9      # s: and after it (the deck reads the decision 1 ns after the crossing at most)
APERTURE_PWL_TOL = 0.5e-3     # V: the PWL's knots (pwl_knots) stay within this of the record's every sample
APERTURE_READ_S = 50e-12      # s: a trial's decision read this long before its third clock edge starts, and
                              # its transient stopped two steps after (near the flip q settles only after the
                              # clock's fall: at slow 700 to 800 ps after its second rising edge, scratch)


def received_step(pulse: dict, dt: float, t0: float) -> tuple[np.ndarray, np.ndarray, float]:
    """The lane's received step at the slicer's input from one code's one-minus-zero records pulse = {"ui0": p0,
    "ui1": p1} (V, every dt from t0 after their bit's UI start; a record is one bit's whole deviation from its
    background, so a run of ones settles to a level that repeats every UI above the zeros' level):
        S(t) = sum_k p_(k mod 2)(t - k UI)   (a run of ones from an even UI),
        A = max of S over its last UI / 2    (the run's top: a pulse-width-shaped run of ones dips in each UI's
                                              complement, where S can lie below the zeros' level, and where in
                                              the UI the record's last sample falls moves with the transmitter's
                                              latency),
        v(t) = S(t) - A                      (from -A, the zeros' level, up through 0 to the edge's first top)
                                             up to v's first rising crossing of 0 (the main edge), and after it
                                             the running maximum of S(t) - A: the edge held at its top.
    S is the run's deviation from the zeros' background, which has its own complement at the same instants, so S
    swings once a UI (-244 to +849 mV at tt on code 8, -73 to +843 mV at ss, 1.14 V, -20 C); a step that followed
    it would cross ref again about 260 ps after its edge, where the slicer at the cold corner is still deciding
    (its rising step's lag 208 ps there), and the falling step's flip then left its bracket (bench lane at ss,
    1.14 V, -20 C on 196abb8; docs/failures/received-step-rebound.md). The aperture decks time the
    decision against one edge, so the step holds the edge's top instead.
    Returns (tau, v, A): tau (s) against v's first rising crossing of 0 (the records' precursors are within a few %
    of A), v (V), A (V). ValueError for a run of ones whose top does not lie above the zeros' level, records
    shorter than a UI, or records that never cross."""
    p0, p1 = (np.asarray(pulse[u], dtype=float) for u in ("ui0", "ui1"))
    n = min(p0.size, p1.size)
    ui = int(round(UI / dt))
    S = np.zeros(n)
    for k in range(int(math.ceil(n / ui)) + 1):
        sh = k * ui
        if sh >= n:
            break
        S[sh:] += (p0 if k % 2 == 0 else p1)[:n - sh]
    if n < ui:
        raise ValueError(f"received step: records of {n} samples hold no UI of {ui}")
    A = float(np.max(S[-ui:])) / 2
    if not A > 0:
        raise ValueError(f"received step: a run of ones tops out {2 * A * 1e3:.1f} mV from the zeros' level, not above it")
    v = S - A
    up = np.flatnonzero((v[:-1] <= 0) & (v[1:] > 0))
    if not up.size:
        raise ValueError("received step: it never crosses vref")
    i = int(up[0])
    t_x = t0 + dt * (i + (0 - v[i]) / (v[i + 1] - v[i]))
    v[i + 1:] = np.maximum.accumulate(v[i + 1:])              # the edge held at its top (docstring)
    return t0 + dt * np.arange(n) - t_x, v, A


def pwl_knots(t, v, tol: float) -> np.ndarray:
    """Indices of the samples (t, v) kept as a PWL's knots: the first, the last, and greedily the farthest
    sample from the last knot whose straight line to it stays within tol (V) of every sample between. The
    record is straight between its samples, so the PWL through the knots is within tol of it everywhere."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size or not np.all(np.diff(t) > 0) or not np.all(np.isfinite(v)):
        raise ValueError("pwl_knots: needs two or more finite samples on rising times")
    if not tol > 0:
        raise ValueError(f"pwl_knots: tolerance must be positive, got {tol!r}")
    knots, i, n = [0], 0, t.size
    while i < n - 1:
        j = i + 1
        while j + 1 < n:
            k = j + 1
            line = v[i] + (v[k] - v[i]) * (t[i + 1:k] - t[i]) / (t[k] - t[i])
            if np.max(np.abs(v[i + 1:k] - line)) > tol:
                break
            j = k
        knots.append(j)
        i = j
    return np.array(knots)


def aperture_bracket(flip_s: float, width: float = APERTURE_REFINE_S) -> tuple[float, float]:
    """The bracket (against APERTURE_T_X, s) of a repeat whose flip is expected near an earlier one's
    (flip_s, reduce_aperture's "flip"): `width` wide (the whole bracket over a power of 2), its ends on
    multiples of width / 4 from the whole bracket's start, the flip within width / 8 of its middle, inside
    APERTURE_SEARCH. Its bisection ends on the whole bracket's own final interval, so a flip inside it
    gives the lag the whole bracket gives."""
    s0, s1 = APERTURE_SEARCH
    n = (s1 - s0) / width
    if not (n >= 1 and abs(n - 2 ** round(math.log2(n))) < 1e-9):
        raise ValueError(f"aperture: a repeat's bracket {width} s is not the whole {s1 - s0} s over a power of 2")
    if not s0 < flip_s < s1:
        raise ValueError(f"aperture: the earlier flip {flip_s * 1e12:.1f} ps is outside the bracket {APERTURE_SEARCH} s")
    u = width / 4
    k = min(max(round((flip_s - s0) / u) - 2, 0), round((s1 - s0 - width) / u))
    return s0 + k * u, s0 + k * u + width


def write_aperture_deck(path: pathlib.Path, header: str, netlist: str, vdd: float, step: tuple, edge: str,
                        search: tuple = APERTURE_SEARCH) -> None:
    """vupe_slicer's aperture lag for one polarity (edge "rise" or "fall"): in follows the received step (tau, v)
    of received_step (mirrored for "fall") about ref through the lane's source impedance, crossing ref at
    APERTURE_T_X, a PWL on the record's knots (pwl_knots, APERTURE_PWL_TOL); bisection on the clock's delay,
    within `search` (the second clock edge's source crossing against APERTURE_T_X, s), to where the second
    decision flips (q read APERTURE_READ_S before the third clock edge, interpolated: not a window of
    output points, which the 5 ps output grid can leave empty); prints ap_EDGE_s (in's crossing
    of ref at the flip after clk's second rising vdd/2 crossing, s; measured in the last trial, which is
    within APERTURE_RES / 2 of the flip, and moved to the flip by the clock's shift), ap_EDGE_flip_s (the
    flip's source crossing against APERTURE_T_X, s) and ap_EDGE_in_range (0/1)."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if not APERTURE_SEARCH[0] <= search[0] < search[1] <= APERTURE_SEARCH[1]:
        raise ValueError(f"aperture: bracket {search} s is not within {APERTURE_SEARCH} s")
    tau, v = np.asarray(step[0], dtype=float), np.asarray(step[1], dtype=float)
    sign = 1.0 if edge == "rise" else -1.0
    keep = (tau > -APERTURE_PRE_S) & (tau < APERTURE_POST_S)
    t_rec = np.concatenate([[-APERTURE_PRE_S], tau[keep]])
    v_rec = sign * np.concatenate([[np.interp(-APERTURE_PRE_S, tau, v)], v[keep]])
    k = pwl_knots(t_rec, v_rec, APERTURE_PWL_TOL)
    pts = [(0.0, -abs(v_rec[0]) if edge == "rise" else abs(v_rec[0]))] + \
        list(zip(APERTURE_T_X + t_rec[k], v_rec[k]))
    pwl = " ".join(f"{t:.5e} {x:.5f}" for t, x in pts)
    src = _slicer_bench_source()
    lo, hi = (APERTURE_T_X + x for x in search)
    early_q = 1 if edge == "rise" else 0      # a clock late enough sees the step (q = early_q); an early one not
    L = [f"* Vupe model block run: vupe_slicer aperture lag, {edge} of the received step (decision instant after its "
         f"clock pin's crossing); {len(pts)} PWL knots within {APERTURE_PWL_TOL * 1e3:.2f} mV of the record",
         *_includes(header, netlist, []), SOLVER,
         f".param tper = 1n tck_r = 40p tck_hi = 500p tstep = 5p tpre = {APERTURE_READ_S * 1e12:.0f}p nbis = 2",
         ".csparam tper = {tper}", ".csparam tck_r = {tck_r}", ".csparam tck_hi = {tck_hi}", ".csparam tstep = {tstep}",
         ".csparam tpre = {tpre}", ".csparam nbis = {nbis}", ".option interp",
         "", "* ---- Sources: in = ref's level + the received step (two sources in series) ----", f"vdd vdd 0 {vdd}",
         f"vcmsrc vin_m 0 dc {vdd / 2}", f"vin vin_s vin_m pwl({pwl})",
         f"vck ck_s 0 pulse(0 {vdd} 0.1n {{tck_r}} {{tck_r}} {{tck_hi - tck_r}} {{tper}})",
         "", "* ---- Circuit (as the slicer deck, trim code 16 from kit tie cells) ----",
         f"xrin vin_s in 0 rppd w={src['rin_w']} l={src['rin_l']}",
         f"xcin in 0 cap_cmim w={src['cin_w']} l={src['cin_l']}",
         "xref ref vdd 0 vupe_refdiv",
         "xck1 ck_b ck_s vdd 0 sg13g2_inv_2", "xck2 clk ck_b vdd 0 sg13g2_inv_4",
         "xtlo tlo vdd 0 sg13g2_tielo", "xthi thi vdd 0 sg13g2_tiehi",
         "xdut in ref clk tlo tlo tlo tlo thi q qb vdd 0 vupe_slicer",
         "xff q_r ck_b q vdd vdd 0 sg13g2_dfrbpq_1", "xlqb qb_l qb vdd 0 sg13g2_inv_1",
         "", "* ---- Analysis ----", ".control", "op", "let vcm0 = v(ref)", "set s_vcm = \"$&vcm0\"",
         "destroy all", "setplot const", f"let vddv = {vdd}", "let vcm = $s_vcm", "let vh = vddv/2",
         "alter vcmsrc dc = $&vcm",
         # the source edge that starts the second clock period crosses at tdck + tck_r/2 + tper
         f"let lo = {lo:.6e} - tper - tck_r/2", f"let hi = {hi:.6e} - tper - tck_r/2",
         "let lo0 = lo", "let hi0 = hi", "set s_ap = \"-1\"",   # -1 s unless measured
         f"while hi - lo gt {APERTURE_RES}",
         "  let mid = (lo + hi)/2",
         f"  let last = (hi - lo) le {2 * APERTURE_RES}",     # this trial halves the bracket below APERTURE_RES
         "  alter @vck[pulse] = [ 0 $&vddv $&mid $&tck_r $&tck_r $&tck_hi $&tper ]",
         "  let ts = mid + nbis*tper - tpre",
         "  let tstop_ap = ts + 2*tstep",
         "  tran $&tstep $&tstop_ap",
         "  meas tran qts find v(q) at=$&ts",
         "  let qhi = qts gt vh", "  set s_qhi = \"$&qhi\"",
         "  if last gt 0.5",
         "    meas tran tck2 when v(clk)=$&vh rise=2",
         f"    meas tran tin when v(in)=$&vcm {edge}=1",
         "    let apt = tin - tck2", "    set s_ap = \"$&apt\"",
         "  end",
         "  destroy all",
         "  setplot const", "  let qhic = $s_qhi",
         f"  if qhic eq {early_q}", "    let hi = mid", "  else", "    let lo = mid", "  end", "end",
         f"let inr_{edge} = (lo gt lo0 + {2 * APERTURE_RES})*(hi lt hi0 - {2 * APERTURE_RES})",
         # the last trial's clock was mid; the flip's is (lo + hi)/2, its clock pin that much later
         f"let ap_{edge} = $s_ap - ((lo + hi)/2 - mid)",
         f"let flip_{edge} = (lo + hi)/2 + tper + tck_r/2 - {APERTURE_T_X:.6e}",
         f"echo \"ap_{edge}_s = $&ap_{edge}\"", f"echo \"ap_{edge}_flip_s = $&flip_{edge}\"",
         f"echo \"ap_{edge}_in_range = $&inr_{edge}\"",
         "rusage", "rusage totiter", "quit", ".endc", ".end"]
    path.write_text("\n".join(L) + "\n")


def reduce_aperture(text: str, log=print, shape: int = None, amp: float = float("nan")) -> dict:
    """The slicer's aperture lags (s): dict(rise, the rising step's (in crossing ref upwards at the flip,
    after the clock pin's vdd/2 crossing), fall, the falling step's, mean, their mean, flip, dict(rise, fall)
    of each flip's source crossing against APERTURE_T_X (s)); ValueError for a flip at the edge of its
    bracket or a lag outside 0..400 ps."""
    names = ["ap_rise_s", "ap_fall_s", "ap_rise_in_range", "ap_fall_in_range", "ap_rise_flip_s", "ap_fall_flip_s"]
    a = parse_figures(text, names)
    for e in ("rise", "fall"):
        if a[f"ap_{e}_in_range"] != 1:
            raise ValueError(f"aperture: the {e} step's flip is at the edge of its bracket")
        if not 0.0 < a[f"ap_{e}_s"] < 400e-12:
            raise ValueError(f"aperture: the {e} step's lag {a[f'ap_{e}_s'] * 1e12:.1f} ps is outside 0..400 ps")
        if not APERTURE_SEARCH[0] < a[f"ap_{e}_flip_s"] < APERTURE_SEARCH[1]:
            raise ValueError(f"aperture: the {e} step's flip {a[f'ap_{e}_flip_s'] * 1e12:.1f} ps is outside "
                             f"{APERTURE_SEARCH} s")
    lag = dict(rise=a["ap_rise_s"], fall=a["ap_fall_s"], mean=(a["ap_rise_s"] + a["ap_fall_s"]) / 2,
               flip=dict(rise=a["ap_rise_flip_s"], fall=a["ap_fall_flip_s"]))
    log(f"aperture: the slicer decides on in {lag['rise'] * 1e12:.1f} ps (rising step) and "
        f"{lag['fall'] * 1e12:.1f} ps (falling) after its clock pin's vdd/2 crossing (steps of "
        f"the received step of code {shape}, +-{amp * 1e3:.0f} mV about ref); mean lag {lag['mean'] * 1e12:.1f} ps")
    return lag


def edge_in_range(text: str, edge: str) -> bool:
    """Whether one aperture deck's log (edge "rise" or "fall") has its flip inside its bracket: the deck's
    ap_EDGE_in_range, 1 inside and 0 at an edge. ValueError for another edge, a missing or garbled figure, or
    one other than 0 or 1."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"aperture: edge {edge!r} is not rise or fall")
    got = parse_figures(text, [f"ap_{edge}_in_range"])[f"ap_{edge}_in_range"]
    if got not in (0.0, 1.0):
        raise ValueError(f"aperture: ap_{edge}_in_range = {got} is neither 0 nor 1")
    return got == 1.0


# ---------------------------------------------------------------------------------------------------
# Reductions


def background(t, y, t_a, period=T_CK, dt=DT_S, periods=BG_PERIODS):
    """A background's template: y over one period from t_a, sampled every dt, the mean of `periods`
    consecutive periods (V):  tpl(x) = mean_m y(t_a + m period + x),  m = 0 .. periods - 1."""
    x = dt * np.arange(int(round(period / dt)))
    return np.mean([measure.sample(t, y, t_a + m * period + x) for m in range(periods)], axis=0)


def against_background(t, y, times, t_a, tpl, period=T_CK, dt=DT_S):
    """y(times) - bg(times), bg the template tpl (from t_a) repeated with its period (V):
        bg(x) = tpl((x - t_a) mod period), straight lines between its samples."""
    phase = np.mod(np.asarray(times) - t_a, period)
    return measure.sample(t, y, times) - np.interp(phase, dt * np.arange(tpl.size), tpl, period=period)


def event_records(t, y, events, n, dt=DT_S):
    """The record of each event: n samples every dt from its t0, against the background of the clock
    period from its bg_t, minus the record of the event `prev` (an index into events, earlier in the
    list) where the two overlap (zero outside prev's own record):
        r_e(tau) = y(t0 + tau) - bg(t0 + tau) - r_prev(tau + t0 - t0_prev)
    events: dicts with t0, bg_t (s) and prev (int or None). Returns a list of arrays (V)."""
    out = []
    for i, e in enumerate(events):
        times = e["t0"] + dt * np.arange(n)
        r = against_background(t, y, times, e["bg_t"], background(t, y, e["bg_t"], dt=dt), dt=dt)
        if e["prev"] is not None:
            if not 0 <= e["prev"] < i:
                raise ValueError(f"event {i}: prev {e['prev']!r} is not an earlier event")
            m = int(round((e["t0"] - events[e["prev"]]["t0"]) / dt))
            if m <= 0:
                raise ValueError(f"event {i} does not start after its prev")
            if m < n:
                r = r.copy()
                r[:n - m] -= out[e["prev"]][m:]
        out.append(r)
    return out


def check_record(r, head, what, dt=DT_S, head_fraction=QUIET_FRACTION, step=False):
    """A record must be quiet over its head check (the slice `head` of sample indices: |r| <=
    head_fraction * max |r|) and over its last UI (|r| <= QUIET_FRACTION * max |r|; for a step record,
    step=True, settled: |r - r_end| <= QUIET_FRACTION * max |r|, r_end its last sample, the model's check
    of a step); ValueError naming `what` otherwise, and for a record without a finite response or shorter
    than 2 UI. Returns the two fractions (max |r| over each part / max |r|)."""
    r = np.asarray(r, dtype=float)
    peak = float(np.max(np.abs(r))) if r.size else 0.0
    if not peak > 0 or not np.all(np.isfinite(r)):
        raise ValueError(f"{what}: no response")
    ui_n = int(round(UI / dt))
    if r.size < 2 * ui_n:
        raise ValueError(f"{what}: {r.size} samples, shorter than 2 UI")
    end = r[-1] if step else 0.0
    got = []
    for name, part, frac in (("head", r[head], head_fraction), ("last UI", r[-ui_n:] - end, QUIET_FRACTION)):
        worst = float(np.max(np.abs(part))) if part.size else 0.0
        if worst > frac * peak:
            raise ValueError(f"{what}: {worst * 1e3:.2f} mV over its {name} against a peak of {peak * 1e3:.1f} "
                             f"mV (> {frac:.0%}): the schedule is too short for this corner")
        got.append(worst / peak)
    return tuple(got)


def one_minus_zero(r_one, r_zero):
    """p = (r_one - r_zero) / 2: r_one the isolated one against its zeros background, r_zero the
    isolated zero against its ones background (V)."""
    r_one, r_zero = np.asarray(r_one, dtype=float), np.asarray(r_zero, dtype=float)
    if r_one.shape != r_zero.shape:
        raise ValueError(f"records of unequal length {r_one.shape} and {r_zero.shape}")
    return (r_one - r_zero) / 2


def reduce_pulses(t, y, sched, rec, dt=DT_S, t0=PULSE_T0_S):
    """The pulse deck's waveform y = v(rxin) - v(vref) (V) at the times t (s) to the bit responses
    {code: {"ui0": p, "ui1": p}} of its schedule (pulse_schedule), each sampled every dt from t0 (s, <= 0)
    after its bit's UI start to rec UIs after it, a table of (code, ui, peak_v, asym): asym = max |r_one +
    r_zero| / max |p|, the part of the two records that is not one minus zero (the lane's nonlinearity), and
    the records' margins: dict(pre_v, the largest record level before its bit's UI starts (V); first, the
    largest level at a record's first sample; last_ui and bg, the largest last-UI level and background-repeat
    error; first, last_ui and bg as fractions of their records' peaks). ValueError for a record that is not
    at rest at its first sample (within QUIET_FRACTION of its peak: the model's check of version 2 files)."""
    if not -UI <= t0 <= 0 or abs(t0 / dt - round(t0 / dt)) > 1e-6:
        raise ValueError(f"pulse records from {t0!r} s: not a whole number of samples in -UI..0")
    n = int(round((rec * UI - t0) / dt))
    n_pre = int(round(-t0 / dt))
    evs = [dict(t0=float(t_bit(e["k"])) + t0, bg_t=float(t_bit(e["bg_k"])) - BG_END_S - BG_PERIODS * T_CK,
                prev=e["prev"]) for e in sched["events"]]
    recs = event_records(t, y, evs, n, dt)
    got, pre, first, last, bgs = {}, [], [], [], []
    for e, ev, r in zip(sched["events"], evs, recs):
        what = f"pulse code {e['code']} ui{e['ui']} isolated {e['kind']} (stream bit {e['k']})"
        # the background check (a segment's first event): y over [t_bit - BG_END_S, t_bit - BG_CHECK_S)
        # against the window just before it; the second event's record is checked over its last UI
        gap = np.zeros(0)
        if e["prev"] is None:
            ck = float(t_bit(e["k"])) - BG_END_S + dt * np.arange(int(round((BG_END_S - BG_CHECK_S) / dt)))
            gap = against_background(t, y, ck, ev["bg_t"], background(t, y, ev["bg_t"], dt=dt), dt=dt)
        head, tail = check_record(np.concatenate([gap, r]), slice(0, gap.size), what, dt, BG_FRACTION)
        last.append(tail)
        bgs.append(head)
        peak = float(np.max(np.abs(r)))
        if abs(float(r[0])) > QUIET_FRACTION * peak:
            raise ValueError(f"{what}: {float(r[0]) * 1e3:.2f} mV at its first sample ({t0 * 1e12:.0f} ps) against "
                             f"a peak of {peak * 1e3:.1f} mV (> {QUIET_FRACTION:.0%}): it starts before its record")
        first.append(abs(float(r[0])) / peak)
        pre.append(float(np.max(np.abs(r[:n_pre]))) if n_pre else 0.0)
        if (e["kind"] == "one") != (np.max(r) > -np.min(r)):
            raise ValueError(f"{what}: its record's larger excursion has the wrong sign")
        key = (e["code"], e["ui"], e["kind"])
        if key in got:
            raise ValueError(f"two records of {key}")
        got[key] = r
    pulses, table = {}, []
    for code in sorted({e["code"] for e in sched["events"]}):
        pulses[code] = {}
        for u in (0, 1):
            try:
                r1, r0 = got[(code, u, "one")], got[(code, u, "zero")]
            except KeyError:
                raise ValueError(f"pulse code {code} ui{u}: the schedule lacks a record") from None
            p = one_minus_zero(r1, r0)
            pulses[code][f"ui{u}"] = p
            table.append((code, u, float(np.max(p)), float(np.max(np.abs(r1 + r0)) / np.max(np.abs(p)))))
    return pulses, table, dict(pre_v=max(pre), first=max(first), last_ui=max(last), bg=max(bgs))


def reduce_pw(t, v, sched, vdd, dt=DT_S):
    """The pulse width of each code of a pulse deck's schedule from v = v(driver input) (V) at the times t (s).
    The pulse-width generator sends each bit for PW from its UI's start, then its complement; over each
    segment's background window (BG_PERIODS clock periods ending BG_END_S before its first event: repeated
    zeros for an isolated one, repeated ones for an isolated zero; a whole number of UIs, as many even as odd)
    the complement's share of the time is the mean distance of v from the bit's level, so
        pw = UI (1 - mean over the window of |v - v_bit| / vdd),   v_bit = 0 in zeros, vdd in ones
    (the time from the data edge to the complement edge at vdd/2 for a full-swing notch with edges that are
    alike either side of vdd/2; the notch's equivalent width where it does not reach vdd/2, as at code 8 at
    tt in the pulse decks, scratch run of the block runs, 2026-12-20), pw_s[code] the mean of both backgrounds.
    A code whose complement never leaves the bit's level (its notch lost) comes out at UI: NRZ, which the
    model takes as such (model.neighbour_response). Returns ({code: pw_s}, table of (code, pw_s, pw in zeros,
    pw in ones, reach: the complement's largest excursion as a fraction of vdd, the smaller background's)).
    ValueError for a window not finite, one whose level never comes within 10 % of vdd of the bit's (a
    garbled or swapped record), or a bit with no part of its UI."""
    got, reach = {}, {}
    for e in sched["events"]:
        if e["prev"] is not None:
            continue
        t_b = float(t_bit(e["bg_k"])) - BG_END_S
        t_a = t_b - BG_PERIODS * T_CK
        level = 0 if e["kind"] == "one" else 1
        what = f"pulse width, code {e['code']}, {'zeros' if level == 0 else 'ones'} (before stream bit {e['k']})"
        x = measure.sample(t, v, t_a + dt * np.arange(int(round((t_b - t_a) / dt))))
        if not np.all(np.isfinite(x)):
            raise ValueError(f"{what}: the driver's input is not finite over its window")
        c = np.abs(x - level * vdd) / vdd                      # the distance from the bit's level, 0..1
        if np.min(c) > 0.1:
            raise ValueError(f"{what}: the driver's input never reaches the bit's level ({'0' if level == 0 else 'vdd'}) "
                             f"within 10 % of vdd over its window")
        w = UI * (1.0 - float(np.mean(c)))                   # <= UI: c >= 0
        if not w > 0:
            raise ValueError(f"{what}: pulse width {w * 1e12:.1f} ps: the bit has no part of its UI")
        got.setdefault(e["code"], {})[level] = w
        reach[e["code"]] = min(reach.get(e["code"], 1.0), float(np.max(c)))
    out, table = {}, []
    for code in sorted({e["code"] for e in sched["events"]}):
        both = got.get(code, {})
        if set(both) != {0, 1}:
            raise ValueError(f"pulse width, code {code}: the schedule lacks a background")
        out[code] = (both[0] + both[1]) / 2
        table.append((code, out[code], both[0], both[1], reach[code]))
    return out, table


PW_ORDER_TOL_S = 1e-12    # widths of the lowest and highest codes this close count as one width


def check_pw_order(pw_s: dict) -> None:
    """The highest code's pulse width must not be shorter than the lowest code's (blocks.md: a larger code a
    longer PW): the complement's part measured in place of the bit's shrinks with the code (by about 100 ps
    from code 0 to 15 on the generator as it is), and raises ValueError. Widths within PW_ORDER_TOL_S of
    each other pass: a generator whose code does not move its width (code pins stuck) is measured as it
    is, and its rows and the model judge it. Adjacent codes may step either way (the generator's
    monotonicity is its own bench's row)."""
    codes = sorted(pw_s)
    if len(codes) >= 2 and pw_s[codes[-1]] < pw_s[codes[0]] - PW_ORDER_TOL_S:
        raise ValueError(f"pulse width: code {codes[-1]} ({pw_s[codes[-1]] * 1e12:.1f} ps) is shorter than code "
                         f"{codes[0]} ({pw_s[codes[0]] * 1e12:.1f} ps) at the driver's input")


def check_step_record(r, head, what, dt=DT_S):
    """check_record of a step record (step=True): quiet over its head, settled over its last UI."""
    return check_record(r, head, what, dt, step=True)


def step_against_bit(step, q, dt=DT_S):
    """How far a neighbour's step record S is from its bit record q: max |S(t) - S(t - UI) - q(t)| over q's
    length (S before its record 0, after it its last value) / max |q|. For a linear lane an isolated one
    in zeros is a step up and, a UI later, a step down, so the two records agree."""
    step, q = np.asarray(step, dtype=float), np.asarray(q, dtype=float)
    ui_n = int(round(UI / dt))
    x = np.arange(q.size)
    s_at = lambda i: np.where(i < 0, 0.0, step[np.clip(i, 0, step.size - 1)])   # noqa: E731
    return float(np.max(np.abs(s_at(x) - s_at(x - ui_n) - q)) / np.max(np.abs(q)))


def reduce_xtalk(t, y, sched, rec, step=None, dt=DT_S):
    """The crosstalk deck's y (V) at t (s) to ({"n1": q, "n2": q}, {"n1": S, "n2": S}, dict(last_ui,
    step_last_ui, step_vs_bit)) on each neighbour's time base:
        q = (r_one - r_zero) / 2   rec UIs each, the background the BG_PERIODS clock periods before each bit;
        S = (r_rise - r_fall) / 2  `step` UIs each (the schedule's steps), each step against the background
                                   of the segment before it, minus that segment's bit record where they overlap
    last_ui: the largest last-UI level of a bit record as a fraction of its peak; step_last_ui the same for the
    step records about their last value; step_vs_bit: step_against_bit, the worse neighbour. A schedule without
    steps (or step None) gives S = None. ValueError for a record not quiet over its first HEAD_X_S, not settled
    over its last UI, or a step that does not agree with its bit record within XSTEP_AGREE."""
    n = int(round(rec * UI / dt))
    evs = [dict(t0=float(t_neighbour(e["j"])), bg_t=float(t_neighbour(e["bg_j"])) - BG_PERIODS * T_CK,
                prev=None) for e in sched["events"]]
    recs = event_records(t, y, evs, n, dt)
    head = slice(0, int(round(HEAD_X_S / dt)))
    got, last = {}, []
    for e, r in zip(sched["events"], recs):
        what = f"crosstalk {e['nb']} isolated {e['kind']} (neighbour bit {e['j']})"
        last.append(check_record(r, head, what, dt)[1])
        got[(e["nb"], e["kind"])] = r
    out = {}
    for nb in ("n1", "n2"):
        try:
            out[nb] = one_minus_zero(got[(nb, "one")], got[(nb, "zero")])
        except KeyError:
            raise ValueError(f"crosstalk {nb}: the schedule lacks a record") from None
    margins = dict(last_ui=max(last))
    if step is None or not sched.get("steps"):
        return out, None, margins
    ns = int(round(step * UI / dt))
    if ns < n:
        raise ValueError(f"step records of {step} UI are shorter than the bit records ({rec} UI)")
    sgot, slast = {}, []
    for e in sched["steps"]:
        # r(tau) = y(t0 + tau) - bg(t0 + tau) - r_bit(tau + t0 - t0_bit), r_bit the segment's bit record (zero
        # beyond its own rec UIs), bg that segment's background
        if not 0 <= e["prev"] < len(evs):
            raise ValueError(f"step {e!r}: prev is not a bit record of the schedule")
        t0, bit = float(t_neighbour(e["j"])), evs[e["prev"]]
        m = int(round((t0 - bit["t0"]) / dt))
        if m <= 0:
            raise ValueError(f"step at neighbour bit {e['j']} does not come after its segment's bit")
        r = against_background(t, y, t0 + dt * np.arange(ns), bit["bg_t"],
                               background(t, y, bit["bg_t"], dt=dt), dt=dt)
        if m < n:
            r[:n - m] -= recs[e["prev"]][m:]
        what = f"crosstalk {e['nb']} step {'up' if e['kind'] == 'rise' else 'down'} (neighbour bit {e['j']})"
        slast.append(check_step_record(r, head, what, dt)[1])
        if (e["nb"], e["kind"]) in sgot:
            raise ValueError(f"two records of {what}")
        sgot[(e["nb"], e["kind"])] = r
    steps, agree = {}, []
    for nb in ("n1", "n2"):
        try:
            steps[nb] = one_minus_zero(sgot[(nb, "rise")], sgot[(nb, "fall")])
        except KeyError:
            raise ValueError(f"crosstalk {nb}: the schedule lacks a step record") from None
        check_step_record(steps[nb], head, f"crosstalk {nb} step (rise - fall) / 2", dt)
        a = step_against_bit(steps[nb], out[nb], dt)
        if a > XSTEP_AGREE:
            raise ValueError(f"crosstalk {nb}: its step record and its bit record disagree by {a:.1%} of the bit's "
                             f"peak (> {XSTEP_AGREE:.0%}): S(t) - S(t - UI) is not q")
        agree.append(a)
    margins.update(step_last_ui=max(slast), step_vs_bit=max(agree))
    return out, steps, margins


def crossings(t, v, vth, direction):
    """Times where v crosses vth (direction +1 rising, -1 falling), straight lines between samples:
        t_x = t_k + (vth - v_k) (t_k+1 - t_k) / (v_k+1 - v_k)     (s)"""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("crossings needs two equal 1-D arrays of finite samples, two or more")
    above = v > vth
    k = np.flatnonzero((~above[:-1] & above[1:]) if direction > 0 else (above[:-1] & ~above[1:]))
    return t[k] + (vth - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])



# The neighbours' alignment (the model's xtalk_centre_s): the lane-to-lane skew of +-LANE_SKEW_UI that the model
# searches is centred where the neighbours' UI-start edges coincide with the victim's. They are measured at the
# drivers' last-stage gates (driver_gate_node: n11 of vupe_txdrv, eleven inversions after its input, the last
# node that swings rail to rail, so vdd/2 is its edges' middle): in every lane and neighbour the same
# vupe_txdrv, whose eleven pre-driver stages carry the difference of the two inputs' edge rates (the victim's
# input from vupe_pwgen, the neighbours' from their kit buffers); past the gate each lane has the same last
# stage, the same two resistors and vupe_pad into a line of the one channel_15mm, so the alignment at the pads
# is this one but for the lines' loads on the last stage (the victim's line couples to both neighbours, each
# neighbour's to the victim alone). At the pads themselves no threshold marks an edge: the source termination
# leaves a first step of about half the swing and the line's answer brings the rest about 200 ps later, and a
# short notch reaches the pad only as a runt whose edges overlap the next ones. Each gate is checked to be the
# inverse of its driver's input (inverse_delay) and is timed as vdd - v(gate), the input's polarity.
#   victim:    in a pulse deck's background windows the bit's own edge starts each UI (repeated zeros: falling,
#              the complement ending; repeated ones: rising), so its phase on the UI grid of the time base,
#                  phi_v = (t_x - T_REF) mod UI,   the circular mean over the edges of each kind;
#   neighbour: in the crosstalk deck each neighbour's step up and step down at its bit j's UI start,
#                  d_n = t_x - t_neighbour(j)      (its launch to its driver's gate, each kind);
#   centre:    the lag (neighbour bit k's UI start after victim bit k's, the model's xtalk_lag_s base) at which
#              the two meet:  lag = phi_v - d_n (mod UI), each kind apart, then their mean, taken within half a
#              UI of XTALK_LAG_S.
def circular_mean(x, period):
    """The circular mean of the values x on a circle of `period`, in [0, period); ValueError for no values or
    values spread so evenly that no mean direction exists."""
    x = np.asarray(x, dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise ValueError("circular mean of no values or of values not finite")
    z = np.mean(np.exp(2j * np.pi * x / period))
    if abs(z) < 0.5:
        raise ValueError(f"phases spread over the circle (resultant {abs(z):.2f}): no one phase")
    return float((np.angle(z) / (2 * np.pi) * period) % period)


def victim_edge_phase(t, v, sched, vdd) -> dict:
    """The victim's UI-start (data) edge phases in v (V; its driver's input, or vdd - its last-stage gate, which
    reduce_pulse_deck gives) in a pulse deck's schedule: {code: {"rise": phi, "fall": phi}}, s in [0, UI), each
    the circular mean of that kind's crossings of vdd/2 (the comment above). In a segment's background window a
    bit's own edge starts each UI whose notch reaches vdd/2: falling in repeated zeros (the complement ending),
    rising in repeated ones; the other direction there is the complement's edge, not used. Only those windows
    give a phase: a UI-start edge exists only between two equal bits, after the first one's complement. Where a
    code's notches of one polarity never reach vdd/2 (a complement the driver swallows), that direction has no
    UI-start edge at all, and the code's dict holds the other kind alone: an isolated bit's edges are then
    complement edges (the rise of an isolated one starts at the complement of the zero before it, UI - PW early;
    the edge after it is its own complement, PW late), not data edges. ValueError for a code with neither kind."""
    got = {}
    for e in sched["events"]:
        if e["prev"] is not None:
            continue
        t_b = float(t_bit(e["bg_k"])) - BG_END_S
        t_a = t_b - BG_PERIODS * T_CK
        zeros = e["kind"] == "one"                                # an isolated one sits in zeros
        m = (t >= t_a) & (t <= t_b)
        x = crossings(t[m], v[m], vdd / 2, -1 if zeros else +1) if np.count_nonzero(m) > 1 else np.array([])
        got.setdefault(e["code"], {"rise": [], "fall": []})["fall" if zeros else "rise"].extend((x - T_REF) % UI)
    out = {}
    for code, kinds in got.items():
        if not (kinds["rise"] or kinds["fall"]):
            raise ValueError(f"victim edge phase, code {code}: no UI-start edge of either kind at the driver's "
                             "input (in repeated bits no notch reaches vdd/2)")
        out[code] = {k: circular_mean(x, UI) for k, x in kinds.items() if x}
    return out


def neighbour_edge_delay(t, waves: dict, sched, vdd) -> dict:
    """Each neighbour's delay from its bit's UI start (t_neighbour(j)) to its driver's vdd/2 crossing at its
    steps in the crosstalk deck's schedule: {"n1": {"rise": s, "fall": s}, "n2": ...}; waves {"n1": v, "n2": v} (V) in
    the inputs' polarity (reduce_xtalk_deck gives vdd - each driver's last-stage gate), whose edge is the first
    vdd/2 crossing of its direction from UI/2 before the step's UI start to a UI after it. A crossing is
    interpolated between the samples either side of it, so the samples searched reach one past each end of that
    span, and a crossing found outside it is dropped. ValueError for a step without one, or a delay outside 0..UI."""
    out = {}
    for e in sched["steps"]:
        t0 = float(t_neighbour(e["j"]))
        a, b = t0 - UI / 2, t0 + UI
        i0 = max(int(np.searchsorted(t, a, side="left")) - 1, 0)
        i1 = min(int(np.searchsorted(t, b, side="right")) + 1, len(t))
        x = crossings(t[i0:i1], waves[e["nb"]][i0:i1], vdd / 2, +1 if e["kind"] == "rise" else -1) if i1 - i0 > 1 \
            else np.array([])
        x = x[(x >= a) & (x <= b)]
        if len(x) == 0:
            raise ValueError(f"neighbour {e['nb']}: no {e['kind']}ing edge at its driver's input near bit {e['j']}")
        d = float(x[0] - t0)
        if not 0.0 < d < UI:
            raise ValueError(f"neighbour {e['nb']}: its edge comes {d * 1e12:.1f} ps after bit {e['j']}'s UI start, "
                             f"outside 0..{UI * 1e12:.0f} ps")
        out.setdefault(e["nb"], {})[e["kind"]] = d
    if set(out) != {"n1", "n2"} or any(set(v) != {"rise", "fall"} for v in out.values()):
        raise ValueError(f"neighbour edge delays: the schedule lacks a step ({sorted(out)})")
    return out


def xtalk_centres(phi_v: dict, d_n: dict) -> dict:
    """The model's xtalk_centre_s of each code: {code: lag (s)}, the mean over both neighbours and both edge
    kinds the code has (victim_edge_phase gives one kind alone where the other has no UI-start edge) of the
    lags  x = phi_v[kind] - d_n[nb][kind]  on the circle of one UI (a lag and the lag a UI later are
    one alignment of independent bit streams), taken as  c = circular_mean(x, UI), each lag's offset from it
    wrap(x - c) (wrap to [-UI/2, UI/2)), their range at most a quarter UI, and the centre
        XTALK_LAG_S + wrap(c + mean(offsets) - XTALK_LAG_S)
    the one within half a UI of the launch lag. (A plain mean of lags each wrapped about XTALK_LAG_S split one
    alignment near XTALK_LAG_S - UI/2 into 554 and 1041 ps: fast, code 0, the clock-referenced generator.)"""
    wrap = lambda x: (x + UI / 2) % UI - UI / 2                  # noqa: E731
    out = {}
    for code, ph in phi_v.items():
        if not ph or set(ph) - {"rise", "fall"}:
            raise ValueError(f"code {code}: victim phases {sorted(ph)}, not rise and / or fall")
        x = [ph[k] - d_n[nb][k] for nb in ("n1", "n2") for k in ("rise", "fall") if k in ph]
        try:
            c = circular_mean(x, UI)
        except ValueError:                                    # lags about half a UI apart: no one direction
            c = x[0]
        off = [wrap(v - c) for v in x]
        if max(off) - min(off) > UI / 4:
            lags = [XTALK_LAG_S + wrap(v - XTALK_LAG_S) for v in x]
            raise ValueError(f"code {code}: the neighbours' aligned lags {[f'{v * 1e12:.1f}' for v in lags]} ps "
                             "differ by more than a quarter UI: the edges measured are not one alignment")
        out[code] = float(XTALK_LAG_S + wrap(c + float(np.mean(off)) - XTALK_LAG_S))
    return out


def duty_and_spacing(t, ck, ckn, vth, t_from):
    """cke's duty, mean(fall - rise) / mean period, and the mean delay from its rising edge to the next
    rising edge of its complement ckn (s), over the edges after t_from; ValueError for fewer than four."""
    r = crossings(t, ck, vth, +1)
    r = r[r > t_from]
    f, rn = crossings(t, ck, vth, -1), crossings(t, ckn, vth, +1)
    if r.size < 4:
        raise ValueError(f"duty: {r.size} rising edges after {t_from * 1e9:.1f} ns, need 4")
    highs, gaps = [], []
    for a in r[:-1]:
        nf, nr = f[f > a], rn[rn > a]
        if nf.size == 0 or nr.size == 0:
            raise ValueError("duty: a rising edge without a falling edge or a complement edge after it")
        highs.append(nf[0] - a)
        gaps.append(nr[0] - a)
    return float(np.mean(highs) / np.mean(np.diff(r))), float(np.mean(gaps))


def clock_phase(t, v, vth, t_from, what, direction=+1):
    """Mean phase of v's crossings of vth (direction +1 rising, -1 falling) after t_from against T_REF, mod
    T_CK, s, and their spread (max - min, s): phases (x - T_REF) mod T_CK unwrapped about the first."""
    x = crossings(t, v, vth, direction)
    x = x[x > t_from]
    if x.size < 3:
        raise ValueError(f"{what}: {x.size} {'rising' if direction > 0 else 'falling'} edges after "
                         f"{t_from * 1e9:.1f} ns, need 3")
    ph = np.mod(x - T_REF, T_CK)
    ph = ph[0] + np.mod(ph - ph[0] + T_CK / 2, T_CK) - T_CK / 2       # unwrapped about the first
    return float(np.mod(np.mean(ph), T_CK)), float(np.max(ph) - np.min(ph))


def clock_instants(t, waves, vth, t_from, what):
    """The rising and falling instants (s after T_REF, mod T_CK) of the slicer clocks in waves ({"cke": v,
    "cko": v}) after t_from, and the largest spread of any of them (s)."""
    out, spread = {}, 0.0
    for name, v in waves.items():
        for edge, direction in (("rise", +1), ("fall", -1)):
            out[f"{name}_{edge}"], sp = clock_phase(t, v, vth, t_from, f"{what} {name}", direction)
            spread = max(spread, sp)
    return out, spread


def chain_delays(t, v, vth, t_from=2e-9):
    """The probe's delays, s: its source crosses vdd/2 rising at T_REF + n T_CK and falling at T_REF + T_CK/2
    + n T_CK, so  d_rise = phase of its output's rising crossings,  d_fall = phase of its falling ones - T_CK/2
    (both taken within (-T_CK/4, 3 T_CK/4)); ValueError for edges that spread by more than 1 ps."""
    out = {}
    for edge, direction, origin in (("rise", +1, 0.0), ("fall", -1, T_CK / 2)):
        ph, spread = clock_phase(t, v, vth, t_from, f"probe {edge}", direction)
        if spread > 1e-12:
            raise ValueError(f"probe: its {edge} delay spreads by {spread * 1e12:.2f} ps")
        out[edge] = float(np.mod(ph - origin + T_CK / 4, T_CK) - T_CK / 4)
    return out


def clock_error(got, want):
    """The largest difference between the instants `got` and `want` (same keys, s mod T_CK), s."""
    return max(abs(float(np.mod(got[k] - want[k] + T_CK / 2, T_CK) - T_CK / 2)) for k in want)


def deskew_edges(t, vin, cke, cko, vdd, starts) -> dict:
    """The deskew sweep's edges in each slot [starts[i], starts[i+1]) (one code a slot: in rises once and
    falls once), at vdd/2, s, one value a slot:
        rise = cke's rising crossing after in's - in's rising crossing      (the sampling edge's delay)
        fall = cke's falling crossing after in's falling - in's falling crossing
        cko_rise = cko's rising crossing after in's falling - in's falling crossing
        in_high = in's falling - in's rising crossing;  cke_high = cke's falling - cke's rising crossing
        cke_cko = cko's rising - cke's rising crossing (the odd slicer's sampling edge after the even one's)
    ValueError for a slot without exactly one of each of those edges (a slot shorter than the delay)."""
    vh = vdd / 2
    ed = {(n, d): crossings(t, v, vh, d) for n, v in (("in", vin), ("cke", cke), ("cko", cko)) for d in (+1, -1)}
    out = {k: [] for k in ("rise", "fall", "cko_rise", "in_high", "cke_high", "cke_cko")}

    def one(name, d, after, b, i, what):
        x = ed[(name, d)]
        x = x[(x > after) & (x < b)]
        if x.size != 1:
            raise ValueError(f"deskew slot {i}: {x.size} {what} of {name}, expected 1 (a slot shorter than the delay?)")
        return float(x[0])

    for i, (a, b) in enumerate(zip(starts[:-1], starts[1:])):
        ir = one("in", +1, a, b, i, "rising crossings")
        fi = one("in", -1, ir, b, i, "falling crossings after its rise")
        cr = one("cke", +1, ir, b, i, "rising crossings after in's")
        cf = one("cke", -1, fi, b, i, "falling crossings after in's")
        kr = one("cko", +1, fi, b, i, "rising crossings after in's fall")
        out["rise"].append(cr - ir)
        out["fall"].append(cf - fi)
        out["cko_rise"].append(kr - fi)
        out["in_high"].append(fi - ir)
        out["cke_high"].append(cf - cr)
        out["cke_cko"].append(kr - cr)
    return {k: np.array(v) for k, v in out.items()}


def deskew_figures(e: dict) -> dict:
    """Bench deskew's figures (blocks.md) from deskew_edges of the 64-code sweep:
        range_ui    = min over the rising and falling edges of (delay(63) - delay(0)) / UI
        max_step_ps = max over both edges and codes c = 1..63 of delay(c) - delay(c - 1)
        min_step_ps = min over both edges and codes of the same
    and, for the log (no row holds them): in_duty_pct and cke_duty_pct (high time / T_CK at code 0, in is
    high for UI of each T_CK), cke_duty_worst_pct (the code's cke duty farthest from 50 %) and its
    worst_duty_code, cke_cko_ps (cko's rise after cke's at code 0), cke_cko_dev_ps (cke_cko_ps - T_CK / 2),
    cke_cko_dev_worst_ps (the deviation of largest magnitude over the codes, signed) and worst_cko_code.
    ValueError unless every array has N_DESKEW finite values."""
    for k in ("rise", "fall", "in_high", "cke_high", "cke_cko"):
        x = np.asarray(e.get(k, []), dtype=float)
        if x.shape != (N_DESKEW,) or not np.all(np.isfinite(x)):
            raise ValueError(f"deskew {k}: expected {N_DESKEW} finite values, got shape {x.shape}")
    rise, fall = np.asarray(e["rise"], dtype=float), np.asarray(e["fall"], dtype=float)
    steps = np.concatenate([np.diff(rise), np.diff(fall)])
    duty = np.asarray(e["cke_high"], dtype=float) / T_CK * 100
    dev = np.asarray(e["cke_cko"], dtype=float) - T_CK / 2
    wd, wc = int(np.argmax(np.abs(duty - 50))), int(np.argmax(np.abs(dev)))
    return {"range_ui": float(min(rise[-1] - rise[0], fall[-1] - fall[0]) / UI),
            "max_step_ps": float(np.max(steps) * 1e12), "min_step_ps": float(np.min(steps) * 1e12),
            "in_duty_pct": float(e["in_high"][0] / T_CK * 100), "cke_duty_pct": float(duty[0]),
            "cke_duty_worst_pct": float(duty[wd]), "worst_duty_code": wd,
            "cke_cko_ps": float(e["cke_cko"][0] * 1e12), "cke_cko_dev_ps": float(dev[0] * 1e12),
            "cke_cko_dev_worst_ps": float(dev[wc] * 1e12), "worst_cko_code": wc}


DESKEW_FIGURES = ("range_ui", "max_step_ps", "min_step_ps")   # the rows' figures, printed first


def print_deskew(path, out=print) -> int:
    """Bench deskew's output from the block runs' deskew.json (written by run): the rows' figures, the log's
    figures and the delay table, as "name = value" lines. A missing file or figure raises."""
    d = json.loads(pathlib.Path(path).read_text())
    fig = d["figures"]
    for k in DESKEW_FIGURES + tuple(k for k in fig if k not in DESKEW_FIGURES):
        v = fig[k]
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise ValueError(f"{path}: figure {k} is {v!r}")
        out(f"{k} = {v:.6g}")
    rise, fall = d["rise_ps"], d["fall_ps"]
    if len(rise) != N_DESKEW or len(fall) != N_DESKEW:
        raise ValueError(f"{path}: the delay table has {len(rise)} / {len(fall)} codes, not {N_DESKEW}")
    out("code, in -> cke delay rising / falling (ps): " + ", ".join(
        f"{c} {r:.1f}/{f:.1f}" for c, (r, f) in enumerate(zip(rise, fall))))
    out(f"from: {d['provenance']}")
    return 0


def sample_instants(s_k, k, delays):
    """sample_s[c] = s_k + (d(c) - d(k)), s: the even slicer's instant at deskew code k (the
    forwarded-clock lane's cke) plus the deskew sweep's delay against code."""
    d = np.asarray(delays, dtype=float)
    if d.ndim != 1 or d.size != N_DESKEW or not np.all(np.isfinite(d)):
        raise ValueError(f"deskew delays: expected {N_DESKEW} finite values, got shape {d.shape}")
    if isinstance(k, bool) or not isinstance(k, (int, np.integer)) or not 0 <= k < N_DESKEW:
        raise ValueError(f"deskew code {k!r} is not 0..{N_DESKEW - 1}")
    return float(s_k) + (d - d[k])


def trim_figures(thr):
    """{code: threshold (V)} at codes 0, 16, 31 to the trim keys of the parameter file:
        trim_lsb_v = (v_t(31) - v_t(0)) / 31,  trim_min_v = v_t(0) - v_t(16),  trim_max_v = v_t(31) - v_t(16)"""
    missing = [c for c in TRIM_CODES if c not in thr]
    if missing:
        raise ValueError(f"trim thresholds missing at codes {missing}")
    v = {c: float(thr[c]) for c in TRIM_CODES}
    if not all(math.isfinite(x) for x in v.values()):
        raise ValueError(f"trim thresholds not finite: {v}")
    lsb = (v[31] - v[0]) / 31
    if not lsb > 0:
        raise ValueError(f"trim: threshold at code 31 ({v[31] * 1e3:.2f} mV) is not above code 0's "
                         f"({v[0] * 1e3:.2f} mV): the trim does not raise the threshold")
    return {"trim_lsb_v": lsb, "trim_min_v": v[0] - v[16], "trim_max_v": v[31] - v[16]}


def parse_figures(text, names):
    """The `name = number` lines of an ngspice log for the given names (the last of each); ValueError
    for one missing or not a finite number."""
    out = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                out[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise ValueError(f"figure {parts[0].strip()}: {parts[1].strip()!r} is not a number") from None
    missing = [n for n in names if n not in out]
    if missing or not all(math.isfinite(out[n]) for n in names):
        raise ValueError(f"figures missing or not finite: {missing or out}")
    return out


# ---------------------------------------------------------------------------------------------------
# Runs




# ---------------------------------------------------------------------------------------------------
# Runs


def run_ngspice(deck: pathlib.Path, log: pathlib.Path) -> float:
    """ngspice in batch mode in the deck's folder (vupe/lane.py's run_ngspice); returns its CPU time, s."""
    return lane.run_ngspice(deck, log)


class _Deck:
    """One deck in its own folder: write it, run ngspice, read its wrdata file and log."""

    def __init__(self, folder: pathlib.Path, name: str):
        self.dir = pathlib.Path(folder) / name
        self.dir.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.deck = self.dir / f"{name}.sp"
        self.log = self.dir / f"{name}.log"
        self.wr = f"{name}.wr"
        self.cpu_s = float("nan")
        self.wall_s = float("nan")

    def run(self):
        t0 = time.monotonic()
        self.cpu_s = run_ngspice(self.deck, self.log)
        self.wall_s = time.monotonic() - t0
        return self

    @property
    def text(self):
        return self.log.read_text(errors="replace")

    @property
    def iterations(self) -> int:
        """ngspice's count of its Newton iterations (its `rusage` line; 0 where absent): a measure of the
        deck's cost that the machine's load does not move."""
        m = re.search(r"^Total iterations = (\d+)", self.text, re.M) if self.log.exists() else None
        return int(m.group(1)) if m else 0

    def waves(self, names):
        return measure.read_wrdata(self.dir / self.wr, names)


def run_jobs(jobs: dict, workers: int, given: dict = None) -> dict:
    """Run jobs = {name: (deps, f)}, each f(done) once every job named in deps is done (done: name ->
    result, with the results `given` from an earlier call), `workers` at a time, the ready ones in the order
    given; returns name -> result of these jobs. After the first failure no job starts; the running ones
    finish, then that failure is raised."""
    given = dict(given or {})
    for name, (deps, _) in jobs.items():
        if set(deps) - set(jobs) - set(given) or name in deps or name in given:
            raise ValueError(f"job {name}: unknown dependencies {sorted(set(deps) - set(jobs) - set(given))}"
                             + (" (or a name already done)" if name in given else ""))
    done, running, failed = {}, {}, None
    with cf.ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        while len(done) < len(jobs):
            if failed is None:
                for name, (deps, f) in jobs.items():
                    if len(running) >= workers:
                        break
                    if name not in done and name not in running.values() and all(d in done or d in given
                                                                                 for d in deps):
                        running[ex.submit(f, {**given, **done})] = name
            if not running:
                break
            finished, _ = cf.wait(running, return_when=cf.FIRST_COMPLETED)
            for fut in finished:
                name = running.pop(fut)
                try:
                    done[name] = fut.result()
                except Exception as err:          # noqa: BLE001  (re-raised below, the first one)
                    failed = failed or err
                    done[name] = None
    if failed is not None:
        raise failed
    if len(done) < len(jobs):
        raise ValueError(f"jobs never ready: {sorted(set(jobs) - set(done))}")
    return done


PILOT_STARTS = deskew_slots([0, 63], lambda c: DESKEW_PILOT_SLOT)


def code_groups(codes: list[int], groups: int) -> list[list[int]]:
    """The codes in `groups` consecutive groups, one a pulse deck, the larger groups last: the first pulse
    decks start when the fclane deck ends, the last one when the deskew sweep ends, and the high codes cost
    less a UI (fast: 1.7 CPU s a UI for codes 11..15, 2.1 for codes 0..5; bench model)."""
    g = max(1, min(groups, len(codes)))
    sizes = [len(codes) // g + (i >= g - len(codes) % g) for i in range(g)]
    starts = np.cumsum([0] + sizes)
    return [[int(c) for c in codes[a:b]] for a, b in zip(starts[:-1], starts[1:])]


def pulse_schedule_of(corner: str, code: int) -> dict:
    """The pulse deck schedule of one code at a corner: PULSE_SCHEDULE_CODES where it names the code, else the
    corner's PULSE_SCHEDULE (a corner without its own takes the slow one)."""
    for codes, sched in PULSE_SCHEDULE_CODES.get(corner, ()):
        if code in codes:
            return sched
    return PULSE_SCHEDULE.get(corner, PULSE_SCHEDULE["slow"])


def pulse_plan(corner: str, codes: list[int], groups: int) -> list[tuple[list[int], dict]]:
    """The pulse decks: (codes, schedule) each. The codes that share a schedule (pulse_schedule_of) are split
    into consecutive decks (code_groups), each set's number of decks in proportion to the UIs its schedule
    takes (at least one a set), `groups` in all where the sets allow; sets in the order of their first code."""
    sets: list[tuple[dict, list[int]]] = []
    for c in codes:
        s = pulse_schedule_of(corner, c)
        for sched, members in sets:
            if sched is s:
                members.append(c)
                break
        else:
            sets.append((s, [c]))
    uis = [pulse_schedule(members, **sched)["n"] for sched, members in sets]
    out = []
    for (sched, members), n in zip(sets, uis):
        k = max(1, int(round(groups * n / sum(uis))))
        out += [(part, sched) for part in code_groups(members, k)]
    return out


SEARCH_GRID = (11, 13, 15)    # the code search's codes (search_next), beside the caller's (the lane's PW reset code
                              # 8): every second code of the upper half, where the opening peaks. The full searches
                              # of round 13b (0, 5, 8, 10 and 15, then one code a stage; the CI run of cc72ebb) rose
                              # from code 0 (0.00 / 0.00 / 0.12 UI at tt / slow / fast) and 5 (0.26 / 0.23 / 0.28) to
                              # their widest codes 13 / 11 / 14 (0.5419 / 0.4877 / 0.5658 UI) and fell by at most 0.014
                              # UI from there to 15; of this grid the widest are 13 / 11 / 15 (0.5617 at fast)
SEARCH_REFINE = 0             # stages after the first, of the widest code's unsimulated neighbours: none, so that the
                              # search is one stage of four decks side by side (the CI's time: pending ci-budget); 1 or
                              # more climbs from the grid's widest code


def search_next(widths: dict, lo: int = 0, hi: int = 15) -> list[int]:
    """The code search's next codes: the neighbours (code - 1, code + 1, within lo..hi) of the widest code
    simulated so far (model's rule: a tie goes to the lower code) that are not simulated yet; [] when both of
    its neighbours are in `widths`, so that the chosen code is simulated and at least as wide as each of them.
    The search assumes that the opening against the code has one maximum (it rises to one code and falls
    after it): from SEARCH_GRID and the caller's codes (the lane's 8: four codes, one stage of four decks side
    by side) it takes SEARCH_REFINE stages of these neighbours (at most two codes each). With the grid's step of
    two, one such stage leaves the widest code with both neighbours simulated wherever it lies from 9 to 15."""
    if not widths:
        raise ValueError("code search: no code simulated yet")
    best = model._widest(widths)
    return [c for c in (best - 1, best + 1) if lo <= c <= hi and c not in widths]


def decks_at_once() -> int:
    """Decks run side by side: DECKS_AT_ONCE, or the cores this process may run on where they are fewer (taskset),
    so that a pinned bench runs no more ngspice processes than its cores."""
    return max(1, min(DECKS_AT_ONCE, len(os.sched_getaffinity(0))))


def run(folder, header: str, netlist: str, vdd: float, corner: str, levels: list[str] = None,
        workers: int = None, codes: list[int] = None, groups: int = PULSE_GROUPS, fc_pw: int = None,
        search: bool = False, opening=None, also=(), log=print, lock: "lane.LoopLock" = None) -> dict:
    """The block runs at one corner in `folder` (one sub-folder a deck, every deck simulated here);
    writes folder/model_params.json and returns the parameters as model.load_params returns them. A
    failed simulation, or a reduction that finds a record unclean, raises. workers: decks run side by side;
    fc_pw: the forwarded clock's pulse-width code (FC_PW).
    The pulse-width codes simulated: `codes` (default every code), split into `groups` pulse decks
    (pulse_plan: by schedule, then by UIs); or, with search=True, the code search: SEARCH_GRID, one code a
    pulse deck beside the other decks (with the codes `also`, which a caller needs whatever the search finds),
    then SEARCH_REFINE stages of the codes search_next names from the openings so far (opening(p, code),
    default model.eye_opening_ui on the parameters of every code simulated so far), one code a deck. The openings of the search are
    written to folder/pw_search.json and kept in the returned parameters' "search" (dict(widths, stages)).
    Where vupe_tx takes vbn vbp, the decks that hold it (fclane, pulse) start from the loop's lock deck (lock: a
    lane.LoopLock of this process, which the caller may share with its own decks; default one in folder/lock),
    which runs first, beside the decks that need no loop. workers: default decks_at_once()."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    levels = list(levels or lane.LEVELS)
    workers = decks_at_once() if workers is None else int(workers)
    biased = lane.tx_has_bias(levels)
    if biased and lock is None:
        lock = lane.LoopLock(folder / "lock", header, netlist, vdd, corner, levels, log)
    fc_pw = FC_PW if fc_pw is None else int(fc_pw)
    k_lane = K_FC
    if search:
        first = sorted(set(SEARCH_GRID if codes is None else codes) | {int(c) for c in also})
        plan = [([c], pulse_schedule_of(corner, c)) for c in first]
    else:
        plan = pulse_plan(corner, list(PW_CODES if codes is None else codes), groups)
    xsched = XTALK_SCHEDULE.get(corner, XTALK_SCHEDULE["slow"])
    decks = {}
    t_start = time.monotonic()

    def deck(name):
        decks[name] = _Deck(folder, name)
        return decks[name]

    def loop(done):
        state = lock.state()
        decks["lock"] = lock                                  # its cost in the cost lines
        return state

    def fclane(done):
        d = deck("fclane")
        write_fclane_deck(d.deck, header, netlist, vdd, fc_pw, k_lane, levels, d.wr, fc_settle(corner),
                          lock=done.get("lock"))
        return reduce_fclane(d.run(), vdd, levels, k_lane, fc_settle(corner), log)

    def slicer(done):
        d = deck("slicer")
        write_slicer_deck(d.deck, header, netlist, vdd)
        return reduce_slicer(d.run().text, log)

    first_codes = [c for part, _ in plan for c in part]
    from vupe import train                                    # for PW's reset code, train.PW_RESET
    shape = train.PW_RESET if train.PW_RESET in first_codes else sorted(first_codes)[len(first_codes) // 2]
    shape_deck = f"pulse{next(g for g, (part, _) in enumerate(plan) if shape in part)}"

    def aperture_on(code, tag="", near=None):
        # near: an earlier aperture result, whose flips narrow each edge's bracket (aperture_bracket); a flip
        # at the edge of the narrow bracket runs the whole bracket again (deck apertureTAG_EDGE_wide)
        def job(done):
            rec = next(r["pulses"][code] for k, r in done.items() if k.startswith("pulse") and code in r["pulses"])
            step = received_step(rec, DT_S, PULSE_T0_S)
            text = ""
            for edge in ("rise", "fall"):
                search = APERTURE_SEARCH if near is None else aperture_bracket(near["flip"][edge])
                d = deck(f"aperture{tag}_{edge}")
                write_aperture_deck(d.deck, header, netlist, vdd, step, edge, search=search)
                t = d.run().text
                if search != APERTURE_SEARCH and not edge_in_range(t, edge):
                    log(f"aperture: the {edge} step's flip is at the edge of {search} s; the whole bracket again")
                    d = deck(f"aperture{tag}_{edge}_wide")
                    write_aperture_deck(d.deck, header, netlist, vdd, step, edge, search=APERTURE_SEARCH)
                    t = d.run().text
                text += t
            r = reduce_aperture(text, log, shape=code, amp=step[2])
            r["code"] = code
            return r
        return job

    def clkcal(done):
        fc = done["fclane"]
        probe = {n: fc["chain"]["sine"] for n in ("cke", "cko")}
        d = deck("clkcal")
        write_clkcal_deck(d.deck, header, netlist, vdd, fc["clocks"], probe, levels, d.wr)
        w = d.run().waves(["v(cke)", "v(cko)"])
        got, _ = clock_instants(w["time"], {"cke": w["v(cke)"], "cko": w["v(cko)"]}, vdd / 2, T_CAL, "clkcal")
        log(f"clkcal: the sine slicer clocks with the probe's delays land {clock_error(got, fc['clocks']) * 1e12:.2f} "
            "ps from the forwarded clock's instants at most; corrected")
        return calibrated_chains(got, fc["clocks"], probe)

    def pulse(g, part, sched):
        def job(done):
            fc = done["fclane"]
            d = deck(f"pulse{g}")
            s = write_pulse_deck(d.deck, header, netlist, vdd, part, fc["clocks"], done["clkcal"], levels, sched,
                                 d.wr, lock=done.get("lock"))
            return reduce_pulse_deck(d.run(), s, sched, fc, vdd, levels, log)
        return job

    def front_end(done):
        from vupe import frontend                             # frontend imports this module
        t0 = time.monotonic()
        r = frontend.run_frontend(folder, header, netlist, vdd, corner, levels, log, search=False)
        d = decks["frontend"] = _Deck(folder, "frontend")    # its folder and log, for the cost lines
        d.cpu_s, d.wall_s = r["cpu_s"], time.monotonic() - t0
        return r

    def xtalk(done):
        fc = done["fclane"]
        d = deck("xtalk")
        chains = {n: fc["chain"]["pulse"] for n in ("cke", "cko")}
        s = write_xtalk_deck(d.deck, header, netlist, vdd, fc["clocks"], chains, levels, xsched, d.wr)
        return reduce_xtalk_deck(d.run(), s, xsched, fc, vdd, levels, log)

    # the lock deck first where the transmitters take the loop's bias: the fclane and pulse decks start from it
    jobs = {"lock": ((), loop)} if biased else {}
    jobs.update({"fclane": (("lock",) if biased else (), fclane), "slicer": ((), slicer)})
    jobs.update(deskew_jobs(folder, header, netlist, vdd, levels, deck))
    jobs["clkcal"] = (("fclane",), clkcal)
    jobs.update({f"pulse{g}": (("fclane", "clkcal"), pulse(g, part, sched)) for g, (part, sched) in enumerate(plan)})
    jobs["frontend"] = ((), front_end)                        # after the pulse decks in the order: it takes a
                                                              # place that no pulse deck is ready for
    jobs["xtalk"] = (("fclane", "clkcal"), xtalk)             # after clkcal only so that the pulse decks, the
                                                              # longest, take the free places first
    jobs["aperture"] = ((shape_deck,), aperture_on(shape))    # on the received step of the shape code's deck
    done = run_jobs(jobs, workers)
    n_pulse = len(plan)
    if not search:
        return _finish(folder, corner, vdd, fc_pw, k_lane, done, n_pulse, decks, t_start, workers, log)
    p = _assemble(folder, corner, vdd, fc_pw, k_lane, done, n_pulse, decks, log)
    opening = opening or model.eye_opening_ui
    widths = {c: float(opening(p, c)) for c in sorted(p["pulse"])}
    stages = [sorted(widths)]
    log("code search, stage 1: openings " + ", ".join(f"{c}: {w:.4f}" for c, w in sorted(widths.items())) + " UI")
    n_final = 0
    while True:
        nxt = search_next(widths) if len(stages) <= SEARCH_REFINE else []
        if nxt:
            more = {f"pulse{n_pulse + i}": ((), pulse(n_pulse + i, [c], pulse_schedule_of(corner, c)))
                    for i, c in enumerate(nxt)}
            done.update(run_jobs(more, workers, given=done))
            n_pulse += len(nxt)
            p = _assemble(folder, corner, vdd, fc_pw, k_lane, done, n_pulse, decks, log)
            widths.update({c: float(opening(p, c)) for c in nxt})
            stages.append(sorted(nxt))
            log(f"code search, stage {len(stages)}: openings " + ", ".join(f"{c}: {widths[c]:.4f}" for c in nxt) + " UI")
            continue
        best = model._widest(widths)
        if done["aperture"]["code"] == best or n_final >= 2:
            break
        # the slicer's lags again, on the received step of the code chosen so far; every code's opening on them
        n_final += 1
        done["aperture"] = run_jobs({f"aperture{n_final}": ((), aperture_on(best, str(n_final), done["aperture"]))},
                                    workers, given=done)[f"aperture{n_final}"]
        p = _assemble(folder, corner, vdd, fc_pw, k_lane, done, n_pulse, decks, log)
        widths = {c: float(opening(p, c)) for c in sorted(p["pulse"])}
        log(f"code search: the slicer's lags on code {best}'s received step; openings again " + ", ".join(
            f"{c}: {w:.4f}" for c, w in sorted(widths.items())) + " UI")
    best = model._widest(widths)
    if done["aperture"]["code"] != best:
        log(f"code search: code {best} chosen on the lags of code {done['aperture']['code']}'s received step (the "
            "lags were measured on the chosen code twice more and the choice still moved)")
    nb = ", ".join(f"{c} {widths[c]:.4f}" for c in (best - 1, best + 1) if c in widths)
    unrun = [c for c in (best - 1, best + 1) if 0 <= c <= 15 and c not in widths]
    log(f"code search: code {best} ({widths[best]:.4f} UI) is the widest of the {len(widths)} codes simulated "
        f"({sorted(widths)}) in {len(stages)} stage{'s' * (len(stages) > 1)}"
        + (f", at least as wide as its neighbours simulated ({nb} UI)" if nb else "")
        + (f"; its neighbour{'s' * (len(unrun) > 1)} {', '.join(map(str, unrun))} not simulated (SEARCH_REFINE "
           "stages)" if unrun else ""))
    (folder / "pw_search.json").write_text(json.dumps({"widths": {str(c): w for c, w in sorted(widths.items())},
                                                       "stages": stages, "code": best}, indent=1) + "\n")
    p = _finish(folder, corner, vdd, fc_pw, k_lane, done, n_pulse, decks, t_start, workers, log)
    p["search"] = dict(widths=widths, stages=stages)
    return p


def deskew_jobs(folder, header: str, netlist: str, vdd: float, levels: list[str], deck) -> dict:
    """The jobs dskpilot and deskew of run_jobs (module docstring: dskpilot, deskew), deck(name) giving each
    its _Deck: the pilot's codes 0 and 63 size the sweep's slots; each returns deskew_edges of its deck."""
    def pilot(done):
        d = deck("dskpilot")
        write_deskew_deck(d.deck, header, netlist, vdd, [0, 63], PILOT_STARTS, d.wr, rx_level(levels)["ck_wire"])
        w = d.run().waves(["v(in)", "v(cke)", "v(cko)"])
        return deskew_edges(w["time"], w["v(in)"], w["v(cke)"], w["v(cko)"], vdd, PILOT_STARTS)

    def sweep(done):
        # the slots of deskew_sweep_plan from the pilot's later of cke's fall and cko's rise
        e = done["dskpilot"]
        codes, rises, starts = deskew_sweep_plan(np.maximum(e["fall"], e["cko_rise"]))
        d = deck("deskew")
        write_deskew_deck(d.deck, header, netlist, vdd, codes, starts, d.wr, rx_level(levels)["ck_wire"], rises)
        w = d.run().waves(["v(in)", "v(cke)", "v(cko)"])
        return deskew_edges(w["time"], w["v(in)"], w["v(cke)"], w["v(cko)"], vdd, starts)

    return {"dskpilot": ((), pilot), "deskew": (("dskpilot",), sweep)}


def write_deskew_file(folder, edges: dict, corner: str, vdd: float) -> dict:
    """folder/deskew.json from the deck deskew's edges: bench deskew's figures (deskew_figures) and both
    edges' delays of every code; returns the figures."""
    dsk = deskew_figures(edges)
    (pathlib.Path(folder) / "deskew.json").write_text(json.dumps({
        "figures": dsk, "rise_ps": [float(x * 1e12) for x in edges["rise"]],
        "fall_ps": [float(x * 1e12) for x in edges["fall"]],
        "provenance": f"vupe/blocks.py, deck deskew (vupe_deskew from kit inverters, each output on one vupe_slicer's "
                      f"clock pin and its wire, 64 codes in one transient, both edges) at corner {corner}, {vdd} V, "
                      f"{time.strftime('%Y-%m-%d', time.gmtime())}, schematic"}, indent=1) + "\n")
    return dsk


def run_deskew(folder, header: str, netlist: str, vdd: float, corner: str, levels: list[str] = None,
               log=print) -> dict:
    """Bench deskew's own runs: the decks dskpilot and deskew alone (side by side where they can be: the
    sweep waits for the pilot), folder/deskew.json written (write_deskew_file); returns its figures."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    levels = list(levels or lane.LEVELS)
    decks = {}

    def deck(name):
        decks[name] = _Deck(folder, name)
        return decks[name]

    done = run_jobs(deskew_jobs(folder, header, netlist, vdd, levels, deck), 1)
    log("decks, CPU s (wall s, thousands of Newton iterations): "
        + ", ".join(f"{d.name} {d.cpu_s:.0f} ({d.wall_s:.0f}, {d.iterations / 1e3:.1f})" for d in decks.values()))
    return write_deskew_file(folder, done["deskew"], corner, vdd)


def _assemble(folder, corner, vdd, fc_pw, k_lane, done, n_pulse, decks, log, final=False) -> dict:
    """The parameters of the decks done so far (the pulse decks pulse0 .. pulse{n_pulse - 1}), as
    model.check_params returns them; with final=True also the log's tables and the version 2 file's
    dict (returned under "raw")."""
    fc = done["fclane"]
    pulses, table, pw_s, pw_table, phase = {}, [], {}, [], {}
    for g in range(n_pulse):
        pulses.update(done[f"pulse{g}"]["pulses"])
        table += done[f"pulse{g}"]["table"]
        pw_s.update(done[f"pulse{g}"]["pw"])
        pw_table += done[f"pulse{g}"]["pw_table"]
        phase.update(done[f"pulse{g}"]["phase"])
    centres = xtalk_centres(phase, done["xtalk"]["delay"])
    if final:
        for code, u, peak, asym in sorted(table):
            log(f"pulse code {code:2d} ui{u}: peak {peak * 1e3:7.1f} mV, one and zero differ by {asym:.2%} of it")
    check_pw_order(pw_s)
    if final:
        log("neighbours' alignment (xtalk_centre_s): the victim's data edges at its driver's last-stage gate " + ", ".join(
            f"code {c} " + " / ".join(f"{phase[c][k] * 1e12:.1f}" if k in phase[c] else "none" for k in ("rise", "fall"))
            for c in sorted(phase))
            + " ps into the UI (rising / falling); the neighbours' edges meet them at lags " + ", ".join(
            f"{c} {centres[c] * 1e12:.1f}" for c in sorted(centres)) + f" ps (the launch lag {XTALK_LAG_S * 1e12:.0f} ps)")
        for code, w, w0, w1, reach in sorted(pw_table):
            log(f"pulse width code {code:2d}: {w * 1e12:6.1f} ps ({w / UI:.1%} UI) at the driver's input; in zeros "
                f"{w0 * 1e12:.1f}, in ones {w1 * 1e12:.1f} ps; the complement reaches {reach:.0%} of vdd"
                + (" (below vdd/2: an equivalent width)" if 0.01 <= reach < 0.5 else "")
                + (" (no notch: NRZ)" if reach < 0.01 else ""))
    xt, xstep = done["xtalk"]["xtalk"], done["xtalk"]["step"]
    edges = done["deskew"]
    delays = edges["rise"]
    lags = done["aperture"]
    lag = lags["mean"]
    fe = done["frontend"]
    offset_cal, offset_mission = frontend_offsets(fe)
    sample_s = sample_instants(fc["s_k"], k_lane, delays) + lag
    trim, offset_v = done["slicer"]
    cpu = sum(d.cpu_s for d in decks.values())
    stamp = time.strftime("%Y-%m-%d", time.gmtime())
    names = ", ".join(f"pulse{g}" for g in range(n_pulse))
    prov = (f"vupe/blocks.py (bench model or lane) at corner {corner}, {vdd} V, {stamp}, schematic netlists with the "
            f"kit's junction areas and estimated wire loads, no layout. pulse: decks {names} (vupe_tx -> "
            f"channel_15mm, quiet neighbours -> vupe_rx without its deskew line: vupe_pad, vupe_refdiv, "
            f"vupe_rxsw, both vupe_slicer; slicer clocks from sine sources through kit inverters at the instants "
            f"of deck fclane, trapezoids in deck xtalk), codes {sorted(pulses)}, "
            f"one minus zero = (isolated one in zeros - isolated zero in ones) / 2, each against its background, "
            f"records from {PULSE_T0_S * 1e12:.0f} ps after their bit's UI start (pulse_t0_s); pw_s: the same decks, "
            f"each code's bit parts at vupe_tx's driver input at vdd/2 over the backgrounds (zeros and ones, both "
            f"UIs), their mean; xtalk: deck xtalk (each neighbour alone through kit buffer -> vupe_txdrv -> vupe_pad, "
            f"the victim's vupe_txdrv held low); xtalk_step: deck xtalk, (step up - step down) / 2 of each "
            f"neighbour, each against the background before it; sample_s: deck fclane (forwarded-clock lane at "
            f"pulse-width code {fc_pw} into "
            f"vupe_rx at deskew code {k_lane}) plus deck deskew (vupe_deskew from kit inverters, slicer loads, 64 "
            f"codes in one transient) plus deck aperture (the slicer's lag after its clock pin's crossing, the mean "
            f"of a rising and a falling step of the received signal, code {lags.get('code')}'s step response at the "
            f"slicer's input; slicer_lag_rise_s and slicer_lag_fall_s each step's); "
            f"offset_cal_v and offset_mission_v: deck frontend (vupe/frontend.py: channel, pads, vupe_rx without "
            f"its deskew line; each slicer's threshold at trim code 16 with cal = 1 and cal = 0, no mismatch); "
            f"xtalk_centre_s: the lag at which the neighbours' UI-start edges meet the victim's at the drivers' "
            f"last-stage gates (vupe_txdrv's n11 in each pulse deck's vupe_tx and in deck xtalk's neighbours, vdd/2; "
            f"past them the drivers alike, the alignment at their outputs but for the lines' loads); "
            f"cke_duty and cke_cko_s (cko's rising edge after cke's, the odd slicer's instant after the even "
            f"one's): deck fclane; trim and offset_v: deck slicer (bisection at codes 0, 16, 31, no mismatch); "
            f"noise_sigma_v: an "
            f"assumption of {NOISE_SIGMA_V * 1e3:g} mV (ngspice's devices are silent in transient). Block runs "
            f"{cpu / 60:.1f} CPU min.")
    raw = params_dict(corner, vdd, pulses, xt, sample_s, fc["duty"], trim, fc["spacing"], prov, offset_v, lag,
                      pw_s=pw_s, xtalk_step=xstep, offset_cal_v=offset_cal, offset_mission_v=offset_mission,
                      slicer_lags=lags, xtalk_centre_s=centres)
    p = model.check_params(json.loads(json.dumps(raw)), "block runs")
    if final:
        p["raw"] = raw
    return p


def _finish(folder, corner, vdd, fc_pw, k_lane, done, n_pulse, decks, t_start, workers, log) -> dict:
    """The log's tables and cost lines, folder's model_params.json, deskew.json and fclane.json; returns the
    parameters as model.load_params reads the file."""
    p = _assemble(folder, corner, vdd, fc_pw, k_lane, done, n_pulse, decks, log, final=True)
    raw = p.pop("raw")
    fc = done["fclane"]
    xt, xstep = done["xtalk"]["xtalk"], done["xtalk"]["step"]
    log("crosstalk: " + ", ".join(f"{j} {np.max(q) * 1e3:+.1f} / {np.min(q) * 1e3:+.1f} mV" for j, q in xt.items())
        + "; steps " + ", ".join(f"{j} {np.max(q) * 1e3:+.1f} / {np.min(q) * 1e3:+.1f} mV, {q[-1] * 1e3:+.2f} mV at "
                                 "the end" for j, q in xstep.items()))
    edges = done["deskew"]
    delays = edges["rise"]
    dsk = write_deskew_file(folder, edges, corner, vdd)
    lag = done["aperture"]["mean"]
    sample_s = p["sample_s"]
    steps = np.diff(delays)
    d_pilot = done["dskpilot"]["rise"]
    log(f"deskew: in -> cke {delays[0] * 1e12:.1f} ps at code 0, {delays[-1] * 1e12:.1f} ps at 63 (pilot "
        f"{d_pilot[0] * 1e12:.1f}, {d_pilot[1] * 1e12:.1f}); falling {edges['fall'][0] * 1e12:.1f} / "
        f"{edges['fall'][-1] * 1e12:.1f} ps; the deskew rows' figures from this deck " + ", ".join(f"{k} {v:.4g}" for k, v in dsk.items())
        + f"; rising edge: range {(delays[-1] - delays[0]) / UI:.3f} UI, steps "
        f"{np.min(steps) * 1e12:.2f} .. {np.max(steps) * 1e12:.2f} ps; sample_s (with the slicer's {lag * 1e12:.1f} "
        f"ps lag) {sample_s[0] * 1e12:.1f} ps at code 0, {sample_s[k_lane] * 1e12:.1f} ps at the fclane's code "
        f"{k_lane}")
    cpu = sum(d.cpu_s for d in decks.values())
    wall = time.monotonic() - t_start
    log("decks, CPU s (wall s, thousands of Newton iterations): "
        + ", ".join(f"{d.name} {d.cpu_s:.0f} ({d.wall_s:.0f}, {d.iterations / 1e3:.1f})" for d in decks.values()))
    log(f"block runs: {cpu / 60:.1f} CPU min in {len(decks)} decks, {wall / 60:.1f} min of wall time with "
        f"{workers} side by side")
    res = model.residual_ranges_v(model.check_params(json.loads(json.dumps(raw)), "block runs"))
    log("slicer residual offsets in mission mode (the model's range, (mission - cal) +- one trim LSB; the figure "
        "takes each slicer's worse end): " + ", ".join(f"{n} {lo * 1e3:+.2f} .. {hi * 1e3:+.2f} mV"
                                                        for n, (lo, hi) in zip(("even", "odd"), res)))
    path = pathlib.Path(folder) / "model_params.json"
    path.write_text(json.dumps(raw, indent=1) + "\n")
    (pathlib.Path(folder) / "fclane.json").write_text(json.dumps({"pw": fc_pw, "deskew": k_lane, "s_k": fc["s_k"],
                                                                  "duty": fc["duty"], "cpu_s": cpu}) + "\n")
    log(f"parameter file: {path}")
    return model.load_params(path)


def loop_drift(d: _Deck, levels: list[str], log=print):
    """Where the deck holds the loop (vupe_tx with vbn vbp): how far vbn moved over it (lane.bias_drift), logged;
    the drift in V, else None."""
    if not lane.tx_has_bias(levels):
        return None
    w = d.waves(["v(vbn)"])
    x = lane.bias_drift(w["time"], w["v(vbn)"])
    log(f"{d.name}: the loop from the lock deck's state: vbn {x['start_v'] * 1e3:.2f} mV at t = 0, "
        f"{x['first_v'] * 1e3:.2f} mV over the first {x['window_s'] * 1e9:.0f} ns, {x['last_v'] * 1e3:.2f} mV over the "
        f"last (drift {x['drift_v'] * 1e3:+.2f} mV)")
    return x["drift_v"]


def reduce_fclane(d: _Deck, vdd: float, levels: list[str], k_lane: int, settle: float, log=print) -> dict:
    """The forwarded-clock lane's instants (cke and cko rising and falling at its deskew code), cke's
    duty and the probe's chain delays. Returns dict(clocks, chain, s_k, duty, spacing)."""
    vh = vdd / 2
    rx = rx_level(levels)
    w = d.waves(["v(ckin)", rx["cke"], rx["cko"], *(f"v(ckp_{x})" for x in PROBE_SHAPES)])
    _, ckin_spread = clock_phase(w["time"], w["v(ckin)"], vh, settle, "fclane ckin")
    clocks, spread = clock_instants(w["time"], {"cke": w[rx["cke"]], "cko": w[rx["cko"]]}, vh, settle + T_FC_LINE,
                                    "fclane")
    if max(ckin_spread, spread) > 5e-12:
        raise ValueError(f"fclane: the forwarded clock has not settled after {settle * 1e9:.1f} ns (edge "
                         f"phases spread {ckin_spread * 1e12:.1f} ps at ckin, {spread * 1e12:.1f} at cke/cko)")
    duty, spacing = duty_and_spacing(w["time"], w[rx["cke"]], w[rx["cko"]], vh, settle + T_FC_LINE)
    chain = {x: chain_delays(w["time"], w[f"v(ckp_{x})"], vh) for x in PROBE_SHAPES}
    loop_drift(d, levels, log)
    log(f"fclane at deskew code {k_lane}: cke rises {clocks['cke_rise'] * 1e12:.1f} ps and falls "
        f"{clocks['cke_fall'] * 1e12:.1f} ps, cko {clocks['cko_rise'] * 1e12:.1f} / {clocks['cko_fall'] * 1e12:.1f} ps "
        f"after a source UI start (mod 2 UI; spread {spread * 1e12:.2f} ps); cke duty {duty:.4f}, cke -> cko "
        f"{spacing * 1e12:.1f} ps; the slicer-clock chains' delays (rising / falling) "
        + ", ".join(f"{x} {c['rise'] * 1e12:.1f} / {c['fall'] * 1e12:.1f} ps" for x, c in chain.items()))
    return dict(clocks=clocks, chain=chain, s_k=clocks["cke_rise"], duty=duty, spacing=spacing)


def _clock_check(d: _Deck, w: dict, t_from: float, fc: dict, vdd: float, log) -> float:
    """The slicer clocks of a pulse or crosstalk deck against the fclane's instants; ValueError if off by
    more than CLOCK_TOL_S. Returns the largest difference, s."""
    got, _ = clock_instants(w["time"], {"cke": w["v(cke)"], "cko": w["v(cko)"]}, vdd / 2, t_from, d.name)
    err = clock_error(got, fc["clocks"])
    if err > CLOCK_TOL_S:
        raise ValueError(f"{d.name}: its slicer clocks are {err * 1e12:.2f} ps off the forwarded clock's instants "
                         f"(> {CLOCK_TOL_S * 1e12:.0f} ps)")
    return err


def reduce_pulse_deck(d: _Deck, s: dict, sched: dict, fc: dict, vdd: float, levels: list[str], log=print) -> dict:
    """A pulse deck's records: the bit responses (reduce_pulses, from PULSE_T0_S) and the pulse width of each
    code at the driver's input (reduce_pw) and its data edges' phases at the driver's last-stage gate
    (victim_edge_phase). Returns dict(pulses, table, margins, pw, pw_table, phase)."""
    rx = rx_data_level(levels)
    drv, gate = tx_driver_input(levels), tx_driver_gate(levels)
    w = d.waves([rx["vin"], "v(xrx.vref)", "v(cke)", "v(cko)", drv, gate])
    err = _clock_check(d, w, 2e-9, fc, vdd, log)
    p, table, m = reduce_pulses(w["time"], w[rx["vin"]] - w["v(xrx.vref)"], s, sched["rec"])
    pw, pw_table = reduce_pw(w["time"], w[drv], s, vdd)
    inverse_delay(w["time"], w[drv], w[gate], vdd, f"{d.name}: {gate}")
    phase = victim_edge_phase(w["time"], vdd - w[gate], s, vdd)
    loop_drift(d, levels, log)
    log(f"{d.name}: codes {sorted(p)}, {s['n']} bits; records' last UI within {m['last_ui']:.2%} of their "
        f"peaks, background repeats within {m['bg']:.2%}; records from {PULSE_T0_S * 1e12:.0f} ps reach "
        f"{m['pre_v'] * 1e3:.1f} mV before their UI starts and {m['first']:.2%} of their peaks at their first "
        f"sample; slicer clocks within {err * 1e12:.2f} ps of the fclane's")
    return dict(pulses=p, table=table, margins=m, pw=pw, pw_table=pw_table, phase=phase)


def reduce_xtalk_deck(d: _Deck, s: dict, xsched: dict, fc: dict, vdd: float, levels: list[str], log=print) -> dict:
    """The crosstalk deck's bit and step records (reduce_xtalk) and each neighbour's delay from its bit's UI
    start to its driver's last-stage gate (neighbour_edge_delay). Returns dict(xtalk, step, margins, delay)."""
    rx = rx_data_level(levels)
    gates = neighbour_gates()
    w = d.waves([rx["vin"], "v(xrx.vref)", "v(cke)", "v(cko)", "v(n1in)", "v(n2in)", *gates.values()])
    err = _clock_check(d, w, 2e-9, fc, vdd, log)
    xt, st, m = reduce_xtalk(w["time"], w[rx["vin"]] - w["v(xrx.vref)"], s, xsched["rec"], xsched["step"])
    log(f"{d.name}: {s['n']} neighbour bits; bit records' last UI within {m['last_ui']:.2%} of their peaks; step "
        f"records ({xsched['step']} UI) settled within {m['step_last_ui']:.2%} over their last UI, S(t) - S(t - UI) "
        f"within {m['step_vs_bit']:.2%} of the bit records' peaks of them; slicer clocks within {err * 1e12:.2f} ps "
        "of the fclane's")
    for nb, g in gates.items():
        inverse_delay(w["time"], w[f"v({nb}in)"], w[g], vdd, f"{d.name}: {g}")
    delay = neighbour_edge_delay(w["time"], {nb: vdd - w[g] for nb, g in gates.items()}, s, vdd)
    log(f"{d.name}: the neighbours' driver gates cross vdd/2 " + ", ".join(
        f"{nb} {x['rise'] * 1e12:.1f} / {x['fall'] * 1e12:.1f} ps" for nb, x in delay.items())
        + " (rising / falling) after their bits' UI starts")
    return dict(xtalk=xt, step=st, margins=m, delay=delay)


def reduce_slicer(text: str, log=print) -> tuple[dict, float]:
    """The trim keys of the parameter file (trim_figures) and the untrimmed offset v_t(16), V, from the
    slicer deck's log; ValueError for a threshold missing or at the edge of its bracket."""
    names = [f"thr_c{c}_v" for c in TRIM_CODES] + [f"thr_c{c}_in_range" for c in TRIM_CODES]
    thr = parse_figures(text, names)
    for c in TRIM_CODES:
        if thr[f"thr_c{c}_in_range"] != 1:
            raise ValueError(f"slicer: the threshold at trim code {c} is at the edge of its search bracket "
                             f"{SLICER_SEARCH[c]} V")
    trim = trim_figures({c: thr[f"thr_c{c}_v"] for c in TRIM_CODES})
    log("slicer: thresholds " + ", ".join(f"code {c} {thr[f'thr_c{c}_v'] * 1e3:+.2f} mV" for c in TRIM_CODES)
        + f" (code 16: the untrimmed offset, no mismatch); trim LSB {trim['trim_lsb_v'] * 1e3:.3f} mV, range "
        f"{trim['trim_min_v'] * 1e3:+.2f} .. {trim['trim_max_v'] * 1e3:+.2f} mV about code 16")
    return trim, float(thr["thr_c16_v"])


def params_dict(corner, vdd, pulses, xtalk, sample_s, cke_duty, trim, cke_cko_s, provenance, offset_v,
                slicer_lag_s, *, pw_s, xtalk_step, offset_cal_v, offset_mission_v, slicer_lags,
                pulse_t0_s=PULSE_T0_S, xtalk_centre_s=None):
    """The parameter file's contents, version 3 (JSON types; the contract's keys and "generated_by"):
    pw_s {code: s}, xtalk_step {"n1", "n2"}: V, offset_cal_v and offset_mission_v {"even", "odd"}: V,
    slicer_lags dict(rise, fall) (s) and pulse_t0_s (s) besides the version 1 keys, and cke_cko_s (s, cko's
    measured rising edge after cke's: the odd slicer's instant after the even one's) in place of version 1's
    offset_sigma_v (model.check_params);
    xtalk_centre_s {code: s}, the neighbours' alignment (xtalk_centres), where given."""
    r7 = lambda a: [round(float(x), 7) for x in a]             # noqa: E731  (0.1 uV, 0.1 fs)
    if not isinstance(xtalk_step, dict) or set(xtalk_step) != {"n1", "n2"}:
        raise ValueError(f"xtalk_step must hold exactly 'n1' and 'n2', got {sorted(xtalk_step or ())}")
    d = {"generated_by": "vupe/blocks.py (signoff's bench model; `make model-tt` copies the tt run to "
                         "tests/cases/model_tt.json): generated, do not edit",
         "params_version": 3,
         "corner": corner, "vdd": float(vdd), "ui_s": UI, "dt_s": DT_S,
         "pulse": {str(c): {u: r7(v[u]) for u in ("ui0", "ui1")} for c, v in sorted(pulses.items())},
         "pulse_t0_s": float(pulse_t0_s),
         "pw_s": {str(c): float(w) for c, w in sorted(pw_s.items())},
         "xtalk": {j: r7(xtalk[j]) for j in ("n1", "n2")}, "xtalk_lag_s": XTALK_LAG_S,
         "xtalk_step": {j: r7(xtalk_step[j]) for j in ("n1", "n2")},
         "sample_s": [float(x) for x in sample_s], "cke_duty": float(cke_duty), "cke_cko_s": float(cke_cko_s),
         "trim_lsb_v": trim["trim_lsb_v"], "trim_min_v": trim["trim_min_v"], "trim_max_v": trim["trim_max_v"],
         "noise_sigma_v": NOISE_SIGMA_V, "offset_v": float(offset_v),
         "offset_cal_v": _slicer_pair(offset_cal_v, "offset_cal_v"),
         "offset_mission_v": _slicer_pair(offset_mission_v, "offset_mission_v"),
         "slicer_lag_s": float(slicer_lag_s), "slicer_lag_rise_s": _lag(slicer_lags, "rise"),
         "slicer_lag_fall_s": _lag(slicer_lags, "fall"), "provenance": provenance}
    if xtalk_centre_s is not None:
        d["xtalk_centre_s"] = {str(c): float(x) for c, x in sorted(xtalk_centre_s.items())}
    model.check_params(json.loads(json.dumps(d)), "block runs")
    return d


def _lag(lags, edge: str) -> float:
    """lags[edge] (s) of reduce_aperture's dict; ValueError if absent."""
    if not isinstance(lags, dict) or edge not in lags:
        raise ValueError(f"slicer_lags must hold 'rise' and 'fall', got {lags!r}")
    return float(lags[edge])


def _slicer_pair(x, what: str) -> dict:
    """x as {"even": V, "odd": V} of floats; ValueError if it holds other keys."""
    if not isinstance(x, dict) or set(x) != {"even", "odd"}:
        raise ValueError(f"{what} must hold exactly 'even' and 'odd', got {x!r}")
    return {k: float(x[k]) for k in ("even", "odd")}


def frontend_offsets(fe: dict) -> tuple[dict, dict]:
    """The parameter file's offset_cal_v and offset_mission_v from vupe.frontend's reduction: each slicer's
    threshold against vref at trim code 16 with cal = 1 and with cal = 0 (V), {"even": V, "odd": V}."""
    try:
        thr = fe["thr"]
        return tuple({name: float(thr[s][mode]["c16"]) for s, name in (("e", "even"), ("o", "odd"))}
                     for mode in ("cal", "mis"))
    except (KeyError, TypeError):
        raise ValueError("front end: its reduction lacks a slicer's threshold at trim code 16 in a mode") from None


def run_model(folder, header: str, netlist: str, vdd: float, corner: str, log=print, **kw):
    """The block runs in `folder` with the code search (run, search=True), then the model: returns (params,
    pw_code, {code: opening_ui}) over the codes the search simulated, the opening the figure eye_opening_ui
    of each (model.eye_opening_ui: 1e-12, the specification's jitter, the slicer's residual offset), every
    code on the forwarded clock at its own code FC_PW, as the lane has it. Each bench that calls it (model,
    lane) runs its own block runs: nothing is taken from another bench's folder."""
    folder = pathlib.Path(folder)
    p = run(folder, header, netlist, vdd, corner, log=log, search=True, **kw)
    widths = dict(p.pop("search")["widths"])
    return p, model._widest(widths), widths


CASE_NOTE = ("generated by `make model-tt` (signoff sim signoff/vupe.toml model --corner tt, then this copy of "
             "the run's model_params.json): do not edit, regenerate")


def copy_case(src, dst) -> dict:
    """The tests' copy of a run's parameter file: src validated by model.load_params, written to dst with
    generated_by and the start of provenance saying how it is made (CASE_NOTE); returns the copy."""
    model.load_params(src)                                     # a garbled or missing run raises here
    d = json.loads(pathlib.Path(src).read_text())
    d["generated_by"] = CASE_NOTE
    d["provenance"] = f"{CASE_NOTE}. The run: {d['provenance']}"
    model.check_params(json.loads(json.dumps(d)), str(dst))
    pathlib.Path(dst).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(dst).write_text(json.dumps(d, indent=1) + "\n")
    return d


def cpu_line(what: str) -> str:
    """The CPU time this process and every child it waited for (ngspice, Icarus) took so far, in words (the
    operating system's count, user + system): the README's cost per bench comes from these lines."""
    import resource
    t = sum(getattr(resource.getrusage(w), f) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
            for f in ("ru_utime", "ru_stime"))
    return f"{what}: {t / 60:.2f} CPU minutes (this process and the simulators it ran)"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--copy-case"]:
        if len(argv) != 3:
            print("usage: python3 -m vupe.blocks --copy-case RUN/model_params.json tests/cases/model_tt.json",
                  file=sys.stderr)
            return 2
        copy_case(argv[1], argv[2])
        print(f"{argv[2]}: copied from {argv[1]}")
        return 0
    if argv not in ([], ["--deskew"]):
        print("usage: python3 -m vupe.blocks [--deskew]   (as signoff's bench model, or bench deskew), or "
              "--copy-case SRC DST", file=sys.stderr)
        return 2
    header, netlist, workdir, vdd, corner = lane.signoff_env()
    say = lambda s: print(s, flush=True)                                   # noqa: E731
    if argv == ["--deskew"]:
        print(f"deskew line at {corner}: vdd {vdd} V, its own decks dskpilot and deskew (schematic)", flush=True)
        run_deskew(workdir, header, netlist, vdd, corner, log=say)
        rc = print_deskew(pathlib.Path(workdir) / "deskew.json")
        say(cpu_line(f"bench deskew at {corner}"))
        return rc
    load = os.getloadavg()[0]
    print(f"model block runs at {corner}: vdd {vdd} V, folder {workdir} (schematic; machine load {load:.1f} on "
          f"{os.cpu_count()} cores)", flush=True)
    from vupe import train
    # PW's reset code as well: the slice sends at it until PW is written, and the logic's benches, which take
    # this bench's tt file as their case (make model-tt), need its eye
    run_model(workdir, header, netlist, vdd, corner, log=say, also=(train.PW_RESET,))
    print(f"machine load at the end {os.getloadavg()[0]:.1f}", flush=True)
    rc = model.main([str(pathlib.Path(workdir) / "model_params.json")])
    say(cpu_line(f"bench model at {corner}"))
    return rc


if __name__ == "__main__":
    sys.exit(main())
