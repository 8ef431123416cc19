"""Tests of vupe/timing.py: crossings, the receive clock's duty and spacing, decision settling."""

import numpy as np
import pytest

from vupe import timing

PS = 1e-12


def square(t, period, high, delay, edge=20 * PS, v=1.0):
    """A trapezoid clock: rises at delay + n*period over `edge`, high for `high` (mid to mid)."""
    ph = np.mod(t - delay, period)
    up = np.clip(ph / edge + 0.5, 0, 1)
    down = np.clip((ph - high) / edge + 0.5, 0, 1)
    return v * (up - down)


def steps(t, changes, v0, vdd=1.0, edge=10 * PS):
    """A logic level starting at v0 that toggles at each time in changes (mid-swing), edges `edge`."""
    v = np.full_like(t, float(v0))
    level = float(v0)
    for tc in changes:
        new = 1.0 - level
        ramp = np.clip((t - tc) / edge + 0.5, 0, 1)
        v = np.where(t >= tc - edge / 2, level + (new - level) * ramp, v)
        level = new
    return v * vdd


def test_crossings_known_times_and_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert timing.crossings(t, v, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert timing.crossings(t, v, 0.25, -1) == pytest.approx([1.75])
    assert timing.crossings(t, v, 0.25, 0) == pytest.approx([0.25, 1.75, 2.25])


def test_crossings_touch_and_turn_back_is_no_crossing():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.5, 0.0])       # reaches vth exactly and returns
    assert len(timing.crossings(t, v, 0.5, 0)) == 0


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0]), np.array([0.0, np.nan])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_crossings_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        timing.crossings(bad[0], bad[1], 0.5, 0)


def test_crossings_bad_direction_fails():
    with pytest.raises(ValueError):
        timing.crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, 2)


def test_duty_and_spacing_known_answer_and_swap():
    t = np.arange(0, 20e-9, 1 * PS)
    period, high = 1e-9, 300 * PS
    ck = square(t, period, high, 100 * PS)
    ckn = 1.0 - ck
    duty, gap = timing.duty_and_spacing(t, ck, ckn, 0.5, 1e-9)
    assert duty == pytest.approx(0.30, abs=0.002)
    assert gap == pytest.approx(300 * PS, abs=2 * PS)
    duty2, gap2 = timing.duty_and_spacing(t, ckn, ck, 0.5, 1e-9)   # the two swapped
    assert duty2 == pytest.approx(0.70, abs=0.002)
    assert gap2 == pytest.approx(700 * PS, abs=2 * PS)


def test_duty_and_spacing_too_short_fails():
    t = np.arange(0, 3e-9, 1 * PS)
    ck = square(t, 1e-9, 500 * PS, 100 * PS)
    with pytest.raises(ValueError):
        timing.duty_and_spacing(t, ck, 1.0 - ck, 0.5, 1.5e-9)


@pytest.mark.parametrize("order", ["slow first", "slow last"])
def test_decision_timing_latest_and_earliest_in_both_orders(order):
    t = np.arange(0, 6e-9, 1 * PS)
    edges = np.array([1e-9, 2e-9, 3e-9, 4e-9])
    delays = [420 * PS, 100 * PS, 250 * PS] if order == "slow first" else [100 * PS, 250 * PS, 420 * PS]
    changes = [e + d for e, d in zip(edges[:3], delays)]     # three decisions change q, the 4th does not
    q = steps(t, changes, 0)
    latest, earliest = timing.decision_timing(t, q, 0.5, edges, 1e-9)
    assert latest == pytest.approx(420 * PS, abs=1 * PS)
    assert earliest == pytest.approx(100 * PS, abs=1 * PS)


def test_decision_timing_glitch_counts_its_last_crossing():
    t = np.arange(0, 3e-9, 1 * PS)
    q = steps(t, [1.1e-9, 1.2e-9, 1.35e-9], 0)               # up, back down, up again: settles at 350 ps
    latest, earliest = timing.decision_timing(t, q, 0.5, np.array([1e-9]), 1e-9)
    assert latest == pytest.approx(350 * PS, abs=1 * PS)
    assert earliest == pytest.approx(100 * PS, abs=1 * PS)


def test_decision_timing_no_edges_or_short_waveform_fails():
    t = np.arange(0, 3e-9, 1 * PS)
    q = steps(t, [1.2e-9], 0)
    with pytest.raises(ValueError):
        timing.decision_timing(t, q, 0.5, np.array([]), 1e-9)
    with pytest.raises(ValueError):
        timing.decision_timing(t, q, 0.5, np.array([2.5e-9]), 1e-9)
