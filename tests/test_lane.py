"""vupe.lane's own reductions around the transistor deck: the codes it takes from the logic and the
figure eye_width_error_pct (the model's eye of the lane's bits against the transistors'). The deck
itself runs in the bench `lane`, not here. Whole file: about 2 s.
"""

import numpy as np
import pytest

from vupe import lane, model
from vupe.prbs import prbs7

PS = 1e-12
UI = 500 * PS


def test_check_codes():
    ok = {"pw": 9, "deskew": 40, "trim_even": 15, "trim_odd": 17}
    assert lane.check_codes(ok) == ok
    for key, bad in (("pw", 16), ("deskew", -1), ("trim_even", 32), ("trim_odd", 2.5)):
        with pytest.raises(ValueError):
            lane.check_codes(dict(ok, **{key: bad}))
    with pytest.raises(ValueError):
        lane.check_codes({"pw": 9, "deskew": 40, "trim_even": 15})            # one missing


def test_time_base_of_bit_zero():
    # the clock source's first crossing of vdd/2 (200 ps + 20 ps), then two UIs (vupe/blocks.py's t_bit)
    assert lane.T_BIT0 == pytest.approx(1220 * PS)


def _params():
    """A trapezoid bit response with a little ISI (a 10 % first post-cursor), quiet-ish neighbours."""
    t = np.arange(4000) * PS
    ramp = lambda x: np.clip(x / (80 * PS), 0.0, 1.0)                          # noqa: E731
    p = 0.6 * (ramp(t - 50 * PS) - ramp(t - 50 * PS - UI)) + 0.06 * (ramp(t - 50 * PS - UI) - ramp(t - 50 * PS - 2 * UI))
    bump = 1e-3 * (np.clip((t - 100 * PS) / (50 * PS), 0, 1) - np.clip((t - 600 * PS) / (50 * PS), 0, 1))
    return model.check_params({
        "corner": "test", "vdd": 1.2, "ui_s": UI, "dt_s": PS,
        "pulse": {"8": {"ui0": p.tolist(), "ui1": p.tolist()}},
        "xtalk": {"n1": bump.tolist(), "n2": bump.tolist()}, "xtalk_lag_s": 800 * PS,
        "sample_s": [0.3e-9 + 10 * PS * k for k in range(64)], "cke_duty": 0.5,
        "trim_lsb_v": 1.4e-3, "trim_min_v": -22e-3, "trim_max_v": 22e-3, "offset_sigma_v": 4e-3,
        "noise_sigma_v": 1e-3, "offset_v": 1e-3, "slicer_lag_s": 80e-12,
        "provenance": "tests/test_lane.py: a synthetic pulse, not corner data"})


def _lane_result(p, width_ui, skip_ui=20, n=290):
    sent = prbs7(n, seed=lane.VICTIM_SEED)
    t0 = lane.T_BIT0 + skip_ui * UI
    return {"sent_bits": sent, "t0": t0, "t1": t0 + 250 * UI, "eye_width_ui": width_ui}


def test_width_error_against_the_transistors():
    p = _params()
    r = _lane_result(p, 1.0)
    _, m = lane.model_width_error_pct(p, 8, r)
    w = m["width_ui"]
    assert 0.5 < w < 1.0
    # the lane's span moved to the model's time base: 20 UI after bit 0's UI, 250 UI long
    assert m["t0_s"] == pytest.approx(20 * UI) and m["t1_s"] == pytest.approx(270 * UI)
    assert lane.model_width_error_pct(p, 8, _lane_result(p, w))[0] == pytest.approx(0.0, abs=1e-9)
    # |model - lane| / lane: a lane half as wide is 100 % off, one twice as wide 50 %
    assert lane.model_width_error_pct(p, 8, _lane_result(p, w / 2))[0] == pytest.approx(100.0)
    assert lane.model_width_error_pct(p, 8, _lane_result(p, 2 * w))[0] == pytest.approx(50.0)


def test_width_error_cuts_the_span_to_the_models():
    p = _params()
    # a lane span that starts before the model has every bit (2 UI after bit 0) starts where it has
    _, m = lane.model_width_error_pct(p, 8, _lane_result(p, 0.8, skip_ui=2))
    assert m["t0_s"] > 2 * UI + 1e-15


def test_width_error_refuses_bad_input():
    p = _params()
    with pytest.raises(ValueError):
        lane.model_width_error_pct(p, 8, _lane_result(p, 0.0))                 # a closed transistor eye
    with pytest.raises(ValueError):
        lane.model_width_error_pct(p, 7, _lane_result(p, 0.8))                 # a code the run lacks
    with pytest.raises(KeyError):
        bad = _lane_result(p, 0.8)
        del bad["sent_bits"]
        lane.model_width_error_pct(p, 8, bad)
