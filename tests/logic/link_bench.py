"""cocotb test of vupe_link closed around the model: 16 lanes, one with an offset beyond the trim range.

Run through tests/logic/logic_bench.py (it builds the design in Icarus, sets the environment below,
and prints the figures). Environment:
  VUPE_LOGIC_PARAMS  the model run (JSON) of one corner: the model's load_params reads it
  VUPE_LOGIC_MODEL   the module that serves load_params and StatEye (vupe.model)
  VUPE_LOGIC_RESULT  where this test writes its figures and findings (JSON)

What the test does:
  1. Eyes: one StatEye for each pulse-width code of the run (RJ 4 ps rms data and clock, DJ 20 ps pp,
     neighbours on); the code with the widest opening at 1e-12 with the threshold one trim step off
     (the residual offset after trim; the lower code on a tie) is written to PW.
  2. Slicer offsets, the bench's stimulus: each slicer's untrimmed offset under cal is the run's own
     front-end threshold at trim code 16 with cal = 1 (offset_cal_v, even and odd: the systematic part;
     offset_v on both for a version 1 file) plus a draw of N(0, OFFSET_SPREAD_V), 32 draws under the
     fixed seed OFFSET_SEED; the mission-mode shift of the run (offset_mission_v - offset_cal_v) applies
     after the trim as the lane has it (vupe/lanestim.py). The even slicer of lane BAD_LANE is a case set
     beyond the trim range: -(trim_max_v + max(2 OFFSET_SPREAD_V, 5 noise_sigma_v)); even at code 31 its
     threshold stays below ref, so calibration must leave that lane down.
  3. Reset: rst_n asserted with no clock, every output checked for X/Z; released; checked again.
  4. APB: PW, then CTRL start on all lanes; every clock each lane's LaneStimulus turns the logic's
     tx_word, cal, k, te, to, pw into rx_word (vupe/lanestim.py). SUMMARY is read every 128 words until
     every lane is up or down, or MAX_WORDS words after reset.
  5. Checks, each failure counted in `failures`:
     - tx_word of every lane is vupe.prbs.prbs7 with the lane's seed (0x7F xor lane) from reset on;
     - no unknown output bit during or after reset;
     - every lane but BAD_LANE up (lane_up, STATUS up, cause none, ERRCNT 0 after the check);
     - BAD_LANE down with cause "trim at a rail" on its even slicer, lane_up 0;
     - trims: each slicer of an up lane within one trim step of its zero-offset point
       (|offset + shift(code)| <= the larger step beside the code);
     - deskew: at the chosen code both slicers' model BER <= 1e-12, and the code within
       CENTRE_TOL_STEPS deskew steps of the middle of the model's open interval at the scan's edge
       rate (ln 2 / (8 M), the rate at which a code of M words reads open half of the time);
     - codes (te, to, k, cal) and lane_up unchanged over HOLD_WORDS words after training;
     - registers: CODES reads what the pins carry, PW the code written, an override write of CODES
       on a lane that is down reaches its pins, an unmapped address answers pslverr;
     - training done within MAX_WORDS.
  Figures: failures, lanes_up, bad_lane_down, train_time_us (reset release to the last lane done:
  the later of the last lane_up and the down lanes' ends).
"""

from __future__ import annotations

import importlib
import json
import math
import os
import pathlib

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from vupe.apb import (A_COUNTS, A_CTRL, A_FC_PW, A_ID, A_LANE, A_PW, A_SUMMARY, FC_PW_RESET, CAUSE_NONE, CAUSE_RAIL, CLK_NS,
                      NUM_LANES, ST_DOWN, ST_UP, Bus, PinLoop, field, reset_and_release)
from vupe.lanestim import LaneStimulus, trim_shift_v, trim_step_v
from vupe.prbs import prbs7

OFFSET_SEED = 20261219       # the slicer offsets' draw
# The spread of the lanes' untrimmed offsets about the front end's systematic threshold: a stimulus of this
# bench, not a figure of a run. 5 mV rms lies above the slicer bench's untrimmed spreads over its 16 mismatch
# samples (4.11 / 3.95 / 4.75 mV at tt / slow / fast, schematic, its CI runs of 2026-12-21).
OFFSET_SPREAD_V = 5e-3
NOISE_SEED = 1219            # each lane's decisions: default_rng([NOISE_SEED, lane])
BAD_LANE = 5                 # the lane whose even slicer's offset lies beyond the trim range
MAX_WORDS = 25000            # 200 us: twice the specification's training time
HOLD_WORDS = 256             # words after training in which nothing may move
CENTRE_TOL_STEPS = 2.0       # deskew centring tolerance, codes
BER_LINK = 1e-12             # the rate the chosen codes must reach in the model
POLL_WORDS = 128
TRACE_EVERY = 4              # words between the samples of the training trace (lanes TRACE_LANES)
TRACE_LANES = (0, BAD_LANE)  # a lane that comes up and the one beyond the trim range


def prbs_words(seed: int, nwords: int) -> list[int]:
    bits = prbs7(16 * nwords, seed=seed).astype(np.int64).reshape(-1, 16)
    return [int((b << np.arange(16)).sum()) for b in bits]


def pget(p, key):
    """A field of the model's parameters (a mapping, or an object with attributes)."""
    return p[key] if isinstance(p, dict) else getattr(p, key)


def _has(p, key):
    return key in p if isinstance(p, dict) else hasattr(p, key)


class Link(PinLoop):
    """Runs the lanes' stimuli once a clock and records what the checks need."""

    def __init__(self, dut, stims, bus):
        super().__init__(dut, bus)
        self.stims = stims
        self.up_cycle = [None] * NUM_LANES
        self.tx_expect = [prbs_words(0x7F ^ l, 127) for l in range(NUM_LANES)]  # the period: 127 words
        self.tx_bad = set()
        self.hold_from = None
        self.hold_snap = None
        self.hold_moved = []
        self.trace = {l: [] for l in TRACE_LANES}   # [words from release, k, te, to, cal, up]

    def serve(self, pins: dict) -> int:
        tx, k, te, to, cal, up, pw = (pins[n] for n in ("tx_word", "k", "te", "to", "cal", "lane_up", "pw"))
        rx = 0
        for l, st in enumerate(self.stims):
            w = st.word(field(tx, l, 16), field(cal, l, 1), field(k, l, 6), field(te, l, 5),
                        field(to, l, 5), pw)
            rx |= w << (16 * l)
            if self.release is not None:
                # the synchroniser releases the logic on the 2nd rising edge after rst_n
                # rises; the first word comes out on the 3rd, seen at this loop's 3rd edge
                n = self.cycle - self.release - 3
                if n >= 0 and field(tx, l, 16) != self.tx_expect[l][n % 127]:
                    self.tx_bad.add(l)
                if field(up, l, 1) and self.up_cycle[l] is None:
                    self.up_cycle[l] = self.cycle
        if self.release is not None and (self.cycle - self.release) % TRACE_EVERY == 0:
            for l in TRACE_LANES:
                self.trace[l].append([self.cycle - self.release, field(k, l, 6), field(te, l, 5),
                                      field(to, l, 5), field(cal, l, 1), field(up, l, 1)])
        snap = (k, te, to, cal, up)
        if self.hold_from is not None and self.cycle >= self.hold_from:
            if self.hold_snap is None:
                self.hold_snap = snap
            elif snap != self.hold_snap:
                self.hold_moved.append(self.cycle)
                self.hold_snap = snap
        return rx


@cocotb.test()
async def link_bench(dut):
    out_path = pathlib.Path(os.environ["VUPE_LOGIC_RESULT"])
    model = importlib.import_module(os.environ.get("VUPE_LOGIC_MODEL", "vupe.model"))
    p = model.load_params(os.environ["VUPE_LOGIC_PARAMS"])
    fails = []

    # ---- 1. eyes and the pulse-width code ----
    codes = sorted(int(c) for c in pget(p, "pulse"))
    eyes = {c: model.StatEye(p, c, rj_data_s=4e-12, rj_clock_s=4e-12, dj_pp_s=20e-12, xtalk=True)
            for c in codes}
    lsb = float(pget(p, "trim_lsb_v"))   # the residual offset after trim is at most about one step
    openings = {c: float(eyes[c].opening_ui(ber=1e-12, threshold_v=lsb)) for c in codes}
    pw_best = max(codes, key=lambda c: (openings[c], -c))
    pdict = {key: pget(p, key) for key in ("ui_s", "sample_s", "cke_duty", "cke_cko_s", "trim_lsb_v",
                                           "trim_min_v", "trim_max_v", "noise_sigma_v", "offset_v")}
    version = int(pget(p, "params_version")) if _has(p, "params_version") else 1
    pdict["params_version"] = version
    if version >= 2:            # the front end's thresholds: the systematic offset and the mission-mode shift
        pdict["offset_cal_v"] = dict(pget(p, "offset_cal_v"))
        pdict["offset_mission_v"] = dict(pget(p, "offset_mission_v"))
    if not (pdict["trim_min_v"] < 0 < pdict["trim_max_v"]):
        raise ValueError("trim_min_v must be below 0 and trim_max_v above it (a larger code raises "
                         "the threshold)")

    # ---- 2. slicer offsets ----
    systematic = ((pdict["offset_cal_v"]["even"], pdict["offset_cal_v"]["odd"]) if version >= 2
                  else (pdict["offset_v"], pdict["offset_v"]))
    offsets = np.asarray(systematic, dtype=float) + np.random.default_rng(OFFSET_SEED).normal(
        0.0, OFFSET_SPREAD_V, size=(NUM_LANES, 2))
    margin = max(2.0 * OFFSET_SPREAD_V, 5.0 * float(pdict["noise_sigma_v"]))
    offsets[BAD_LANE, 0] = -(float(pdict["trim_max_v"]) + margin)
    stims = [LaneStimulus(pdict, eyes, tuple(offsets[l]),
                          np.random.default_rng([NOISE_SEED, l])) for l in range(NUM_LANES)]

    # ---- 3. reset ----
    bus = Bus(dut)
    link = Link(dut, stims, bus)
    unknown_during, unknown_after = await reset_and_release(dut, link)
    if unknown_during or unknown_after:
        fails.append(f"unknown output bits: {unknown_during} during reset, {unknown_after} after")

    # ---- 4. training ----
    await bus.write(A_PW, pw_best)
    await bus.write(A_CTRL, 0xFFFF0001)
    start_cycle = link.cycle - 1         # the write's access clock; lanes start one clock later
    counts, _ = await bus.read(A_COUNTS)
    m_words = 1 << ((counts >> 4) & 0xF)
    done = 0
    while done != 0xFFFF and link.cycle - link.release < MAX_WORDS:
        for _ in range(POLL_WORDS):
            await FallingEdge(dut.clk)
        summary, _ = await bus.read(A_SUMMARY)
        done = summary >> 16
    if done != 0xFFFF:
        fails.append(f"lanes not done within {MAX_WORDS} words: done mask {done:04x}")
    link.hold_from = link.cycle + 1
    for _ in range(HOLD_WORDS):
        await FallingEdge(dut.clk)
    link.hold_from = None
    if link.hold_moved:
        fails.append(f"codes or lane_up moved after training, at clocks {link.hold_moved[:5]}")
    if link.unknown_seen:
        fails.append(f"unknown outputs in {link.unknown_seen} clocks")

    # ---- 5. registers and checks ----
    lanes = []
    regs_pw, _ = await bus.read(A_PW)
    if regs_pw != pw_best:
        fails.append(f"PW reads {regs_pw}, written {pw_best}")
    # the forwarded clock keeps its own code (its reset value) while PW moves the data lanes'
    regs_fc, _ = await bus.read(A_FC_PW)
    if regs_fc != FC_PW_RESET or int(dut.fc_pw.value) != FC_PW_RESET:
        fails.append(f"FC_PW reads {regs_fc} and the pin fc_pw {int(dut.fc_pw.value)} after PW = {pw_best}, "
                     f"not its reset value {FC_PW_RESET}")
    ports = {n: int(getattr(dut, n).value) for n in ("k", "te", "to", "lane_up", "cal")}
    for l in range(NUM_LANES):
        codes_r, _ = await bus.read(A_LANE + 16 * l + 0x0)
        status, _ = await bus.read(A_LANE + 16 * l + 0x4)
        errcnt, _ = await bus.read(A_LANE + 16 * l + 0x8)
        twords, _ = await bus.read(A_LANE + 16 * l + 0xC)
        te, to, k = codes_r & 0x1F, (codes_r >> 8) & 0x1F, (codes_r >> 16) & 0x3F
        info = {"lane": l, "te": te, "to": to, "k": k, "state": status & 0xF,
                "up": (status >> 5) & 1, "cause": (status >> 6) & 7, "rail_even": (status >> 9) & 1,
                "rail_odd": (status >> 10) & 1, "errcnt": errcnt, "time_words": twords,
                "offset_even_mv": 1e3 * offsets[l, 0], "offset_odd_mv": 1e3 * offsets[l, 1],
                "lane_up_pin": field(ports["lane_up"], l, 1)}
        if (te, to, k) != (field(ports["te"], l, 5), field(ports["to"], l, 5), field(ports["k"], l, 6)):
            fails.append(f"lane {l}: CODES reads {te}/{to}/{k}, not the pins")
        lanes.append(info)

    for info in lanes:
        l = info["lane"]
        st = stims[l]
        if l in link.tx_bad:
            fails.append(f"lane {l}: tx_word is not PRBS7 with seed {0x7F ^ l:#04x}")
        if l == BAD_LANE:
            continue
        if not (info["state"] == ST_UP and info["up"] and info["lane_up_pin"] and
                info["cause"] == CAUSE_NONE and info["errcnt"] == 0):
            fails.append(f"lane {l} not up: state {info['state']}, cause {info['cause']}, "
                         f"errors {info['errcnt']}")
            continue
        for s, code in ((0, info["te"]), (1, info["to"])):
            thr = st.threshold_v(s, code)
            info[f"residual_{'odd' if s else 'even'}_mv"] = 1e3 * thr
            if abs(thr) > trim_step_v(pdict, code) + 1e-15:
                fails.append(f"lane {l}: {'odd' if s else 'even'} trim {code} leaves {1e3 * thr:.2f} mV,"
                             f" more than one step ({1e3 * trim_step_v(pdict, code):.2f} mV)")
        bers = [st.decision(pw_best, info["k"], 0, info["te"])[1],
                st.decision(pw_best, info["k"], 1, info["to"])[1]]
        info["ber_even"], info["ber_odd"] = bers
        if max(bers) > BER_LINK:
            fails.append(f"lane {l}: at deskew {info['k']} the model gives BER {max(bers):.2e} > {BER_LINK}")
        ber_edge = math.log(2.0) / (8 * m_words)
        iv = st.open_interval_s(pw_best, info["k"], info["te"], info["to"], ber_edge)
        samp = np.asarray(pdict["sample_s"], dtype=float)
        step_s = (samp[63] - samp[0]) / 63.0
        if iv is None:
            fails.append(f"lane {l}: deskew {info['k']} is not open at BER {ber_edge:.2e}")
            info["centre_error_steps"] = None
        else:
            err = (samp[info["k"]] - 0.5 * (iv[0] + iv[1])) / step_s
            info["centre_error_steps"] = err
            info["open_ui"] = (iv[1] - iv[0]) / float(pdict["ui_s"])
            if abs(err) > CENTRE_TOL_STEPS:
                fails.append(f"lane {l}: deskew {info['k']} is {err:+.2f} steps from the eye's middle")

    bad = lanes[BAD_LANE]
    bad_down = int(bad["state"] == ST_DOWN and bad["cause"] == CAUSE_RAIL and bad["rail_even"] == 1
                   and bad["up"] == 0 and bad["lane_up_pin"] == 0)
    if not bad_down:
        fails.append(f"lane {BAD_LANE} (offset beyond the trim range) not down with a rail: state "
                     f"{bad['state']}, cause {bad['cause']}, rail_even {bad['rail_even']}")

    # training time: reset release to the last lane done
    ends = []
    for info in lanes:
        l = info["lane"]
        if link.up_cycle[l] is not None:
            ends.append(link.up_cycle[l] - link.release)
        else:
            ends.append(start_cycle + 1 + info["time_words"] - link.release)
    train_words = max(ends) if done == 0xFFFF else MAX_WORDS
    for info in lanes:                    # TIME agrees with the pins (words from the start pulse)
        l = info["lane"]
        if link.up_cycle[l] is not None:
            dt = (link.up_cycle[l] - start_cycle) - info["time_words"]
            if abs(dt - 1) > 1:
                fails.append(f"lane {l}: TIME {info['time_words']} disagrees with lane_up by {dt} words")

    # override and address checks (after the figures are taken)
    await bus.write(A_LANE + 16 * BAD_LANE, (40 << 16) | (17 << 8) | 16)
    for _ in range(3):
        await FallingEdge(dut.clk)
    got = (field(int(dut.te.value), BAD_LANE, 5), field(int(dut.to.value), BAD_LANE, 5),
           field(int(dut.k.value), BAD_LANE, 6))
    if got != (16, 17, 40):
        fails.append(f"override of lane {BAD_LANE}'s CODES gave {got} on the pins, not (16, 17, 40)")
    _, err = await bus.read(0x0FC)
    if err != 1:
        fails.append("an unmapped address did not answer pslverr")
    ident, err = await bus.read(A_ID)
    if ident != 0x56750001 or err:
        fails.append(f"ID reads {ident:#x}")

    lanes_up = sum(1 for info in lanes if info["up"] and info["lane_up_pin"])
    result = {
        "failures": len(fails),
        "lanes_up": lanes_up,
        "bad_lane_down": bad_down,
        "train_time_us": train_words * CLK_NS * 1e-3,
        "train_words": train_words,
        "pw_code": pw_best,
        "openings_ui": openings,
        "findings": fails,
        "lanes": lanes,
        "unknown_bits_cocotb": unknown_during + unknown_after,
        "offset_seed": OFFSET_SEED,
        "offset_spread_v": OFFSET_SPREAD_V,
        "offset_systematic_v": [float(x) for x in systematic],
        "bad_lane": BAD_LANE,
        "trace_columns": ["words", "k", "te", "to", "cal", "up"],
        "trace": {str(l): link.trace[l] for l in TRACE_LANES},
    }
    out_path.write_text(json.dumps(result, indent=1, default=float))
