"""vupe.train on an ideal pulse: lane 0 of the real RTL trained in Icarus, and its codes checked.

The parameter file is tests/test_rtl.py's ideal pulse (a trapezoid bit response with no ISI, the even
eye's centre at deskew code 5, 10 ps a code), as a version 2 file (the neighbours pulse-width shaped at
their worst phase, the slicers' mission-mode thresholds 1 mV from those under cal), written as JSON for
vupe.model.load_params. A missing
tool or a failed run raises and fails; nothing is skipped. Whole file: about 40 s here, nearly all
of it the simulation of 9,200 words.
"""

import json

import numpy as np
import pytest

from vupe import lanestim, model, train

PS = 1e-12
UI = 500 * PS
T0, EDGE, A = 37.3 * PS, 60 * PS, 0.3     # trapezoid bit response: start, edges, cursor (V)
CENTRE = T0 + EDGE / 2 + UI / 2           # even eye's centre: half a UI after the 50 % crossing
K_CENTRE = 5                              # the deskew code that samples there (10 ps a code)
PW = 10                                   # trained at a code other than PW's reset (8), which the file holds too
OFFSETS_V = (3e-3, -2e-3)                 # the slicers' own untrimmed offsets (even, odd)
UI_CODES = 50                             # deskew codes in one UI of this set (10 ps a code), written


def ideal_params() -> dict:
    """The ideal-pulse parameter file as JSON-ready lists (tests/test_rtl.py's stim_params)."""
    t = np.arange(4000) * PS
    ramp = lambda x: np.clip(x / EDGE, 0.0, 1.0)          # noqa: E731
    pulse = 2 * A * (ramp(t - T0) - ramp(t - T0 - UI))     # no ISI, height 2A
    bump = 1e-3 * (np.clip((t - 100 * PS) / (50 * PS), 0, 1) - np.clip((t - 600 * PS) / (50 * PS), 0, 1))
    return {
        "corner": "test", "vdd": 1.2, "ui_s": UI, "dt_s": PS,
        "pulse": {str(c): {"ui0": pulse.tolist(), "ui1": pulse.tolist()} for c in (8, PW)},
        "xtalk": {"n1": bump.tolist(), "n2": bump.tolist()}, "xtalk_lag_s": 0.0,
        "sample_s": [CENTRE + (k - K_CENTRE) * 10 * PS for k in range(64)], "cke_duty": 0.5,
        "trim_lsb_v": 2e-3, "trim_min_v": -30e-3, "trim_max_v": 36e-3, "offset_sigma_v": 5e-3,
        "noise_sigma_v": 1e-3,
        "offset_v": 0.0,                  # the slicer's own threshold at trim code 16 (no mismatch)
        "slicer_lag_s": 0.0,              # the slicer's aperture lag (sample_s holds it)
        "provenance": "tests/test_train.py: an ideal pulse, not corner data",
        # version 2: the neighbours' pulse width, and the slicers' thresholds under cal (the offsets the
        # lane is trained with) and in mission mode (1 mV either way from them)
        "params_version": 2, "pw_s": {str(c): 300 * PS for c in (8, PW)}, "pulse_t0_s": 0.0,
        "xtalk_step": {j: (1e-3 * np.clip((t - 100 * PS) / (50 * PS), 0, 1)).tolist() for j in ("n1", "n2")},
        "offset_cal_v": dict(zip(("even", "odd"), OFFSETS_V)),
        "offset_mission_v": {"even": OFFSETS_V[0] + 1e-3, "odd": OFFSETS_V[1] - 1e-3},
    }


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    d = tmp_path_factory.mktemp("train")
    path = d / "ideal.json"
    path.write_text(json.dumps(ideal_params()))
    return model.load_params(path), train.train_lane(path, PW, OFFSETS_V, d / "run", ui_codes=UI_CODES)


def test_train_lane_up_with_its_codes(trained):
    p, res = trained
    assert set(train.RETURN_KEYS) <= set(res)
    assert res["up"] == 1, res
    assert (res["cause"], res["errcnt"], res["pw"]) == (0, 0, PW)
    for offset, code in zip(OFFSETS_V, (res["trim_even"], res["trim_odd"])):
        residual = offset + lanestim.trim_shift_v(p, code)
        assert abs(residual) <= lanestim.trim_step_v(p, code) + 1e-15, (offset, code)
    assert res["ber_even"] <= 1e-12 and res["ber_odd"] <= 1e-12, res     # at the mission-mode thresholds
    assert 0 < res["train_words"] < train.MAX_WORDS
    assert res["train_us"] == pytest.approx(res["train_words"] * 8e-3)
    # With UI_CODES written as this set's 50 codes a UI, the centre lands within the centring tolerance
    # and nothing is reported (no unknown output, no other lane started, TIME agreeing with lane_up).
    assert abs(res["centre_error_steps"]) <= train.CENTRE_TOL_STEPS, res
    assert res["findings"] == []


def test_train_lane_rejects_a_bad_ui_codes(tmp_path):
    path = tmp_path / "ideal.json"
    path.write_text(json.dumps(ideal_params()))
    for bad in (0, 128, 2.5, True):
        with pytest.raises(ValueError):
            train.train_lane(path, PW, OFFSETS_V, tmp_path / "run", ui_codes=bad)


def test_train_lane_missing_params_raises(tmp_path):
    with pytest.raises(ValueError):
        train.train_lane(tmp_path / "no_such_run.json", PW, OFFSETS_V, tmp_path / "run")
