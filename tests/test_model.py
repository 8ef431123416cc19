"""Known answers for vupe.model, the statistical eye: each pulse here is built so that its eye can be
worked out by hand (or by a seeded bit-by-bit Monte Carlo), and the tolerances are set so that a factor
of 2 in the jitter, jitter summed instead of in quadrature, a swapped sign of the threshold offset, a
wrong UI or a wrong crosstalk amplitude would miss them. Whole file: about 10 s on this machine.

Conventions (vupe.model's docstring): a bit response p is one minus zero, so a bit contributes
+-p/2 about vref; a trapezoid `trap(t0, edge, a)` of height 2a is a bit response with no ISI whose
cursor is a. The jitter of the specification: RJ 4 ps rms on data and on clock, DJ 20 ps pp dual Dirac.
"""

import json
import math

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr, ndtri

from vupe import model
from vupe.prbs import prbs7

PS = 1e-12
UI = 500 * PS                        # s, 2 Gb/s
DT = 1 * PS                          # response sample step, s
RJ = 4 * PS                          # rms, data and clock each
DJ = 20 * PS                         # peak to peak, dual Dirac
SIGMA = math.hypot(RJ, RJ)           # 5.657 ps, data and clock in quadrature
Q_1E12 = 7.034                       # Q^-1(1e-12), the textbook figure
GRID = 1 / model.PHASES_PER_UI       # the model's phase step, UI (0.002)


def trap(t, t0, edge, a):
    """Bit response with no ISI: 0 before t0, linear edges of `edge`, height 2a, 50 % width one UI."""
    r = lambda x: np.clip(x / edge, 0.0, 1.0)           # noqa: E731
    return 2 * a * (r(t - t0) - r(t - t0 - UI))


def raw(pulses, q1=None, q2=None, lag=0.0, n_t=4000):
    """A parameter file's contents (JSON types) for pulses {code: (ui0, ui1)}; quiet-ish neighbours by
    default (a 1 mV bump: the file needs settled, non-zero responses)."""
    tq = np.arange(n_t) * DT
    bump = trap(tq, 100 * PS, 50 * PS, 0.5e-3)
    q1 = bump if q1 is None else q1
    q2 = bump if q2 is None else q2
    return {"corner": "test", "vdd": 1.2, "ui_s": UI, "dt_s": DT,
            "pulse": {str(c): {"ui0": list(map(float, a)), "ui1": list(map(float, b))}
                      for c, (a, b) in pulses.items()},
            "xtalk": {"n1": list(map(float, q1)), "n2": list(map(float, q2))}, "xtalk_lag_s": lag,
            "sample_s": list(800 * PS + 10 * PS * np.arange(64)), "cke_duty": 0.48,
            "trim_lsb_v": 2e-3, "trim_min_v": -31e-3, "trim_max_v": 29e-3, "offset_sigma_v": 8e-3,
            "noise_sigma_v": 1e-3, "offset_v": 1.5e-3, "slicer_lag_s": 60e-12,
            "provenance": "tests/test_model.py: synthetic pulses, not corner data"}


def params(*a, **k):
    return model.check_params(raw(*a, **k))


T = np.arange(4000) * DT                                 # 4 ns responses
A = 0.3                                                  # V, cursor of the ideal pulse
T0, EDGE = 37.3 * PS, 60 * PS                            # ideal pulse: start off the grid, 60 ps edges
IDEAL = trap(T, T0, EDGE, A)


@pytest.fixture(scope="module")
def ideal_eye():
    """The ideal pulse in both UIs, the specification's jitter, no crosstalk."""
    return model.StatEye(params({8: (IDEAL, IDEAL)}), 8, xtalk=False)


def dual_dirac_tail(y, sigma=SIGMA, dj=DJ):
    """P(J > y), J = N(0, sigma^2) + (+-dj/2 with probability 1/2 each)."""
    return (ndtr(-(y - dj / 2) / sigma) + ndtr(-(y + dj / 2) / sigma)) / 2


# ---------------------------------------------------------------------------------------------------
# Jitter


@pytest.mark.parametrize("sigma, dj", [(SIGMA, DJ), (8 * PS, 0.0), (0.0, 13.7 * PS), (3 * PS, 41 * PS)])
def test_jitter_weights_have_the_jitters_moments(sigma, dj):
    # The hat weights of J: sum 1, mean 0, variance sigma^2 + (dj/2)^2 + step^2/6 (the hat's own).
    step = UI / model.PHASES_PER_UI
    w = model._jitter_weights(step, sigma, dj)
    x = (np.arange(w.size) - w.size // 2) * step
    assert np.all(w >= 0) and abs(w.sum() - 1) < 1e-12
    assert abs(np.sum(w * x)) < 1e-18
    if sigma > 0:
        var = sigma ** 2 + (dj / 2) ** 2 + step ** 2 / 6
    else:                               # a Dirac at u steps: its hat weights add f (1 - f), f = frac(u)
        f = (dj / 2 / step) % 1
        var = (dj / 2) ** 2 + f * (1 - f) * step ** 2
    assert abs(np.sum(w * x * x) / var - 1) < 1e-6


# ---------------------------------------------------------------------------------------------------
# An ideal pulse: no ISI, every crossing at the middle of an edge


@pytest.mark.parametrize("rj_data, rj_clock, dj", [(RJ, RJ, DJ), (8 * PS, 0.0, DJ), (RJ, RJ, 2 * DJ),
                                                   (0.0, RJ, 0.0)])
def test_ideal_pulse_opening_closed_form(rj_data, rj_clock, dj):
    # Crossings only where the bit changes (transition density rho = 1/2 for random data), all at the
    # middle of the edge, T0 + EDGE/2 + n UI. Sampling x inside the eye from a crossing, an error needs a
    # transition and the jittered crossing on the far side: BER(x) = rho P(J > x), and with
    # the dual Dirac P(J > x) = (Q((x - DJ/2)/sigma) + Q((x + DJ/2)/sigma))/2 ~ Q((x - DJ/2)/sigma)/2, so
    #     opening = UI - DJ - 2 sigma Q^-1(BER / (rho / 2)) = UI - DJ - 2 sigma Q^-1(4e-12),
    # Q^-1(4e-12) = 6.839; the textbook Q(1e-12) = 7.034 counts neither the transition density nor the
    # Dirac's weight of 1/2, and gives 0.0044 UI less. Tolerance 0.001 UI (0.5 ps; the phase grid is
    # 1 ps): sigma twice as large moves the opening by 0.15 UI, RJ summed instead of in quadrature by
    # 0.06 UI, DJ doubled by 0.04 UI.
    # With DJ = 0 the two Diracs are one: Q^-1(2e-12) = 6.937. Exactly, rho P(J > x) = 1e-12 is solved
    # by crossing_opening; the closed form above holds it within 1e-9 UI when DJ > 0.
    p = params({8: (IDEAL, IDEAL)})
    eye = model.StatEye(p, 8, rj_data_s=rj_data, rj_clock_s=rj_clock, dj_pp_s=dj, xtalk=False)
    sigma = math.hypot(rj_data, rj_clock)
    q = -float(ndtri(4e-12 if dj > 0 else 2e-12))
    expected = (UI - dj - 2 * sigma * q) / UI
    assert abs(crossing_opening([0.0], [1.0], sigma=sigma, dj=dj) - expected) < 1e-9
    for ui in (0, 1):
        assert abs(eye.width_ui(ui) - expected) < 0.001, (ui, eye.width_ui(ui), expected)
    assert abs(eye.opening_ui() - expected) < 0.001
    if (rj_data, rj_clock, dj) == (RJ, RJ, DJ):
        textbook = (UI - DJ - 2 * SIGMA * Q_1E12) / UI                    # 0.8008 UI
        assert abs(eye.opening_ui() - textbook - 2 * SIGMA * (Q_1E12 - q) / UI) < 0.001  # 0.0044 UI wider
        # at 1e-4 by the same formula
        assert abs(eye.opening_ui(1e-4) - (UI - DJ + 2 * SIGMA * ndtri(4e-4)) / UI) < 0.001


def test_ideal_pulse_centres_and_time_base(ideal_eye):
    # Both UIs alike: centres at c = T0 + EDGE/2 + UI/2 and UI + c on the file's time base (the odd
    # UI's bit starts at UI), within 0.5 ps. With the odd UI's pulse 30 ps late, its edges and the even
    # one's no longer overlap: every crossing falls half way between them, 15 ps later, in both UIs.
    c = T0 + EDGE / 2 + UI / 2
    assert abs(ideal_eye.centre_s(0) - c) < 0.5 * PS
    assert abs(ideal_eye.centre_s(1) - (UI + c)) < 0.5 * PS
    late = trap(T, T0 + 30 * PS, EDGE, A)
    eye = model.StatEye(params({8: (IDEAL, late)}), 8, xtalk=False)
    assert abs(eye.centre_s(0) - (c + 15 * PS)) < 0.5 * PS
    assert abs(eye.centre_s(1) - (UI + c + 15 * PS)) < 0.5 * PS
    # jitter off, no ISI: open over the whole UI less the phase grid
    off = model.StatEye(params({8: (IDEAL, IDEAL)}), 8, 0.0, 0.0, 0.0, xtalk=False)
    assert 1 - 2 * GRID <= off.opening_ui() <= 1.0


def test_ber_is_periodic_in_two_ui_and_takes_arrays(ideal_eye):
    eye = ideal_eye
    t = np.array([T0 + 40 * PS, T0 + 260 * PS, T0 + 500 * PS])      # 10 ps in, centre, 30 ps in
    b = eye.ber(t, 0.0, 0)
    assert b.shape == (3,)
    assert np.allclose(eye.ber(t + 2 * UI, 0.0, 0), b, rtol=1e-9)
    assert np.allclose(eye.ber(t - 6 * UI, 0.0, 0), b, rtol=1e-9)
    assert b[1] < 1e-30 and 1e-6 < b[0] < 0.25 and 1e-6 < b[2] < 0.25      # centre shut, edges not
    assert isinstance(eye.ber(float(t[0]), 0.0, 0), float)
    with pytest.raises(ValueError):
        eye.ber(t, 0.0, 2)


# ---------------------------------------------------------------------------------------------------
# Crosstalk and threshold with known crossing-time distributions


X = 0.03                     # V, each neighbour's crosstalk cursor during the victim's edges
EDGE_X = 100 * PS            # victim edge here: a level u at the edge moves a crossing by EDGE_X u / (2 A)
T0_X = 40 * PS
VICTIM_X = trap(T, T0_X, EDGE_X, A)
TQ = np.arange(3000) * DT
RECT_Q = trap(TQ, 0.0, 20 * PS, X)    # crosstalk bit response: +-X for one neighbour UI
LAG_X = 300 * PS                      # neighbour edges at 300..320 ps, on the victim's flat top (140..540)


@pytest.fixture(scope="module")
def rect_params():
    return params({8: (VICTIM_X, VICTIM_X)}, RECT_Q, RECT_Q, lag=LAG_X, n_t=3000)


@pytest.fixture(scope="module")
def rect_eye_off(rect_params):
    """The rectangle crosstalk case with the jitter off."""
    return model.StatEye(rect_params, 8, 0.0, 0.0, 0.0)


def crossing_opening(shifts, probs, ber=1e-12, sigma=SIGMA, dj=DJ):
    """Opening (UI) when the crossings at each edge sit at `shifts` from the edge's middle with `probs`
    (given a transition, rho = 1/2): BER(x) = rho sum_s P(s) P(J > x - s) = ber, x from the middle."""
    f = lambda x: 0.5 * sum(w * dual_dirac_tail((x - s / PS) * PS, sigma, dj)  # noqa: E731
                            for s, w in zip(shifts, probs)) - ber
    x = brentq(f, 0.0, UI / 2 / PS, xtol=1e-9) * PS                        # in ps, to 1e-9 ps
    return (UI - 2 * x) / UI


def test_rectangle_crosstalk_closed_form(rect_params):
    # Each neighbour adds +-X at the victim's edges; their sum -2X, 0, 2X (probabilities 1/4, 1/2, 1/4)
    # moves a crossing by -+(sum) EDGE_X / (2 A): the crossing-time distribution is three Diracs at
    # -10, 0, +10 ps. The opening follows from it (crossing_opening): 0.770 UI, within 0.001 UI. Twice
    # the crosstalk (Diracs at +-20 ps) gives 0.730 UI, no crosstalk 0.805 UI.
    p = rect_params
    d = EDGE_X * X / A                                                   # 10 ps
    expected = crossing_opening([-d, 0.0, d], [0.25, 0.5, 0.25])
    eye = model.StatEye(p, 8)
    for ui in (0, 1):
        assert abs(eye.width_ui(ui) - expected) < 0.001, (ui, eye.width_ui(ui), expected)
    quiet = model.StatEye(p, 8, xtalk=False)
    assert abs(quiet.opening_ui() - crossing_opening([0.0], [1.0])) < 0.001
    assert quiet.opening_ui() - eye.opening_ui() > 0.01
    # neighbours of unequal strength, n1 +-X and n2 +-X/2: four Diracs at +-0.25 d and +-0.75 d
    half = model.check_params(raw({8: (VICTIM_X, VICTIM_X)}, RECT_Q, RECT_Q / 2, lag=LAG_X, n_t=3000))
    e2 = model.StatEye(half, 8)
    expected2 = crossing_opening([-0.75 * d, -0.25 * d, 0.25 * d, 0.75 * d], [0.25] * 4)
    assert abs(e2.opening_ui() - expected2) < 0.001


def test_threshold_offset_closed_form():
    # A threshold vt moves the crossings of rising transitions later and of falling ones earlier, each by
    # EDGE_X vt / (2 A): two Diracs at +-5 ps for vt = 30 mV, either sign of vt.
    p = params({8: (VICTIM_X, VICTIM_X)})
    eye = model.StatEye(p, 8, xtalk=False)
    s = EDGE_X * 0.03 / (2 * A)
    expected = crossing_opening([-s, s], [0.5, 0.5])
    assert abs(eye.opening_ui(threshold_v=0.03) - expected) < 0.001
    assert abs(eye.opening_ui(threshold_v=-0.03) - expected) < 0.001
    assert abs(model.eye_opening_ui(p, 8, offset_v=0.03, xtalk=False) - expected) < 0.001
    # the figure's default offset is one trim step (2 mV here): +-0.33 ps
    s2 = EDGE_X * p["trim_lsb_v"] / (2 * A)
    assert abs(model.eye_opening_ui(p, 8, xtalk=False) - crossing_opening([-s2, s2], [0.5, 0.5])) < 0.001


def test_threshold_sign_closed_form(rect_eye_off):
    # At the eye's centre (cursor A, neighbours -2X, 0, 2X with 1/4, 1/2, 1/4), jitter off, the threshold
    # at vt = A - X: a one is missed when the neighbours sum to -2X (1/4); a zero (-A + sum <= -A + 2X)
    # never crosses it. With vt = -(A - X) the other way round.
    eye = rect_eye_off
    for ui in (0, 1):
        t = eye.centre_s(ui)
        # within 1e-7: the distribution is kept in single precision
        assert abs(eye.ber(t, A - X, ui, bit=1) - 0.25) < 1e-7
        assert eye.ber(t, A - X, ui, bit=0) < 1e-15                  # 0 but for the DFT's round-off
        assert abs(eye.ber(t, A - X, ui) - 0.125) < 1e-7
        assert abs(eye.ber(t, -(A - X), ui, bit=0) - 0.25) < 1e-7
        assert eye.ber(t, -(A - X), ui, bit=1) < 1e-15


# ---------------------------------------------------------------------------------------------------
# A first-order channel: cursors in closed form


def test_first_order_cursors_closed_form():
    # One UI pulse of height 2 (cursor amplitude 1) into a pole tau: the bit response is
    #     p(t) = 2 (1 - exp(-t/tau)),                0 <= t <= UI
    #     p(t) = 2 (exp(UI/tau) - 1) exp(-t/tau),    t >= UI
    # Time origin: the start of the bit's UI; sampling at t_s = UI, where p peaks, the cursors are
    #     h_0 = 1 - exp(-UI/tau),   h_m = (exp(UI/tau) - 1) exp(-(m + 1) UI/tau)   (bit m UIs earlier)
    # and 0 for later bits (causal). The model's cursor of bit n (n UIs after the decided one) is
    # c_n = h_{-n}. The odd UI's response is 0.8 of the even one's, so the cursors alternate.
    tau = 300 * PS
    t = np.arange(6000) * DT
    p_even = np.where(t <= UI, 2 * (1 - np.exp(-t / tau)), 2 * (np.exp(UI / tau) - 1) * np.exp(-t / tau))
    q = 0.2 * (t[:3000] / (100 * PS)) * np.exp(-t[:3000] / (100 * PS))        # an alpha-shaped FEXT
    lag = 70 * PS
    p = params({5: (p_even, 0.8 * p_even)}, q, -0.5 * q, lag=lag, n_t=3000)
    eye = model.StatEye(p, 5)

    def h(m):                                                                # closed form above
        if m == 0:
            return 1 - math.exp(-UI / tau)
        return (math.exp(UI / tau) - 1) * math.exp(-(m + 1) * UI / tau)
    for ui, t_s in ((0, UI), (1, 2 * UI)):
        c0, n, c, g = eye.cursors(t_s, ui)
        scale = lambda k: 0.8 if (ui + k) % 2 else 1.0                       # noqa: E731
        assert abs(c0 - scale(0) * h(0)) < 1e-12
        for k, ck in zip(n, c):
            inside = UI - k * UI < t.size * DT                      # within the 6 ns response
            want = scale(k) * h(-k) if k < 0 and inside else 0.0
            assert abs(ck - want) < 1e-12, (ui, k, ck, want)
        assert n.min() <= -11                                                # all of the 6 ns response
        # crosstalk: g = q(t_s - lag - k UI)/2 for neighbour bit k (its UI starts at lag + k UI)
        ks = np.arange(-10, 2)
        e = t_s - lag - ks * UI
        want = np.interp(e, t[:3000], q, left=0, right=0) / 2
        want = np.concatenate([want, -0.5 * want])
        assert np.allclose(np.sort(g[g != 0]), np.sort(want[want != 0]), atol=1e-15)


# ---------------------------------------------------------------------------------------------------
# Against a bit-by-bit Monte Carlo


def first_order_trapezoid(t, tau, a, t0, edge):
    """Response of a pole tau to a trapezoid bit (height 2a, edges `edge` from t0, 50 % width UI):
    the ramp response r(t) = (t - tau (1 - exp(-t/tau))) / edge for t > 0, four of them."""
    def r(x):
        x = np.maximum(x, 0.0)
        return (x - tau * (1 - np.exp(-x / tau))) / edge
    return 2 * a * (r(t - t0) - r(t - t0 - edge) - r(t - t0 - UI) + r(t - t0 - UI - edge))


MC_T = np.arange(2500) * DT
MC_TQ = np.arange(2000) * DT
MC_P0 = first_order_trapezoid(MC_T, 150 * PS, 0.35, 20 * PS, 40 * PS)
MC_P1 = 0.9 * first_order_trapezoid(MC_T, 150 * PS, 0.35, 35 * PS, 40 * PS)
_bump = lambda x, c: np.exp(-0.5 * ((x - c) / (40 * PS)) ** 2)               # noqa: E731
MC_Q1 = 0.06 * (_bump(MC_TQ, 300 * PS) - _bump(MC_TQ, 550 * PS))
MC_Q2 = 0.04 * (_bump(MC_TQ, 300 * PS) - _bump(MC_TQ, 550 * PS))
MC_LAG = 130 * PS
MC_VT = 0.02                                                                # threshold, V


def monte_carlo(u, tau, n, rng):
    """Bit by bit: a random stream of victim bits and one of each neighbour's, n decisions of the slicer
    of UI u, each at tau after its bit's UI start displaced by its own J = N(0, SIGMA^2) +- DJ/2; the
    slicer input summed from the sampled responses (straight lines between samples, as the model reads
    them), decided against MC_VT. Returns (errors on ones, ones, errors on zeros, zeros)."""
    steps, lag = int(round(UI / DT)), int(round(MC_LAG / DT))
    pad = 20
    a = rng.integers(0, 2, size=2 * n + 2 * pad) * 2.0 - 1
    b = [rng.integers(0, 2, size=2 * n + 2 * pad) * 2.0 - 1 for _ in range(2)]
    j = SIGMA * rng.standard_normal(n) + DJ / 2 * (rng.integers(0, 2, size=n) * 2.0 - 1)
    x = (tau + j) / DT                       # sampling instant, in samples from the bit's UI start
    i0 = np.floor(x).astype(np.int64)
    f = x - i0
    room = 3 * steps                         # zeros either side: every index below falls inside

    def at(resp, offset):                    # resp(x + offset samples) / 2, straight lines, 0 outside
        z = np.concatenate([np.zeros(room), resp / 2, np.zeros(room)])
        i = i0 + offset + room
        return (1 - f) * z[i] + f * z[i + 1]

    y = np.zeros(n)
    for k in range(-(MC_T.size // steps) - 1, 2):          # victim bit k UIs after the decided one
        y += a[pad + u + k::2][:n] * at((MC_P0, MC_P1)[(u + k) % 2], -k * steps)
    for q, bits in zip((MC_Q1, MC_Q2), b):                   # neighbour bit m UIs before: UI at lag - m UI
        for m in range(-1, MC_TQ.size // steps + 2):
            y += bits[pad + u - m::2][:n] * at(q, m * steps - lag)
    one = a[pad + u::2][:n] > 0
    wrong = (y > MC_VT) != one
    return int(wrong[one].sum()), int(one.sum()), int(wrong[~one].sum()), int((~one).sum())


def test_statistical_eye_against_monte_carlo():
    # The model's 1e-3 and 1e-4 points on both edges of both UIs, with the threshold 20 mV off vref:
    # the Monte Carlo's error count there is Poisson about the model's rate times the decisions.
    # Tolerance: 4 standard deviations plus 15 %. Measured with 1e7 decisions (this Monte Carlo, other
    # seed): at the UI 0 left edge MC 1.79e-4 +- 3 % on ones against the model's 2.00e-4 (+11 %), at the
    # UI 1 right edge 1.95e-4 against 2.00e-4 (+2 %); a 4x finer phase and voltage grid gives 1.93e-4
    # and 2.08e-4 there, so the grids account for about 5 % and the model errs high (conservative).
    # Each rate is held both ways, ones and zeros apart: with the offset, ones fail near 2x the rate and
    # zeros near none, so a swapped sign of the offset fails; a factor 2 in the jitter moves these
    # points by 20 ps, rates by decades.
    p = params({3: (MC_P0, MC_P1)}, MC_Q1, MC_Q2, lag=MC_LAG, n_t=MC_TQ.size)
    eye = model.StatEye(p, 3)
    rng = np.random.default_rng(20261219)
    for u in (0, 1):
        for rate, n in ((1e-3, 200_000), (1e-4, 1_000_000)):
            edges = eye.open_interval(u, rate, MC_VT)
            for t_s in (edges if rate == 1e-3 else edges[u:u + 1]):   # 1e-4: UI 0 left, UI 1 right
                tau = t_s - u * UI
                e1, n1, e0, n0 = monte_carlo(u, tau, n, rng)
                for errors, count, bit in ((e1, n1, 1), (e0, n0, 0)):
                    lam = count * eye.ber(t_s, MC_VT, u, bit=bit)
                    assert abs(errors - lam) <= 4 * math.sqrt(lam) + 0.15 * lam + 1, \
                        (u, rate, tau, bit, errors, lam)
                assert e1 > 0.8 * (e1 + e0)                          # the offset's sign shows


# ---------------------------------------------------------------------------------------------------
# Picking the worse UI and the best code


ISI = trap(T, T0, EDGE, A) + trap(T, T0 + UI, EDGE, 0.08)     # one post-cursor of 80 mV: a narrower eye


def test_worse_ui_both_orders():
    # A post-cursor of the odd UI's pulse lands on the next bit, an even one: the even UI's eye narrows.
    for pulses, narrow in (((IDEAL, ISI), 0), ((ISI, IDEAL), 1)):
        eye = model.StatEye(params({8: pulses}), 8, xtalk=False)
        w = [eye.width_ui(0), eye.width_ui(1)]
        assert w[narrow] < w[1 - narrow] - 0.01
        assert eye.opening_ui() == w[narrow]


def test_best_code_both_orders():
    for pulses, best in (({3: (IDEAL, IDEAL), 9: (ISI, ISI)}, 3), ({3: (ISI, ISI), 9: (IDEAL, IDEAL)}, 9)):
        p = params(pulses)
        code, widths = model.best_pw_code(p, xtalk=False)
        assert code == best and set(widths) == {3, 9}
        assert widths[best] > widths[12 - best] + 0.01
        if best == 3:                                                   # the figure's own function
            assert widths[code] == model.eye_opening_ui(p, code, xtalk=False)


# ---------------------------------------------------------------------------------------------------
# The finite pattern, jitter off


def test_pattern_eye_unequal_uis():
    # The odd UI's response half the even one's, edges of 60 ps: an even-to-odd transition crosses at
    # 2/3 of the edge (A (1 - r) = A/2 r), an odd-to-even one at 1/3; width 1 - EDGE/(3 UI) = 0.96 UI.
    half = trap(T, T0, EDGE, A / 2)
    p = params({8: (IDEAL, half)})
    r = model.pattern_eye(p, 8, prbs7(300))
    assert abs(r["width_ui"] - (1 - EDGE / (3 * UI))) < 1e-3
    # swapped, the same width (the other transition is the late one)
    r2 = model.pattern_eye(params({8: (half, IDEAL)}), 8, prbs7(300))
    assert abs(r2["width_ui"] - (1 - EDGE / (3 * UI))) < 1e-3


def test_pattern_eye_with_neighbours_and_stat_eye_agree(rect_params, rect_eye_off):
    # The rectangle crosstalk moves crossings by -10, 0, +10 ps: width 1 - 20 ps / UI = 0.96 UI with
    # PRBS7 neighbours (every level pair meets a victim edge), 1.0 without them. The statistical eye
    # with the jitter off holds the same width at any rate, less its phase grid.
    p = rect_params
    d = EDGE_X * X / A
    r = model.pattern_eye(p, 8, prbs7(400), prbs7(400, seed=0x2D), prbs7(400, seed=0x5A))
    assert abs(r["width_ui"] - (1 - 2 * d / UI)) < 1e-3
    assert r["t0_s"] >= 4000 * DT and r["t1_s"] <= 400 * UI
    quiet = model.pattern_eye(p, 8, prbs7(400))
    assert abs(quiet["width_ui"] - 1.0) < 1e-3
    stat = rect_eye_off.opening_ui(1e-12)
    assert abs(stat - r["width_ui"]) <= 2 * GRID


def test_pattern_eye_refuses_bad_patterns():
    p = params({8: (IDEAL, IDEAL)})
    with pytest.raises(ValueError):
        model.pattern_eye(p, 8, prbs7(20))                  # fewer than 16 UI after the responses
    with pytest.raises(ValueError):
        model.pattern_eye(p, 8, np.array([0, 1, 2] * 100))  # not bits
    with pytest.raises(ValueError):
        model.pattern_eye(p, 4, prbs7(300))                 # no such code
    with pytest.raises(ValueError):
        model.pattern_eye(p, 8, prbs7(300), window_s=(0.0, 100 * UI))   # before the responses settle


# ---------------------------------------------------------------------------------------------------
# Parameters: what is missing or garbled fails


def _mutations():
    def drop(k):
        return lambda d: d.pop(k)

    def setp(path, v):
        def f(d):
            x = d
            for k in path[:-1]:
                x = x[k]
            x[path[-1]] = v
        return f
    cases = {f"missing {k}": drop(k) for k in
             ("corner", "vdd", "ui_s", "dt_s", "pulse", "xtalk", "xtalk_lag_s", "sample_s", "cke_duty",
              "trim_lsb_v", "trim_min_v", "trim_max_v", "offset_sigma_v", "noise_sigma_v", "offset_v",
              "slicer_lag_s", "provenance")}
    cases.update({
        "offset_v of 60 mV": setp(["offset_v"], 0.06),
        "slicer_lag_s of 2 UI": setp(["slicer_lag_s"], 1e-9),
        "missing ui1": lambda d: d["pulse"]["8"].pop("ui1"),
        "missing n2": lambda d: d["xtalk"].pop("n2"),
        "empty pulse": setp(["pulse"], {}),
        "empty ui0": setp(["pulse", "8", "ui0"], []),
        "empty provenance": setp(["provenance"], " "),
        "NaN in ui0": lambda d: d["pulse"]["8"]["ui0"].__setitem__(100, float("nan")),
        "inf in n1": lambda d: d["xtalk"]["n1"].__setitem__(10, float("inf")),
        "text in ui1": lambda d: d["pulse"]["8"]["ui1"].__setitem__(5, "0.1"),
        "NaN vdd": setp(["vdd"], float("nan")),
        "bool ui_s": setp(["ui_s"], True),
        "zero dt": setp(["dt_s"], 0.0),
        "coarse dt": setp(["dt_s"], 100e-12),
        "duty 1.5": setp(["cke_duty"], 1.5),
        "negative lsb": setp(["trim_lsb_v"], -2e-3),
        "equal trim ends": setp(["trim_max_v"], -31e-3),
        "ui1 shorter than ui0": lambda d: d["pulse"]["8"].__setitem__("ui1", d["pulse"]["8"]["ui1"][:-1]),
        "n2 longer than n1": lambda d: d["xtalk"]["n2"].append(0.0),
        "sample_s 63": lambda d: d["sample_s"].pop(),
        "code 16": lambda d: d["pulse"].__setitem__("16", d["pulse"]["8"]),
        "code text": lambda d: d["pulse"].__setitem__("eight", d["pulse"]["8"]),
        "extra UI": lambda d: d["pulse"]["8"].__setitem__("ui2", d["pulse"]["8"]["ui0"]),
        "truncated pulse": lambda d: [d["pulse"]["8"].__setitem__(u, d["pulse"]["8"][u][:300])
                                      for u in ("ui0", "ui1")],
        "short responses": lambda d: [d["pulse"]["8"].__setitem__(u, [0.0] * 1000) for u in ("ui0", "ui1")],
        "pulse below vref": lambda d: [d["pulse"]["8"].__setitem__(u, [-x for x in d["pulse"]["8"][u]])
                                       for u in ("ui0", "ui1")],
        "all-zero n1": lambda d: d["xtalk"].__setitem__("n1", [0.0] * len(d["xtalk"]["n1"])),
    })
    return cases


MUTATIONS = _mutations()


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_garbled_parameters_fail(tmp_path, name):
    d = raw({8: (IDEAL, IDEAL)})
    MUTATIONS[name](d)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(d))
    with pytest.raises(ValueError):
        model.load_params(path)


def test_missing_empty_or_unreadable_file_fails(tmp_path):
    with pytest.raises(ValueError):
        model.load_params(tmp_path / "absent.json")
    for text in ("", "  \n", "{\"corner\": ", "[1, 2]"):
        (tmp_path / "p.json").write_text(text)
        with pytest.raises(ValueError):
            model.load_params(tmp_path / "p.json")
    good = tmp_path / "good.json"
    good.write_text(json.dumps(raw({8: (IDEAL, IDEAL)})))
    p = model.load_params(good)
    assert sorted(p["pulse"]) == [8] and p["pulse"][8]["ui0"].dtype == np.float64


def test_stat_eye_refuses_bad_arguments():
    p = params({8: (IDEAL, IDEAL)})
    for kw in ({"rj_data_s": -1e-12}, {"dj_pp_s": float("nan")}, {"rj_clock_s": "4p"}):
        with pytest.raises(ValueError):
            model.StatEye(p, 8, **kw)
    for code in (7, "8", True):
        with pytest.raises(ValueError):
            model.StatEye(p, code)
    with pytest.raises(ValueError):
        model.StatEye({"pulse": None}, 8)
    closed = model.StatEye(p, 8, rj_data_s=100e-12, xtalk=False)
    assert closed.opening_ui() == 0.0
    with pytest.raises(ValueError):
        closed.centre_s(0)


def test_sampling_instants():
    p = params({8: (IDEAL, IDEAL)})
    assert model.sampling_instants(p, 0) == (800 * PS, 800 * PS + 0.48 * 2 * UI)
    even, odd = model.sampling_instants(p, 63)
    assert abs(even - (800 + 630) * PS) < 1e-18 and abs(odd - even - 480 * PS) < 1e-18
    for code in (-1, 64, 1.0):
        with pytest.raises(ValueError):
            model.sampling_instants(p, code)


def test_command_prints_estimates(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw({3: (ISI, ISI), 9: (IDEAL, IDEAL)})))
    assert model.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "estimate" in out and "RJ 4 ps rms on data and 4 ps rms on clock" in out
    assert "DJ 20 ps pp dual Dirac" in out and "residual offset 2.00 mV" in out and "no voltage noise" in out
    lines = dict(ln.split(" = ") for ln in out.splitlines() if " = " in ln)
    assert lines["pw_code"] == "9"
    assert abs(float(lines["eye_opening_ui"]) - model.eye_opening_ui(model.load_params(path), 9)) < 1e-4
    assert model.main([]) == 2
