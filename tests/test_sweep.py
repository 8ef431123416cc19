"""The code sweep's deskew choice: a clock phase that moves a known number of ps a code."""

import numpy as np
import pytest

from vupe import lane, sweep

UI_PS = lane.UI * 1e12
WIDE = list(range(0, 64, 9))      # codes 0, 9, .., 63: the whole range


def wrapped(x):
    return (x + UI_PS / 2) % UI_PS - UI_PS / 2


@pytest.mark.parametrize("step_ps, phase32_ps, expect", [
    (11.0, -218.0, 52),    # 0 at k = 32 + 218/11 = 51.8 (the other zero, k = 6.3, is 3.5 ps off)
    (8.0, 100.0, 19),      # 0 at k = 32 - 100/8 = 19.5: 19 and 20 are 4 ps off either way; 19 first
    (14.0, 0.0, 32),       # already centred
])
def test_choose_deskew_known_slope(step_ps, phase32_ps, expect):
    codes = WIDE
    ph = [wrapped(phase32_ps + step_ps * (k - 32)) for k in codes]
    k = sweep.choose_deskew(codes, ph)
    assert k == expect
    assert abs(wrapped(phase32_ps + step_ps * (k - 32))) <= step_ps / 2 + 1e-9


def test_choose_deskew_sign():
    # A phase that falls with the code (a swapped sign) must move the choice the other way.
    codes = WIDE
    up = sweep.choose_deskew(codes, [wrapped(-50 + 10 * (k - 32)) for k in codes])
    down = sweep.choose_deskew(codes, [wrapped(-50 - 10 * (k - 32)) for k in codes])
    assert (up, down) == (37, 27)


@pytest.mark.parametrize("step_ps, phase32_ps", [(11.0, -218.0), (8.0, 100.0), (14.0, 0.0)])
def test_choose_deskew_three_probes_around_the_prediction(step_ps, phase32_ps):
    # The sweep's probes: three codes around the centre predicted with a nominal step; the choice from
    # them must land within half a step of the centre (wrapped) whatever the true step is.
    probes = sweep.probe_codes(32, phase32_ps, step_ps=11.0)
    ph = [wrapped(phase32_ps + step_ps * (k - 32)) for k in probes]
    k = sweep.choose_deskew(probes, ph)
    assert abs(wrapped(phase32_ps + step_ps * (k - 32))) <= step_ps / 2 + 1e-9


def test_probe_codes_known_answers_and_sign():
    # clock 110 ps late at code 32 with 11 ps a code: the centre is 10 codes earlier, at 22
    assert sweep.probe_codes(32, 110.0, 11.0, 6) == [16, 22, 28]
    assert sweep.probe_codes(32, -110.0, 11.0, 6) == [36, 42, 48]     # early: later codes
    # predicted below the range (2 - 10 = -8): one UI of codes (500 / 11 = 45.45) is added, 37.45
    assert sweep.probe_codes(2, 110.0, 11.0, 6) == [31, 37, 43]
    # predicted above the range (60 + 10 = 70): one UI of codes is taken away, 24.55
    assert sweep.probe_codes(60, -110.0, 11.0, 6) == [19, 25, 31]


def test_probe_codes_that_cannot_fit_fail():
    # 5 ps a code: a UI is 100 codes, more than the range; the centre 50 codes after 32 (82) has no
    # copy a UI earlier inside 0..63 either (-18)
    with pytest.raises(ValueError):
        sweep.probe_codes(32, -250.0, step_ps=5.0, spread=6)


def test_write_codes_replaces_one_table_and_keeps_the_others(tmp_path):
    path = tmp_path / "codes.toml"
    sweep.write_codes(path, "default", dict(pw=6, deskew=18, trim_even=16, trim_odd=16, source="tt run"))
    sweep.write_codes(path, "fast", dict(pw=5, deskew=2, trim_even=15, trim_odd=17, source="fast run"))
    assert lane.load_codes("fast", path) == dict(pw=5, deskew=2, trim_even=15, trim_odd=17)
    assert lane.load_codes("slow", path) == dict(pw=6, deskew=18, trim_even=16, trim_odd=16)
    # a new sweep at tt replaces the default and leaves fast's own table
    sweep.write_codes(path, "default", dict(pw=9, deskew=20, trim_even=16, trim_odd=16, source="tt again"))
    assert lane.load_codes("tt", path)["pw"] == 9
    assert lane.load_codes("fast", path)["deskew"] == 2
    assert 'source = "fast run"' in path.read_text()


def test_codes_out_of_range_fail(tmp_path):
    path = tmp_path / "codes.toml"
    sweep.write_codes(path, "default", dict(pw=16, deskew=18, trim_even=16, trim_odd=16, source="x"))
    with pytest.raises(ValueError):
        lane.load_codes("tt", path)


@pytest.mark.parametrize("text, rc, fails", [
    ("Circuit: lane\nNo. of Data Rows : 1000\n", 0, False),
    ("Circuit: lane\nError: unknown subckt: vupe_rxsw\n", 0, True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 0, True),
    ("Circuit: lane\n", 1, True),
])
def test_check_ngspice_fails_on_errors_and_exit_codes(tmp_path, text, rc, fails):
    log = tmp_path / "run.log"
    log.write_text(text)
    if fails:
        with pytest.raises(RuntimeError):
            lane.check_ngspice(tmp_path / "run.sp", rc, log)
    else:
        lane.check_ngspice(tmp_path / "run.sp", rc, log)
