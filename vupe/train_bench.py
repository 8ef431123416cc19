"""cocotb test of vupe_link training lane 0 alone on one corner's model (run by vupe/train.py).

vupe.train.train_lane builds the design in Icarus and runs this module in the simulator; the
environment variable VUPE_TRAIN_CONFIG names a JSON file with the run's inputs:
  params     the model run (JSON) of one corner, read with vupe.model.load_params
  pw         the pulse-width code written to PW
  offsets_v  [even, odd]: the slicers' own untrimmed offsets, V
  seed       the seed of lane 0's decisions (numpy default_rng)
  result     where this test writes what it read and found (JSON)

What the test does:
  1. One StatEye for pw (RJ 4 ps rms data and clock, DJ 20 ps pp, neighbours on, as
     tests/logic/link_bench.py makes its eyes) and lane 0's vupe.lanestim.LaneStimulus on it with the
     given offsets. The other 15 lanes get rx_word 0 and are never started.
  2. Reset as link_bench does: rst_n asserted with no clock, every output checked for X/Z; released;
     checked again.
  3. APB: PW, then CTRL start on lane 0 only (vupe.apb.ctrl_start([0]): [0] start, [16] lane 0);
     every clock lane 0's LaneStimulus turns the logic's tx_word, cal, k, te, to, pw into rx_word.
     SUMMARY is read every POLL_WORDS words until lane 0 is done (up or down), or MAX_WORDS words
     after the start write.
  4. Reads PW and lane 0's CODES, STATUS, ERRCNT and TIME, and the pins k, te, to and lane_up; takes
     the model's BER of each slicer at the chosen codes and the deskew code's distance from the middle
     of the model's open interval (at ln 2 / (8 M), M words a deskew code from COUNTS).
  The result holds whether lane 0 was done, the codes read and on the pins, and `findings`: what the
  caller should know (an unknown output, a lane other than 0 done, a lane that ended down, a code off
  the model's optimum). vupe.train decides what raises.
"""

from __future__ import annotations

import json
import math
import os
import pathlib

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from vupe import model
from vupe.apb import (A_COUNTS, A_CTRL, A_PW, A_SUMMARY, A_UI_CODES, CAUSE_NONE, CLK_NS, R_CODES, R_ERRCNT, R_STATUS,
                      R_TIME, ST_UP, Bus, ctrl_start, field, lane_reg, reset_and_release, PinLoop)
from vupe.lanestim import LaneStimulus, trim_step_v
from vupe.train import BER_LINK, CENTRE_TOL_STEPS, LANE, MAX_WORDS, POLL_WORDS, PW_RESET


class OneLane(PinLoop):
    """Runs lane LANE's stimulus once a clock (the other lanes' rx_word 0) and services the bus."""

    def __init__(self, dut, stim, bus):
        super().__init__(dut, bus)
        self.stim = stim
        self.up_cycle = None         # the first clock with lane_up of LANE high

    def serve(self, pins: dict) -> int:
        g = lambda name, width: field(pins[name], LANE, width)              # noqa: E731
        w = self.stim.word(g("tx_word", 16), g("cal", 1), g("k", 6), g("te", 5), g("to", 5), pins["pw"])
        if self.release is not None and g("lane_up", 1) and self.up_cycle is None:
            self.up_cycle = self.cycle
        return w << (16 * LANE)


@cocotb.test()
async def train_one_lane(dut):
    cfg = json.loads(pathlib.Path(os.environ["VUPE_TRAIN_CONFIG"]).read_text())
    out_path = pathlib.Path(cfg["result"])
    p = model.load_params(cfg["params"])
    pw = int(cfg["pw"])
    findings = []

    # ---- 1. the eye and lane 0's analog side ----
    if not (p["trim_min_v"] < 0 < p["trim_max_v"]):
        raise ValueError("trim_min_v must be below 0 and trim_max_v above it (a larger code raises "
                         "the threshold)")
    # the lane sends from reset on, at PW's reset code until PW is written: an eye for that code too
    if PW_RESET not in p["pulse"]:
        raise ValueError(f"the model run has no pulse response at PW's reset code {PW_RESET}")
    eyes = {c: model.StatEye(p, c, rj_data_s=4e-12, rj_clock_s=4e-12, dj_pp_s=20e-12, xtalk=True)
            for c in sorted({pw, PW_RESET})}
    offsets = (float(cfg["offsets_v"][0]), float(cfg["offsets_v"][1]))
    stim = LaneStimulus(p, eyes, offsets, np.random.default_rng(int(cfg["seed"])))

    # ---- 2. reset ----
    bus = Bus(dut)
    lane = OneLane(dut, stim, bus)
    unknown_during, unknown_after = await reset_and_release(dut, lane)
    if unknown_during or unknown_after:
        findings.append(f"unknown output bits: {unknown_during} during reset, {unknown_after} after")

    # ---- 3. training of lane 0 ----
    await bus.write(A_PW, pw)
    if cfg.get("ui_codes") is not None:  # the corner's deskew codes a UI, as firmware programs it
        await bus.write(A_UI_CODES, int(cfg["ui_codes"]))
    await bus.write(A_CTRL, ctrl_start([LANE]))
    start_cycle = lane.cycle - 1         # the write's access clock; the lane starts one clock later
    counts, _ = await bus.read(A_COUNTS)
    m_words = 1 << ((counts >> 4) & 0xF)
    summary, done = 0, 0
    while not done and lane.cycle - start_cycle < MAX_WORDS:
        for _ in range(POLL_WORDS):
            await FallingEdge(dut.clk)
        summary, _ = await bus.read(A_SUMMARY)
        done = field(summary >> 16, LANE, 1)
    if lane.unknown_seen:
        findings.append(f"unknown outputs in {lane.unknown_seen} clocks")
    others = (summary & ~(1 << LANE) & 0xFFFF, (summary >> 16) & ~(1 << LANE) & 0xFFFF)
    if any(others):
        findings.append(f"lanes other than {LANE} up or done though never started: "
                        f"SUMMARY {summary:#010x}")

    # ---- 4. registers, pins and the model's view of the codes ----
    pw_read, _ = await bus.read(A_PW)
    pins = {n: int(getattr(dut, n).value) for n in ("k", "te", "to", "lane_up")}
    codes_r, _ = await bus.read(lane_reg(LANE, R_CODES))
    status, _ = await bus.read(lane_reg(LANE, R_STATUS))
    errcnt, _ = await bus.read(lane_reg(LANE, R_ERRCNT))
    time_words, _ = await bus.read(lane_reg(LANE, R_TIME))
    te, to, k = codes_r & 0x1F, (codes_r >> 8) & 0x1F, (codes_r >> 16) & 0x3F
    res = {
        "done": int(done), "max_words": MAX_WORDS,
        "pw": pw_read, "te": te, "to": to, "k": k,
        "pins": {"te": field(pins["te"], LANE, 5), "to": field(pins["to"], LANE, 5),
                 "k": field(pins["k"], LANE, 6), "lane_up": field(pins["lane_up"], LANE, 1)},
        "state": status & 0xF, "up": (status >> 5) & 1, "cause": (status >> 6) & 7,
        "rail_even": (status >> 9) & 1, "rail_odd": (status >> 10) & 1,
        "errcnt": errcnt, "time_words": time_words, "m_words": m_words,
    }
    if pw_read != pw:
        findings.append(f"PW reads {pw_read}, written {pw}")
    if res["up"] != res["pins"]["lane_up"]:
        findings.append(f"STATUS up {res['up']} but the lane_up pin {res['pins']['lane_up']}")
    up = res["up"] == 1 and res["state"] == ST_UP and res["cause"] == CAUSE_NONE
    if done and not up:
        findings.append(f"lane {LANE} ended down: state {res['state']}, cause {res['cause']} "
                        f"(rails even {res['rail_even']}, odd {res['rail_odd']}), "
                        f"from state {(status >> 12) & 0xF}")
    if up and errcnt:
        findings.append(f"lane {LANE} up with {errcnt} checker errors")

    # training time: the start write's access clock to the lane's end
    if lane.up_cycle is not None:
        res["train_words"] = lane.up_cycle - start_cycle
        dt = res["train_words"] - time_words
        if abs(dt - 1) > 1:
            findings.append(f"TIME {time_words} disagrees with lane_up by {dt} words")
    else:
        res["train_words"] = time_words + 1 if done else lane.cycle - start_cycle

    for s, code, name in ((0, te, "even"), (1, to, "odd")):
        thr = stim.threshold_v(s, code)
        res[f"residual_{name}_v"] = thr
        if up and abs(thr) > trim_step_v(p, code) + 1e-15:
            findings.append(f"{name} trim {code} leaves {1e3 * thr:.2f} mV, more than one step "
                            f"({1e3 * trim_step_v(p, code):.2f} mV)")
    res["ber_even"] = stim.decision(pw, k, 0, te)[1]
    res["ber_odd"] = stim.decision(pw, k, 1, to)[1]
    if up and max(res["ber_even"], res["ber_odd"]) > BER_LINK:
        findings.append(f"at deskew {k} the model gives BER {max(res['ber_even'], res['ber_odd']):.2e} "
                        f"> {BER_LINK}")
    ber_edge = math.log(2.0) / (8 * m_words)
    res["ber_edge"] = ber_edge
    iv = stim.open_interval_s(pw, k, te, to, ber_edge)
    samp = np.asarray(p["sample_s"], dtype=float)
    step_s = (samp[63] - samp[0]) / 63.0
    if iv is None:
        res["centre_error_steps"] = None
        res["open_ui"] = None
        if up:
            findings.append(f"deskew {k} is not open at BER {ber_edge:.2e}")
    else:
        err = (samp[k] - 0.5 * (iv[0] + iv[1])) / step_s
        res["centre_error_steps"] = err
        res["open_ui"] = (iv[1] - iv[0]) / float(p["ui_s"])
        if up and abs(err) > CENTRE_TOL_STEPS:
            findings.append(f"deskew {k} is {err:+.2f} steps from the eye's middle")
    res["findings"] = findings
    out_path.write_text(json.dumps(res, indent=1, default=float))
