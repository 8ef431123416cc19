"""The code sweep's deskew choice: a clock phase that moves a known number of ps a code."""

import numpy as np
import pytest

from vupe import lane, sweep

UI_PS = lane.UI * 1e12


def wrapped(x):
    return (x + UI_PS / 2) % UI_PS - UI_PS / 2


@pytest.mark.parametrize("step_ps, phase32_ps, expect", [
    (11.0, -218.0, 52),    # 0 at k = 32 + 218/11 = 51.8 (the other zero, k = 6.3, is 3.5 ps off)
    (8.0, 100.0, 19),      # 0 at k = 32 - 100/8 = 19.5: 19 and 20 are 4 ps off either way; 19 first
    (14.0, 0.0, 32),       # already centred
])
def test_choose_deskew_known_slope(step_ps, phase32_ps, expect):
    codes = sweep.DESKEW_CODES
    ph = [wrapped(phase32_ps + step_ps * (k - 32)) for k in codes]
    k = sweep.choose_deskew(codes, ph)
    assert k == expect
    assert abs(wrapped(phase32_ps + step_ps * (k - 32))) <= step_ps / 2 + 1e-9


def test_choose_deskew_sign():
    # A phase that falls with the code (a swapped sign) must move the choice the other way.
    codes = sweep.DESKEW_CODES
    up = sweep.choose_deskew(codes, [wrapped(-50 + 10 * (k - 32)) for k in codes])
    down = sweep.choose_deskew(codes, [wrapped(-50 - 10 * (k - 32)) for k in codes])
    assert (up, down) == (37, 27)
