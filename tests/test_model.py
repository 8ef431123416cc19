"""Known answers for vupe.model, the statistical eye: each pulse here is built so that its eye follows
in closed form (or from a seeded bit-by-bit Monte Carlo), and the tolerances are set so that a factor
of 2 in the jitter, jitter summed instead of in quadrature, a swapped sign of the threshold offset, a
wrong UI or a wrong crosstalk amplitude would miss them; the lane's figure is held to the pairing of cke with
the even or the odd UI that the deskew line reaches and the logic trains to, each slicer at the worse end of
its residual range, and pinned on the committed tt case. Whole file: about 105 s on this machine (the
neighbours' worst-phase searches).

Conventions (vupe.model's docstring): a bit response p is one minus zero, so a bit contributes
+-p/2 about vref; a trapezoid `trap(t0, edge, a)` of height 2a is a bit response with no ISI whose
cursor is a. The jitter of the specification: RJ 4 ps rms on data and on clock, DJ 20 ps pp dual Dirac.
"""

import json
import math
import pathlib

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


PW_S = 0.6 * UI                      # code 8's pulse width in the synthetic files, s
PW_STEP = 20 * PS                    # each code's own: PW_S + (code - 8) PW_STEP (140 ps at 0, 440 ps at 15)
S0 = 20 * PS                         # the synthetic deskew line's first instant: codes at S0 + 10 ps k


def pw_of(code):
    """A synthetic file's pulse width of a code, s: each code its own."""
    return PW_S + (int(code) - 8) * PW_STEP


def raw(pulses, q1=None, q2=None, lag=0.0, n_t=4000, duty=0.48, version=2, cal=1.5e-3, mission=1.5e-3,
        lsb=2e-3, s0=S0, cke_cko=None):
    """A parameter file's contents (JSON types) for pulses {code: (ui0, ui1)}; quiet-ish neighbours by
    default (a 1 mV bump: the file needs settled, non-zero responses). Version 2 (the default) adds each
    code's own pulse width (pw_of) and the slicers' thresholds under cal and in mission mode (cal, mission:
    one for both slicers, or (even, odd)), the records starting at the bit's UI start; version 3 also cko's
    edge after cke's (cke_cko, s; default duty 2 UI) and no offset spread. The deskew line
    reaches s0 .. s0 + 630 ps (1.26 UI): from S0 it holds the whole even eye of a pulse whose first crossing
    lies between 40 and 150 ps (the logic trains to pairing 0, cke on the even UI) and the odd eye's start."""
    tq = np.arange(n_t) * DT
    bump = trap(tq, 100 * PS, 50 * PS, 0.5e-3)
    q1 = bump if q1 is None else q1
    q2 = bump if q2 is None else q2
    d = {"corner": "test", "vdd": 1.2, "ui_s": UI, "dt_s": DT,
         "pulse": {str(c): {"ui0": list(map(float, a)), "ui1": list(map(float, b))}
                   for c, (a, b) in pulses.items()},
         "xtalk": {"n1": list(map(float, q1)), "n2": list(map(float, q2))}, "xtalk_lag_s": lag,
         "sample_s": list(s0 + 10 * PS * np.arange(64)), "cke_duty": duty,
         "trim_lsb_v": lsb, "trim_min_v": -31e-3, "trim_max_v": 29e-3, "offset_sigma_v": 8e-3,
         "noise_sigma_v": 1e-3, "offset_v": 1.5e-3, "slicer_lag_s": 60e-12,
         "provenance": "tests/test_model.py: synthetic pulses, not corner data"}
    if version >= 2:
        pair = lambda x: dict(zip(("even", "odd"), (x, x) if np.ndim(x) == 0 else x))   # noqa: E731
        d.update(params_version=version, pw_s={str(c): pw_of(c) for c in pulses}, pulse_t0_s=0.0,
                 offset_cal_v=pair(cal), offset_mission_v=pair(mission),
                 xtalk_step={j: list(map(float, step_of(q))) for j, q in (("n1", q1), ("n2", q2))})
    if version >= 3:
        d["cke_cko_s"] = float(duty * 2 * UI if cke_cko is None else cke_cko)
        del d["offset_sigma_v"]
    return d


def step_of(q):
    """The step response whose NRZ bit is q: S(t) = sum_k q(t - k UI), over the record (q settled)."""
    steps = int(round(UI / DT))
    s = np.array(q, dtype=float)
    for k in range(1, int(np.ceil(s.size / steps))):
        s[k * steps:] += np.asarray(q, dtype=float)[:s.size - k * steps]
    return s
    return d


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
    return model.StatEye(rect_params, 8, 0.0, 0.0, 0.0, neighbours="nrz", lags_s=LAG_X)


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
    eye = model.StatEye(p, 8, neighbours="nrz", lags_s=LAG_X)
    for ui in (0, 1):
        assert abs(eye.width_ui(ui) - expected) < 0.001, (ui, eye.width_ui(ui), expected)
    quiet = model.StatEye(p, 8, xtalk=False)
    assert abs(quiet.opening_ui() - crossing_opening([0.0], [1.0])) < 0.001
    assert quiet.opening_ui() - eye.opening_ui() > 0.01
    # neighbours of unequal strength, n1 +-X and n2 +-X/2: four Diracs at +-0.25 d and +-0.75 d
    half = model.check_params(raw({8: (VICTIM_X, VICTIM_X)}, RECT_Q, RECT_Q / 2, lag=LAG_X, n_t=3000))
    e2 = model.StatEye(half, 8, neighbours="nrz", lags_s=LAG_X)
    expected2 = crossing_opening([-0.75 * d, -0.25 * d, 0.25 * d, 0.75 * d], [0.25] * 4)
    assert abs(e2.opening_ui() - expected2) < 0.001


def test_threshold_offset_closed_form():
    # A threshold vt moves the crossings of rising transitions later and of falling ones earlier, each by
    # EDGE_X vt / (2 A): two Diracs at +-5 ps for vt = 30 mV, either sign of vt. (cke's duty 1/2: the
    # joint opening of the figure is each UI's own.)
    p = params({8: (VICTIM_X, VICTIM_X)}, duty=0.5)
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
    p = params({5: (p_even, 0.8 * p_even)}, q, -0.5 * q, lag=lag, n_t=3000, version=1)
    eye = model.StatEye(p, 5, neighbours="nrz", lags_s=lag)
    # this q, narrower than a UI and of one sign, is no NRZ bit's response: the step response it implies
    # (its UI-spaced sums) depends on the phase and never settles, and a version 2 file refuses it
    with pytest.raises(ValueError, match="xtalk_step n1: not settled"):
        params({5: (p_even, 0.8 * p_even)}, q, -0.5 * q, lag=lag, n_t=3000)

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
    p = params({3: (MC_P0, MC_P1)}, MC_Q1, MC_Q2, lag=MC_LAG, n_t=MC_TQ.size, version=1)
    eye = model.StatEye(p, 3, neighbours="nrz", lags_s=MC_LAG)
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
        # version 2 and the keys it needs
        "params_version 4": setp(["params_version"], 4),
        "version 3 without cke_cko_s": lambda d: d.update(params_version=3),
        "cke_cko_s of 0": lambda d: d.update(params_version=3, cke_cko_s=0.0),
        "cke_cko_s of 2 UI": lambda d: d.update(params_version=3, cke_cko_s=2 * UI),
        "cke_cko_s NaN": lambda d: d.update(params_version=3, cke_cko_s=float("nan")),
        "cke_cko_s text": lambda d: d.update(params_version=3, cke_cko_s="490e-12"),
        "params_version text": setp(["params_version"], "2"),
        "params_version bool": setp(["params_version"], True),
        "missing pw_s": drop("pw_s"),
        "pw_s without code 8": lambda d: d["pw_s"].pop("8"),
        "pw_s over a UI": setp(["pw_s", "8"], UI * 1.001),
        "pw_s of 0": setp(["pw_s", "8"], 0.0),
        "pw_s text": setp(["pw_s", "8"], "300p"),
        "pw_s for a code without pulses": setp(["pw_s", "9"], PW_S),
        "missing offset_cal_v": drop("offset_cal_v"),
        "missing offset_mission_v": drop("offset_mission_v"),
        "offset_cal_v without odd": lambda d: d["offset_cal_v"].pop("odd"),
        "offset_mission_v of 60 mV": setp(["offset_mission_v", "even"], 0.06),
        "offset_mission_v NaN": setp(["offset_mission_v", "odd"], float("nan")),
        "missing pulse_t0_s": drop("pulse_t0_s"),
        "pulse_t0_s after the UI start": setp(["pulse_t0_s"], 10e-12),
        "pulse not at rest at t = 0": lambda d: d["pulse"]["8"]["ui1"].__setitem__(0, 0.05),
        "xtalk not at rest at t = 0": lambda d: d["xtalk"]["n2"].__setitem__(0, 0.5e-3),
        "a rising lag alone": setp(["slicer_lag_rise_s"], 70e-12),
        "missing xtalk_step": drop("xtalk_step"),
        "xtalk_step without n2": lambda d: d["xtalk_step"].pop("n2"),
        "xtalk_step n1 shorter": lambda d: d["xtalk_step"].__setitem__("n1", d["xtalk_step"]["n1"][:-1]),
        "xtalk_step not settled": lambda d: d["xtalk_step"]["n1"].__setitem__(-100, 1.0),
        "xtalk_step not at rest": lambda d: d["xtalk_step"]["n2"].__setitem__(0, 0.5e-3),
        "a falling lag of 2 UI": lambda d: d.update(slicer_lag_rise_s=70e-12, slicer_lag_fall_s=1e-9),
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
    assert p["params_version"] == 2 and p["pw_s"] == {8: PW_S}
    assert params({3: (IDEAL, IDEAL), 9: (IDEAL, IDEAL)})["pw_s"] == {3: PW_S - 5 * PW_STEP, 9: PW_S + PW_STEP}
    # a version 1 file: the version 2 keys are not asked for, and a record is checked at its end only
    d = raw({8: (IDEAL, IDEAL)}, version=1)
    d["pulse"]["8"]["ui1"][0] = 0.05
    good.write_text(json.dumps(d))
    assert model.load_params(good)["params_version"] == 1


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
    p = params({8: (IDEAL, IDEAL)}, s0=800 * PS)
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
    assert "DJ 20 ps pp dual Dirac" in out and "no voltage noise" in out
    assert "residual offsets -2.00..+2.00 / -2.00..+2.00 mV (even / odd, the worse end of each)" in out
    assert "cke on the even UI (deskew " in out and "over the line: " in out
    assert "each UI on its own: even" in out and "neighbours' worst lags" in out   # the extras
    assert "pulse-width shaped" in out
    lines = dict(ln.split(" = ") for ln in out.splitlines() if " = " in ln)
    assert lines["pw_code"] == "9"
    assert abs(float(lines["eye_opening_ui"]) - model.eye_opening_ui(model.load_params(path), 9)) < 1e-4
    assert model.main([]) == 2
    path.write_text(json.dumps(raw({3: (ISI, ISI), 9: (IDEAL, IDEAL)}, version=1)))
    assert model.main([str(path)]) == 0                         # a version 1 file: NRZ neighbours, said
    out = capsys.readouterr().out
    assert model.V1_SHORT in out and "NRZ bits as recorded" in out and "pulse-width shaped" not in out.split("\n", 1)[1]
    p1 = model.load_params(path)
    assert model.residual_offsets_v(p1) == (p1["trim_lsb_v"], p1["trim_lsb_v"])
    lines = dict(ln.split(" = ") for ln in out.splitlines() if " = " in ln)
    assert abs(float(lines["eye_opening_ui"]) - model.eye_opening_ui(p1, int(lines["pw_code"]), neighbours="nrz")) < 1e-4


# ---------------------------------------------------------------------------------------------------
# The lane's opening: both slicers on one deskew code, the odd one cke's duty after the even one


W_IDEAL = (UI - DJ - 2 * SIGMA * -float(ndtri(4e-12))) / UI     # each UI's own opening, ideal pulse


def edge_x(shifts, probs):
    """Distance from a crossing's middle to where BER = 1e-12 at one edge, s (crossing_opening's)."""
    return (1 - crossing_opening(shifts, probs)) * UI / 2


H_TAIL = 0.05                   # V: a cursor of one UI on the crossings 2 UI after its bit moves them 5 ps
TAIL = trap(T, T0 + 1.5 * UI, EDGE, H_TAIL)    # from the middle of the UI after the bit's to the next middle
S_TAIL = H_TAIL * EDGE / (2 * A)               # 5 ps


def test_joint_opening_is_the_overlap_both_orders():
    # Half-rate: the even eye runs from an odd-to-even crossing to an even-to-odd one, the odd eye from
    # that one to the next odd-to-even one. An odd bit's tail (TAIL: flat over the boundary 2 UI after
    # its UI starts, an even-to-odd one) moves the even-to-odd crossings by +-5 ps: the even eye loses
    # x2 at its right edge, the odd eye x2 at its left, both x0 at the other (x0: a clean crossing's),
    # so each is UI - x0 - x2 wide and the odd eye lies x2 - x0 (4.2 ps) later than one UI after the
    # even one. With cke's duty 1/2 the even instants at which both are open are the overlap,
    # UI - 2 x2. The tail on the even bit instead: the same widths, the odd eye that much earlier.
    x0, x2 = edge_x([0.0], [1.0]), edge_x([-S_TAIL, S_TAIL], [0.5, 0.5])
    for pulses, late in (((IDEAL, IDEAL + TAIL), True), ((IDEAL + TAIL, IDEAL), False)):
        eye = model.StatEye(params({8: pulses}, duty=0.5), 8, xtalk=False)
        for u in (0, 1):
            assert abs(eye.width_ui(u) - (UI - x0 - x2) / UI) < 0.001, (u, eye.width_ui(u))
        assert abs(eye.joint_opening_ui() - (UI - 2 * x2) / UI) < 0.001, (late, eye.joint_opening_ui())
        left, right = eye.joint_interval()
        e0, e1 = eye.open_interval(0)
        o0, o1 = (x - UI for x in eye.open_interval(1))          # the odd eye at the even slicer's instants
        assert abs(left - max(e0, o0)) < 0.5 * PS and abs(right - min(e1, o1)) < 0.5 * PS
        offset = (o0 + o1) / 2 - (e0 + e1) / 2
        assert abs(offset - (x2 - x0) * (1 if late else -1)) < 0.5 * PS, offset
        assert eye.opening_ui() > eye.joint_opening_ui() + 0.006   # the worse UI alone misses the cut


def test_joint_opening_follows_the_measured_duty():
    # Both pulses ideal: a duty of 0.5 + e puts the odd slicer 2 e UI off its eye; either way the overlap
    # shrinks by 2 e UI (e = 0.02: 0.04 UI). With the odd eye 4.2 ps late (the tail of the test above), a
    # duty that puts the odd slicer 4.2 ps later follows it: the overlap is each eye's whole width; the
    # duty as far the other way cuts twice the offset more.
    for duty in (0.48, 0.52):
        eye = model.StatEye(params({8: (IDEAL, IDEAL)}, duty=duty), 8, xtalk=False)
        assert abs(eye.joint_opening_ui() - (W_IDEAL - 0.04)) < 0.001, (duty, eye.joint_opening_ui())
        assert abs(eye.joint_opening_ui(duty=0.5) - W_IDEAL) < 0.001        # the duty given overrides
    x0, x2 = edge_x([0.0], [1.0]), edge_x([-S_TAIL, S_TAIL], [0.5, 0.5])
    e = (x2 - x0) / (2 * UI)
    for duty, want in ((0.5 + e, UI - x0 - x2), (0.5 - e, UI - 3 * x2 + x0)):
        eye = model.StatEye(params({8: (IDEAL, IDEAL + TAIL)}, duty=duty), 8, xtalk=False)
        assert abs(eye.joint_opening_ui() - want / UI) < 0.001, (duty, eye.joint_opening_ui(), want / UI)


def test_version_3_puts_the_odd_slicer_at_ckos_measured_edge_not_the_duty():
    # Both pulses ideal: the odd slicer 0.04 UI off its eye costs 0.04 UI of the overlap. A version 3 file
    # places it at cke_cko_s whatever the duty says: duty 0.5 with cko 20 ps late (or early) loses 0.04 UI,
    # duty 0.52 with cko at exactly one UI loses nothing; a version 2 file of the same duty loses 0.04.
    for duty, cke_cko, want in ((0.5, UI + 20 * PS, W_IDEAL - 0.04), (0.5, UI - 20 * PS, W_IDEAL - 0.04),
                                (0.52, UI, W_IDEAL), (0.48, UI, W_IDEAL)):
        p = params({8: (IDEAL, IDEAL)}, duty=duty, version=3, cke_cko=cke_cko)
        assert p["cke_cko_s"] == cke_cko and model.sampling_instants(p, 0)[1] - p["sample_s"][0] == cke_cko
        eye = model.StatEye(p, 8, xtalk=False)
        assert abs(eye.joint_opening_ui() - want) < 0.001, (duty, cke_cko, eye.joint_opening_ui(), want)
    p2 = params({8: (IDEAL, IDEAL)}, duty=0.52, version=2)
    assert p2["cke_cko_s"] == pytest.approx(0.52 * 2 * UI)
    assert abs(model.StatEye(p2, 8, xtalk=False).joint_opening_ui() - (W_IDEAL - 0.04)) < 0.001


def test_the_figure_is_the_joint_opening_and_picks_by_it():
    # Code 3: a large odd tail (10 ps: each UI loses about 10 ps at one edge, the lane about 20); code 9:
    # a symmetric post-cursor on both UIs that costs each UI, and the lane, about 14 ps. Each UI on its
    # own would pick 3, the lane picks 9; swapped, 3.
    big_tail = trap(T, T0 + 1.5 * UI, EDGE, 2 * H_TAIL)
    post = trap(T, T0 + 0.5 * UI, EDGE, 0.0) + trap(T, T0 + 1.5 * UI, EDGE, 0.07) \
        + trap(T, T0 + 0.5 * UI, EDGE, 0.07)
    for codes, lane_pick in (((3, 9), 9), ((9, 3), 3)):
        pulses = {codes[0]: (IDEAL, IDEAL + big_tail), codes[1]: (IDEAL + post, IDEAL + post)}
        p = params(pulses, duty=0.5)
        tail_code, post_code = codes
        per_ui = {c: model.StatEye(p, c, xtalk=False).opening_ui(threshold_v=2e-3) for c in codes}
        assert per_ui[tail_code] > per_ui[post_code] + 0.003, per_ui
        code, widths = model.best_pw_code(p, xtalk=False)
        assert code == lane_pick and widths[post_code] > widths[tail_code] + 0.003, widths
        assert abs(widths[post_code] - per_ui[post_code]) < 0.001          # aligned UIs: joint = each


# ---------------------------------------------------------------------------------------------------
# Neighbours: pulse-width shaped, at their worst phase within the lane-to-lane skew


def flat_bump(t, t0, b):
    """A flat-topped bump: 20 ps rise from t0, 30 ps flat at b, 20 ps fall (70 ps in all)."""
    r = lambda x: np.clip(x / (20 * PS), 0.0, 1.0)                   # noqa: E731
    return b * (r(t - t0) - r(t - t0 - 50 * PS))


B = 0.03                        # V, the bump's height: a crossing of the ideal pulse moves B / (2 A / EDGE) = 3 ps
T_B = 100 * PS                  # the bump's start in its record; its flat top's middle at T_B + 35 ps
BUMP_Q = flat_bump(TQ, T_B, B) - flat_bump(TQ, T_B + UI, B)          # an NRZ bit: an edge at 0 and at UI
T_CROSS = T0 + EDGE / 2         # the ideal pulse's crossings, + n UI
LAG_W = T_CROSS - (T_B + 35 * PS) + UI     # 432.3 ps: the bump's flat top on the victim's crossings


def test_neighbour_response_is_the_shaped_bit():
    # From a step response S the superposition gives S(t) - 2 S(t - pw) + S(t - UI): with S the flat bump
    # (a far-end step: back to 0), bumps at 0, -2 at pw and at UI; pw off the sample grid, by straight
    # lines.
    for pw in (PW_S, 301.5 * PS):
        d = raw({8: (IDEAL, IDEAL)}, BUMP_Q, BUMP_Q, n_t=TQ.size)
        d["pw_s"]["8"] = pw
        d["xtalk_step"]["n1"] = list(map(float, flat_bump(TQ, T_B, B)))
        h = model.neighbour_response(model.check_params(d), "n1", 8)
        t = np.arange(h.size) * DT
        want = flat_bump(t, T_B, B) - 2 * flat_bump(t - pw, T_B, B) + flat_bump(t, T_B + UI, B)
        assert h.size == TQ.size + UI / DT and np.max(np.abs(h - want)) < 1e-4 * B
    # pw of a whole UI (a code whose notch never reaches the driver's input): the NRZ bit S(t) - S(t - UI)
    d = raw({8: (IDEAL, IDEAL)}, BUMP_Q, BUMP_Q, n_t=TQ.size)
    d["pw_s"]["8"] = UI
    d["xtalk_step"]["n1"] = list(map(float, flat_bump(TQ, T_B, B)))
    h = model.neighbour_response(model.check_params(d), "n1", 8)
    t = np.arange(h.size) * DT
    assert np.max(np.abs(h - (flat_bump(t, T_B, B) - flat_bump(t, T_B + UI, B)))) < 1e-4 * B
    # a step that stays up at 2 X (20 ps edge from 0): +2 X for pw, -2 X to the UI's end, then 0
    d = raw({8: (IDEAL, IDEAL)}, RECT_Q, RECT_Q, n_t=TQ.size)
    d["xtalk_step"]["n2"] = list(map(float, 2 * X * np.clip(TQ / (20 * PS), 0, 1)))
    h = model.neighbour_response(model.check_params(d), "n2", 8)
    assert abs(h[int(150 * PS / DT)] - 2 * X) < 1e-12 and abs(h[int(400 * PS / DT)] + 2 * X) < 1e-12
    assert np.max(np.abs(h[int(UI / DT) + 30:])) < 1e-12                # settled after the UI
    # a version 1 file records neither the pulse width nor the step
    with pytest.raises(ValueError, match="version 2"):
        model.neighbour_response(params({8: (IDEAL, IDEAL)}, BUMP_Q, BUMP_Q, n_t=TQ.size, version=1), "n1", 8)


def test_pattern_eye_shaped_neighbours_at_their_lags():
    # A shaped neighbour's bits superpose to a bump of +-1 B at pw after each of its UI starts (every UI)
    # and of (b_k + b_(k-1) - 1) B at its UI starts: at LAG_PW the pw bumps' flat tops sit on the victim's
    # crossings, so each neighbour moves them by +-D_B, both by -2, 0, +2 D_B: width 1 - 4 D_B / UI. The NRZ
    # records at that lag put their bumps 300 ps from the crossings: width 1. One neighbour on, the other
    # 150 ps off: 1 - 2 D_B / UI; with n2's step a third of n1's the lags' order shows.
    lag_pw = T_CROSS - (T_B + 35 * PS) - PW_S + UI              # 132.3 ps
    d = raw({8: (IDEAL, IDEAL)}, BUMP_Q, BUMP_Q, n_t=TQ.size)
    d["xtalk_step"] = {"n1": list(map(float, flat_bump(TQ, T_B, B))), "n2": list(map(float, flat_bump(TQ, T_B, B / 3)))}
    p = model.check_params(d)
    v, n1, n2 = prbs7(400), prbs7(400, seed=0x2D), prbs7(400, seed=0x5A)
    r = model.pattern_eye(p, 8, v, n1, n2, neighbours="pw", lags_s=lag_pw)
    assert abs(r["width_ui"] - (1 - (D_B + D_B / 3) * 2 / UI)) < 1e-3
    nrz = model.pattern_eye(p, 8, v, n1, n2, neighbours="nrz", lags_s=lag_pw)
    assert abs(nrz["width_ui"] - 1.0) < 1e-3
    one = model.pattern_eye(p, 8, v, n1, n2, neighbours="pw", lags_s=(lag_pw, lag_pw + 150 * PS))
    other = model.pattern_eye(p, 8, v, n1, n2, neighbours="pw", lags_s=(lag_pw + 150 * PS, lag_pw))
    assert abs(one["width_ui"] - (1 - 2 * D_B / UI)) < 1e-3
    assert abs(other["width_ui"] - (1 - 2 * D_B / 3 / UI)) < 1e-3
    # a pulse width of a whole UI is the NRZ bit: the shaped neighbours then give the records' eye
    d1 = raw({8: (IDEAL, IDEAL)}, BUMP_Q, BUMP_Q, n_t=TQ.size)
    d1["pw_s"]["8"] = UI
    d1["xtalk_step"] = {j: list(map(float, flat_bump(TQ, T_B, B))) for j in ("n1", "n2")}
    p1 = model.check_params(d1)
    a = model.pattern_eye(p1, 8, v, n1, n2, neighbours="pw", lags_s=LAG_W)
    b = model.pattern_eye(p1, 8, v, n1, n2, neighbours="nrz", lags_s=LAG_W)
    assert abs(a["width_ui"] - b["width_ui"]) < 1e-3 and a["width_ui"] < 1 - 3 * D_B / UI
    for bad in (dict(neighbours="shaped"), dict(lags_s=(1e-10,)), dict(lags_s=float("nan"))):
        with pytest.raises(ValueError):
            model.pattern_eye(p, 8, v, n1, n2, **bad)
    with pytest.raises(ValueError, match="version 2"):          # a version 1 file has no shaped neighbours
        model.pattern_eye(params({8: (IDEAL, IDEAL)}, BUMP_Q, BUMP_Q, n_t=TQ.size, version=1), 8, v, n1, n2,
                          neighbours="pw")


def bump_eye(nominal, neighbours="nrz", **kw):
    p = params({8: (IDEAL, IDEAL)}, BUMP_Q, BUMP_Q, lag=nominal, n_t=TQ.size, duty=0.5)
    return model.StatEye(p, 8, neighbours=neighbours, **kw)


D_B = B * EDGE / (2 * A)        # 3 ps: one neighbour's bump on a crossing moves it by this
BOTH = crossing_opening([-2 * D_B, -D_B, 0.0, D_B, 2 * D_B], np.array([1, 4, 6, 4, 1]) / 16)


def test_worst_phase_is_found_both_orders():
    # NRZ neighbours: an edge of neighbour bit k puts (b_k - b_(k-1))/2 = -1, 0, +1 (1/4, 1/2, 1/4) times
    # the bump on the victim; both bumps' flat tops on the victim's crossings (lag LAG_W) move them by
    # -6..+6 ps, binomially (BOTH, 0.7792 UI); elsewhere they miss the crossings (0.8052 UI). The file's lag
    # 60 ps before LAG_W or 60 ps after: the search finds LAG_W for both neighbours, either way, within
    # the flat top less the crossings' own moves (+-9 ps: the grid's LAG_W and LAG_W +- 10 ps at most).
    quiet = crossing_opening([0.0], [1.0])
    for nominal in (LAG_W - 60 * PS, LAG_W + 60 * PS):
        eye = bump_eye(nominal)
        assert all(abs(x - LAG_W) < 10.5 * PS for x in eye.lags_s), (nominal, eye.lags_s)
        assert abs(eye.joint_opening_ui() - BOTH) < 0.001, eye.joint_opening_ui()
        nominal_eye = bump_eye(nominal, lags_s=nominal)
        assert abs(nominal_eye.joint_opening_ui() - quiet) < 0.001
        # the scan holds both lags alike and each alone
        assert any(l1 != l2 for l1, l2, _ in eye.lag_scan)
        # the search judges the figure (the lane's opening in the pairing the logic trains to, the slicers'
        # worse thresholds): its narrowest is the built eye's figure
        assert min(w for _, _, w in eye.lag_scan) == pytest.approx(eye.lane_opening()["opening_ui"], abs=1e-6)


def test_worst_phase_stays_within_the_lane_to_lane_skew():
    # The bumps' worst lag half a UI from the file's: outside +-0.25 UI, so the search does not reach it
    # and the eye is the quiet one; given that lag, the eye is BOTH's.
    eye = bump_eye(LAG_W + 0.5 * UI)
    assert all(abs(x - (LAG_W + 0.5 * UI)) <= 0.25 * UI + 1e-15 for x in eye.lags_s)
    assert abs(eye.joint_opening_ui() - crossing_opening([0.0], [1.0])) < 0.001
    assert abs(bump_eye(LAG_W + 0.5 * UI, lags_s=LAG_W).joint_opening_ui() - BOTH) < 0.001
    # one neighbour on the crossings, the other away: -3..+3 ps (1/4, 1/2, 1/4)
    one = bump_eye(LAG_W, lags_s=(LAG_W, LAG_W + 200 * PS)).joint_opening_ui()
    assert abs(one - crossing_opening([-D_B, 0.0, D_B], [0.25, 0.5, 0.25])) < 0.001


def test_shaped_neighbours_have_an_edge_at_pw():
    # Shaped at the code's PW (300 ps), a neighbour bit k puts -b_k = -1 or +1 (1/2 each) times the bump
    # on the victim PW after its UI start, whatever the bits around it. With that edge on the crossings
    # (lag LAG_W - PW) both neighbours move them by -6, 0, +6 ps (1/4, 1/2, 1/4): narrower than the NRZ
    # neighbours' worst; the NRZ neighbours at that lag miss the crossings.
    lag = LAG_W - PW_S
    shaped = bump_eye(lag, neighbours="pw", lags_s=lag)
    want = crossing_opening([-2 * D_B, 0.0, 2 * D_B], [0.25, 0.5, 0.25])
    assert abs(shaped.joint_opening_ui() - want) < 0.001, shaped.joint_opening_ui()
    assert want < BOTH - 0.003
    assert abs(bump_eye(lag, lags_s=lag).joint_opening_ui() - crossing_opening([0.0], [1.0])) < 0.001
    # the default neighbours of a version 2 file are the shaped ones, at their worst phase
    eye = bump_eye(lag, neighbours=None)
    assert eye.neighbours == "pw" and abs(eye.joint_opening_ui() - want) < 0.001
    assert "pulse-width shaped" in eye.assumes()


# ---------------------------------------------------------------------------------------------------
# The slicers' residual offset: mission mode after the trim found under cal


EDGE_L = 200 * PS               # a slow edge: a threshold vt moves the crossings by EDGE_L vt / (2 A)
SLOW = trap(T, T0, EDGE_L, A)


def test_residual_offsets_mission_after_cal_both_orders():
    p = params({8: (IDEAL, IDEAL)}, cal=(1.5e-3, -0.5e-3), mission=(2.5e-3, -2.0e-3))
    assert model.residual_offsets_v(p) == pytest.approx((3.0e-3, 3.5e-3))        # lsb 2 mV + |shift|
    p = params({8: (IDEAL, IDEAL)}, cal=(2.5e-3, -2.0e-3), mission=(1.5e-3, -0.5e-3))
    assert model.residual_offsets_v(p) == pytest.approx((3.0e-3, 3.5e-3))
    assert model.residual_offset_v(p) == pytest.approx(3.5e-3)
    assert model.residual_offsets_v(params({8: (IDEAL, IDEAL)}, version=1)) == (2e-3, 2e-3)


def test_residual_offset_of_half_an_lsb_and_of_one_tell_apart():
    # The figure at a residual of LSB (12 mV) and of LSB/2 on the slow edge: crossings at +-4 ps and
    # +-2 ps (two Diracs, as a threshold offset moves them), 0.008 UI apart; half an LSB of trim step plus
    # half an LSB between mission and cal is one LSB again.
    lsb = 12e-3

    def figure(**k):
        return model.eye_opening_ui(params({8: (SLOW, SLOW)}, duty=0.5, **k), 8, xtalk=False)

    one, half = figure(lsb=lsb), figure(lsb=lsb / 2)
    for got, vt in ((one, lsb), (half, lsb / 2)):
        s = EDGE_L * vt / (2 * A)
        assert abs(got - crossing_opening([-s, s], [0.5, 0.5])) < 0.001, (vt, got)
    assert half - one > 0.006
    assert abs(figure(lsb=lsb / 2, cal=0.0, mission=lsb / 2) - one) < 2e-4
    # the even and the odd slicer apart: the worse one sets the lane's opening
    assert abs(figure(lsb=lsb / 2, cal=(0.0, 0.0), mission=(0.0, lsb / 2)) - one) < 0.001


def test_a_version_1_figure_takes_the_nrz_records():
    p = params({8: (IDEAL, IDEAL)}, version=1)
    # no pulse width or step recorded: the figure takes the neighbours' NRZ records and one trim step
    assert model.eye_opening_ui(p, 8) == model.eye_opening_ui(p, 8, neighbours="nrz",
                                                              offset_v=(p["trim_lsb_v"], p["trim_lsb_v"]))
    with pytest.raises(ValueError, match="version"):
        model.eye_opening_ui(p, 8, offset_v=2e-3, neighbours="pw")   # the shaped neighbours need pw_s
    assert model.eye_opening_ui(p, 8, offset_v=2e-3, neighbours="nrz") > 0.7   # said explicitly: runs
    assert model.StatEye(p, 8).neighbours == "nrz"               # a version 1 eye: its records as they are


# ---------------------------------------------------------------------------------------------------
# A lag per polarity


def test_lag_per_polarity_closes_both_edges_by_the_difference():
    # The slicer decides a rising input at slicer_lag_s + 10 ps and a falling one at - 10 ps: at the
    # left edge a one (rising into it) is seen 10 ps later and a zero 10 ps earlier, at the right edge the
    # other way round, so for ones and zeros alike it is two Diracs at +-10 ps, as a threshold offset is
    # (0.0378 UI narrower than W_IDEAL); the other order the same width; the centre stays.
    lag = 60e-12
    base = model.StatEye(params({8: (IDEAL, IDEAL)}, duty=0.5), 8, xtalk=False)
    want = crossing_opening([-10 * PS, 10 * PS], [0.5, 0.5])
    for rise, fall in ((lag + 10 * PS, lag - 10 * PS), (lag - 10 * PS, lag + 10 * PS)):
        eye = model.StatEye(params({8: (IDEAL, IDEAL)}, duty=0.5), 8, xtalk=False, polarity_lags_s=(rise, fall))
        for u in (0, 1):
            assert abs(eye.width_ui(u) - want) < 0.001, (rise, fall, eye.width_ui(u))
            assert abs(eye.centre_s(u) - base.centre_s(u)) < 0.5 * PS
        assert abs(eye.joint_opening_ui() - want) < 0.001
        left = eye.open_interval(0)[0]
        ones, zeros = eye.ber(left, 0.0, 0, bit=1), eye.ber(left, 0.0, 0, bit=0)
        assert (ones < zeros) == (rise > fall)                # the later polarity is the safer at the left
    # the file's keys do the same
    d = raw({8: (IDEAL, IDEAL)}, duty=0.5)
    d.update(slicer_lag_rise_s=lag + 10 * PS, slicer_lag_fall_s=lag - 10 * PS)
    eye = model.StatEye(model.check_params(d), 8, xtalk=False)
    assert eye.polarity_lags_s == pytest.approx((lag + 10 * PS, lag - 10 * PS))
    assert abs(eye.width_ui(0) - want) < 0.001
    assert abs(base.width_ui(0) - W_IDEAL) < 0.001


# ---------------------------------------------------------------------------------------------------
# Records that start before their bit's UI (version 2's pulse_t0_s)


def test_records_may_start_before_the_ui():
    # The ideal pulse recorded from -100 ps: the same eye. A pulse that starts 20 ps before its UI (which a
    # record from 0 cannot hold): its centre 57.3 ps earlier than the ideal's.
    d = raw({8: (IDEAL, IDEAL)}, duty=0.5)
    early = np.concatenate([np.zeros(100), IDEAL[:-100]])
    d["pulse"]["8"] = {"ui0": early.tolist(), "ui1": early.tolist()}
    d["pulse_t0_s"] = -100 * PS
    p = model.check_params(d)
    eye = model.StatEye(p, 8, xtalk=False)
    ideal = model.StatEye(params({8: (IDEAL, IDEAL)}, duty=0.5), 8, xtalk=False)
    assert abs(eye.joint_opening_ui() - ideal.joint_opening_ui()) < 0.001
    assert abs(eye.centre_s(0) - ideal.centre_s(0)) < 0.5 * PS
    r, r0 = model.pattern_eye(p, 8, prbs7(300)), model.pattern_eye(params({8: (IDEAL, IDEAL)}), 8, prbs7(300))
    assert abs(r["width_ui"] - r0["width_ui"]) < 1e-3
    pre = trap(T, 80 * PS, EDGE, A)                            # drawn from -100 ps: starts at -20 ps
    d["pulse"]["8"] = {"ui0": pre.tolist(), "ui1": pre.tolist()}
    eye = model.StatEye(model.check_params(d), 8, xtalk=False)
    assert abs(eye.centre_s(0) - (-20 * PS + EDGE / 2 + UI / 2)) < 0.5 * PS


def test_the_committed_tt_run_still_loads():
    p = model.load_params(pathlib.Path(__file__).parent / "cases" / "model_tt.json")
    # `make model-tt` of 2026-12-20: a version 2 file, every code's width, records from before the UI
    assert p["params_version"] == 2 and sorted(p["pw_s"]) == list(range(16))
    assert -p["ui_s"] < p["pulse_t0_s"] < 0.0 and set(p["offset_cal_v"]) == set(p["offset_mission_v"]) == {"even", "odd"}
    assert p["slicer_lag_rise_s"] > p["slicer_lag_fall_s"] > 0.0          # the slicer's polarity lag (rise later)


# ---------------------------------------------------------------------------------------------------
# The lane's figure: the deskew line's instants, the pairing the logic trains to, each slicer's worse end


def runs(*spans):
    """64 truths: codes lo..hi of each span open."""
    o = [False] * 64
    for lo, hi in spans:
        for k in range(lo, hi + 1):
            o[k] = True
    return o


@pytest.mark.parametrize("spans, ui, k", [
    # the sequencer's own cases (tests/test_rtl.py, test_seq_deskew): the same picks
    (((10, 40),), 45, 25), (((11, 40),), 45, 25),
    (((0, 28), (41, 63)), 45, 57),                 # wrap into the tail: floor((41 + 28 + 45) / 2)
    (((0, 40), (52, 63)), 45, 23),                 # 68 > 63: 68 - 45 in the head
    (((0, 28), (41, 63)), 30, 49),                 # P = 30 does not fit: c in the tail still
    (((0, 8), (20, 50), (63, 63)), 45, 35),        # a whole eye beside a cut one and a tail
    (((0, 28), (34, 34), (41, 63)), 45, 57),       # one code is narrower than P / 4: ignored
    (((3, 20), (30, 60)), 45, 45), (((3, 33), (40, 60)), 45, 18),   # the wider bounded run, both orders
    (((3, 20), (30, 47)), 45, 11),                 # a tie: the first
    (((0, 20),), 45, 10), (((40, 63),), 45, 51), (((0, 63),), 45, 31),
    (((0, 5), (30, 63)), 20, 46), (((0, 33), (58, 63)), 20, 16),     # head and tail that P does not join
    ((), 45, None),
])
def test_deskew_pick_is_the_sequencers(spans, ui, k):
    assert model.deskew_pick(runs(*spans), ui) == k


def test_deskew_pick_refuses_garbled_input():
    for bad in (runs((3, 20))[:63], ["x"] * 64, [2] * 64):
        with pytest.raises(ValueError):
            model.deskew_pick(bad, 45)
    for ui in (0, 128, True, 4.5):
        with pytest.raises(ValueError):
            model.deskew_pick(runs((3, 20)), ui)


def test_scan_rate_is_the_logics_reset_count():
    # the model's scan takes M = 2^DsLog2Reset words a code, open at no error (open_max's reset 0)
    import re
    rtl = pathlib.Path(__file__).parent.parent / "rtl"
    pkg = (rtl / "vupe_link_pkg.sv").read_text()
    m = re.search(r"DsLog2Reset\s*=\s*4'd(\d+)", pkg)
    assert m and model.SCAN_WORDS == 2 ** int(m.group(1))
    assert "open_max_o  <= '0;" in (rtl / "vupe_link_regs.sv").read_text()
    assert model.SCAN_BER == pytest.approx(math.log(2) / (8 * 64))


def test_ui_codes_from_the_deskew_line():
    assert model.ui_codes(params({8: (IDEAL, IDEAL)})) == 50           # 63 x 500 / 630 ps
    d = raw({8: (IDEAL, IDEAL)})
    d["sample_s"] = [800 * PS + 11 * PS * k for k in range(64)]
    assert model.ui_codes(model.check_params(d)) == 45                 # 63 x 500 / 693 ps
    d["sample_s"] = d["sample_s"][::-1]                                 # a line that falls
    with pytest.raises(ValueError):
        model.ui_codes(model.check_params(d))


X0, X2 = edge_x([0.0], [1.0]), edge_x([-S_TAIL, S_TAIL], [0.5, 0.5])
DUTY_ALIGNED = 0.5 + (X2 - X0) / (2 * UI)       # cko on the odd eye that follows the even one (pairing 0)


@pytest.mark.parametrize("s0, pairing, want", [
    (S0, 0, (UI - X0 - X2) / UI),               # the line holds the even eye: the lane trains to pairing 0
    (520 * PS, 1, (UI - 3 * X2 + X0) / UI),     # it holds the odd eye: pairing 1, cko 2 (X2 - X0) off its eye
])
def test_the_figure_is_the_pairing_the_line_reaches(s0, pairing, want):
    # The odd bit's tail makes the odd eye lie X2 - X0 (4.2 ps) late; the duty puts cko that much later too,
    # so with cke on the even UI both slicers sit in their eyes' middles (each eye UI - X0 - X2 wide), and with
    # cke on the odd UI cko lands 2 (X2 - X0) off the next even eye (test_joint_opening_follows_the_measured_
    # duty). The line (630 ps) holds one of the two whole: the logic's scan finds it bounded and trains to it.
    p = params({8: (IDEAL, IDEAL + TAIL)}, duty=DUTY_ALIGNED, s0=s0)
    f = model.figures(p, 8, xtalk=False)
    assert f["pairing"] == pairing and abs(f["joint"] - want) < 0.001, (f["pairing"], f["joint"], want)
    assert f["openings"][1 - pairing] < f["joint"] - 0.2                # the other is cut by the line
    assert s0 <= f["interval_s"][0] < f["interval_s"][1] <= s0 + 630 * PS
    k = f["deskew"]
    assert f["codes"][0] <= k <= f["codes"][1]                          # the logic's code lies inside
    assert f["interval_s"][0] <= p["sample_s"][k] <= f["interval_s"][1]
    # the eye over every instant says the same for that pairing, and the other pairing differs by 2 (X2 - X0)
    eye = f["eye"]
    thr = f["thresholds_v"]
    assert abs(eye.joint_opening_ui(thresholds_v=thr, pairing=pairing) - want) < 0.001
    other = eye.joint_opening_ui(thresholds_v=thr, pairing=1 - pairing)
    assert abs(abs(other - want) - 2 * (X2 - X0) / UI) < 0.001


def test_the_figure_is_cut_where_the_line_ends():
    # The line from 200 ps holds the even eye's right part (a head) and the odd eye's left part (a tail): the
    # logic takes them as one eye one UI apart and picks in the tail, the odd eye's; the figure is the part of
    # that pairing's interval the line reaches.
    s0 = 200 * PS
    p = params({8: (IDEAL, IDEAL)}, duty=0.5, s0=s0)
    f = model.figures(p, 8, xtalk=False)
    assert f["pairing"] == 1 and f["deskew"] >= 40
    left, right = f["eye"].joint_interval(thresholds_v=f["thresholds_v"], pairing=1)
    left, right = (left, right) if left > s0 else (left + 2 * UI, right + 2 * UI)
    assert right > s0 + 630 * PS                                        # the eye goes on past code 63
    assert abs(f["joint"] - (s0 + 630 * PS - left) / UI) < 0.001
    assert abs(f["interval_s"][1] - (s0 + 630 * PS)) < 1e-15


SLOW_LAGS = dict(slicer_lag_rise_s=60e-12 + 10 * PS, slicer_lag_fall_s=60e-12 - 10 * PS)


@pytest.mark.parametrize("cal, mission, worse, shift_ps", [
    (0.0, 4.5e-3, 3.0e-3, 9 * PS),              # range 3..6 mV: 3 mV cancels less of the 10 ps lag
    (4.5e-3, 0.0, -6.0e-3, 12 * PS),            # cal and mission swapped: -6..-3 mV, -6 mV adds to it
])
def test_each_slicer_at_the_worse_end_of_its_range(cal, mission, worse, shift_ps):
    # The slow edge: a threshold vt moves rising crossings by +s and falling ones by -s, s = EDGE_L vt / (2 A)
    # (1 ps a 3 mV); the slicer deciding a rising input 10 ps later and a falling one 10 ps earlier moves
    # them by -10 and +10 ps at both edges (test_lag_per_polarity_closes_both_edges_by_the_difference): two
    # Diracs at +-(10 ps - s). The residual range is mission - cal +- one LSB (1.5 mV): the figure takes the
    # end that leaves them furthest apart. With abs(mission - cal) both orders would give 6 mV (+-8 ps).
    d = raw({8: (SLOW, SLOW)}, duty=0.5, cal=cal, mission=mission, lsb=1.5e-3)
    d.update(SLOW_LAGS)
    p = model.check_params(d)
    lo, hi = sorted((mission - cal - 1.5e-3, mission - cal + 1.5e-3))
    assert model.residual_ranges_v(p) == (pytest.approx((lo, hi)),) * 2
    assert model.residual_offsets_v(p) == pytest.approx((6e-3, 6e-3))     # the magnitude printed
    f = model.figures(p, 8, xtalk=False)
    assert f["thresholds_v"] == pytest.approx((worse, worse)) and f["pairing"] == 0
    assert abs(f["joint"] - crossing_opening([-shift_ps, shift_ps], [0.5, 0.5])) < 0.001, f["joint"]
    # each end on its own, to show the sign matters: the other end is wider by 2 ps (0.004 UI)
    other = lo if worse == hi else hi
    assert model.eye_opening_ui(p, 8, offset_v=other, xtalk=False) > f["joint"] + 0.003


def test_the_worse_end_of_each_slicer_apart_both_orders():
    # Even slicer 3..6 mV, odd -6..-3 mV (and swapped): the slicer whose range lies below vref at its -6 mV
    # end, and the lane at its opening (+-12 ps; the other slicer's eye, +-9 ps at its worse end, lies inside).
    for cal, mission, low in (((0.0, 4.5e-3), (4.5e-3, 0.0), 1), ((4.5e-3, 0.0), (0.0, 4.5e-3), 0)):
        d = raw({8: (SLOW, SLOW)}, duty=0.5, cal=cal, mission=mission, lsb=1.5e-3)
        d.update(SLOW_LAGS)
        f = model.figures(model.check_params(d), 8, xtalk=False)
        assert f["thresholds_v"][low] == pytest.approx(-6.0e-3)
        assert abs(f["joint"] - crossing_opening([-12 * PS, 12 * PS], [0.5, 0.5])) < 0.001
        assert abs(f[("even", "odd")[1 - low]] - crossing_opening([-9 * PS, 9 * PS], [0.5, 0.5])) < 0.001


def test_each_code_takes_its_own_pulse_width():
    # Codes 8 and 11 in one file, 300 and 360 ps wide: at the lag that puts code 8's shaped edge (pw after each
    # neighbour UI's start) on the victim's crossings, code 8's eye is narrowed by both neighbours (-6, 0, +6
    # ps) and code 11's, its edge 60 ps off the bump, is the quiet one.
    d = raw({8: (IDEAL, IDEAL), 11: (IDEAL, IDEAL)}, BUMP_Q, BUMP_Q, n_t=TQ.size, duty=0.5)
    d["xtalk_step"] = {j: list(map(float, flat_bump(TQ, T_B, B))) for j in ("n1", "n2")}
    p = model.check_params(d)
    assert p["pw_s"] == {8: PW_S, 11: PW_S + 3 * PW_STEP}
    h = model.neighbour_response(p, "n1", 11)
    t = np.arange(h.size) * DT
    want_h = flat_bump(t, T_B, B) - 2 * flat_bump(t - pw_of(11), T_B, B) + flat_bump(t, T_B + UI, B)
    assert np.max(np.abs(h - want_h)) < 1e-4 * B
    lag = LAG_W - PW_S
    narrow = crossing_opening([-2 * D_B, 0.0, 2 * D_B], [0.25, 0.5, 0.25])
    quiet = crossing_opening([0.0], [1.0])
    assert abs(model.eye_opening_ui(p, 8, lags_s=lag) - narrow) < 0.001
    assert abs(model.eye_opening_ui(p, 11, lags_s=lag) - quiet) < 0.001
    # and the other way: the lag that puts code 11's edge on the crossings narrows 11 and leaves 8
    lag11 = LAG_W - pw_of(11)
    assert abs(model.eye_opening_ui(p, 11, lags_s=lag11) - narrow) < 0.001
    assert abs(model.eye_opening_ui(p, 8, lags_s=lag11) - quiet) < 0.001


def test_the_lane_to_lane_skew_is_a_quarter_ui():
    # The search reaches +-0.25 UI about the file's lag: the bumps' worst lag 0.22 UI away is found (BOTH),
    # 0.34 UI away it is not (the nearest lag searched, 0.25 UI, puts the bumps 45 ps off the crossings:
    # quiet). A reach of half or twice as much would fail one of the two.
    assert model.LANE_SKEW_UI == 0.25
    near = bump_eye(LAG_W - 0.22 * UI)
    assert all(abs(x - LAG_W) < 10.5 * PS for x in near.lags_s), near.lags_s
    assert abs(near.lane_opening()["opening_ui"] - BOTH) < 0.001
    far = bump_eye(LAG_W + 0.34 * UI)
    assert all(abs(x - (LAG_W + 0.34 * UI)) <= 0.25 * UI + 1e-15 for x in far.lags_s)
    assert abs(far.lane_opening()["opening_ui"] - crossing_opening([0.0], [1.0])) < 0.001


def test_the_committed_tt_figure():
    # tests/cases/model_tt.json (`make model-tt` of 2026-12-20), code 6: the line (638.6 .. 1346.2 ps) holds the
    # eye of cke on the odd UI whole and that of cke on the even UI for 0.34 UI; the logic's scan picks
    # deskew code 49 (the code the logic bench found at tt), so the figure is cke on the odd UI: 0.4731 UI.
    # Each slicer at the worse end of its residual range: mission - cal - LSB, -0.49 / -0.24 mV (the + ends
    # give 0.477 UI there, the other pairing 0.337, both ends at -2.39 / -2.64 mV 0.470).
    p = model.load_params(pathlib.Path(__file__).parent / "cases" / "model_tt.json")
    f = model.figures(p, 6)
    assert f["pairing"] == 1 and f["deskew"] == 49
    lsb = p["trim_lsb_v"]
    want_thr = tuple(p["offset_mission_v"][s] - p["offset_cal_v"][s] - lsb for s in ("even", "odd"))
    assert f["thresholds_v"] == pytest.approx(want_thr)
    assert abs(f["joint"] - 0.4731) < 0.001, f["joint"]
    assert abs(f["openings"][0] - 0.3366) < 0.002
    assert f["lags_s"] == pytest.approx((925e-12, 925e-12))
    assert abs(model.eye_opening_ui(p, 6, lags_s=f["lags_s"], offset_v=tuple(x + 2 * lsb for x in want_thr))
               - 0.4771) < 0.001                                       # the + ends: wider than the figure's


def test_the_skew_is_centred_on_the_neighbours_alignment():
    # The file's lag stays the records' base; xtalk_centre_s moves the +-0.25 UI searched. With the nominal lag
    # 0.34 UI from the bumps' worst (LAG_W), the search about the nominal misses it (quiet); centred 0.1 UI from
    # LAG_W it finds it (BOTH); centred the other way, 0.44 UI from it, it misses it again. A centre given for
    # another code only does nothing.
    nominal = LAG_W + 0.34 * UI
    quiet = crossing_opening([0.0], [1.0])

    def eye_at(centre, code=8):
        p = params({8: (IDEAL, IDEAL)}, BUMP_Q, BUMP_Q, lag=nominal, n_t=TQ.size, duty=0.5)
        p["xtalk_centre_s"] = {code: centre}
        return model.StatEye(p, 8, neighbours="nrz")
    near = eye_at(LAG_W + 0.1 * UI)
    assert abs(near.skew_centre_s - (LAG_W + 0.1 * UI)) < 1e-15
    assert all(abs(x - LAG_W) < 10.5 * PS for x in near.lags_s), near.lags_s
    assert abs(near.lane_opening()["opening_ui"] - BOTH) < 0.001
    far = eye_at(nominal + 0.1 * UI)
    assert all(abs(x - (nominal + 0.1 * UI)) <= 0.25 * UI + 1e-15 for x in far.lags_s)
    assert abs(far.lane_opening()["opening_ui"] - quiet) < 0.001
    other = eye_at(LAG_W + 0.1 * UI, code=9)
    assert other.skew_centre_s == nominal


def test_xtalk_centre_s_is_checked():
    d = json.loads((pathlib.Path(__file__).parent / "cases" / "model_tt.json").read_text())
    d["xtalk_centre_s"] = {c: d["xtalk_lag_s"] + 10e-12 for c in d["pulse"]}
    p = model.check_params(json.loads(json.dumps(d)), "centre")
    assert p["xtalk_centre_s"][6] == pytest.approx(d["xtalk_lag_s"] + 10e-12)
    for bad in ({"6": d["xtalk_lag_s"]},                                   # not every pulse code
                {c: d["xtalk_lag_s"] + 0.6 * d["ui_s"] for c in d["pulse"]},  # beyond half a UI of the base
                {c: "x" for c in d["pulse"]}, {}):
        e = dict(d, xtalk_centre_s=bad)
        with pytest.raises(ValueError, match="xtalk_centre_s"):
            model.check_params(json.loads(json.dumps(e)), "centre")


def test_the_scan_counts_both_slicers_errors_in_one_window():
    # The logic's scan counts both slicers' errors of a code in one window: a code is open where their BERs add
    # up to at most SCAN_BER. Flat curves: each slicer at 0.6 SCAN_BER (each alone open) closes every code;
    # 0.4 each opens every code; unequal 0.9 / 0.05 opens it, 0.05 / 0.96 (either order) closes it.
    eye = model.StatEye(params({8: (IDEAL, IDEAL)}, duty=0.5), 8, xtalk=False)
    n = {u: eye._tab[u]["tau"].size for u in (0, 1)}

    def open_codes(b_even_ui, b_odd_ui):
        curves = {(0, 0.0): np.full(n[0], b_even_ui * model.SCAN_BER), (1, 0.0): np.full(n[1], b_odd_ui * model.SCAN_BER)}
        return eye._lane(curves, ((0.0,), (0.0,)), 1e-12)["open_codes"]
    for be, bo, want in ((0.6, 0.6, 0), (0.4, 0.4, 64), (0.9, 0.05, 64), (0.05, 0.9, 64), (0.05, 0.96, 0),
                         (0.96, 0.05, 0)):
        got = open_codes(be, bo)
        assert len(got[0]) == len(got[1]) == want, (be, bo, {q: len(c) for q, c in got.items()})
