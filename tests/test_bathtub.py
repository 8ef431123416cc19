"""vupe.bathtub on a synthetic version 2 file: the curves are the slicers' rates at the lane's instants (the
odd one cke's duty after the even one) in the pairing the logic trains to, at the thresholds that give the
figure, and the worse of the two reaches 1e-12 at the lane's open interval's edges. A deskew line that holds
the odd eye draws cke on the odd UI. A version 1 file takes one trim step of either sign."""

import numpy as np
import pytest

from vupe import bathtub, model

PS = 1e-12
UI = 500 * PS


def trap(t, t0, edge, a):
    r = lambda x: np.clip(x / edge, 0.0, 1.0)           # noqa: E731
    return 2 * a * (r(t - t0) - r(t - t0 - UI))


def params(version=2, s0=0.02e-9):
    t = np.arange(4000) * PS
    p0 = trap(t, 37.3 * PS, 60 * PS, 0.3)
    p1 = p0 + trap(t, 37.3 * PS + 1.5 * UI, 60 * PS, 0.05)      # offsets the odd eye (the lane is narrower)
    bump = trap(t, 100 * PS, 50 * PS, 1e-3) - trap(t, 100 * PS + UI, 50 * PS, 1e-3)
    d = {"corner": "test", "vdd": 1.2, "ui_s": UI, "dt_s": PS, "pulse": {"8": {"ui0": p0.tolist(), "ui1": p1.tolist()}},
         "xtalk": {"n1": bump.tolist(), "n2": bump.tolist()}, "xtalk_lag_s": 300 * PS,
         "sample_s": [s0 + 10 * PS * k for k in range(64)], "cke_duty": 0.47,
         "trim_lsb_v": 2e-3, "trim_min_v": -30e-3, "trim_max_v": 30e-3, "offset_sigma_v": 4e-3,
         "noise_sigma_v": 1e-3, "offset_v": 0.0, "slicer_lag_s": 0.0,
         "provenance": "tests/test_bathtub.py: synthetic pulses, not corner data"}
    if version >= 2:
        step = trap(t, 100 * PS, 50 * PS, 1e-3).tolist()
        d.update(params_version=2, pw_s={"8": 300 * PS}, pulse_t0_s=0.0, offset_cal_v={"even": 0.0, "odd": 1e-3},
                 xtalk_step={"n1": step, "n2": step},
                 offset_mission_v={"even": 1e-3, "odd": 1e-3})
    return model.check_params(d)


def test_bathtub_curves_meet_1e12_at_the_lanes_edges():
    p = params()
    x, be, bo, eye, c, f = bathtub.bathtub(p, 8, n=2001, xtalk=False)
    assert model.residual_offsets_v(p) == pytest.approx((3e-3, 2e-3))
    assert model.residual_ranges_v(p) == (pytest.approx((-1e-3, 3e-3)), pytest.approx((-2e-3, 2e-3)))
    thr = f["thresholds_v"]
    assert f["pairing"] == 0 and thr[0] in (pytest.approx(-1e-3), pytest.approx(3e-3))
    assert np.allclose(be, np.maximum(eye.ber(c + x, thr[0], 0), bathtub.FLOOR))
    assert np.allclose(bo, np.maximum(eye.ber(c + x + 0.94 * UI, thr[1], 1), bathtub.FLOOR))
    worse = np.maximum(be, bo)
    is_open = x[worse <= 1e-12]
    width = model.eye_opening_ui(p, 8, xtalk=False) * UI
    assert abs((is_open.max() - is_open.min()) - width) < 2 * (x[1] - x[0]) + 1 * PS
    assert abs(is_open.max() + is_open.min()) < 2 * (x[1] - x[0])         # drawn about the lane's middle


def test_bathtub_draws_the_pairing_the_logic_trains_to():
    # the line from 520 ps holds the odd eye whole: the even slicer (on cke) decides the odd UI's bits
    p = params(s0=0.52e-9)
    x, be, bo, eye, c, f = bathtub.bathtub(p, 8, n=801, xtalk=False)
    thr = f["thresholds_v"]
    assert f["pairing"] == 1
    assert np.allclose(be, np.maximum(eye.ber(c + x, thr[0], 1), bathtub.FLOOR))
    assert np.allclose(bo, np.maximum(eye.ber(c + x + 0.94 * UI, thr[1], 0), bathtub.FLOOR))
    assert not np.allclose(be, np.maximum(eye.ber(c + x, thr[0], 0), bathtub.FLOOR))
    is_open = x[np.maximum(be, bo) <= 1e-12]
    assert abs((is_open.max() - is_open.min()) - f["joint"] * UI) < 2 * (x[1] - x[0]) + 1 * PS
    assert 0.52e-9 <= c <= 0.52e-9 + 630 * PS


def test_bathtub_of_a_version_1_file():
    p = params(version=1)
    x1, b1, _, _, _, f = bathtub.bathtub(p, 8, xtalk=False)     # one trim step of either sign on each slicer
    assert model.residual_ranges_v(p) == ((-2e-3, 2e-3), (-2e-3, 2e-3))
    assert all(abs(t) == pytest.approx(p["trim_lsb_v"]) for t in f["thresholds_v"])
    x2, b2, _, _, _, _ = bathtub.bathtub(p, 8, thresholds_v=f["thresholds_v"], xtalk=False)
    assert np.array_equal(b1, b2)
    x, be, bo, eye, c, _ = bathtub.bathtub(p, 8, thresholds_v=(2e-3, 2e-3), neighbours="nrz", xtalk=False)
    assert be.shape == bo.shape == x.shape
