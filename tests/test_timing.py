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


# ---- the loop's replica line and start figures (bench pwdll: timing.line_per_period, timing.loop_start)
NS = 1e-9


def clock30(t, delay, v=1.0, edge=20 * PS, high=300 * PS):
    """A 1 ns clock `high` high (mid to mid, under 480 ps) rising at delay + n ns, linear edges of `edge`."""
    ph = np.mod(t - delay + NS / 2, NS) - NS / 2             # -0.5 .. 0.5 ns about each rise
    return v * (np.clip(ph / edge + 0.5, 0, 1) - np.clip((ph - high) / edge + 0.5, 0, 1))


def _line(delay_s, t0=5 * NS, n=20):
    """r1, r3, r7 of a line of six cells of delay_s (r3 a third of it in), 1 ns clocks, r7 high 100 ps longer
    than r1 and r3 (so that falling edges would read the line 100 ps long), from before t0."""
    t = np.arange(0, t0 + (n + 5) * NS, 1.7 * PS)
    first = t0 + 0.3 * NS
    return t, clock30(t, first), clock30(t, first + delay_s / 3), clock30(t, first + delay_s, high=400 * PS)


@pytest.mark.parametrize("delay_ps", [610.0, 1020.0, 1980.0, 2500.0])
def test_line_per_period_known_answers(delay_ps):
    # a line of almost two periods reads 1980 ps, not its remainder 980; the rises, not the falls
    t, r1, r3, r7 = _line(delay_ps * PS)
    line = timing.line_per_period(t, r1, r3, r7, 0.5, 5 * NS, NS, 20, 1 / 3)
    assert np.allclose(line, delay_ps * PS, atol=0.05 * PS)
    # the share is the line's own: read as a quarter, the 1980 ps line would be taken for 980 + 0 or + 1000
    if delay_ps == 1980.0:
        assert not np.allclose(timing.line_per_period(t, r1, r3, r7, 0.5, 5 * NS, NS, 20, 1 / 4), 1980 * PS, atol=1 * PS)


def test_line_per_period_a_period_without_edges_is_nan():
    t, r1, r3, r7 = _line(1000 * PS)
    r7 = np.where(t > 15.1 * NS, 0.0, r7)                  # the line's output stops: no r7 rise after 15.1 ns
    line = timing.line_per_period(t, r1, r3, r7, 0.5, 5 * NS, NS, 20, 1 / 3)
    assert np.all(np.isnan(line[10:])) and np.allclose(line[:9], 1000 * PS, atol=0.05 * PS)
    with pytest.raises(ValueError):
        timing.line_per_period(t, r1, r3, r7, 0.5, 5 * NS, NS, 0, 1 / 3)
    with pytest.raises(ValueError):
        timing.line_per_period(t, r1, r3[:-1], r7, 0.5, 5 * NS, NS, 5, 1 / 3)
    for share in (0, 1, -0.5):
        with pytest.raises(ValueError):
            timing.line_per_period(t, r1, r3, r7, 0.5, 5 * NS, NS, 5, share)


@pytest.mark.parametrize("order", [1, -1])
def test_loop_start_worst_of_the_last_periods_in_both_orders(order):
    tail = [1000, 1010, 985, 1000, 1000][::order]           # 1.0 % above, 1.5 % below: the larger, by its size
    line = np.array([600, 700, 975, 1000, 1000] + tail, dtype=float) * PS
    err, lock = timing.loop_start(line, NS, 5)
    assert err == pytest.approx(0.015) and lock == 3          # periods 0 .. 2 lie outside 2 % (975 ps: 2.5 %)
    assert timing.loop_start(np.full(8, 1000 * PS), NS, 5) == (pytest.approx(0.0), 0)


def test_loop_start_missing_line_fails_or_counts_as_unlocked():
    line = np.full(10, 1000 * PS)
    line[3] = np.nan                                          # a period without edges before the figure's
    assert timing.loop_start(line, NS, 5)[1] == 4
    line[8] = np.nan                                          # one inside the figure's periods: no figure
    with pytest.raises(ValueError):
        timing.loop_start(line, NS, 5)
    with pytest.raises(ValueError):
        timing.loop_start(line, NS, 11)
