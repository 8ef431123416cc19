"""The model's lane (vupe/lanestim.py) against the model's figure: both slicers on one deskew code, the odd
one cke's duty after the even one, each at its mission-mode threshold (the trim found under cal plus the
file's mission-minus-cal shift), on the eye whose neighbours sit at their worst phase. Synthetic pulses
(a trapezoid with a tail that offsets the odd eye, so that the lane's opening is narrower than each UI's);
whole file: a few seconds."""

import numpy as np
import pytest

from vupe import lanestim, model

PS = 1e-12
UI = 500 * PS
T0, EDGE, A = 37.3 * PS, 60 * PS, 0.3


def trap(t, t0, edge, a):
    r = lambda x: np.clip(x / edge, 0.0, 1.0)           # noqa: E731
    return 2 * a * (r(t - t0) - r(t - t0 - UI))


def params(cal=(0.0, 0.0), mission=(1e-3, -2e-3), version=2, duty=0.5):
    t = np.arange(4000) * PS
    ideal = trap(t, T0, EDGE, A)
    tail = trap(t, T0 + 1.5 * UI, EDGE, 0.05)           # moves the even-to-odd crossings +-5 ps
    bump = trap(t, 100 * PS, 50 * PS, 2e-3) - trap(t, 100 * PS + UI, 50 * PS, 2e-3)
    d = {"corner": "test", "vdd": 1.2, "ui_s": UI, "dt_s": PS,
         "pulse": {"8": {"ui0": ideal.tolist(), "ui1": (ideal + tail).tolist()}},
         "xtalk": {"n1": bump.tolist(), "n2": (0.7 * bump).tolist()}, "xtalk_lag_s": 300 * PS,
         "sample_s": [T0 + EDGE / 2 + UI / 2 + (k - 32) * 10 * PS for k in range(64)], "cke_duty": duty,
         "trim_lsb_v": 2e-3, "trim_min_v": -30e-3, "trim_max_v": 36e-3, "offset_sigma_v": 5e-3,
         "noise_sigma_v": 1e-3, "offset_v": 0.0, "slicer_lag_s": 0.0,
         "provenance": "tests/test_lanestim.py: synthetic pulses, not corner data"}
    if version >= 2:
        d.update(params_version=2, pw_s={"8": 300 * PS}, pulse_t0_s=0.0,
                 xtalk_step={"n1": trap(t, 100 * PS, 50 * PS, 2e-3).tolist(),
                             "n2": (0.7 * trap(t, 100 * PS, 50 * PS, 2e-3)).tolist()},
                 offset_cal_v=dict(zip(("even", "odd"), cal)), offset_mission_v=dict(zip(("even", "odd"), mission)))
    return model.check_params(d)


@pytest.fixture(scope="module")
def lane():
    p = params()
    eye = model.StatEye(p, 8)                  # the figure's eye: shaped neighbours at their worst phase
    return p, eye


def test_the_lanes_open_interval_is_the_models_joint_one(lane):
    p, eye = lane
    stim = lanestim.LaneStimulus(p, {8: eye}, (0.0, 0.0), np.random.default_rng(1))
    assert stim.mission_shift_v == pytest.approx((1e-3, -2e-3))
    thr = (stim.mission_threshold_v(0, 16), stim.mission_threshold_v(1, 16))
    assert thr == pytest.approx((1e-3, -2e-3))
    for ber in (1e-12, 1e-6):
        want = eye.joint_interval(ber, thr)
        got = stim.open_interval_s(8, 32, 16, 16, ber)
        assert abs(got[0] - want[0]) < 0.5 * PS and abs(got[1] - want[1]) < 0.5 * PS, (ber, got, want)
    # narrower than each UI's own (the odd eye is offset), and the neighbours at their worst lags
    width = (want[1] - want[0]) / UI
    assert width < min(eye.width_ui(0, 1e-6, thr[0]), eye.width_ui(1, 1e-6, thr[1])) - 0.005
    assert eye.lags_s is not None and eye.neighbours == "pw"


def test_mission_threshold_is_the_cal_one_plus_the_files_shift_both_orders():
    for cal, mission in (((0.5e-3, 0.0), (3.5e-3, -1e-3)), ((3.5e-3, -1e-3), (0.5e-3, 0.0))):
        p = params(cal=cal, mission=mission)
        eye = model.StatEye(p, 8, xtalk=False)
        stim = lanestim.LaneStimulus(p, {8: eye}, (cal[0], cal[1]), np.random.default_rng(2))
        for s in (0, 1):
            assert stim.threshold_v(s, 20) == pytest.approx(cal[s] + lanestim.trim_shift_v(p, 20))
            assert stim.mission_threshold_v(s, 20) == pytest.approx(mission[s] + lanestim.trim_shift_v(p, 20))
        # under cal the slicer sees its cal threshold; the lane's decisions the mission one
        assert stim.p_one_cal(0, 16) == pytest.approx(lanestim.phi(-cal[0] / p["noise_sigma_v"]))
        t = float(p["sample_s"][10])                           # near the even eye's left edge
        _, ber = stim.decision(8, 10, 0, 16)
        assert ber == pytest.approx(eye.ber(t, mission[0], 0), rel=1e-9)
        assert ber != pytest.approx(eye.ber(t, cal[0], 0), rel=1e-3)
    # a version 1 file records one threshold: no shift
    p1 = params(version=1)
    stim = lanestim.LaneStimulus(p1, {8: model.StatEye(p1, 8, xtalk=False)}, (0.0, 0.0), np.random.default_rng(3))
    assert stim.mission_shift_v == (0.0, 0.0)
    with pytest.raises(ValueError):
        lanestim.LaneStimulus(p1, {8: None}, (0.0, float("nan")), np.random.default_rng(3))
