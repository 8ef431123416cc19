"""Known answers for vupe.blocks' reductions and decks (no ngspice): each synthetic waveform is built from
bit responses and backgrounds chosen here, laid out on the decks' own schedules, so the reduction must give
them back; the numbers are set so that a factor of 2, a swapped UI, a swapped edge or sign or a shifted time
base would miss them, a worst is picked in both orders, and a missing or garbled input must fail. The deck
tests read the decks' text: the derived receive and transmit levels, the slicer clocks' sources, the
streams the decks send."""

import json
import pathlib
import re

import numpy as np
import pytest

from vupe import blocks, frontend, lane, model, prbs

PS = 1e-12
UI = blocks.UI
# a front-end deck's log (vupe.frontend's figures), thresholds unequal in every slicer, mode and code (mV)
FE_LOG = "\n".join(["fe_code_e = 21", "fe_code_o = 20", "fe_reads_ok = 1", "fe_dc_ok = 1"] + [
    f"thr_{s}_{m}_{c}_{k} = {v}" for (s, m, c), mv in {
        ("e", "cal", "c16"): 1.90, ("e", "mis", "c16"): -5.70, ("e", "cal", "ccal"): 0.30, ("e", "mis", "ccal"): -7.10,
        ("o", "cal", "c16"): 2.20, ("o", "mis", "c16"): -4.90, ("o", "cal", "ccal"): -0.40, ("o", "mis", "ccal"): -6.20,
    }.items() for k, v in (("v", mv * 1e-3), ("in_range", 1))]) + "\n"
DT = blocks.DT_S
T_CK = blocks.T_CK
LOCK = {"loop": {"vbn": 0.5579, "vbp": 0.4713, "r1": 0.61},   # a lock deck's state as lane.LoopLock.state gives it
        "generators": {"xtxd": {"x0": 1.2}, "xtxc": {"x0": 0.0}}}


def bump(tau, start, width, height, undershoot=0.0):
    """A smooth bit response: zero before `start`, a raised-cosine lobe of `width` and `height`, then
    an opposite lobe of `undershoot` * height over the next `width` (V); zero after."""
    tau = np.asarray(tau, dtype=float)
    x = (tau - start) / width
    main = np.where((x > 0) & (x < 1), height * np.sin(np.pi * np.clip(x, 0, 1)) ** 2, 0.0)
    tail = np.where((x > 1) & (x < 2), -undershoot * height * np.sin(np.pi * np.clip(x - 1, 0, 1)) ** 2, 0.0)
    return main + tail


# Two responses that differ in shape, height and latency, so that a swapped UI misses by far more than
# the tolerance: the even one 1.00 V high with a 20 % undershoot, the odd one 0.70 V with none.
def P0(tau):
    return bump(tau, 1.10e-9, 0.60e-9, 1.00, 0.20)


def P1(tau):
    return bump(tau, 1.25e-9, 0.70e-9, 0.70)


# Backgrounds: periodic over the clock period (a ripple of the pulse-width pre-emphasis and the
# slicers' kickback), different in zeros and in ones and not mirror images of each other.
def BG(t, bg):
    ph = 2 * np.pi * (t - 0.123e-9) / T_CK
    return (-0.55 + 0.08 * np.sin(ph) + 0.03 * np.cos(2 * ph)) if bg == 0 else \
        (0.57 + 0.05 * np.sin(ph + 0.7) - 0.02 * np.sin(3 * ph))


def synth_pulse(sched, rec, p, even_part=0.0, dt=1 * PS):
    """y(t) for a pulse schedule: each segment's background, plus +p_u for an isolated one and -p_u for
    an isolated zero (p = {0: P0, 1: P1}); even_part adds a * |p_u| to both (a nonlinearity that one
    minus zero removes). The background switches halfway between a segment's last record end and the
    next segment's background window."""
    ev = sched["events"]
    t = np.arange(0, float(blocks.t_bit(sched["n"])) + 1e-9, dt)
    # segments: pairs of events; segment s spans from its switch time to the next's
    seg_bg = [0 if ev[2 * s]["kind"] == "one" else 1 for s in range(len(ev) // 2)]
    switch = [0.0]
    for s in range(1, len(seg_bg)):
        end_prev = float(blocks.t_bit(ev[2 * s - 1]["k"])) + rec * UI
        win_next = float(blocks.t_bit(ev[2 * s]["bg_k"])) - blocks.BG_END_S - blocks.BG_PERIODS * T_CK
        assert end_prev < win_next, "the schedule leaves no room for a clean switch"
        switch.append((end_prev + win_next) / 2)
    switch.append(np.inf)
    y = np.zeros_like(t)
    for s, bg in enumerate(seg_bg):
        m = (t >= switch[s]) & (t < switch[s + 1])
        y[m] = BG(t[m], bg)
    for e in ev:
        tau = t - float(blocks.t_bit(e["k"]))
        r = p[e["ui"]](tau)
        y += (r if e["kind"] == "one" else -r) + even_part * np.abs(r)
    return t, y


SCHED = dict(settle=9, settle_code=11, gap=5, tail=5, rec=7)   # tighter than the decks: the overlap


def test_pulse_reduction_gives_both_uis_back():
    s = blocks.pulse_schedule([3, 4], **SCHED)
    t, y = synth_pulse(s, SCHED["rec"], {0: P0, 1: P1}, even_part=0.05)
    pulses, table, pre = blocks.reduce_pulses(t, y, s, SCHED["rec"])
    tau = blocks.PULSE_T0_S + np.arange(int(round((SCHED["rec"] * UI - blocks.PULSE_T0_S) / DT))) * DT
    assert sorted(pulses) == [3, 4]
    for code in (3, 4):
        # one minus zero: (r_one - r_zero) / 2 = p exactly; the even part (5 %) cancels
        np.testing.assert_allclose(pulses[code]["ui0"], P0(tau), atol=2e-4)
        np.testing.assert_allclose(pulses[code]["ui1"], P1(tau), atol=2e-4)
    # the table's asymmetry is the even part: max |r_one + r_zero| / max |p| = 2 * 0.05
    for code, u, peak, asym in table:
        assert peak == pytest.approx(1.0 if u == 0 else 0.7, rel=1e-3)
        assert asym == pytest.approx(0.10, rel=0.02)


def test_pulse_reduction_catches_a_swapped_ui():
    s = blocks.pulse_schedule([5], **SCHED)
    t, y = synth_pulse(s, SCHED["rec"], {0: P1, 1: P0})      # the odd response sent in the even UI
    pulses, _, _ = blocks.reduce_pulses(t, y, s, SCHED["rec"])
    tau = blocks.PULSE_T0_S + np.arange(pulses[5]["ui0"].size) * DT
    assert np.max(np.abs(pulses[5]["ui0"] - P0(tau))) > 0.2   # far outside the 2e-4 V of the test above


def test_pulse_reduction_catches_a_swapped_sign():
    s = blocks.pulse_schedule([5], **SCHED)
    t, y = synth_pulse(s, SCHED["rec"], {0: lambda x: -P0(x), 1: lambda x: -P1(x)})
    with pytest.raises(ValueError, match="wrong sign"):
        blocks.reduce_pulses(t, y, s, SCHED["rec"])


def test_pulse_reduction_needs_the_overlap_subtracted():
    # this odd response (1.25 to 2.7 ns) still runs when the segment's second record starts 5 UI
    # (2.5 ns) later: without subtracting the first record, the second's head would carry its tail
    s = blocks.pulse_schedule([2], **SCHED)
    long1 = lambda x: bump(x, 1.25e-9, 1.45e-9, 0.7)         # noqa: E731
    t, y = synth_pulse(s, SCHED["rec"], {0: P0, 1: long1})
    pulses, _, _ = blocks.reduce_pulses(t, y, s, SCHED["rec"])
    tau = blocks.PULSE_T0_S + np.arange(pulses[2]["ui0"].size) * DT
    np.testing.assert_allclose(pulses[2]["ui0"], P0(tau), atol=2e-4)
    head = blocks.BG_END_S + blocks.BG_PERIODS * T_CK
    evs = [dict(t0=float(blocks.t_bit(e["k"])) + blocks.PULSE_T0_S, bg_t=float(blocks.t_bit(e["bg_k"])) - head,
                prev=None) for e in s["events"]]
    plain = blocks.event_records(t, y, evs, tau.size)
    i = next(i for i, e in enumerate(s["events"]) if e["prev"] is not None and e["ui"] == 0)
    assert np.max(np.abs(plain[i] - P0(tau) * (1 if s["events"][i]["kind"] == "one" else -1))) > 0.05


def test_pulse_reduction_fails_on_a_short_record_or_an_unsettled_step():
    s = blocks.pulse_schedule([1], **SCHED)
    t, y = synth_pulse(s, SCHED["rec"], {0: lambda x: bump(x, 1.1e-9, 2.2e-9, 1.0), 1: P1})
    with pytest.raises(ValueError, match="last UI"):
        blocks.reduce_pulses(t, y, s, SCHED["rec"])
    t, y = synth_pulse(s, SCHED["rec"], {0: P0, 1: P1})
    y = y + 0.2 * np.exp(-t / 3e-9)                          # a slow drift: the step has not settled
    with pytest.raises(ValueError, match="head|last UI"):
        blocks.reduce_pulses(t, y, s, SCHED["rec"])


def test_pulse_records_start_before_their_ui():
    # the odd bit reaches rxin from 150 ps before its UI starts: the records, from PULSE_T0_S = -200 ps, hold it
    # (a schedule whose gap and tail leave room for a bit that starts a UI early: gap >= rec + 1)
    early1 = lambda x: P1(x) + bump(x, -0.15e-9, 0.25e-9, 0.03)   # noqa: E731
    sched = dict(SCHED, gap=9, tail=9)
    s = blocks.pulse_schedule([3, 4], **sched)
    t, y = synth_pulse(s, SCHED["rec"], {0: P0, 1: early1})
    pulses, _, m = blocks.reduce_pulses(t, y, s, SCHED["rec"])
    tau = blocks.PULSE_T0_S + np.arange(pulses[3]["ui1"].size) * DT
    assert tau[0] == pytest.approx(-0.2e-9) and pulses[3]["ui1"].size == 1850
    np.testing.assert_allclose(pulses[3]["ui1"], early1(tau), atol=2e-4)
    np.testing.assert_allclose(pulses[4]["ui0"], P0(tau), atol=2e-4)
    assert m["pre_v"] == pytest.approx(0.03, rel=0.01) and m["first"] < 1e-3
    # records from the UI start (t0 = 0) would cut it: the record is not at rest at its first sample
    with pytest.raises(ValueError, match="first sample"):
        blocks.reduce_pulses(t, y, s, SCHED["rec"], t0=0.0)
    plain, _, _ = blocks.reduce_pulses(*synth_pulse(s, SCHED["rec"], {0: P0, 1: P1}), s, SCHED["rec"], t0=0.0)
    assert plain[3]["ui1"].size == 1750
    # a bit that starts before its record (from -300 ps) fails, as does a t0 off the grid or after the UI start
    earlier1 = lambda x: P1(x) + bump(x, -0.30e-9, 0.25e-9, 0.03)   # noqa: E731
    t, y = synth_pulse(s, SCHED["rec"], {0: P0, 1: earlier1})
    with pytest.raises(ValueError, match="first sample|head"):
        blocks.reduce_pulses(t, y, s, SCHED["rec"])
    for t0 in (0.1e-9, -0.2011e-9, -0.6e-9):
        with pytest.raises(ValueError):
            blocks.reduce_pulses(t, y, s, SCHED["rec"], t0=t0)


def synth_driver(sched, pw_of, vdd=1.2, delay=150 * PS, edge=20 * PS, dt=1 * PS, skew=3 * PS, level_skew=4 * PS,
                 invert=False, flat_codes=()):
    """v(t) at the driver's input for a pulse schedule: stream bit k from t_bit(k) + delay for its code's
    width pw_of(code) (+skew in an odd UI, -skew in an even one; +level_skew for a one, -level_skew for a
    zero), then its complement to the UI's end; straight edges of `edge` centred on each instant. invert:
    the complement first (the bit's part swapped); flat_codes: codes whose notch is lost (the bit all UI)."""
    bits = sched["bits"]
    codes = np.zeros(bits.size, dtype=int)
    for k, c in zip(sched["steps"], sched["step_codes"]):
        codes[k:] = c
    level, pts = 1 - int(bits[0]), []
    for k in range(bits.size):
        b = int(bits[k])
        start = float(blocks.t_bit(k)) + delay
        w = pw_of(codes[k]) + (skew if k % 2 else -skew) + (level_skew if b else -level_skew)
        parts = [(start, b)] if codes[k] in flat_codes else [(start, b), (start + w, 1 - b)]
        for tx, z in parts:
            z = 1 - z if invert else z
            if z != level:
                pts += [(tx - edge / 2, level), (tx + edge / 2, z)]
                level = z
    t = np.arange(0, float(blocks.t_bit(bits.size)), dt)
    tp, vp = zip(*pts)
    return t, vdd * np.interp(t, tp, vp)


def test_pulse_width_at_the_driver_input():
    pw_of = lambda c: 180e-12 + 9e-12 * c                     # noqa: E731
    s = blocks.pulse_schedule([3, 4, 12], **SCHED)
    t, v = synth_driver(s, pw_of)
    got, table = blocks.reduce_pw(t, v, s, 1.2)
    assert sorted(got) == [3, 4, 12]
    for c in (3, 4, 12):
        assert got[c] == pytest.approx(pw_of(c), abs=0.2e-12)   # even and odd UIs alike, both backgrounds
    for c, w, w0, w1, reach in table:
        assert w0 == pytest.approx(pw_of(c) - 4e-12, abs=0.2e-12) and w1 == pytest.approx(pw_of(c) + 4e-12, abs=0.2e-12)
        assert reach == pytest.approx(1.0)
    blocks.check_pw_order(got)
    # the complement's part measured instead: UI - pw, which shrinks with the code
    t, inv = synth_driver(s, pw_of, invert=True, level_skew=0.0)
    swapped, _ = blocks.reduce_pw(t, inv, s, 1.2)
    assert swapped[3] == pytest.approx(UI - pw_of(3), abs=0.2e-12)
    with pytest.raises(ValueError, match="shorter than code"):
        blocks.check_pw_order(swapped)
    # a generator whose code pins are stuck: one width at every code is measured, not refused; a fall of
    # 2 ps from the lowest code to the highest is refused
    blocks.check_pw_order({0: 264.7e-12, 7: 264.7e-12, 15: 264.7e-12 - 0.5e-12})
    with pytest.raises(ValueError, match="shorter than code"):
        blocks.check_pw_order({0: 264.7e-12, 15: 262.7e-12})
    # a notch lost at code 12 (the bit all UI): NRZ, a whole UI; the other codes as they were
    t, lost = synth_driver(s, pw_of, flat_codes=(12,))
    got, table = blocks.reduce_pw(t, lost, s, 1.2)
    assert got[12] == pytest.approx(UI, abs=1e-15) and got[4] == pytest.approx(pw_of(4), abs=0.2e-12)
    assert dict((c, r) for c, *_, r in table)[12] == pytest.approx(0.0, abs=1e-12)
    # a record stuck at the complement's level, a garbled one, one on another supply
    with pytest.raises(ValueError, match="bit's level"):
        blocks.reduce_pw(t, np.full_like(t, 1.2), s, 1.2)
    with pytest.raises(ValueError, match="finite"):
        blocks.reduce_pw(t, np.where(t > 5e-9, np.nan, v), s, 1.2)
    with pytest.raises(ValueError):
        blocks.reduce_pw(t, v + 0.3, s, 1.2)


def test_pulse_width_of_a_notch_below_half_the_supply():
    # a runt notch (a triangle 60 ps wide at its base, 0.6 of vdd high, in each UI): its equivalent width,
    # 0.6 * 60 / 2 = 18 ps of complement, so pw = UI - 18 ps in both backgrounds
    s = blocks.pulse_schedule([9], **SCHED)
    t = np.arange(0, float(blocks.t_bit(s["n"])), 1 * PS)
    v = np.zeros_like(t)
    for k, b in enumerate(s["bits"]):
        a = float(blocks.t_bit(k)) + 150 * PS                 # the bit's UI at the driver's input
        m = (t >= a) & (t < a + UI)
        tri = 0.6 * np.clip(1 - np.abs(t[m] - (a + UI - 30 * PS)) / (30 * PS), 0, 1)
        v[m] = 1.2 * (b + (tri if b == 0 else -tri))
    got, table = blocks.reduce_pw(t, v, s, 1.2)
    assert got[9] == pytest.approx(UI - 18e-12, abs=0.3e-12)          # sampled every DT_S (2 ps)
    assert table[0][4] == pytest.approx(0.6, abs=1e-3)


def test_pulse_schedule_holds_every_kind_once_and_its_constraints():
    s = blocks.pulse_schedule(list(range(16)), **blocks.PULSE_SCHEDULE["slow"])
    kinds = {(e["code"], e["ui"], e["kind"]) for e in s["events"]}
    assert len(kinds) == len(s["events"]) == 64
    assert s["step_codes"] == list(range(16)) and s["steps"][0] == 0
    for e in s["events"]:
        flip = s["bits"][e["k"]]
        assert flip == (1 if e["kind"] == "one" else 0)
        assert e["ui"] == e["k"] % 2
        nb = s["bits"][e["k"] - 2:e["k"] + 3].tolist()         # isolated: its neighbours are the background
        assert nb.count(flip) == 1
    with pytest.raises(ValueError):
        blocks.pulse_schedule([0], settle=6, settle_code=8, gap=4, tail=5, rec=7)


def synth_xtalk(sched, step, dt=1 * PS, extra=None):
    """y(t) of the crosstalk deck from each neighbour's step response step[nb] (a rising step gives +S, a
    falling one -S), superposed over every transition of its stream, plus the slicers' kickback (periodic).
    extra: {nb: g} adds +g at that neighbour's step up and -g at its step down (the schedule's steps, not
    its isolated bits: a step that its bits do not show)."""
    t = np.arange(0, float(blocks.t_neighbour(sched["n"])) + 1e-9, dt)
    y = 0.004 * np.sin(2 * np.pi * t / T_CK)
    steps = {(e["nb"], e["j"]) for e in sched.get("steps", [])}
    for nb in ("n1", "n2"):
        bits = sched[nb].astype(float)
        for j in np.flatnonzero(np.diff(bits)) + 1:
            sign = bits[j] - bits[j - 1]
            x = t - float(blocks.t_neighbour(j))
            y += sign * step[nb](x)
            if extra and nb in extra and (nb, j) in steps:
                y += sign * extra[nb](x)
    return t, y


# Two step responses unlike each other and each its own bit record q(t) = S(t) - S(t - UI): n1 a positive
# lobe with a 50 % overshoot back, n2 a negative one settling to a small DC level (far-end coupling at DC)
S1 = lambda x: bump(x, 0.35e-9, 0.3e-9, 0.040, 0.5)                         # noqa: E731
S2 = lambda x: bump(x, 0.45e-9, 0.4e-9, -0.025, 0.3) + 0.002 * np.clip((x - 0.45e-9) / 0.8e-9, 0, 1)  # noqa: E731


def test_xtalk_reduction_on_the_neighbours_time_base():
    x = blocks.XTALK_SCHEDULE["tt"]
    s = blocks.xtalk_schedule(**x)
    t, y = synth_xtalk(s, {"n1": S1, "n2": S2})
    got, steps, margins = blocks.reduce_xtalk(t, y, s, x["rec"], x["step"])
    tau = np.arange(got["n1"].size) * DT
    np.testing.assert_allclose(got["n1"], S1(tau) - S1(tau - UI), atol=1e-5)
    np.testing.assert_allclose(got["n2"], S2(tau) - S2(tau - UI), atol=1e-5)
    # the steps: (rise - fall) / 2 = S, step UIs long, on the same time base
    ts = np.arange(steps["n1"].size) * DT
    assert steps["n1"].size == int(round(x["step"] * UI / DT)) == 2000
    np.testing.assert_allclose(steps["n1"], S1(ts), atol=1e-5)
    np.testing.assert_allclose(steps["n2"], S2(ts), atol=1e-5)
    assert steps["n2"][-1] == pytest.approx(0.002, abs=1e-5)   # its DC level, not forced to 0
    assert margins["last_ui"] < 1e-3 and margins["step_last_ui"] < 1e-3 and margins["step_vs_bit"] < 1e-3
    t, y = synth_xtalk(s, {"n1": S2, "n2": S1})                 # swapped neighbours
    got, steps, _ = blocks.reduce_xtalk(t, y, s, x["rec"], x["step"])
    assert np.max(np.abs(got["n1"] - (S1(tau) - S1(tau - UI)))) > 0.02
    assert np.max(np.abs(steps["n1"] - S1(ts))) > 0.02
    long2 = lambda x: bump(x, 0.45e-9, 2.4e-9, 0.03)          # noqa: E731
    t, y = synth_xtalk(s, {"n1": S1, "n2": long2})
    with pytest.raises(ValueError, match="last UI"):             # a response longer than its record
        blocks.reduce_xtalk(t, y, s, x["rec"], x["step"])
    # without steps asked for, the bit records alone (and no step)
    t, y = synth_xtalk(s, {"n1": S1, "n2": S2})
    assert blocks.reduce_xtalk(t, y, s, x["rec"])[1] is None


def test_xtalk_step_records_fail_when_unsettled_early_or_unlike_the_bits():
    x = blocks.XTALK_SCHEDULE["tt"]
    s = blocks.xtalk_schedule(**x)
    # a step record settled to a DC level passes (a bit record's check would refuse it); one still moving
    # over its last UI, or not quiet over its head, fails
    ts = np.arange(2000) * DT
    head = slice(0, int(round(blocks.HEAD_X_S / DT)))
    assert blocks.check_step_record(S2(ts), head, "dc")[1] < 1e-3
    with pytest.raises(ValueError, match="last UI"):
        blocks.check_record(S2(ts), head, "dc as a bit")
    ramp = S1(ts) + 0.004 * np.clip((ts - 3.0e-9) / 1.0e-9, 0, 1)     # 2 mV over the last UI, 5 % of the peak
    with pytest.raises(ValueError, match="last UI"):
        blocks.check_step_record(ramp, head, "ramp")
    with pytest.raises(ValueError, match="head"):
        blocks.check_step_record(S1(ts + 0.3e-9), head, "early")       # the lobe begins inside the head
    for bad in (np.zeros(2000), np.full(2000, np.nan), S1(ts)[:400]):
        with pytest.raises(ValueError):
            blocks.check_step_record(bad, head, "bad")
    # steps that show what the bits do not: +g at a rise and -g at a fall (rise - fall keeps 2 g)
    g = lambda x: bump(x, 1.2e-9, 0.3e-9, 0.02)               # noqa: E731
    t, y = synth_xtalk(s, {"n1": S1, "n2": S2}, extra={"n1": g})
    with pytest.raises(ValueError, match="disagree"):
        blocks.reduce_xtalk(t, y, s, x["rec"], x["step"])
    # a step record shorter than the bit records is refused
    with pytest.raises(ValueError, match="shorter"):
        blocks.reduce_xtalk(*synth_xtalk(s, {"n1": S1, "n2": S2}), s, x["rec"], x["rec"] - 1)


def test_xtalk_schedule_steps_are_clean_and_each_kind_once():
    for corner in ("tt", "slow"):
        x = blocks.XTALK_SCHEDULE[corner]
        s = blocks.xtalk_schedule(**x)
        assert sorted((e["nb"], e["kind"]) for e in s["steps"]) == [("n1", "fall"), ("n1", "rise"),
                                                                    ("n2", "fall"), ("n2", "rise")]
        change = {nb: set((np.flatnonzero(np.diff(s[nb].astype(int))) + 1).tolist()) for nb in ("n1", "n2")}
        for e in s["steps"]:
            other = "n2" if e["nb"] == "n1" else "n1"
            bits = s[e["nb"]]
            assert (bits[e["j"] - 1], bits[e["j"]]) == ((0, 1) if e["kind"] == "rise" else (1, 0))
            # nothing else changes over the step's record, and the other neighbour is low throughout
            inside = set(range(e["j"] + 1, e["j"] + x["step"]))
            assert not (change[e["nb"]] & inside) and not (change[other] & set(range(e["j"] - 1, e["j"] + x["step"])))
            assert e["j"] + x["step"] < s["n"]
            bit = s["events"][e["prev"]]
            assert bit["nb"] == e["nb"] and bit["kind"] == ("one" if e["kind"] == "rise" else "zero")
            assert e["j"] - bit["j"] == x["tail"] and e["bg_j"] == bit["bg_j"]
    with pytest.raises(ValueError):
        blocks.xtalk_schedule(settle=8, tail=6, rec=6, step=9)  # a step record past the next bit


def test_step_against_bit():
    tau = np.arange(3000) * DT
    q = S1(tau[:1500]) - S1(tau[:1500] - UI)
    assert blocks.step_against_bit(S1(tau), q) < 1e-12
    assert blocks.step_against_bit(-S1(tau), q) == pytest.approx(2.0)          # a swapped sign
    assert blocks.step_against_bit(2 * S1(tau), q) == pytest.approx(1.0)       # a factor of 2
    assert blocks.step_against_bit(S1(tau - UI), q) > 0.5                      # a UI late


def test_xtalk_lag_is_the_lanes_launch(tmp_path, monkeypatch):
    # the lane's deck: neighbour 1's PWL changes first at t_first + n UI, n its first change of level
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = tmp_path / "lane.sp"
    lane.write_deck(deck, "h.spice", "n.spice", 1.2, dict(pw=8, deskew=12, trim_even=16, trim_odd=16), 40, "x.wr",
                    lock=LOCK)
    line = next(ln for ln in deck.read_text().splitlines() if ln.startswith("vn1 "))
    t1 = float(line.split("pwl(")[1].split()[2])                # the first point after t = 0
    agg = prbs.prbs7(40, seed=lane.AGGRESSOR_SEEDS[0])
    n = int(np.flatnonzero(agg[1:] != agg[:-1])[0]) + 1
    assert t1 - n * UI == pytest.approx(blocks.T_NEIGHBOUR - blocks.T_EDGE / 2, abs=1e-15)
    # victim bit 0 is sent in the source UI 2 UI after the first: lag = 3 UI + 300 ps - 2 UI
    assert blocks.XTALK_LAG_S == pytest.approx(800 * PS, abs=1e-15)


def square(t, phase, duty=0.5, vdd=1.2, edge=30 * PS):
    """A clock crossing vdd/2 upwards at T_REF + phase + n T_CK, straight edges of `edge`."""
    x = np.mod(t - blocks.T_REF - phase + edge / 2, T_CK)    # edge/2 at each rising crossing
    return np.interp(x, [0, edge, duty * T_CK, duty * T_CK + edge, T_CK], [0, vdd, vdd, 0, 0])


def test_clock_phase_across_the_wrap():
    t = np.arange(0, 12e-9, 1 * PS)
    for phase in (0.321e-9, 0.004e-9, 0.997e-9):
        v = square(t, phase)
        got, spread = blocks.clock_phase(t, v, 0.6, 2e-9, "test")
        assert abs(np.mod(got - phase + T_CK / 2, T_CK) - T_CK / 2) < 0.2 * PS
        assert spread < 0.2 * PS
    with pytest.raises(ValueError):
        blocks.clock_phase(t, np.zeros_like(t), 0.6, 2e-9, "flat")


def _deskew_waves(starts, rise, fall, cko_lag=15 * PS, step=1 * PS, rises=None):
    """in, cke and cko of a sweep: in high for UI from rises[i] (T_DSK_RISE where not given) after each slot's
    start, cke rising rise[i] after in and falling fall[i] after in's fall, cko = not cke, its rise cko_lag
    after cke's fall."""
    t = np.arange(0, starts[-1] + 0.5e-9, step)
    vin, cke, cko = (np.zeros_like(t) for _ in range(3))
    rises = [blocks.T_DSK_RISE] * len(rise) if rises is None else rises
    for a, d, r_, f_ in zip(starts[:-1], rises, rise, fall):
        r = a + d
        vin += 1.2 * ((t > r) & (t < r + UI))
        cke += 1.2 * ((t > r + r_) & (t < r + UI + f_))
        cko += 1.2 * ((t > r + r_ + 20 * PS) & (t < r + UI + f_ + cko_lag))
    return t, vin, cke, 1.2 - cko


def test_deskew_edges_and_sample_instants():
    # slots as the sweep has them: the next code steps once cke has fallen and cko has risen
    rise = np.array([700, 712, 725, 736]) * PS
    fall = np.array([690, 705, 716, 731]) * PS                  # a falling edge faster than the rising one
    starts = blocks.deskew_slots(list(range(4)), lambda c: blocks.T_DSK_RISE + UI + fall[c] + 0.2e-9)
    t, vin, cke, cko = _deskew_waves(starts, rise, fall)
    e = blocks.deskew_edges(t, vin, cke, cko, 1.2, starts)
    np.testing.assert_allclose(e["rise"], rise, atol=1.5 * PS)
    np.testing.assert_allclose(e["fall"], fall, atol=1.5 * PS)          # not the rising delays: a swap fails
    np.testing.assert_allclose(e["cko_rise"], fall + 15 * PS, atol=1.5 * PS)
    np.testing.assert_allclose(e["in_high"], UI, atol=1.5 * PS)
    np.testing.assert_allclose(e["cke_high"], UI + fall - rise, atol=1.5 * PS)
    np.testing.assert_allclose(e["cke_cko"], UI + fall + 15 * PS - rise, atol=1.5 * PS)
    # a slot too short for the fall: cke's falling edge leaves it
    t2, vin2, cke2, cko2 = _deskew_waves(starts, rise, fall + 0.25e-9)
    with pytest.raises(ValueError, match="slot"):
        blocks.deskew_edges(t2, vin2, cke2, cko2, 1.2, starts)
    with pytest.raises(ValueError, match="slot 2"):             # a slot whose in pulse is missing
        blocks.deskew_edges(t, np.where((t > starts[2]) & (t < starts[3]), 0.0, vin), cke, cko, 1.2, starts)
    with pytest.raises(ValueError, match="cko"):                # cko stuck low: no rising edge
        blocks.deskew_edges(t, vin, cke, np.zeros_like(t), 1.2, starts)


def test_deskew_rises_known_answer():
    # the short settle only after a step that flips bits 0 and 1 alone; the first slot's code holds from t = 0
    lo, hi = blocks.T_DSK_RISE_LOW, blocks.T_DSK_RISE
    assert lo < hi
    assert blocks.deskew_rises([0, 1, 2, 3, 4, 5, 6, 7, 8]) == [hi, lo, lo, lo, hi, lo, lo, lo, hi]
    assert blocks.deskew_rises([5, 4]) == [hi, lo]
    assert blocks.deskew_rises([0, 32, 33, 35, 31]) == [hi, hi, lo, lo, hi]   # bit 5; 0, 1; 0; 2, 3, 4, 5
    assert blocks.deskew_rises([3, 3]) == [hi, lo]           # no bit: nothing to settle
    r = blocks.deskew_rises(list(range(64)))
    assert r.count(lo) == 48 and [c for c in range(64) if r[c] == hi] == list(range(0, 64, 4))


def test_deskew_sweep_plan_slots():
    late = (0.80e-9, 1.43e-9)                                # the pilot's codes 0 and 63
    codes, rises, starts = blocks.deskew_sweep_plan(late)
    assert codes == list(range(64)) and rises == blocks.deskew_rises(codes) and len(starts) == 65
    slot = np.diff(starts)
    for c in codes:
        want = rises[c] + UI + late[0] + (late[1] - late[0]) * c / 63 + blocks.DESKEW_MARGIN
        assert slot[c] == pytest.approx(want, abs=1e-15)
    assert starts[0] == blocks.T_CK0
    # code 0, then code 1 (bit 0): 500 ps and 200 ps of settle, 800 ps and 810 ps of delay, 100 ps of margin
    assert slot[0] == pytest.approx(0.5e-9 + UI + 0.80e-9 + 0.1e-9, abs=1e-15)
    assert slot[1] == pytest.approx(0.2e-9 + UI + 0.81e-9 + 0.1e-9, abs=1e-15)
    assert slot[4] == pytest.approx(0.5e-9 + UI + 0.84e-9 + 0.1e-9, abs=1e-15)     # 3 -> 4: bits 0, 1, 2
    # against 500 ps after every step and the 200 ps margin: 48 * 300 ps + 64 * 100 ps shorter
    before = blocks.deskew_slots(codes, lambda c: 0.5e-9 + UI + late[0] + (late[1] - late[0]) * c / 63 + 0.2e-9)
    assert before[-1] - starts[-1] == pytest.approx(48 * 0.3e-9 + 64 * 0.1e-9, abs=1e-13)


def test_sweep_plan_edges_known_answer():
    # delays set by code, in the plan's slots with their own settles: deskew_edges gives each code's back
    rise = (700 + 11.3 * np.arange(64)) * PS
    fall = rise - 6 * PS
    codes, rises, starts = blocks.deskew_sweep_plan((fall[0] + 15 * PS, fall[63] + 15 * PS))
    t, vin, cke, cko = _deskew_waves(starts, rise, fall, rises=rises)
    e = blocks.deskew_edges(t, vin, cke, cko, 1.2, starts)
    np.testing.assert_allclose(e["rise"], rise, atol=1.5 * PS)
    np.testing.assert_allclose(e["fall"], fall, atol=1.5 * PS)
    np.testing.assert_allclose(e["in_high"], UI, atol=1.5 * PS)
    f = blocks.deskew_figures(e)
    assert f["max_step_ps"] == pytest.approx(11.3, abs=2) and f["range_ui"] == pytest.approx(63 * 11.3 / 500, abs=0.01)
    # read with 500 ps in every slot, in's edges are missed where the plan has 200 ps
    with pytest.raises(ValueError, match="slot"):
        blocks.deskew_edges(*_deskew_waves(starts, rise, fall), 1.2, starts)


def test_write_deskew_deck_rises_and_codes(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    codes, rises = [0, 1, 3, 2], [0.5e-9, 0.2e-9, 0.2e-9, 0.2e-9]
    starts = [1e-9, 3e-9, 5e-9, 7e-9, 9e-9]
    deck = tmp_path / "d.sp"
    blocks.write_deskew_deck(deck, "h.spice", "n.spice", 1.2, codes, starts, "d.wr", "7f", rises)
    text = deck.read_text()
    assert text.splitlines()[0].startswith("* Vupe model block run: deskew delay of codes 0 1 3 2 (4 codes)")
    src = np.array(re.search(r"^vsrc src 0 pwl\(([^)]*)\)", text, re.M).group(1).split(), float).reshape(-1, 2)
    ramps = src[1:].reshape(-1, 4, 2)                         # a slot: low, high, high, low
    np.testing.assert_allclose(ramps[:, 0, 0], np.array(starts[:-1]) + rises, atol=1e-16)
    np.testing.assert_allclose(ramps[:, 2, 0] - ramps[:, 0, 0], UI, atol=1e-16)
    # bit 0's source (the complement, through a kit inverter) steps where code 1 and code 2 start
    ck0 = np.array(re.search(r"^vck0 ck0s 0 pwl\(([^)]*)\)", text, re.M).group(1).split(), float).reshape(-1, 2)
    np.testing.assert_allclose(ck0[1::2, 0], [3e-9, 7e-9], atol=1e-16)
    np.testing.assert_allclose(ck0[:, 1], [1.2, 1.2, 0.0, 0.0, 1.2], atol=1e-9)
    ck1 = re.search(r"^vck1 ck1s 0 pwl\(([^)]*)\)", text, re.M).group(1).split()
    assert float(ck1[2]) == pytest.approx(5e-9)               # bit 1 steps in where code 3 starts
    assert "tran 5p 9.00000e-09 0 8.000e-12" in text
    # no rises: T_DSK_RISE in every slot, as the pilot has it
    blocks.write_deskew_deck(deck, "h.spice", "n.spice", 1.2, [0, 63], starts[:3], "d.wr", "7f")
    src = np.array(re.search(r"^vsrc src 0 pwl\(([^)]*)\)", deck.read_text(), re.M).group(1).split(), float)
    np.testing.assert_allclose(src.reshape(-1, 2)[1::4, 0], np.array(starts[:2]) + blocks.T_DSK_RISE, atol=1e-16)
    assert "codes 0..63 (2 codes)" not in deck.read_text() and "codes 0 63 (2 codes)" in deck.read_text()
    with pytest.raises(ValueError, match="rises"):
        blocks.write_deskew_deck(deck, "h.spice", "n.spice", 1.2, codes, starts, "d.wr", "7f", rises[:3])
    with pytest.raises(ValueError, match="starts"):
        blocks.write_deskew_deck(deck, "h.spice", "n.spice", 1.2, codes, starts[:4], "d.wr", "7f", rises)


def _edges64(rise, fall, high=None, cko=None):
    high = UI + fall - rise if high is None else high
    return {"rise": rise, "fall": fall, "in_high": np.full(64, UI), "cke_high": high,
            "cke_cko": high + 15 * PS if cko is None else cko}


def test_deskew_figures_known_answer_both_edges():
    c = np.arange(64)
    rise = 700 * PS + 11 * PS * c                                   # range 693 ps = 1.386 UI, steps 11 ps
    fall = 690 * PS + 10 * PS * c + 3 * PS * (c == 40)              # range 630 ps, steps 10 .. 13 ps (7 at 41)
    f = blocks.deskew_figures(_edges64(rise, fall))
    assert f["range_ui"] == pytest.approx(630 / 500)                # the smaller edge's range
    assert f["max_step_ps"] == pytest.approx(13) and f["min_step_ps"] == pytest.approx(7)
    # the edges the other way round: the same figures (each worst is over both)
    g = blocks.deskew_figures(_edges64(fall, rise))
    for k in ("range_ui", "max_step_ps", "min_step_ps"):
        assert g[k] == pytest.approx(f[k])
    # duty: high time over the 1 ns period, code 0 and the worst code either side of 50 %
    high = np.full(64, 0.5e-9); high[0] = 0.51e-9; high[17] = 0.47e-9
    f = blocks.deskew_figures(_edges64(rise, fall, high=high, cko=high + 7 * PS))
    assert f["cke_duty_pct"] == pytest.approx(51.0) and f["in_duty_pct"] == pytest.approx(50.0)
    assert f["cke_duty_worst_pct"] == pytest.approx(47.0) and f["worst_duty_code"] == 17
    assert f["cke_cko_ps"] == pytest.approx(517.0) and f["cke_cko_dev_ps"] == pytest.approx(17.0)
    assert f["cke_cko_dev_worst_ps"] == pytest.approx(-23.0) and f["worst_cko_code"] == 17
    high[17] = 0.53e-9                                              # now the worst is above 50 %
    f = blocks.deskew_figures(_edges64(rise, fall, high=high, cko=high + 7 * PS))
    assert f["cke_duty_worst_pct"] == pytest.approx(53.0) and f["cke_cko_dev_worst_ps"] == pytest.approx(37.0)
    for bad in (dict(rise=rise[:63]), dict(fall=np.where(c == 3, np.nan, fall)), dict(cke_cko=None)):
        e = dict(_edges64(rise, fall), **bad)
        if bad.get("cke_cko", 0) is None:
            del e["cke_cko"]
        with pytest.raises(ValueError):
            blocks.deskew_figures(e)


def test_print_deskew(tmp_path):
    c = np.arange(64)
    rise, fall = 700 * PS + 11 * PS * c, 690 * PS + 10 * PS * c
    f = blocks.deskew_figures(_edges64(rise, fall))
    d = {"figures": f, "rise_ps": list(rise * 1e12), "fall_ps": list(fall * 1e12), "provenance": "a test"}
    (tmp_path / "deskew.json").write_text(json.dumps(d))
    lines = []
    assert blocks.print_deskew(tmp_path / "deskew.json", out=lines.append) == 0
    assert lines[:3] == ["range_ui = 1.26", "max_step_ps = 11", "min_step_ps = 10"]
    assert "code, in -> cke" in lines[-2] and lines[-1] == "from: a test"
    for bad in (lambda d: d["figures"].pop("min_step_ps"), lambda d: d["figures"].__setitem__("range_ui", "x"),
                lambda d: d.__setitem__("fall_ps", d["fall_ps"][:10]), lambda d: d.pop("provenance")):
        dd = json.loads(json.dumps(d))
        bad(dd)
        (tmp_path / "bad.json").write_text(json.dumps(dd))
        with pytest.raises((KeyError, ValueError)):
            blocks.print_deskew(tmp_path / "bad.json", out=lambda s: None)
    with pytest.raises(FileNotFoundError):
        blocks.print_deskew(tmp_path / "none.json", out=lambda s: None)


def test_sample_instants():
    d64 = 700 * PS + 11 * PS * np.arange(64)
    s = blocks.sample_instants(0.4285e-9, 18, d64)
    assert s[18] == pytest.approx(0.4285e-9)
    assert s[0] == pytest.approx(0.4285e-9 - 18 * 11 * PS) and s[63] == pytest.approx(0.4285e-9 + 45 * 11 * PS)
    with pytest.raises(ValueError):
        blocks.sample_instants(0.4e-9, 18, d64[:63])
    with pytest.raises(ValueError):
        blocks.sample_instants(0.4e-9, 18, np.where(np.arange(64) == 5, np.nan, d64))
    with pytest.raises(ValueError):
        blocks.sample_instants(0.4e-9, 64, d64)


def test_trim_figures():
    got = blocks.trim_figures({0: -34.6e-3, 16: 0.6e-3, 31: 37.0e-3})
    assert got["trim_lsb_v"] == pytest.approx(71.6e-3 / 31)
    assert got["trim_min_v"] == pytest.approx(-35.2e-3)
    assert got["trim_max_v"] == pytest.approx(36.4e-3)
    with pytest.raises(ValueError):
        blocks.trim_figures({0: -34.6e-3, 31: 37.0e-3})
    with pytest.raises(ValueError):
        blocks.trim_figures({0: 37.0e-3, 16: 0.0, 31: -34.6e-3})       # a trim that lowers the threshold
    with pytest.raises(ValueError):
        blocks.trim_figures({0: float("nan"), 16: 0.0, 31: 37.0e-3})


def test_parse_figures():
    text = "noise\nthr_c0_v = -0.0345801\nthr_c16_v = 0.000585938\n"
    assert blocks.parse_figures(text, ["thr_c0_v", "thr_c16_v"]) == {"thr_c0_v": -0.0345801,
                                                                    "thr_c16_v": 0.000585938}
    with pytest.raises(ValueError):
        blocks.parse_figures(text, ["thr_c0_v", "thr_c31_v"])
    with pytest.raises(ValueError):
        blocks.parse_figures("thr_c0_v = abc\n", ["thr_c0_v"])


def v2_keys(codes, **over):
    """The version 2 arguments of params_dict for the given codes (unequal everywhere: codes, slicers, modes,
    polarities), with `over` replacing any of them."""
    ts = np.arange(int(round(8 * UI / DT))) * DT
    kw = dict(pw_s={c: 200e-12 + 10e-12 * c for c in codes}, xtalk_step={"n1": S1(ts), "n2": S2(ts)},
              offset_cal_v={"even": -9.45e-3, "odd": -9.85e-3}, offset_mission_v={"even": -8.50e-3, "odd": -8.65e-3},
              slicer_lags=dict(rise=98.2e-12, fall=73.3e-12, mean=85.75e-12))
    kw.update(over)
    return kw


def test_params_dict_is_the_models_file():
    tau = blocks.PULSE_T0_S + np.arange(3500) * DT
    pulses = {c: {"ui0": P0(tau), "ui1": P1(tau)} for c in range(16)}
    xt = {"n1": bump(tau - tau[0], 0.4e-9, 0.3e-9, 0.03), "n2": bump(tau - tau[0], 0.4e-9, 0.3e-9, 0.02)}
    trim = blocks.trim_figures({0: -34.6e-3, 16: 0.6e-3, 31: 37.0e-3})
    args = ("tt", 1.2, pulses, xt, 0.4e-9 + 11 * PS * np.arange(64), 0.49, trim, 483e-12, "test", 1.5e-3, 85.75e-12)
    d = blocks.params_dict(*args, **v2_keys(range(16)))
    p = model.check_params(json.loads(json.dumps(d)))
    np.testing.assert_allclose(p["pulse"][7]["ui1"], P1(tau), atol=1e-7)
    assert p["offset_v"] == 1.5e-3 and p["slicer_lag_s"] == 85.75e-12
    assert p["xtalk_lag_s"] == blocks.XTALK_LAG_S and "generated" in d["generated_by"]
    # version 2: the width per code, the steps, the records' start, both modes' thresholds, each polarity's lag
    assert p["params_version"] == 3 and p["pulse_t0_s"] == blocks.PULSE_T0_S == -0.2e-9
    # version 3: the odd slicer at cko's measured edge (483 ps), not at cke's duty (0.49 of 1 ns = 490 ps)
    assert p["cke_cko_s"] == 483e-12 and p["cke_duty"] == 0.49 and "offset_sigma_v" not in d
    assert model.sampling_instants(p, 5)[1] - model.sampling_instants(p, 5)[0] == pytest.approx(483e-12)
    assert p["pw_s"][0] == pytest.approx(200e-12) and p["pw_s"][15] == pytest.approx(350e-12)
    np.testing.assert_allclose(p["xtalk_step"]["n2"], S2(np.arange(2000) * DT), atol=1e-7)
    assert p["offset_cal_v"] == {"even": -9.45e-3, "odd": -9.85e-3}
    assert p["offset_mission_v"] == {"even": -8.50e-3, "odd": -8.65e-3}
    assert (p["slicer_lag_rise_s"], p["slicer_lag_fall_s"]) == (98.2e-12, 73.3e-12)
    res = model.residual_offsets_v(p)                         # one LSB + |mission - cal|, each slicer its own
    assert res == (pytest.approx(trim["trim_lsb_v"] + 0.95e-3), pytest.approx(trim["trim_lsb_v"] + 1.20e-3))
    bad = json.loads(json.dumps(d))
    bad["pulse"]["3"]["ui0"][10] = "x"
    with pytest.raises(ValueError):
        model.check_params(bad)
    with pytest.raises(ValueError):                           # a garbled response does not reach the file
        blocks.params_dict("tt", 1.2, {0: {"ui0": P0(tau), "ui1": P1(tau)[:100]}}, *args[3:], **v2_keys([0]))
    for over in (dict(pw_s={c: 200e-12 for c in range(15)}),                 # a code without its width
                 dict(pw_s={c: 600e-12 for c in range(16)}),                 # wider than the UI
                 dict(xtalk_step={"n1": S1(np.arange(900) * DT), "n2": S2(np.arange(900) * DT)}),   # < 4 UI
                 dict(xtalk_step={"n1": S1(np.arange(2000) * DT)}),           # a neighbour missing
                 dict(offset_cal_v={"even": -9.45e-3}),                       # a slicer missing
                 dict(offset_mission_v={"even": -8.5e-3, "odd": float("nan")}),
                 dict(slicer_lags=dict(rise=98.2e-12))):                      # a polarity missing
        with pytest.raises(ValueError):
            blocks.params_dict(*args, **v2_keys(range(16), **over))
    late = {c: {"ui0": P0(tau + 1.5e-9), "ui1": P1(tau)} for c in range(16)}   # not at rest at its first sample
    with pytest.raises(ValueError, match="rest"):
        blocks.params_dict("tt", 1.2, late, *args[3:], **v2_keys(range(16)))


def test_event_records_reject_a_bad_prev():
    t = np.arange(0, 10e-9, 1 * PS)
    y = np.zeros_like(t)
    with pytest.raises(ValueError):
        blocks.event_records(t, y, [dict(t0=2e-9, bg_t=1e-9, prev=0)], 100)
    with pytest.raises(ValueError):                           # a record beyond the waveform
        blocks.event_records(t, y, [dict(t0=9.9e-9, bg_t=1e-9, prev=None)], 1000)


def _pwl(deck_text, name):
    """(times, values) of the PWL source `name` in a deck."""
    line = next(ln for ln in deck_text.splitlines() if ln.startswith(name + " "))
    nums = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(nums[0::2]), np.array(nums[1::2])


def test_pulse_deck_sends_its_schedule(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = tmp_path / "p.sp"
    sched = blocks.PULSE_SCHEDULE["tt"]
    clocks = dict(cke_rise=0.60e-9, cke_fall=0.11e-9, cko_rise=0.10e-9, cko_fall=0.61e-9)
    chains = {"cke": dict(rise=122e-12, fall=127e-12), "cko": dict(rise=121e-12, fall=128e-12)}
    with pytest.raises(ValueError, match="lock deck"):         # vupe_tx takes vbn vbp: no deck without the lock
        blocks.write_pulse_deck(deck, "h.spice", "n.spice", 1.2, [6, 7], clocks, chains, lane.LEVELS, sched)
    s = blocks.write_pulse_deck(deck, "h.spice", "n.spice", 1.2, [6, 7], clocks, chains, lane.LEVELS, sched,
                                lock=LOCK)
    text = deck.read_text()
    # one loop on the transmit clock, started from the lock deck's state, biasing the deck's vupe_tx
    assert [ln for ln in text.splitlines() if "vupe_pwdll" in ln] == ["xpwdll ck ckb vbn vbp vddl 0 vupe_pwdll"]
    assert ".ic v(vbn)=0.557900 v(vbp)=0.471300 v(xpwdll.r1)=0.610000" in text
    assert ".ic v(xtxd.xpw.x0)=1.200000" in text and "xtxc" not in text      # the data lane's generator's state
    assert next(ln for ln in text.splitlines() if ln.startswith("xtxd ")).split()[9:11] == ["vbn", "vbp"]
    assert next(ln for ln in text.splitlines() if ln.startswith("wrdata ")).endswith(" v(vbn)")
    bits = s["bits"] if s["n"] % 2 == 0 else np.append(s["bits"], s["bits"][-1])
    # d0 carries the even stream bits, d1 the odd ones, each held from T_CK0 + T_LAUNCH + n T_CK
    for src, part in (("vd0", bits[0::2]), ("vd1", bits[1::2])):
        tt, vv = _pwl(text, src)
        mid = blocks.T_CK0 + blocks.T_LAUNCH + (np.arange(part.size) + 0.5) * T_CK
        np.testing.assert_allclose(np.interp(mid, tt, vv), 1.2 * part)
    # the code pins: each source holds the complement of its bit; code 6 (0110) before the step at the
    # second code's first stream bit, 7 (0111) after it
    k = s["steps"][1]
    for b in range(4):
        tt, vv = _pwl(text, f"vcpw{b}")
        before, after = np.interp([float(blocks.t_bit(k)) - 0.2e-9, float(blocks.t_bit(k)) + 0.2e-9], tt, vv)
        assert before == pytest.approx(1.2 * (1 - (6 >> b & 1)))
        assert after == pytest.approx(1.2 * (1 - (7 >> b & 1)))
    # the transient covers the last record
    t_stop = float(text.split("tran 5p ")[1].split()[0])
    assert t_stop >= float(blocks.t_bit(s["events"][-1]["k"])) + sched["rec"] * UI
    assert "vupe_rx_data" in text and "vupe_deskew" not in text and "sg13g2_tielo" in text and " ideal" not in text
    assert "vupe_rx.spice" not in text                        # the whole level is not included
    assert text.count(" sin(") == 2 and "vscke " in text and "vscko " in text   # the slicers' clocks: sines
    # the driver's input (vupe_tx's net between vupe_pwgen and vupe_txdrv) is written for the pulse widths
    assert blocks.tx_driver_input(lane.LEVELS) == "v(xtxd.out)"
    # and its last-stage gate for the data edges' phases (the neighbours' alignment)
    assert blocks.tx_driver_gate(lane.LEVELS) == "v(xtxd.xdrv.n11)"
    assert "wrdata pulse.wr v(xrx.rxin) v(xrx.vref) v(cke) v(cko) v(xtxd.out) v(xtxd.xdrv.n11)" in text.replace(
        blocks.rx_data_level(lane.LEVELS)["vin"], "v(xrx.rxin)")


def test_duty_and_spacing_and_the_rx_level():
    t = np.arange(0, 8e-9, 1 * PS)
    ck, ckn = square(t, 0.3e-9, duty=0.45), square(t, 0.3e-9 + 0.47e-9, duty=0.55)
    duty, gap = blocks.duty_and_spacing(t, ck, ckn, 0.6, 1e-9)
    assert duty == pytest.approx(0.45, abs=1e-3) and gap == pytest.approx(0.47e-9, abs=1 * PS)
    with pytest.raises(ValueError):
        blocks.duty_and_spacing(t, ck, ckn, 0.6, 6e-9)
    rx = blocks.rx_level(lane.LEVELS)                           # the repository's receive level
    assert rx["ports"][0] == "pad" and rx["vin"].startswith("v(") and rx["ck_wire"].endswith("f")
    with pytest.raises(ValueError):
        blocks.rx_level(["spice/vupe_tx.spice"])


def test_pulse_reduction_with_the_odd_ui_first():
    # tt's order: each segment's first event in the odd UI, the second (even) at gap = rec
    sched = dict(settle=10, settle_code=12, gap=7, tail=8, rec=7, first=(1, 1))
    s = blocks.pulse_schedule([9, 10], **sched)
    assert [e["ui"] for e in s["events"] if e["prev"] is None] == [1, 1, 1, 1]
    t, y = synth_pulse(s, sched["rec"], {0: P0, 1: P1}, even_part=0.03)
    pulses, table, m = blocks.reduce_pulses(t, y, s, sched["rec"])
    tau = blocks.PULSE_T0_S + np.arange(int(round((sched["rec"] * UI - blocks.PULSE_T0_S) / DT))) * DT
    for code in (9, 10):
        np.testing.assert_allclose(pulses[code]["ui0"], P0(tau), atol=2e-4)
        np.testing.assert_allclose(pulses[code]["ui1"], P1(tau), atol=2e-4)
    assert m["last_ui"] < 1e-3 and m["bg"] < 1e-3


def test_pulse_margins_are_the_worst_record_in_either_order():
    sched = dict(settle=10, settle_code=12, gap=9, tail=9, rec=7)
    s = blocks.pulse_schedule([4], **sched)
    # a tail of 0.5 % of the peak in the last UI of one UI's response and 0.2 % in the other's, both ways
    def tailed(p, level, height):
        return lambda x: p(x) + level * height * np.where((x > 3.05e-9) & (x < 3.45e-9),
                                                          np.sin(np.pi * (x - 3.05e-9) / 0.4e-9) ** 2, 0.0)
    for a, b in ((0.005, 0.002), (0.002, 0.005)):
        t, y = synth_pulse(s, sched["rec"], {0: tailed(P0, a, 1.0), 1: tailed(P1, b, 0.7)})
        _, _, m = blocks.reduce_pulses(t, y, s, sched["rec"])
        assert m["last_ui"] == pytest.approx(0.005, rel=0.02)


def _body(path):
    text = pathlib.Path(path).read_text()
    m = re.search(r"^\.subckt\s+vupe_rx\s.*?$(.*?)^\.ends", text, re.M | re.S)
    return [ln.strip() for ln in m.group(1).splitlines() if ln.strip() and not ln.strip().startswith("*")]


def test_rx_data_level_is_vupe_rx_without_its_deskew_line(tmp_path):
    lvl = blocks.rx_data_level(lane.LEVELS)
    whole = _body(blocks.ROOT / "spice/vupe_rx.spice")
    cut = [ln for ln in whole if ln.split()[-1] == "vupe_deskew" or " ckin " in f" {ln} "]
    assert len(cut) == 2                                      # the line and ckin's wire estimate
    assert lvl["lines"][1:-1] == [ln for ln in whole if ln not in cut]
    assert lvl["lines"][0].split()[1] == "vupe_rx_data" and lvl["lines"][-1] == ".ends vupe_rx_data"
    assert "ckin" not in lvl["ports"] and not any(p.startswith("k") for p in lvl["ports"])
    assert {"cke", "cko", "cal", "pad"} <= set(lvl["ports"])
    assert lvl["vin"] == "v(xrx.rxin)" and lvl["ck_wire"] == "7f"
    # a level without a deskew line, or whose slicers sit on other clocks, is not the one this bench cuts
    text = (blocks.ROOT / "spice/vupe_rx.spice").read_text()
    bad = tmp_path / "vupe_rx.spice"
    bad.write_text(re.sub(r"(?m)^xdsk .*$", "", text))
    with pytest.raises(ValueError, match="vupe_deskew"):
        blocks.rx_data_level([str(bad)])
    bad.write_text(text.replace("xse rxin refs cke", "xse rxin refs ckx"))
    assert "xse rxin refs ckx" in bad.read_text()
    with pytest.raises(ValueError):
        blocks.rx_data_level([str(bad)])


def test_tx_quiet_level_is_vupe_tx_output_network():
    lvl = blocks.tx_quiet_level(lane.LEVELS)
    assert lvl["ports"] == ["pad", "vdd", "vss"]
    body = lvl["lines"][1:-1]
    cells = sorted(ln.split()[-1] if "=" not in ln.split()[-1] else ln.split()[-2] for ln in body)
    assert cells == ["cparasitic", "cparasitic", "sg13g2_tielo", "vupe_pad", "vupe_txdrv"]
    assert any(ln.startswith("xtielo out ") for ln in body)    # the driver's input held low
    assert not any(" q " in f" {ln} " or " qb " in f" {ln} " for ln in body)


def _source_crossings(line, t):
    """The rising and falling crossings of vdd/2 = 0.6 V of a deck's sin() source line, s."""
    vo, va, f, td, theta, phase = [float(x) for x in line.split("sin(")[1].rstrip(")").split()]
    assert td == 0 and theta == 0
    v = vo + va * np.sin(2 * np.pi * f * t + np.radians(phase))
    return blocks.crossings(t, v, 0.6, +1), blocks.crossings(t, v, 0.6, -1), (vo, va, f)


def _pulse_crossings(line, t):
    """The rising and falling crossings of vdd/2 = 0.6 V of a deck's pulse() source line, s."""
    v1, v2, td, tr, tf, pw, per = [float(x) for x in line.split("pulse(")[1].rstrip(")").split()]
    x = np.mod(t - td, per)
    v = np.interp(x, [0, tr, tr + pw, tr + pw + tf, per], [v1, v2, v2, v1, v1])
    return blocks.crossings(t, v, 0.6, +1), blocks.crossings(t, v, 0.6, -1), (v1, v2, per)


@pytest.mark.parametrize("shape", ["sine", "pulse"])
def test_slicer_clock_precedes_by_the_chain(shape):
    T_REF, T_CK = blocks.T_REF, blocks.T_CK
    chain = dict(rise=62e-12, fall=67.5e-12)
    t = np.arange(0, 4e-9, 0.01 * PS)
    cross = _source_crossings if shape == "sine" else _pulse_crossings
    lines = blocks.slicer_clock("cke", 1.2, 600.8e-12, 109.2e-12, chain, "scke", shape)
    assert f" {'sin' if shape == 'sine' else 'pulse'}(" in lines[0]
    up, down, _ = cross(lines[0], t)
    # the source's crossings head the wanted instants by the chain's delays, each edge by its own
    np.testing.assert_allclose(np.mod(up + chain["rise"] - T_REF, T_CK), 600.8e-12, atol=0.01 * PS)
    np.testing.assert_allclose(np.mod(down + chain["fall"] - T_REF, T_CK), 109.2e-12, atol=0.01 * PS)   # the wrap
    assert lines[1].split()[-1] == "sg13g2_inv_2" and lines[2].split()[:2] == ["xscke2", "cke"]
    # the probe's own source: no head, crossing at T_REF + n T_CK rising and half a period later falling
    up, down, _ = cross(blocks.slicer_clock("ckp", 1.2, 0.0, T_CK / 2, blocks.PROBE, "p", shape)[0], t)
    np.testing.assert_allclose(np.mod(up - T_REF + T_CK / 4, T_CK) - T_CK / 4, 0.0, atol=0.01 * PS)
    np.testing.assert_allclose(np.mod(down - T_REF, T_CK), T_CK / 2, atol=0.01 * PS)
    with pytest.raises(ValueError):                           # rising and falling at once: not a clock
        blocks.slicer_clock("cke", 1.2, 100e-12, 105e-12, dict(rise=0.0, fall=0.0), "x", shape)
    with pytest.raises(ValueError):
        blocks.slicer_clock("cke", 1.2, 100e-12, 600e-12, chain, "x", "square")


def _clock(t, rise, fall):
    """A clock of straight 30 ps edges crossing 0.6 V rising at T_REF + rise and falling at T_REF + fall (mod T_CK)."""
    T_REF, T_CK, e = blocks.T_REF, blocks.T_CK, 30 * PS
    x = np.mod(t - T_REF - rise + e / 2, T_CK)
    hi = np.mod(fall - rise, T_CK)
    return np.interp(x, [0, e, hi, hi + e, T_CK], [0, 1.2, 1.2, 0, 0])


def test_chain_delays_and_clock_instants():
    t = np.arange(0, 9e-9, 1 * PS)
    got = blocks.chain_delays(t, _clock(t, 62e-12, blocks.T_CK / 2 + 67.5e-12), 0.6)
    assert got["rise"] == pytest.approx(62e-12, abs=0.2 * PS) and got["fall"] == pytest.approx(67.5e-12, abs=0.2 * PS)
    with pytest.raises(ValueError):
        blocks.chain_delays(t, np.zeros_like(t), 0.6)
    wobbly = _clock(t, 62e-12, blocks.T_CK / 2 + 67.5e-12) + 0.3 * np.sin(2 * np.pi * t / 7.3e-9)
    with pytest.raises(ValueError, match="spreads"):
        blocks.chain_delays(t, wobbly, 0.6)
    waves = {"cke": _clock(t, 600.8e-12, 109.2e-12), "cko": _clock(t, 103.8e-12, 606.3e-12)}
    inst, spread = blocks.clock_instants(t, waves, 0.6, 2e-9, "test")
    want = dict(cke_rise=600.8e-12, cke_fall=109.2e-12, cko_rise=103.8e-12, cko_fall=606.3e-12)
    assert blocks.clock_error(inst, want) < 0.2 * PS and spread < 0.2 * PS


def test_clock_error_is_the_worst_edge_in_either_order_and_across_the_wrap():
    want = dict(cke_rise=600e-12, cke_fall=100e-12, cko_rise=100e-12, cko_fall=600e-12)
    a = dict(want, cke_rise=601e-12, cko_fall=603e-12)
    b = dict(want, cke_rise=603e-12, cko_fall=601e-12)
    assert blocks.clock_error(a, want) == pytest.approx(3e-12)
    assert blocks.clock_error(b, want) == pytest.approx(3e-12)
    w0 = dict(want, cke_fall=0.5e-12)
    assert blocks.clock_error(dict(w0, cke_fall=blocks.T_CK - 0.5e-12), w0) == pytest.approx(1e-12)


def test_run_jobs_follows_dependencies_and_stops_on_a_failure():
    seen = []
    def job(name, value, fail=False):
        def f(done):
            seen.append(name)
            if fail:
                raise RuntimeError(f"{name} failed")
            return value + sum(v for v in done.values() if isinstance(v, int))
        return f
    got = blocks.run_jobs({"a": ((), job("a", 1)), "b": (("a",), job("b", 10)), "c": (("a", "b"), job("c", 100))}, 2)
    assert got == {"a": 1, "b": 11, "c": 112} and seen == ["a", "b", "c"]
    seen.clear()
    with pytest.raises(RuntimeError, match="x failed"):
        blocks.run_jobs({"x": ((), job("x", 1, fail=True)), "y": (("x",), job("y", 2))}, 2)
    assert seen == ["x"]                                      # y, which needs x, never ran
    with pytest.raises(ValueError):
        blocks.run_jobs({"a": (("nobody",), job("a", 1))}, 2)


def test_copy_case_says_it_is_generated(tmp_path):
    tau = np.arange(3500) * DT
    pulses = {c: {"ui0": P0(tau), "ui1": P1(tau)} for c in (3, 4)}
    xt = {"n1": bump(tau, 0.4e-9, 0.3e-9, 0.03), "n2": bump(tau, 0.4e-9, 0.3e-9, 0.02)}
    trim = blocks.trim_figures({0: -20.8e-3, 16: 1.6e-3, 31: 23.8e-3})
    d = blocks.params_dict("tt", 1.2, pulses, xt, 0.4e-9 + 11 * PS * np.arange(64), 0.508, trim, 1.013e-9 * 0.49, "the run",
                           1.6e-3, 85e-12, **v2_keys((3, 4)))
    src, dst = tmp_path / "model_params.json", tmp_path / "cases" / "model_tt.json"
    src.write_text(json.dumps(d))
    got = blocks.copy_case(src, dst)
    p = model.load_params(dst)
    assert p["provenance"].startswith("generated by `make model-tt`") and p["provenance"].endswith("the run")
    assert "make model-tt" in got["generated_by"]
    np.testing.assert_allclose(p["pulse"][4]["ui1"], P1(tau), atol=1e-7)
    bad = json.loads(json.dumps(d))
    del bad["xtalk"]["n2"]
    src.write_text(json.dumps(bad))
    with pytest.raises(ValueError):                           # a garbled run is not copied
        blocks.copy_case(src, tmp_path / "other.json")
    assert not (tmp_path / "other.json").exists()
    with pytest.raises(ValueError):
        blocks.copy_case(tmp_path / "missing.json", tmp_path / "other.json")


def test_code_groups_cover_every_code_once_larger_last():
    for n, g in ((16, 3), (16, 4), (5, 3), (2, 3)):
        parts = blocks.code_groups(list(range(n)), g)
        assert [c for p in parts for c in p] == list(range(n))
        sizes = [len(p) for p in parts]
        assert sizes == sorted(sizes) and max(sizes) - min(sizes) <= 1 and len(parts) == min(n, g)
    assert blocks.code_groups(list(range(16)), 3) == [[0, 1, 2, 3, 4], [5, 6, 7, 8, 9], list(range(10, 16))]


def test_xtalk_and_fclane_decks(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    clocks = dict(cke_rise=0.60e-9, cke_fall=0.11e-9, cko_rise=0.10e-9, cko_fall=0.61e-9)
    chains = {"cke": dict(rise=62e-12, fall=67e-12), "cko": dict(rise=62e-12, fall=67e-12)}
    s = blocks.write_xtalk_deck(tmp_path / "x.sp", "h.spice", "n.spice", 1.2, clocks, chains, lane.LEVELS,
                                blocks.XTALK_SCHEDULE["slow"])
    text = (tmp_path / "x.sp").read_text()
    assert "vupe_tx_quiet" in text and "vupe_rx_data" in text and "vupe_pwgen" not in text
    # the quiet victim has no generator, so no bias pins and no loop (tx_quiet_level's ports are pad vdd vss)
    assert "vupe_pwdll" not in text and "vbn" not in text
    assert " sin(" not in text and "vscke sckes 0 pulse(" in text            # trapezoid slicer clocks here
    # the neighbours' drivers' last-stage gates are written, the instances the deck names
    assert blocks.neighbour_gates() == {"n1": "v(xn1drv.n11)", "n2": "v(xn2drv.n11)"}
    assert " v(n1in) v(n2in) v(xn1drv.n11) v(xn2drv.n11)" in text
    assert "xn1drv n1in n1tx vddb 0 vupe_txdrv" in text and "xn2drv n2in n2tx vddb 0 vupe_txdrv" in text
    for k in (1, 2):                                          # each neighbour's stream from T_NEIGHBOUR
        tt, vv = _pwl(text, f"vn{k}")
        mid = blocks.T_NEIGHBOUR + (np.arange(s["n"]) + 0.5) * UI
        np.testing.assert_allclose(np.interp(mid, tt, vv), 1.2 * s[f"n{k}"])
    blocks.write_fclane_deck(tmp_path / "f.sp", "h.spice", "n.spice", 1.2, 6, 18, lane.LEVELS, lock=LOCK)
    text = (tmp_path / "f.sp").read_text()
    assert [ln for ln in text.splitlines() if "vupe_pwdll" in ln] == ["xpwdll ck ckb vbn vbp vddc 0 vupe_pwdll"]
    assert ".ic v(vbn)=0.557900 v(vbp)=0.471300 v(xpwdll.r1)=0.610000" in text and " v(vbn)" in text
    assert ".ic v(xtxc.xpw.x0)=0.000000" in text and "xtxd" not in text      # the clock lane's generator's state
    assert "vupe_fcrx" in text and " vupe_rx" in text and "vsckp_sine sckp_sines 0 sin(" in text
    assert "vsckp_pulse sckp_pulses 0 pulse(" in text and sum(ln.endswith(" vupe_slicer") for ln in text.splitlines()) == 2
    # the deskew code 18 and the trims 16 on the receiving lane's pins, each from its own kit tie cell
    cells = {ln.split()[1]: (ln.split()[2], ln.split()[-1]) for ln in text.splitlines()
             if ln.split()[-1:] in (["sg13g2_tiehi"], ["sg13g2_tielo"])}
    rx = next(ln.split() for ln in text.splitlines() if ln.startswith("xrx "))
    ports = blocks.rx_level(lane.LEVELS)["ports"]
    pin = dict(zip(ports, rx[1:-1]))
    for name, code, width in (("k", 18, 6), ("te", 16, 5), ("to", 16, 5)):
        got = [cells[pin[f"{name}{b}"]] for b in range(width)]
        assert got == [("vddl", "sg13g2_tiehi" if code >> b & 1 else "sg13g2_tielo") for b in range(width)]
    assert cells[pin["cal"]] == ("vddl", "sg13g2_tielo")
    # the clock's transmitter: 1010 (d0 high, d1 low) at pulse-width code 6, on its own supply
    tx = next(ln.split() for ln in text.splitlines() if ln.startswith("xtxc "))
    assert [cells[n] for n in tx[1:3]] == [("vddc", "sg13g2_tiehi"), ("vddc", "sg13g2_tielo")]
    assert [cells[n][1] for n in tx[5:9]] == ["sg13g2_tiehi" if 6 >> b & 1 else "sg13g2_tielo" for b in range(4)]
    pins = [pin[f"{n}{b}"] for n, w in (("k", 6), ("te", 5), ("to", 5)) for b in range(w)] + [pin["cal"]]
    assert len(set(pins)) == len(pins)                        # a tie cell a pin, as a register bit drives it


def test_calibrated_chains_solve_a_chain_whose_delays_follow_the_high_time():
    # a chain whose delays are straight lines in the source's high time H (what a sine's offset does):
    T = blocks.T_CK
    true = {"cke": dict(rise=(153e-12, -0.10), fall=(161e-12, 0.035)), "cko": dict(rise=(150e-12, 0.08),
                                                                                 fall=(163e-12, -0.02))}
    def delays(n, h):
        return {e: a + k * (h - T / 2) for e, (a, k) in true[n].items()}
    want = dict(cke_rise=582.6e-12, cke_fall=11.2e-12, cko_rise=4.4e-12, cko_fall=589.9e-12)   # duty 43 / 58 %
    probe = {n: delays(n, T / 2) for n in ("cke", "cko")}         # the probe: H = T/2
    got = {}
    for n in ("cke", "cko"):                                    # where the probe's delays put the edges
        p = probe[n]
        h0 = np.mod((want[f"{n}_fall"] - p["fall"]) - (want[f"{n}_rise"] - p["rise"]), T)
        d = delays(n, h0)
        got[f"{n}_rise"] = np.mod(want[f"{n}_rise"] - p["rise"] + d["rise"], T)
        got[f"{n}_fall"] = np.mod(want[f"{n}_fall"] - p["fall"] + d["fall"], T)
    c = blocks.calibrated_chains(got, want, probe)
    for n in ("cke", "cko"):                                    # the fixed point: these delays at their own H
        h = np.mod((want[f"{n}_fall"] - c[n]["fall"]) - (want[f"{n}_rise"] - c[n]["rise"]), T)
        for e in ("rise", "fall"):
            assert c[n][e] == pytest.approx(delays(n, h)[e], abs=1e-16)
    assert abs(c["cke"]["rise"] - probe["cke"]["rise"]) > 5e-12    # a real move, not the probe's delays
    # at a high time of T/2 (within 2 ps) the misses are added
    want2 = dict(cke_rise=600e-12, cke_fall=100e-12 + 8e-12, cko_rise=100e-12 + 8e-12, cko_fall=600e-12)
    flat = {n: dict(rise=150e-12, fall=158e-12) for n in ("cke", "cko")}
    got2 = dict(want2, cke_rise=603e-12, cko_fall=T + 0.5e-12)                # cko's fall across the wrap
    c2 = blocks.calibrated_chains(got2, {**want2, "cko_fall": 0.0}, flat)
    assert c2["cke"]["rise"] == pytest.approx(153e-12) and c2["cko"]["fall"] == pytest.approx(158.5e-12)


def test_clkcal_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    clocks = dict(cke_rise=0.60e-9, cke_fall=0.03e-9, cko_rise=0.02e-9, cko_fall=0.61e-9)   # duty 43 %
    chains = {"cke": dict(rise=153e-12, fall=161e-12), "cko": dict(rise=153e-12, fall=161e-12)}
    blocks.write_clkcal_deck(tmp_path / "c.sp", "h.spice", "n.spice", 1.14, clocks, chains, lane.LEVELS)
    text = (tmp_path / "c.sp").read_text()
    assert text.count(" sin(") == 2 and sum(ln.endswith(" vupe_slicer") for ln in text.splitlines()) == 2
    assert "xwcke cke 0 cparasitic c=7f" in text and "wrdata clkcal.wr v(cke) v(cko)" in text


APERTURE_LOG = """tck2                =  1.179645e-09
ap_rise_s = 9.8234E-11
ap_rise_flip_s = -1.3125E-10
ap_rise_in_range = 1
tin                 =  1.277640e-09
ap_fall_s = 7.332E-11
ap_fall_flip_s = -1.0917E-10
ap_fall_in_range = 1
"""


def test_aperture_lags_per_polarity_and_their_mean():
    got = blocks.reduce_aperture(APERTURE_LOG, log=lambda s: None)
    assert got["rise"] == pytest.approx(98.234e-12, abs=1e-16)
    assert got["fall"] == pytest.approx(73.32e-12, abs=1e-16)
    assert got["mean"] == pytest.approx(85.777e-12, abs=1e-16)
    assert got["flip"] == dict(rise=pytest.approx(-131.25e-12), fall=pytest.approx(-109.17e-12))
    swapped = APERTURE_LOG.replace("9.8234E-11", "X").replace("7.332E-11", "9.8234E-11").replace("X", "7.332E-11")
    got = blocks.reduce_aperture(swapped, log=lambda s: None)
    assert (got["rise"], got["fall"]) == (pytest.approx(73.32e-12), pytest.approx(98.234e-12))   # each its own
    assert got["mean"] == pytest.approx(85.777e-12)
    for bad in (APERTURE_LOG.replace("ap_fall_in_range = 1", "ap_fall_in_range = 0"),   # flip at a bracket edge
                APERTURE_LOG.replace("ap_rise_s = 9.8234E-11\n", ""),                  # a figure missing
                APERTURE_LOG.replace("9.8234E-11", "nan"),                             # garbled
                APERTURE_LOG.replace("7.332E-11", "-7.332E-11"),                       # one polarity's sign
                APERTURE_LOG.replace("9.8234E-11", "-9.8234E-11").replace("7.332E-11", "-7.332E-11"),  # sign
                APERTURE_LOG.replace("ap_fall_flip_s = -1.0917E-10\n", ""),          # a flip missing
                APERTURE_LOG.replace("-1.3125E-10", "1.3125E-10"),                     # a flip past the bracket
                APERTURE_LOG.replace("9.8234E-11", "-1")):                             # not measured (-1 s)
        with pytest.raises(ValueError):
            blocks.reduce_aperture(bad, log=lambda s: None)


def test_pulse_plan_gives_each_code_its_schedule_once():
    tt = blocks.pulse_plan("tt", list(range(16)), blocks.PULSE_GROUPS)
    assert sorted(c for part, _ in tt for c in part) == list(range(16))
    short = blocks.PULSE_SCHEDULE_CODES["tt"][0][1]
    for part, sched in tt:
        want = short if part[0] >= 8 else blocks.PULSE_SCHEDULE["tt"]
        assert sched is want and all((c >= 8) == (part[0] >= 8) for c in part)   # a deck holds one schedule
    assert len(tt) == blocks.PULSE_GROUPS
    # the codes' schedule takes fewer UIs (48 a code against 58), the others keep the corner's
    n = {id(s): blocks.pulse_schedule(p, **s)["n"] / len(p) for p, s in tt}
    assert n[id(short)] < n[id(blocks.PULSE_SCHEDULE["tt"])] - 7
    # fast: codes 8..15 on their own schedule (gap 7, tail 8), 0..7 keep the corner's; slow one schedule for every
    # code (the fault check's bench); a corner without entries takes slow's schedule for every code. fast's
    # responses begin in their UI 1 with the clock-referenced generator (latency 1): the tail leaves the next
    # step's first UI out of the second record, and a UI more
    fast = blocks.PULSE_SCHEDULE_CODES["fast"][0][1]
    assert fast["tail"] >= fast["rec"] - 1 + 1 and fast["gap"] >= fast["rec"] - 1
    assert "slow" not in blocks.PULSE_SCHEDULE_CODES
    for corner, first_short in (("fast", 8),):
        own = blocks.PULSE_SCHEDULE_CODES[corner][0][1]
        plan = blocks.pulse_plan(corner, list(range(16)), 4)
        assert sorted(c for part, _ in plan for c in part) == list(range(16))
        for part, sched in plan:
            assert sched is (own if part[0] >= first_short else blocks.PULSE_SCHEDULE[corner])
            assert all((c >= first_short) == (part[0] >= first_short) for c in part)
        assert own["rec"] == blocks.PULSE_SCHEDULE[corner]["rec"]          # the model takes one record length
        assert own["gap"] < blocks.PULSE_SCHEDULE[corner]["gap"] and own["tail"] < blocks.PULSE_SCHEDULE[corner]["tail"]
    plan = blocks.pulse_plan("ss_unknown", list(range(16)), 3)
    assert {id(s) for _, s in plan} == {id(blocks.PULSE_SCHEDULE["slow"])}
    assert blocks.pulse_schedule_of("tt", 7) is blocks.PULSE_SCHEDULE["tt"]
    assert blocks.pulse_schedule_of("tt", 8) is short
    assert blocks.pulse_plan("tt", [3, 9], 4) == [([3], blocks.PULSE_SCHEDULE["tt"]), ([9], short)]


def test_pulse_reduction_on_the_short_schedule_overlapping_records():
    # the tt schedule of codes 8..15: gap 7 < rec 8, so each segment's second record starts inside the first's
    # (the first's last UI is the second's UI 0, where a response of latency 2 is still at rest); responses that
    # start 2.2 and 2.5 UI after t_bit, each in its own UI, come back whole
    sched = blocks.PULSE_SCHEDULE_CODES["tt"][0][1]
    s = blocks.pulse_schedule([8, 9], **sched)
    assert sched["gap"] < sched["rec"]
    late1 = lambda x: bump(x, 1.25e-9, 1.20e-9, 0.7)         # noqa: E731
    t, y = synth_pulse(s, sched["rec"], {0: P0, 1: late1}, even_part=0.03)
    pulses, _, m = blocks.reduce_pulses(t, y, s, sched["rec"])
    tau = blocks.PULSE_T0_S + np.arange(pulses[8]["ui0"].size) * DT
    for code in (8, 9):
        np.testing.assert_allclose(pulses[code]["ui0"], P0(tau), atol=2e-4)
        np.testing.assert_allclose(pulses[code]["ui1"], late1(tau), atol=2e-4)
    assert m["last_ui"] < 1e-3


def test_run_writes_a_version_3_file_from_its_decks(tmp_path, monkeypatch):
    # the decks' results as run() takes them from run_jobs (no ngspice): the file carries each deck's own
    tau = blocks.PULSE_T0_S + np.arange(3500) * DT
    ts = np.arange(2000) * DT
    d64 = 700 * PS + 11 * PS * np.arange(64)
    edges = _edges64(d64, d64 - 10 * PS)
    done = _common_done()
    done["pulse0"] = dict(pulses={c: {"ui0": P0(tau), "ui1": P1(tau)} for c in (3, 4)},
                          table=[(c, u, 1.0, 0.01) for c in (3, 4) for u in (0, 1)],
                          pw={3: 207e-12, 4: 216e-12}, pw_table=[(3, 207e-12, 205e-12, 209e-12, 4e-12),
                                                                  (4, 216e-12, 214e-12, 218e-12, 4e-12)],
                          phase={3: dict(rise=310 * PS, fall=320 * PS), 4: dict(rise=312 * PS, fall=322 * PS)})
    monkeypatch.setattr(blocks, "run_jobs", lambda jobs, workers, given=None: done)
    p = blocks.run(tmp_path, "h.spice", "n.spice", 1.2, "tt", codes=[3, 4], groups=1, log=lambda s: None)
    assert p["params_version"] == 3 and p["pw_s"] == {3: 207e-12, 4: 216e-12}
    # the odd slicer's instant after the even one's: the fclane's cko edge after cke's (483 ps), not its duty (0.49)
    assert p["cke_cko_s"] == pytest.approx(483 * PS) and p["cke_duty"] == 0.49
    assert p["offset_cal_v"] == {"even": pytest.approx(1.90e-3), "odd": pytest.approx(2.20e-3)}
    assert p["offset_mission_v"] == {"even": pytest.approx(-5.70e-3), "odd": pytest.approx(-4.90e-3)}
    assert (p["slicer_lag_rise_s"], p["slicer_lag_fall_s"], p["slicer_lag_s"]) == (98.2e-12, 73.3e-12, 85.75e-12)
    assert p["sample_s"][0] == pytest.approx(0.4e-9 - 32 * 11 * PS + 85.75e-12)   # the mean lag in the instants
    np.testing.assert_allclose(p["xtalk_step"]["n1"], S1(ts), atol=1e-7)
    assert p["pulse_t0_s"] == blocks.PULSE_T0_S and p["offset_v"] == 1.6e-3
    # the alignment: code 3's edges at 310 / 320 ps into the UI, the neighbours' 60 / 70 ps after their UI
    # starts: they meet at a lag of 250 ps mod UI, the one within half a UI of the launch lag 800 ps is 750
    assert p["xtalk_centre_s"] == {3: pytest.approx(750 * PS), 4: pytest.approx(752 * PS)}
    assert json.loads((tmp_path / "model_params.json").read_text())["params_version"] == 3
    # bench deskew's file from the same deck: both edges' delays, the figures of deskew_figures
    dsk = json.loads((tmp_path / "deskew.json").read_text())
    assert dsk["figures"] == blocks.deskew_figures(edges) and dsk["figures"]["range_ui"] == pytest.approx(693 / 500)
    np.testing.assert_allclose(dsk["rise_ps"], d64 * 1e12)
    np.testing.assert_allclose(dsk["fall_ps"], d64 * 1e12 - 10)
    done["pulse0"]["pw"] = {3: 216e-12, 4: 207e-12}           # widths that shrink with the code: refused
    with pytest.raises(ValueError, match="shorter than code"):
        blocks.run(tmp_path, "h.spice", "n.spice", 1.2, "tt", codes=[3, 4], groups=1, log=lambda s: None)


def _common_done():
    """The non-pulse decks' results as run() takes them from run_jobs (no ngspice), as in the test above."""
    tau = blocks.PULSE_T0_S + np.arange(3500) * DT
    ts = np.arange(2000) * DT
    fe = frontend.reduce_frontend(FE_LOG, log=lambda s: None)
    fe["cpu_s"] = 300.0
    d64 = 700 * PS + 11 * PS * np.arange(64)
    edges = _edges64(d64, d64 - 10 * PS)
    xt = {"n1": (S1(tau - tau[0]) - S1(tau - tau[0] - UI))[:1500], "n2": S2(ts[:1500]) - S2(ts[:1500] - UI)}
    return {"lock": dict(LOCK), "fclane": dict(clocks={}, chain={}, s_k=0.4e-9, duty=0.49, spacing=483 * PS),
            "dskpilot": {k: v[[0, 63]] for k, v in edges.items()}, "deskew": edges, "clkcal": {},
            "slicer": (blocks.trim_figures({0: -20.8e-3, 16: 1.6e-3, 31: 23.8e-3}), 1.6e-3),
            "aperture": dict(rise=98.2e-12, fall=73.3e-12, mean=85.75e-12), "frontend": fe,
            "xtalk": dict(xtalk=xt, step={"n1": S1(ts), "n2": S2(ts)}, margins={},
                          delay={nb: dict(rise=60 * PS, fall=70 * PS) for nb in ("n1", "n2")})}


def _searching(monkeypatch, widths_of):
    """run(search=True) on the common decks' results and a pulse deck per code whose records are the
    synthetic P0/P1 scaled by the code (no ngspice); the pulse jobs themselves run, through stand-ins for
    the deck writer, ngspice and the reduction. Returns (the codes of every pulse deck in the order run,
    the opening function, the calls' job names)."""
    tau = blocks.PULSE_T0_S + np.arange(3500) * DT
    decks, calls = [], []
    monkeypatch.setattr(blocks, "write_pulse_deck", lambda path, h, n, vdd, part, *a, **k: {"codes": list(part)})
    monkeypatch.setattr(blocks._Deck, "run", lambda self: self)

    def reduce(d, s, sched, fc, vdd, levels, log=print):
        decks.append(list(s["codes"]))
        (c,) = s["codes"]
        assert sched is blocks.pulse_schedule_of("tt", c)              # each code on its own schedule
        return dict(pulses={c: {"ui0": (1 + c / 30) * P0(tau), "ui1": (1 + c / 30) * P1(tau)}},
                    table=[(c, u, 1.0, 0.01) for u in (0, 1)], pw={c: (200 + c) * PS},
                    pw_table=[(c, (200 + c) * PS, (199 + c) * PS, (201 + c) * PS, 4e-12)],
                    phase={c: dict(rise=330 * PS, fall=330 * PS)})
    monkeypatch.setattr(blocks, "reduce_pulse_deck", reduce)
    common = _common_done()
    # the aperture decks on a code's received step: the step from that code's records, fixed lags
    steps = []           # the codes whose received step the aperture decks took (read back from the records' scale)
    monkeypatch.setattr(blocks, "received_step", lambda rec, dt, t0: (None, None, float(np.max(rec["ui0"]))))
    brackets = []        # each aperture deck's bracket, in the order written
    monkeypatch.setattr(blocks, "write_aperture_deck", lambda path, h, n, vdd, step, edge, search=None:
                        (steps.append((int(round(30 * (step[2] - 1))), edge)), brackets.append((edge, search))))
    monkeypatch.setattr(blocks._Deck, "text", property(lambda self: ""))
    monkeypatch.setattr(blocks, "edge_in_range", lambda text, edge: _searching.in_range)
    monkeypatch.setattr(blocks, "reduce_aperture", lambda text, log=print, shape=None, amp=None:
                        dict(rise=98.2e-12, fall=73.3e-12, mean=85.75e-12, flip=dict(rise=-150e-12, fall=-120e-12)))

    def fake_run_jobs(jobs, workers, given=None):
        calls.append(sorted(jobs))
        got = {}
        for name, (deps, f) in jobs.items():
            run_it = name.startswith("pulse") or name.startswith("aperture")
            got[name] = f({**common, **(given or {}), **got}) if run_it else common[name]
        return got
    monkeypatch.setattr(blocks, "run_jobs", fake_run_jobs)

    def opening(p, c):
        assert c in p["pulse"] and p["pw_s"][c] == pytest.approx((200 + c) * PS)   # the code's own records
        return widths_of(c)
    _searching.steps = steps
    _searching.brackets = brackets
    _searching.in_range = True
    return decks, opening, calls


@pytest.mark.parametrize("peak, simulated, chosen", [
    (12, [[11], [13], [15], [10], [12]], 12),                   # 11 and 13 tie (the lower kept), then 12 above both
    (14, [[11], [13], [15], [12], [14]], 14),                   # the mirror: 13 and 15 tie, then 14
    (13, [[11], [13], [15], [12], [14]], 13),                   # on the grid: its neighbours lower
    (15, [[11], [13], [15], [14]], 15),                         # an end: one neighbour only
    (7, [[11], [13], [15], [10], [12]], 10),                    # below the grid: one stage climbs to 10 alone
])
def test_code_search_climbs_to_the_one_maximum(tmp_path, monkeypatch, peak, simulated, chosen):
    monkeypatch.setattr(blocks, "SEARCH_REFINE", 1)             # one stage after the grid
    decks, opening, calls = _searching(monkeypatch, lambda c: 0.5 - 0.01 * (c - peak) ** 2)
    log = []
    p = blocks.run(tmp_path, "h.spice", "n.spice", 1.2, "tt", search=True, opening=opening, log=log.append)
    assert decks == simulated                                   # one code a deck, in the search's order
    got = p["search"]["widths"]
    assert sorted(got) == sorted(c for d in simulated for c in d)
    assert model._widest(got) == chosen
    assert all(got[chosen] >= got[c] for c in (chosen - 1, chosen + 1) if c in got)
    missing = [c for c in (chosen - 1, chosen + 1) if 0 <= c <= 15 and c not in got]
    assert missing == ([9] if peak == 7 else [])                # the chosen code's neighbours run, but below the grid
    assert any("not simulated (SEARCH_REFINE stages)" in s for s in log) == bool(missing)
    assert not missing or any(f"its neighbour {missing[0]} not simulated" in s for s in log)
    assert len(p["search"]["stages"]) == 2 and calls[0][:1] == ["aperture"] and \
        len([c for c in calls if c[0].startswith("pulse")]) == len(p["search"]["stages"]) - 1
    f = json.loads((tmp_path / "pw_search.json").read_text())
    assert f["code"] == chosen and f["stages"][0] == [11, 13, 15]
    assert sorted(json.loads((tmp_path / "model_params.json").read_text())["pulse"], key=int) == \
        [str(c) for c in sorted(got)]
    # the slicer's lags: first on the first stage's middle code's received step (no code 8 here), then on the
    # chosen code's, where they differ
    codes = [c for c, e in _searching.steps if e == "rise"]
    assert codes[0] == 13 and codes[-1] == chosen and len(codes) == (1 if chosen == 13 else 2)
    # the first lags on the whole bracket; a repeat on another code's step about the first's flips
    full = blocks.APERTURE_SEARCH
    want = [("rise", full), ("fall", full)]
    if chosen != 13:
        want += [("rise", (-200e-12, -75e-12)), ("fall", (-168.75e-12, -43.75e-12))]
    assert [(e, pytest.approx(b, abs=1e-16)) for e, b in _searching.brackets] == want


def test_code_search_repeats_the_whole_bracket_for_a_flip_at_the_edge(tmp_path, monkeypatch):
    decks, opening, _ = _searching(monkeypatch, lambda c: 0.5 - 0.01 * (c - 7) ** 2)
    _searching.in_range = False                       # each narrow bracket's flip at its edge
    log = []
    blocks.run(tmp_path, "h.spice", "n.spice", 1.2, "tt", search=True, opening=opening, log=log.append)
    full = blocks.APERTURE_SEARCH
    assert [(e, b == full) for e, b in _searching.brackets] == [
        ("rise", True), ("fall", True), ("rise", False), ("rise", True), ("fall", False), ("fall", True)]
    assert sum("the whole bracket again" in s for s in log) == 2


def test_pwl_knots_known_answer():
    t = np.arange(11) * 1e-12
    assert list(blocks.pwl_knots(t, 0.3 * t / 1e-12, 1e-4)) == [0, 10]                   # a line: its ends
    tri = np.minimum(t, 6e-12 - (t - 6e-12)) / 1e-12                                     # apex at sample 6
    assert list(blocks.pwl_knots(t, tri, 1e-4)) == [0, 6, 10]
    # a curve: the PWL through the knots within tol of every sample, and not more knots than it needs
    tt_ = np.arange(2001) * 1e-12
    v = 0.4 * np.tanh((tt_ - 1e-9) / 60e-12)
    for tol in (0.1e-3, 0.5e-3):
        k = blocks.pwl_knots(tt_, v, tol)
        assert k[0] == 0 and k[-1] == tt_.size - 1
        err = np.max(np.abs(np.interp(tt_, tt_[k], v[k]) - v))
        assert tol / 2 < err <= tol                   # a tolerance taken at half or twice its value fails
    assert blocks.pwl_knots(tt_, v, 0.5e-3).size < blocks.pwl_knots(tt_, v, 0.1e-3).size
    for bad_t, bad_v, tol in ((t, np.where(t > 5e-12, np.nan, 0.0), 1e-4),             # garbled record
                              (t[::-1], 0 * t, 1e-4), (t[:1], t[:1], 1e-4), (t, 0 * t, 0.0)):
        with pytest.raises(ValueError):
            blocks.pwl_knots(bad_t, bad_v, tol)


def test_aperture_bracket():
    s0, s1 = blocks.APERTURE_SEARCH
    u = (s1 - s0) / 16                                               # 31.25 ps: the whole bisection's 4th level
    lo, hi = blocks.aperture_bracket(-150e-12)                       # 9.6 u from s0: round 10, k = 8
    assert (lo, hi) == (pytest.approx(s0 + 8 * u), pytest.approx(s0 + 12 * u)) and hi - lo == pytest.approx(125e-12)
    for flip in np.linspace(s0 + 1e-12, s1 - 1e-12, 97):             # the flip inside, 1.5 u from an edge or
        lo, hi = blocks.aperture_bracket(flip)                       # the whole bracket's edge
        assert lo <= flip <= hi and hi - lo == pytest.approx(4 * u)
        assert min(flip - lo, hi - flip) >= 1.5 * u - 1e-15 or lo == s0 or hi == pytest.approx(s1)
        assert ((lo - s0) / u) == pytest.approx(round((lo - s0) / u), abs=1e-9)   # on the whole bracket's grid
    assert blocks.aperture_bracket(s0 + 1e-12)[0] == s0 and blocks.aperture_bracket(s1 - 1e-12)[1] == pytest.approx(s1)
    for bad in (dict(flip_s=0.2e-9), dict(flip_s=-0.5e-9), dict(flip_s=-150e-12, width=100e-12)):
        with pytest.raises(ValueError):
            blocks.aperture_bracket(**bad)


def test_a_repeat_bisection_ends_where_the_whole_one_does():
    # the deck's bisection in Python: the same final interval from the whole bracket and from the repeat's,
    # for flips anywhere (decisions monotone)
    def bisect(lo, hi, flip):
        while hi - lo > blocks.APERTURE_RES:
            mid = (lo + hi) / 2
            lo, hi = (lo, mid) if mid > flip else (mid, hi)
        return lo, hi
    for flip in np.linspace(-0.44e-9, 0.04e-9, 53) + 0.123e-12:
        whole = bisect(*blocks.APERTURE_SEARCH, flip)
        for near in (flip - 40e-12, flip, flip + 40e-12):
            b = blocks.aperture_bracket(min(max(near, -0.449e-9), 0.049e-9))
            if b[0] < flip < b[1]:
                assert bisect(*b, flip) == (pytest.approx(whole[0], abs=1e-18), pytest.approx(whole[1], abs=1e-18))


def _aperture_step():
    dt = 2 * PS
    tau = -0.6e-9 + dt * np.arange(1200)
    return tau, 0.3 * np.tanh(tau / 50e-12) + 0.01 * np.sin(tau / 37e-12) * (tau > 0)


def test_aperture_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    tau, v = _aperture_step()
    decks = {}
    for edge in ("rise", "fall"):
        blocks.write_aperture_deck(tmp_path / f"{edge}.sp", "h.spice", "n.spice", 1.2, (tau, v, 0.3), edge,
                                   search=(-200e-12, -100e-12))
        decks[edge] = (tmp_path / f"{edge}.sp").read_text()
    for edge, sign in (("rise", 1), ("fall", -1)):
        text = decks[edge]
        pwl = [float(x) for x in text[text.index("pwl(") + 4:].split(")")[0].split()]
        pt, pv = np.array(pwl[0::2]), np.array(pwl[1::2])
        assert pt[0] == 0 and pv[0] == pytest.approx(-sign * 0.3, abs=1e-3)            # flat at -A (mirrored)
        assert np.all(np.diff(pt) > 0) and pt[-1] <= blocks.APERTURE_T_X + blocks.APERTURE_POST_S + 1e-15
        # within the tolerance (and the 10 uV print) of the record, crossing ref at APERTURE_T_X
        x = tau[(tau > -blocks.APERTURE_PRE_S) & (tau < pt[-1] - blocks.APERTURE_T_X)]
        err = np.interp(blocks.APERTURE_T_X + x, pt, pv) - sign * np.interp(x, tau, v)
        assert np.max(np.abs(err)) <= blocks.APERTURE_PWL_TOL + 1e-5
        assert np.interp(blocks.APERTURE_T_X, pt, pv) == pytest.approx(0.0, abs=blocks.APERTURE_PWL_TOL + 1e-5)
        assert pt.size < 300                                        # knots, not the record's 2 ps samples
        # the bracket (source crossing against APERTURE_T_X): lo and hi of the pulse's delay
        assert "let lo = 1.400000e-09 - tper - tck_r/2" in text and "let hi = 1.500000e-09 - tper - tck_r/2" in text
        assert f"tpre = {blocks.APERTURE_READ_S * 1e12:.0f}p nbis = 2" in text and "let ts = mid + nbis*tper - tpre" in text
        assert "meas tran qts find v(q) at=$&ts" in text
        assert f"if qhic eq {1 if edge == 'rise' else 0}" in text and f"v(in)=$&vcm {edge}=1" in text
        assert f'echo "ap_{edge}_flip_s = $&flip_{edge}"' in text
    for bad in (dict(edge="up"), dict(search=(-0.5e-9, 0.0)), dict(search=(-0.1e-9, -0.2e-9))):
        args = dict(edge="rise", search=blocks.APERTURE_SEARCH) | bad
        with pytest.raises(ValueError):
            blocks.write_aperture_deck(tmp_path / "x.sp", "h.spice", "n.spice", 1.2, (tau, v, 0.3), args["edge"],
                                       search=args["search"])


def test_code_search_ties_go_to_the_lower_code_and_stop(tmp_path, monkeypatch):
    # every code alike (a transmitter whose code pins do nothing): the grid, then 10 and 12 about the lowest
    # of it, and 10 is kept, the search's one further stage spent
    monkeypatch.setattr(blocks, "SEARCH_REFINE", 1)
    decks, opening, _ = _searching(monkeypatch, lambda c: 0.05)
    p = blocks.run(tmp_path, "h.spice", "n.spice", 1.2, "tt", search=True, opening=opening, log=lambda s: None)
    assert decks == [[11], [13], [15], [10], [12]] and model._widest(p["search"]["widths"]) == 10


@pytest.mark.parametrize("peak, chosen", [(13, 13), (12, 11), (14, 13), (7, 11), (15, 15)])
def test_code_search_is_one_stage_of_the_grid(tmp_path, monkeypatch, peak, chosen):
    # SEARCH_REFINE = 0: the grid alone, one stage; the widest of it kept (a tie to the lower code: 12 between
    # 11 and 13, 14 between 13 and 15), its unsimulated neighbours said in the log
    assert blocks.SEARCH_REFINE == 0
    decks, opening, calls = _searching(monkeypatch, lambda c: 0.5 - 0.01 * (c - peak) ** 2)
    log = []
    p = blocks.run(tmp_path, "h.spice", "n.spice", 1.2, "tt", search=True, opening=opening, log=log.append)
    assert decks == [[11], [13], [15]] and p["search"]["stages"] == [[11, 13, 15]]
    assert model._widest(p["search"]["widths"]) == chosen
    assert not [c for c in calls if c[0].startswith("pulse")]      # no pulse deck after the first stage
    # on a grid of step two every chosen code has a neighbour not simulated, and the log says which
    nbs = [str(c) for c in (chosen - 1, chosen + 1) if c <= 15]
    want = f"its neighbour{'s' * (len(nbs) > 1)} {', '.join(nbs)} not simulated"
    assert any(f"code {chosen} (" in s and want in s for s in log)


def test_search_next():
    assert blocks.search_next({0: 0.1, 5: 0.3, 10: 0.2, 15: 0.0}) == [4, 6]
    assert blocks.search_next({0: 0.1, 5: 0.3, 10: 0.2, 15: 0.0, 4: 0.25, 6: 0.31}) == [7]
    assert blocks.search_next({0: 0.1, 5: 0.3, 10: 0.2, 15: 0.0, 4: 0.25, 6: 0.29}) == []
    assert blocks.search_next({15: 0.4, 10: 0.1}) == [14]
    assert blocks.search_next({0: 0.4, 5: 0.1}) == [1]
    with pytest.raises(ValueError):
        blocks.search_next({})


def test_run_model_returns_the_searched_code(tmp_path, monkeypatch):
    decks, opening, _ = _searching(monkeypatch, lambda c: 0.5 - 0.01 * (c - 12.2) ** 2)
    monkeypatch.setattr(model, "eye_opening_ui", opening)
    p, code, widths = blocks.run_model(tmp_path, "h.spice", "n.spice", 1.2, "tt", log=lambda s: None)
    assert code == 13 and sorted(widths) == [11, 13, 15] and "search" not in p


def test_run_jobs_takes_given_results():
    got = blocks.run_jobs({"b": (("a",), lambda done: done["a"] + 1)}, 2, given={"a": 41})
    assert got == {"b": 42}
    with pytest.raises(ValueError, match="unknown"):
        blocks.run_jobs({"b": (("z",), lambda done: 0)}, 2, given={"a": 41})
    with pytest.raises(ValueError, match="already done"):
        blocks.run_jobs({"a": ((), lambda done: 0)}, 2, given={"a": 41})


def test_run_deskew_runs_its_own_two_decks_and_writes_its_file(tmp_path, monkeypatch):
    d64 = 700 * PS + 11 * PS * np.arange(64)
    edges = _edges64(d64, d64 - 10 * PS)
    seen = []

    def fake_run_jobs(jobs, workers, given=None):
        seen.append(sorted(jobs))
        return {"dskpilot": {k: v[[0, 63]] for k, v in edges.items()}, "deskew": edges}
    monkeypatch.setattr(blocks, "run_jobs", fake_run_jobs)
    fig = blocks.run_deskew(tmp_path, "h.spice", "n.spice", 1.2, "tt", log=lambda s: None)
    assert seen == [["deskew", "dskpilot"]]                    # no other deck: the bench's own runs only
    assert fig == blocks.deskew_figures(edges)
    out = []
    assert blocks.print_deskew(tmp_path / "deskew.json", out=out.append) == 0
    assert out[0] == f"range_ui = {fig['range_ui']:.6g}"


def test_circular_mean_across_the_wrap():
    assert blocks.circular_mean([10 * PS, 20 * PS], UI) == pytest.approx(15 * PS)
    assert blocks.circular_mean([495 * PS, 5 * PS], UI) == pytest.approx(0.0, abs=1e-15) or \
        blocks.circular_mean([495 * PS, 5 * PS], UI) == pytest.approx(UI)
    assert blocks.circular_mean([490 * PS, 4 * PS], UI) == pytest.approx(497 * PS)
    with pytest.raises(ValueError):
        blocks.circular_mean([], UI)
    with pytest.raises(ValueError):
        blocks.circular_mean([0, UI / 2], UI)                   # opposite: no one phase


def _driver_wave(sched, pw, d_v, vdd=1.2, dt=1 * PS, edge=20 * PS, notch=True, pw_one=None):
    """The driver's input for a pulse schedule: each UI the bit for pw (pw_one for a one, when given), then its
    complement (notch) or the bit alone (NRZ), its data edges d_v after each UI start (t_bit), ramps of `edge`."""
    t = np.arange(0, float(blocks.t_bit(sched["n"] + 2)), dt)
    v = np.zeros_like(t)
    for k, b in enumerate(sched["bits"]):
        t0 = float(blocks.t_bit(k)) + d_v
        lvl = np.where((t >= t0) & (t < t0 + UI), 1.0, 0.0)
        part = np.where((t >= t0) & (t < t0 + (pw_one if b and pw_one is not None else pw)), 1.0, 0.0)
        v += vdd * (lvl * (part * b + (1 - part) * ((1 - b) if notch else b)))
    k = max(1, int(round(edge / dt)))
    return t, np.convolve(v, np.ones(k) / k, mode="same")


def test_victim_edge_phase_known_answer():
    s = blocks.pulse_schedule([3, 4], **dict(SCHED, rec=7))
    t, v = _driver_wave(s, 330 * PS, 1030 * PS)
    got = blocks.victim_edge_phase(t, v, s, 1.2)
    assert set(got) == {3, 4}
    for c in (3, 4):                                           # 1030 ps = 2 UI + 30 ps
        assert got[c]["rise"] == pytest.approx(30 * PS, abs=1.5 * PS)
        assert got[c]["fall"] == pytest.approx(30 * PS, abs=1.5 * PS)
    t2, v2 = _driver_wave(s, 330 * PS, 1130 * PS)               # 100 ps later: caught
    assert blocks.victim_edge_phase(t2, v2, s, 1.2)[3]["rise"] == pytest.approx(130 * PS, abs=1.5 * PS)


@pytest.mark.parametrize("swallowed", ["low", "high"])
def test_victim_edge_phase_with_one_polarity_of_notch_swallowed(swallowed):
    # ones' low notch 15 ps (or zeros' high notch) under 40 ps edges: it never reaches vdd/2, so that direction has
    # no UI-start edge; the other kind alone, at its true phase (an isolated bit's edges would be 15 ps or PW off)
    s = blocks.pulse_schedule([3, 4], **dict(SCHED, rec=7))
    pw, pw_one = (330 * PS, 485 * PS) if swallowed == "low" else (485 * PS, 330 * PS)
    t, v = _driver_wave(s, pw, 1030 * PS, edge=40 * PS, pw_one=pw_one)
    got = blocks.victim_edge_phase(t, v, s, 1.2)
    kept = "fall" if swallowed == "low" else "rise"
    for c in (3, 4):
        assert set(got[c]) == {kept}
        assert got[c][kept] == pytest.approx(30 * PS, abs=1.5 * PS)


def test_victim_edge_phase_refuses_nrz():
    # no notch at all: no UI-start edge of either kind (an isolated bit's edges are not read in their place)
    s = blocks.pulse_schedule([3], **dict(SCHED, rec=7))
    t, v = _driver_wave(s, 330 * PS, 1030 * PS, notch=False)
    with pytest.raises(ValueError, match="either kind"):
        blocks.victim_edge_phase(t, v, s, 1.2)


def test_driver_gate_node_is_the_last_stages_gate():
    # xpo and xno (drains dp and dn, behind xru and xrd) share the gate n11, eleven inversions after in
    assert blocks.driver_gate_node() == "n11"


def _txdrv_variant(monkeypatch, tmp_path, edit):
    # the slice's vupe_txdrv netlist through edit (text -> text), as the netlist driver_gate_node reads
    text = (lane.ROOT / "spice" / "vupe_txdrv.spice").read_text()            # lane.ROOT: not the one patched
    (tmp_path / "spice").mkdir(exist_ok=True)
    (tmp_path / "spice" / "vupe_txdrv.spice").write_text(edit(text))
    monkeypatch.setattr(blocks, "ROOT", tmp_path)


def _drop(*names):
    return lambda text: "\n".join(ln for ln in text.splitlines() if ln.split()[:1] not in [[n] for n in names])


def test_driver_gate_node_known_answers(monkeypatch, tmp_path):
    _txdrv_variant(monkeypatch, tmp_path, lambda t: re.sub(r"\bn11\b", "g7", t))
    assert blocks.driver_gate_node() == "g7"                    # read from the netlist, not a fixed name
    _txdrv_variant(monkeypatch, tmp_path, lambda t: t.replace("xru dp pad", "xru pad dp"))
    assert blocks.driver_gate_node() == "n11"                   # xru's pins in the other order


@pytest.mark.parametrize("edit, match", [
    (lambda t: "", "no one resistor xru"),                                       # an empty netlist
    (lambda t: "xp1 n1 in vdd vdd sg13_lv_pmos\ngarbage ( ]\n", "no one resistor xru"),  # garbled
    (_drop("xru"), "no one resistor xru"),                                       # the resistor missing
    (lambda t: t + "xru dp pad vss rppd w=5u l=0.5u\n", "no one resistor xru"),  # two of it
    (lambda t: re.sub(r"^xru .*$", "xru dp", t, flags=re.M), "not between pad"),  # a garbled xru line
    (lambda t: t.replace("xru dp pad", "xru dp out"), "not between pad"),        # xru off the pad
    (_drop("xpo"), "gates \\[\\], not one"),                                    # no MOS on dp: the node missing
    (lambda t: t.replace(".ends", "xpx dp n10 vdd vdd sg13_lv_pmos w=1u l=0.13u\n.ends"), "not one"),  # two gates on dp
    (_drop("xp3", "xn3"), "no inverter chain"),                                  # the chain broken at n2
    (lambda t: re.sub(r"^(x[pn]11) n11 n10", r"\1 n11 n9", t, flags=re.M), "no inverter chain"),  # n10 drives nothing
    # stage 11 left out (xpo / xno on n10): the gate ten inversions after in, in phase with in
    (lambda t: re.sub(r"^x[pn]o (d[pn]) n11", r"xq \1 n10", _drop("xp11", "xn11")(t), flags=re.M), "10 inversions"),
])
def test_driver_gate_node_refuses_a_netlist_without_the_chain(monkeypatch, tmp_path, edit, match):
    _txdrv_variant(monkeypatch, tmp_path, edit)
    with pytest.raises(ValueError, match=match):
        blocks.driver_gate_node()


def test_driver_gate_node_without_its_netlist(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    with pytest.raises(OSError):
        blocks.driver_gate_node()


def test_edge_in_range_reads_each_edge_and_refuses_a_garbled_log():
    both = "ap_rise_in_range = 1\nap_fall_in_range = 0\n"
    assert blocks.edge_in_range(both, "rise") is True and blocks.edge_in_range(both, "fall") is False
    other = "ap_rise_in_range = 0\nap_fall_in_range = 1\n"                # the other order
    assert blocks.edge_in_range(other, "rise") is False and blocks.edge_in_range(other, "fall") is True
    assert blocks.edge_in_range("ap_fall_in_range = 1\nap_fall_in_range = 0\n", "fall") is False  # the last
    for text in ("", "ap_fall_in_range = 1", "ap_rise_in_range = nan", "ap_rise_in_range = x",
                 "ap_rise_in_range =", "ap_rise_in_range = 0.5", "ap_rise_in_range = 2", "ap_rise_in_range = -1"):
        with pytest.raises(ValueError):
            blocks.edge_in_range(text, "rise")
    for edge in ("up", "Rise", ""):
        with pytest.raises(ValueError, match="not rise or fall"):
            blocks.edge_in_range(f"ap_{edge}_in_range = 1", edge)


def test_inverse_delay_known_answer_and_refusals():
    s = blocks.pulse_schedule([3, 4], **dict(SCHED, rec=7))
    t, v = _driver_wave(s, 330 * PS, 1030 * PS)
    for d in (40 * PS, 110 * PS, 310 * PS, 480 * PS):          # the gate: the inverse of v, d later (310: slow's)
        g = 1.2 - np.interp(t - d, t, v)
        assert blocks.inverse_delay(t, v, g, 1.2, "x") == pytest.approx(d, abs=2 * PS)
    with pytest.raises(ValueError, match="not the inverse"):   # the same polarity: a wrong node or sign
        blocks.inverse_delay(t, v, np.interp(t - 110 * PS, t, v), 1.2, "x")
    with pytest.raises(ValueError, match="rail to rail"):      # a gate that does not move
        blocks.inverse_delay(t, v, np.full_like(t, 0.6), 1.2, "x")
    with pytest.raises(ValueError, match="rail to rail"):      # a garbled input
        blocks.inverse_delay(t, np.where(t > 5e-9, np.nan, v), 1.2 - v, 1.2, "x")
    with pytest.raises(ValueError, match="rail to rail"):      # a gate of NaN alone
        blocks.inverse_delay(t, v, np.full_like(t, np.nan), 1.2, "x")
    with pytest.raises(ValueError, match="empty"):             # empty waveforms
        blocks.inverse_delay(np.array([]), np.array([]), np.array([]), 1.2, "x")
    with pytest.raises(ValueError, match="empty"):             # a gate cut short: not on the input's times
        blocks.inverse_delay(t, v, (1.2 - v)[:-10], 1.2, "x")


def test_victim_edge_phase_at_the_gate_keeps_the_input_s_phase_plus_the_delay():
    # what reduce_pulse_deck hands victim_edge_phase: vdd - the gate, the input delayed by the driver
    s = blocks.pulse_schedule([3, 4], **dict(SCHED, rec=7))
    t, v = _driver_wave(s, 330 * PS, 1030 * PS)
    g = 1.2 - np.interp(t - 95 * PS, t, v)
    got = blocks.victim_edge_phase(t, 1.2 - g, s, 1.2)
    assert got[3]["rise"] == pytest.approx(125 * PS, abs=1.5 * PS)
    assert got[4]["fall"] == pytest.approx(125 * PS, abs=1.5 * PS)


def test_victim_edge_phase_fails_without_edges():
    s = blocks.pulse_schedule([3], **dict(SCHED, rec=7))
    t = np.arange(0, float(blocks.t_bit(s["n"] + 2)), 1 * PS)
    with pytest.raises(ValueError, match="either kind"):
        blocks.victim_edge_phase(t, np.zeros_like(t), s, 1.2)


def test_neighbour_edge_delay_and_the_centres():
    x = blocks.xtalk_schedule(**blocks.XTALK_SCHEDULE["tt"])
    t = np.arange(0, float(blocks.t_neighbour(x["n"] + 2)), 1 * PS)

    def wave(bits, d):
        v = np.zeros_like(t)
        for j, b in enumerate(bits):
            t0 = float(blocks.t_neighbour(j)) + d
            v[(t >= t0) & (t < t0 + UI)] = 1.2 * b
        return v
    got = blocks.neighbour_edge_delay(t, {"n1": wave(x["n1"], 61 * PS), "n2": wave(x["n2"], 83 * PS)}, x, 1.2)
    assert got["n1"]["rise"] == pytest.approx(61 * PS, abs=1 * PS) and got["n1"]["fall"] == pytest.approx(61 * PS, abs=1 * PS)
    assert got["n2"]["rise"] == pytest.approx(83 * PS, abs=1 * PS)
    with pytest.raises(ValueError):
        blocks.neighbour_edge_delay(t, {"n1": np.zeros_like(t), "n2": wave(x["n2"], 83 * PS)}, x, 1.2)
    # an edge 2 ps inside the span's end (497.9 ps after the UI start), its next sample past the end (a 10 ps grid
    # offset by 5 ps, an edge ramping 492 .. 502 ps): found, not lost with the sample (the slow corner's n11,
    # CI run of d1e6b4e); one 3 ps past the end (503 ps) is no edge of that UI
    tg = np.arange(0, float(blocks.t_neighbour(x["n"] + 2)), 10 * PS) + 5 * PS

    def ramp(bits, d):
        pts, level = [(0.0, 0.0)], 0                          # low until bit 0, then 10 ps ramps where a bit changes
        for j, b in enumerate(bits):
            if b != level:
                tb = float(blocks.t_neighbour(j)) + d
                pts += [(tb - 5 * PS, 1.2 * level), (tb + 5 * PS, 1.2 * b)]
                level = b
        return np.interp(tg, *zip(*pts))
    got = blocks.neighbour_edge_delay(tg, {"n1": ramp(x["n1"], 497 * PS), "n2": ramp(x["n2"], 83 * PS)}, x, 1.2)
    assert got["n1"]["rise"] == pytest.approx(497.9 * PS, abs=0.2 * PS)
    with pytest.raises(ValueError):
        blocks.neighbour_edge_delay(tg, {"n1": ramp(x["n1"], 503 * PS), "n2": ramp(x["n2"], 83 * PS)}, x, 1.2)
    # centres: victim edges 330 ps into the UI, neighbours 60 ps after theirs: meet at 270 ps mod UI -> 770
    d_n = {nb: dict(rise=60 * PS, fall=60 * PS) for nb in ("n1", "n2")}
    c = blocks.xtalk_centres({6: dict(rise=330 * PS, fall=330 * PS)}, d_n)
    assert c[6] == pytest.approx(770 * PS)
    c = blocks.xtalk_centres({6: dict(rise=100 * PS, fall=100 * PS)}, d_n)
    assert c[6] == pytest.approx(1040 * PS)                    # 40 ps mod UI, the one nearest 800 ps: 1040
    with pytest.raises(ValueError, match="quarter"):
        blocks.xtalk_centres({6: dict(rise=330 * PS, fall=100 * PS)}, d_n)
    # one alignment whose lags straddle XTALK_LAG_S - UI/2 (548 / 560 ps, each kind's own): one centre, 554 ps,
    # not a mean of 560 and 1048
    d_n = {nb: dict(rise=60 * PS, fall=72 * PS) for nb in ("n1", "n2")}
    c = blocks.xtalk_centres({0: dict(rise=108 * PS, fall=132 * PS)}, d_n)
    assert c[0] == pytest.approx(554 * PS)
    c = blocks.xtalk_centres({0: dict(rise=120 * PS, fall=120 * PS)}, d_n)     # 560 and 548 ps
    assert c[0] == pytest.approx(554 * PS)
    with pytest.raises(ValueError, match="quarter"):                           # 200 ps apart across the wrap
        blocks.xtalk_centres({0: dict(rise=20 * PS, fall=232 * PS)}, d_n)
    # one kind alone (the other without a UI-start edge): that kind's lags alone, each order of the two
    d_n = {nb: dict(rise=60 * PS, fall=90 * PS) for nb in ("n1", "n2")}
    assert blocks.xtalk_centres({5: dict(fall=330 * PS)}, d_n)[5] == pytest.approx(740 * PS)
    assert blocks.xtalk_centres({5: dict(rise=330 * PS)}, d_n)[5] == pytest.approx(770 * PS)
    for bad in ({}, dict(up=330 * PS)):
        with pytest.raises(ValueError, match="not rise"):
            blocks.xtalk_centres({5: bad}, d_n)


def test_code_search_also_runs_the_codes_asked_for(tmp_path, monkeypatch):
    # the lane bench asks for PW's reset code 8 whatever the search finds: in the first stage, and counted
    decks, opening, _ = _searching(monkeypatch, lambda c: 0.5 - 0.01 * (c - 7) ** 2)
    p = blocks.run(tmp_path, "h.spice", "n.spice", 1.2, "tt", search=True, opening=opening, also=(8,),
                   log=lambda s: None)
    assert decks == [[8], [11], [13], [15]] and p["search"]["stages"] == [[8, 11, 13, 15]]
    assert model._widest(p["search"]["widths"]) == 8 and 8 in p["pulse"]


def test_cpu_line_counts_the_children_waited_for():
    import subprocess
    import sys
    before = float(re.search(r": ([0-9.]+) CPU minutes", blocks.cpu_line("x")).group(1))
    subprocess.run([sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 6.5: pass"],
                   check=True)
    after = blocks.cpu_line("bench x at tt")
    assert after.startswith("bench x at tt: ") and after.endswith("(this process and the simulators it ran)")
    got = float(re.search(r": ([0-9.]+) CPU minutes", after).group(1)) - before
    assert got == pytest.approx(6.5 / 60, rel=0.25)            # 6.5 s of a child: 0.108 minute, to 0.01


def test_cpu_line_known_answer(monkeypatch):
    # user + system of this process and of its children: 12 + 3 + 90 + 9 = 114 s = 1.90 minutes; any one
    # of the four left out or counted twice moves it by 0.05 minute or more
    import resource
    import types
    use = {resource.RUSAGE_SELF: (12.0, 3.0), resource.RUSAGE_CHILDREN: (90.0, 9.0)}
    monkeypatch.setattr(resource, "getrusage", lambda w: types.SimpleNamespace(ru_utime=use[w][0], ru_stime=use[w][1]))
    assert blocks.cpu_line("bench x at tt") == "bench x at tt: 1.90 CPU minutes (this process and the simulators it ran)"




def test_received_step_known_answer():
    # a bit's record: a 1 UI flat pulse of 0.8 V with a 20 % tail over the next UI; a run of ones then settles
    # at 0.8 + 0.16 = 0.96 V over the zeros' level: the step from -0.48 to +0.48 V about vref, crossing at the
    # first pulse's half-height instant; an even/odd swap gives the other UI's record
    dt, t0 = 2 * PS, -0.2e-9
    tau = t0 + dt * np.arange(3000)
    ramp = lambda x: np.clip(x / 40e-12, 0, 1)                          # noqa: E731
    p0 = 0.8 * (ramp(tau - 0.3e-9) - ramp(tau - 0.3e-9 - UI)) + 0.16 * (ramp(tau - 0.3e-9 - UI) - ramp(tau - 0.3e-9 - 2 * UI))
    t, v, a = blocks.received_step({"ui0": p0, "ui1": p0}, dt, t0)
    assert a == pytest.approx(0.48, abs=1e-3)
    assert v[0] == pytest.approx(-0.48, abs=1e-3) and v[-1] == pytest.approx(0.48, abs=1e-3)
    # v = 0 where the first ramp reaches 0.48 / 0.8 of its 40 ps: 0.3 ns + 24 ps, the zero of tau
    assert np.interp(0.0, t, v) == pytest.approx(0.0, abs=1e-3)
    assert (0.3e-9 + 24e-12) - t0 == pytest.approx(-t[0], abs=1 * PS)
    with pytest.raises(ValueError, match="not above"):
        blocks.received_step({"ui0": -p0, "ui1": -p0}, dt, t0)
    with pytest.raises(ValueError, match="no UI"):
        blocks.received_step({"ui0": p0[:200], "ui1": p0[:200]}, dt, t0)


def test_received_step_takes_the_runs_top_where_the_record_ends_in_its_notch():
    # a pulse-width-shaped bit's record: +0.8 V for 0.7 UI from 0.3 ns, then -0.4 V for the rest of the UI (the
    # complement): a run of ones repeats 0.8 / -0.4 V every UI. The record ends at 5.7 ns, 0.2 ns into a UI that
    # starts at 0.3 ns + k UI, inside the dip (0.175 .. 0.25 ns into it): the run's top 0.8 V gives A = 0.4 V, the
    # last sample -0.4 V - A
    dt, t0 = 2 * PS, -0.2e-9
    tau = t0 + dt * np.arange(2950)
    ramp = lambda x: np.clip(x / 10e-12, 0, 1)                          # noqa: E731
    on = 0.3e-9 + 0.7 * UI
    p0 = 0.8 * (ramp(tau - 0.3e-9) - ramp(tau - on)) - 0.4 * (ramp(tau - on) - ramp(tau - 0.3e-9 - UI))
    t, v, a = blocks.received_step({"ui0": p0, "ui1": p0}, dt, t0)
    assert a == pytest.approx(0.4, abs=1e-3)
    assert v[0] == pytest.approx(-0.4, abs=1e-3)
    # the main edge: v = 0 where the first ramp reaches 0.4 / 0.8 of its 10 ps, 0.3 ns + 5 ps
    assert (0.3e-9 + 5e-12) - t0 == pytest.approx(-t[0], abs=1 * PS)
    # after it the edge is held at its top, 0.8 - A = +0.4 V: the run's dips to -0.4 - A (where the record's
    # last sample lies) are not followed, so the step crosses vref once
    assert v[-1] == pytest.approx(0.4, abs=1e-3) and np.all(np.diff(v[t > 0]) >= 0)
    assert np.count_nonzero((v[:-1] <= 0) & (v[1:] > 0)) == 1 and np.min(v[t > 20 * PS]) == pytest.approx(0.4, abs=1e-3)


def test_received_step_holds_its_edge_where_the_run_swings_below_the_zeros_level():
    # records of ss, 1.14 V, -20 C's code 8 in shape: a bit's 0.84 V pulse over one UI from 1.6 ns, 0.13 V over
    # the next, then a complement of -0.2 V over the last 150 ps of each UI: a run of ones swings from about
    # -0.07 V to +0.84 V every UI. The rising step: one crossing of vref, then its top held; mirrored (the
    # falling step's input) it never comes back above vref
    dt, t0 = 2 * PS, -0.2e-9
    tau = t0 + dt * np.arange(2850)
    i = lambda x: int(round((x - t0) / dt))                             # noqa: E731  (boxes on whole samples)
    box = lambda a, b: ((np.arange(tau.size) >= i(a)) & (np.arange(tau.size) < i(b))).astype(float)  # noqa: E731
    p0 = 0.84 * box(1.6e-9, 1.6e-9 + UI) + 0.13 * box(1.6e-9 + UI, 1.6e-9 + 2 * UI) \
        - 0.2 * box(1.6e-9 + 2 * UI - 150e-12, 1.6e-9 + 2 * UI)
    t, v, a = blocks.received_step({"ui0": p0, "ui1": p0}, dt, t0)
    assert a == pytest.approx((0.84 + 0.13) / 2, abs=2e-3)             # the run's top over its last UI, halved
    assert np.count_nonzero((v[:-1] <= 0) & (v[1:] > 0)) == 1          # one rising crossing
    assert np.count_nonzero((-v[:-1] >= 0) & (-v[1:] < 0)) == 1        # and the mirror one falling crossing
    assert np.all(v[t > 0] > 0) and np.all(np.diff(v[t > 0]) >= 0)
    assert v[-1] == pytest.approx(0.97 - a, abs=2e-3) and v[0] == pytest.approx(-a, abs=1e-3)


def test_slicer_deck_step_and_read_instant(tmp_path, monkeypatch):
    # the trial's output step (also its largest step) is 10 ps and divides the first clock edge and the read
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    deck = tmp_path / "slicer.sp"
    blocks.write_slicer_deck(deck, "h.spice", "n.spice", 1.2)
    text = deck.read_text()
    par = dict(re.findall(r"(\w+) = (\S+)", re.search(r"^\.param (.*)$", text, re.M).group(1)))
    assert par["tstep"] == "10p" and par["tper"] == "1000p" and par["tdck"] == "100p" and par["tpre"] == "50p"
    assert par["nbis"] == "2" and par["tck_r"] == "40p" and par["tck_hi"] == "500p"
    assert ".option interp" in text and "  tran $&tstep $&tstop_bis" in text.splitlines()
    assert not re.search(r"^\s*tran \S+ \S+ \S+", text, re.M)      # no largest step beside tstep (interp)
    assert text.count("  tran $&tstep $&tstop_bis") == 3 and text.count("while hi - lo gt") == 3   # a code each
    read = 100 + 2 * 1000 - 50                                      # ps: q read tpre before the third edge
    assert read % int(par["tstep"][:-1]) == 0
    # a step that does not divide the read instant (2050 ps) or the first edge is refused
    monkeypatch.setattr(blocks, "SLICER_TSTEP_PS", 20)
    with pytest.raises(ValueError, match="20 ps"):
        blocks.slicer_params()
    monkeypatch.setattr(blocks, "SLICER_TSTEP_PS", 25)
    assert "tstep = 25p" in blocks.slicer_params()                   # 2050 and 100 are multiples of 25
    monkeypatch.setattr(blocks, "SLICER_TSTEP_PS", 30)
    with pytest.raises(ValueError, match="tdck"):
        blocks.slicer_params()


def test_the_lock_deck_runs_first_and_feeds_the_decks_that_hold_a_vupe_tx(tmp_path, monkeypatch):
    seen = {}

    class FakeLock:
        name, cpu_s, wall_s, iterations = "lock", 1.0, 1.0, 0

        def state(self):
            return dict(LOCK)

    def capture(jobs, workers, given=None):
        seen.update(jobs=jobs, workers=workers)
        raise RuntimeError("captured")
    monkeypatch.setattr(blocks, "run_jobs", capture)
    with pytest.raises(RuntimeError, match="captured"):
        blocks.run(tmp_path, "h.spice", "n.spice", 1.2, "tt", codes=[3, 4], groups=1, log=lambda s: None,
                   lock=FakeLock())
    jobs = seen["jobs"]
    assert list(jobs)[0] == "lock" and jobs["lock"][0] == () and jobs["fclane"][0] == ("lock",)
    assert jobs["slicer"][0] == () and jobs["dskpilot"][0] == ()            # the decks without a vupe_tx do not wait
    assert jobs["lock"][1]({}) == LOCK
    # the fclane deck takes the lock's state (its deck written, then stopped before ngspice)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(blocks._Deck, "run", lambda self: (_ for _ in ()).throw(RuntimeError("no ngspice")))
    with pytest.raises(RuntimeError, match="no ngspice"):
        jobs["fclane"][1]({"lock": dict(LOCK)})
    assert "v(xpwdll.r1)=0.610000" in (tmp_path / "fclane" / "fclane.sp").read_text()


def test_decks_at_once_follows_the_cores_the_process_may_use(monkeypatch):
    monkeypatch.setattr(blocks.os, "sched_getaffinity", lambda pid: {4, 5, 6})
    assert blocks.decks_at_once() == 3
    monkeypatch.setattr(blocks.os, "sched_getaffinity", lambda pid: set(range(16)))
    assert blocks.decks_at_once() == blocks.DECKS_AT_ONCE == 8


def test_pulse_schedule_start_delays_the_first_segment_only():
    sched = blocks.PULSE_SCHEDULE["fast"]
    a = blocks.pulse_schedule([3, 15], **sched)
    b = blocks.pulse_schedule([3, 15], **sched, start=16)
    assert b["n"] == a["n"] + 16 and b["steps"][1:] == [k + 16 for k in a["steps"][1:]]
    assert [e["k"] for e in b["events"]] == [e["k"] + 16 for e in a["events"]]
    assert list(b["bits"][16:]) == list(a["bits"]) and not b["bits"][:16].any()   # 16 more UIs of the zeros first
    # the pulse deck holds the loop, so it takes the start (its generator from the lock deck's state)
    assert blocks.PULSE_START_UI == 16 and lane.tx_has_bias(lane.LEVELS)
