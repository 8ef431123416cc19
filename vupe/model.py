"""The statistical eye of the Vupe data lane at the slicer input, from one corner's pulse responses.

Usage:   python3 -m vupe.model PARAMS.json      prints the corner's estimates (`name = value` lines)
         from vupe import model                 the interface the logic bench uses (below)

    p = model.load_params(path)          # validates; a missing, empty or garbled field raises ValueError
    eye = model.StatEye(p, pw_code, rj_data_s=4e-12, rj_clock_s=4e-12, dj_pp_s=20e-12, xtalk=True)
    eye.ber(t_s, threshold_v, ui)        # P(one slicer's decision is wrong), sampling at t_s (mod 2 ui_s)
    eye.opening_ui(ber=1e-12, threshold_v=0.0)   # total horizontal opening at that rate, UI, worse UI
    eye.centre_s(ui, ber=1e-12)          # middle of the open interval at that rate, s (mod 2 ui_s)
    model.pattern_eye(p, pw_code, victim_bits, n1_bits, n2_bits)   # jitter-off eye of a finite pattern
    model.eye_opening_ui(p, pw_code)     # the figure: opening at 1e-12 with the slicer's residual offset
    model.best_pw_code(p)                # the pulse-width code with the widest opening
    model.sampling_instants(p, deskew_code)      # (even, odd) slicers' sampling instants, s

What the model is (the specification's model paragraph; blocks.md, bench `model`):

  Signal. The slicer input against vref is the superposition of every bit's response,
      v(t) - vref = sum_n a_n c_n(t) + sum_j sum_k b_jk g_jk(t),    a_n, b_jk = +-1 (bit 1 / bit 0)
  where c_n = p_u(t - n ui)/2 and g = q_j(t - lag - k ui)/2 are halves of the one-minus-zero bit
  responses of the parameter file ("pulse" p_u for a bit in UI u, "xtalk" q_j for neighbour j): with the
  levels of a one and of a zero symmetric about vref, v - vref = sum (bit - 1/2) p = sum a p / 2. What
  is not symmetric about vref is a threshold offset, and enters as threshold_v.
  Half-rate clock: a bit in the even UI (ck high) has the response "ui0", a bit in the odd UI "ui1";
  the even slicer decides even bits and the odd slicer odd ones, so each UI has its own cursors and
  its own eye. The two neighbours are full-rate, independent of the victim and of each other.

  Cursors. Sampling the bit of UI u at tau after its UI starts (t = u ui + tau on the file's time base),
      c_n(tau) = p_{(u+n) mod 2}(tau - n ui) / 2      bit n UIs after the decided one; c_0 the main cursor
      g_jk(tau) = q_j(u ui + tau - lag - k ui) / 2    neighbour j's bit k
  Every bit whose response reaches tau gives a cursor (the responses are zero before their t = 0 and
  settled at their end, which load_params checks; between samples a response is the straight line).
  Each UI's phases tau span a window of 2 ui centred on its pulse's peak, so that any t_s, taken mod
  2 ui, falls in it once: the slicer of UI u decides the bits sent in UI u, and sampling in the other
  UI's eye it decides them at the wrong time (BER near 1/2). Cursors under CURSOR_FLOOR of the main
  cursor's peak are left out of the convolution and the sum of their magnitudes, s(tau), is taken as
  a worst case against the eye (peak distortion of what is negligible; it is conservative).

  Amplitude distribution, exact over all patterns. X = sum_{n != 0} a_n c_n + sum b_jk g_jk is a sum of
  independent two-point variables (+-c with probability 1/2 each); its distribution is the convolution
  of their two-point distributions. On a voltage grid of step dv each +-c is split between the two
  nearest grid points (linear binning: (1 - f) at a dv and f at (a + 1) dv, |c| = (a + f) dv), which
  keeps every probability positive; the convolution is a product of the cursors' DFTs,
      P_X = IDFT( prod_n [(1 - f_n) cos(w a_n dv) + f_n cos(w (a_n + 1) dv)] ),   w = 2 pi k / (M dv)
  and F(x) = P(X < x) its cumulative sum, at every sampling phase tau on a grid of ui / PHASES_PER_UI.

  Error at a sampling instant, jitter off (the slicer decides 1 when v - vref > threshold_v = vt):
      P(0 | 1) = P(c_0 + X - s < vt) = F(vt - c_0 + s)
      P(1 | 0) = P(-c_0 + X + s > vt) = F(-vt - c_0 + s)              (X is symmetric about 0)
      BER_0(tau) = (P(0 | 1) + P(1 | 0)) / 2                           (ones and zeros equally likely)
  No voltage noise enters ("noise_sigma_v" is for decisions at in = ref, not for the eye).

  Jitter: through the crossing-time distribution. At the eye's left edge BER_0(tau) is the fraction of
  patterns whose waveform has not yet crossed the threshold into the decided bit: the transition
  density times the survival function of the crossing-time distribution (at the right edge, the
  distribution function of the crossings out of it). Jitter displaces every crossing against the
  sampling instant by J = RJ + DJ: RJ Gaussian with sigma = sqrt(rj_data^2 + rj_clock^2) (data edge and
  clock edge independent), DJ dual Dirac at +-dj_pp/2 with probability 1/2 each; one J a decision
  moves the sampling instant against the whole waveform, which at the eye's edges, where one crossing
  decides, is that crossing's displacement. The jittered
  crossing-time distributions are the crossing-time distributions convolved with that of J, so
      BER(tau) = E_J[ BER_0(tau - J) ] = sum_i BER_0(tau_i) w(tau - tau_i)
  with BER_0 the straight line between its grid samples and w the weight that J puts on the hat
  function of one grid step (_jitter_weights). Their tails at the eye's edges set the opening.

  Opening. The open interval of UI u at a rate r is the widest run of phases with BER(tau) <= r; the
  total horizontal opening is its width in UI, the worse of the two UIs.

Every figure printed is an estimate of the model and names the noise and jitter it assumes. All
times are in s, voltages in V, unless a name says otherwise.
"""

from __future__ import annotations

import json
import math
import sys

import numpy as np
from scipy.special import erfcx

from vupe import measure

PHASES_PER_UI = 500      # sampling-phase grid: ui / 500 (1 ps at 2 Gb/s)
BINS_PER_CURSOR = 500    # voltage grid: dv = main cursor's peak / 500 (at least)
MAX_BINS = 8192          # voltage grid points at most; dv grows to fit the amplitude span
CURSOR_FLOOR = 1e-4      # cursors under this fraction of the main cursor's peak: worst case, not convolved
SETTLED = 0.01           # a response's last UI must stay within 1 % of its peak (truncated otherwise)
RJ_REACH = 12.0          # the Gaussian is followed to 12 sigma (Q(12) = 1.8e-33)
BER_TARGET = 1e-12       # the specification's rate for the opening
N_DESKEW = 64            # deskew codes 0..63
PW_CODES = range(16)     # pulse-width codes 0..15


# ---------------------------------------------------------------------------------------------------
# Parameters


def _number(d, key, where, low=None, high=None, low_open=False):
    """d[key] as a finite float within [low, high] (or (low, high] with low_open); ValueError if not."""
    if key not in d:
        raise ValueError(f"{where}: missing key {key!r}")
    x = d[key]
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ValueError(f"{where}: {key} = {x!r} is not a finite number")
    x = float(x)
    if low is not None and (x < low or (low_open and x == low)):
        raise ValueError(f"{where}: {key} = {x!r} must be {'>' if low_open else '>='} {low!r}")
    if high is not None and x > high:
        raise ValueError(f"{where}: {key} = {x!r} must be <= {high!r}")
    return x


def _series(x, where, n=None):
    """x as a 1-D float array of finite numbers (n of them if given, else at least 2); ValueError if not."""
    if isinstance(x, np.ndarray) and x.ndim == 1 and x.dtype.kind in "iuf":
        x = x.tolist()
    if not isinstance(x, (list, tuple)) or not all(
            issubclass(k, (int, float)) and not issubclass(k, bool) for k in set(map(type, x))):
        raise ValueError(f"{where}: not a list of numbers")                 # text, bool, None, lists
    a = np.asarray(x, dtype=float)
    if n is not None and a.size != n:
        raise ValueError(f"{where}: {a.size} values, expected {n}")
    if a.size < 2:
        raise ValueError(f"{where}: {a.size} values, a response needs at least 2")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{where}: holds a value that is not finite")
    return a


def _settled(r, ui_steps, where):
    """A response must start from rest and end settled: |r| over its last UI <= SETTLED * max |r|."""
    peak = float(np.max(np.abs(r)))
    if peak == 0:
        raise ValueError(f"{where}: all zero")
    tail = float(np.max(np.abs(r[-ui_steps:])))
    if tail > SETTLED * peak:
        raise ValueError(f"{where}: not settled at its end ({tail:.3g} V in its last UI against a peak "
                         f"of {peak:.3g} V): a truncated response")


def check_params(d: dict, where: str = "params") -> dict:
    """Validate a parsed parameter file (the contract's keys, SI units) and return it with every
    response as a float64 array and "pulse" keyed by int code. ValueError on any missing, empty or
    garbled field: a key missing, a number not finite or out of its range, a response that is not a
    list of finite numbers, responses of one kind of unequal length, shorter than 4 UI or not settled,
    "sample_s" not 64 values, a pulse code outside 0..15 or without both "ui0" and "ui1"."""
    if not isinstance(d, dict):
        raise ValueError(f"{where}: not a JSON object")
    p = {}
    for key in ("corner", "provenance"):
        if not isinstance(d.get(key), str) or not d[key].strip():
            raise ValueError(f"{where}: {key!r} missing or empty")
        p[key] = d[key]
    p["vdd"] = _number(d, "vdd", where, 0.0, low_open=True)
    p["ui_s"] = _number(d, "ui_s", where, 0.0, low_open=True)
    p["dt_s"] = _number(d, "dt_s", where, 0.0, p["ui_s"] / 10, low_open=True)   # >= 10 samples a UI
    p["xtalk_lag_s"] = _number(d, "xtalk_lag_s", where)
    p["cke_duty"] = _number(d, "cke_duty", where, 0.0, 1.0, low_open=True)
    p["trim_lsb_v"] = _number(d, "trim_lsb_v", where, 0.0, low_open=True)
    p["trim_min_v"] = _number(d, "trim_min_v", where)
    p["trim_max_v"] = _number(d, "trim_max_v", where)
    p["offset_sigma_v"] = _number(d, "offset_sigma_v", where, 0.0)
    p["noise_sigma_v"] = _number(d, "noise_sigma_v", where, 0.0)
    # the slicer's own threshold at trim code 16 against vref (no mismatch), V, and its aperture lag: the
    # instant it decides on, after its clock's vdd/2 crossing, s (sample_s already holds it)
    p["offset_v"] = _number(d, "offset_v", where, -0.05, 0.05)
    p["slicer_lag_s"] = _number(d, "slicer_lag_s", where, -p["ui_s"], p["ui_s"])
    if p["trim_min_v"] == p["trim_max_v"]:
        raise ValueError(f"{where}: trim_min_v = trim_max_v: the trim moves nothing")
    if "sample_s" not in d:
        raise ValueError(f"{where}: missing key 'sample_s'")
    p["sample_s"] = _series(d["sample_s"], f"{where}: sample_s", N_DESKEW)
    ui_steps = int(round(p["ui_s"] / p["dt_s"]))

    pulse = d.get("pulse")
    if not isinstance(pulse, dict) or not pulse:
        raise ValueError(f"{where}: 'pulse' missing or empty")
    p["pulse"] = {}
    for code, both in pulse.items():
        if not (isinstance(code, str) and code.isdigit() and int(code) in PW_CODES):
            raise ValueError(f"{where}: pulse code {code!r} is not 0..15")
        if not isinstance(both, dict) or set(both) != {"ui0", "ui1"}:
            raise ValueError(f"{where}: pulse {code} must hold exactly 'ui0' and 'ui1'")
        p["pulse"][int(code)] = {u: _series(both[u], f"{where}: pulse {code} {u}") for u in ("ui0", "ui1")}
    xt = d.get("xtalk")
    if not isinstance(xt, dict) or set(xt) != {"n1", "n2"}:
        raise ValueError(f"{where}: 'xtalk' must hold exactly 'n1' and 'n2'")
    p["xtalk"] = {j: _series(xt[j], f"{where}: xtalk {j}") for j in ("n1", "n2")}

    for kind, rs in (("pulse", [r for b in p["pulse"].values() for r in b.values()]),
                     ("xtalk", list(p["xtalk"].values()))):
        sizes = {r.size for r in rs}
        if len(sizes) != 1:
            raise ValueError(f"{where}: {kind} responses of unequal length {sorted(sizes)}")
        if sizes.pop() < 4 * ui_steps:
            raise ValueError(f"{where}: {kind} responses shorter than 4 UI")
    for code, both in p["pulse"].items():
        for u, r in both.items():
            _settled(r, ui_steps, f"{where}: pulse {code} {u}")
            if np.max(r) <= 0:
                raise ValueError(f"{where}: pulse {code} {u} never rises above vref (one minus zero)")
    for j, r in p["xtalk"].items():
        _settled(r, ui_steps, f"{where}: xtalk {j}")
    return p


def load_params(path) -> dict:
    """Read and validate one corner's parameter file (JSON, the contract's keys); see check_params.
    Raises ValueError for a file that is missing, empty, not JSON or not valid."""
    try:
        with open(path, "r", encoding="utf-8") as f:
            text = f.read()
    except OSError as err:
        raise ValueError(f"{path}: cannot read ({err.strerror})") from None
    if not text.strip():
        raise ValueError(f"{path}: empty")
    try:
        d = json.loads(text)
    except json.JSONDecodeError as err:
        raise ValueError(f"{path}: not JSON ({err})") from None
    return check_params(d, str(path))


# ---------------------------------------------------------------------------------------------------
# Jitter


def _mean_excess(x, sigma):
    """E[max(Z - x, 0)] for Z ~ N(0, sigma^2):
        = sigma phi(x/sigma) - x Q(x/sigma)                  (phi, Q: the unit normal's density, tail)
        = sigma exp(-z^2/2) (1/sqrt(2 pi) - z erfcx(z/sqrt 2)/2),  z = x/sigma >= 0 (no cancellation
          of exponentials in the tail); for x < 0, -x + E[max(Z + x, 0)] (Z symmetric).
    sigma = 0: max(-x, 0)."""
    x = np.asarray(x, dtype=float)
    if sigma == 0:
        return np.maximum(-x, 0.0)
    z = np.abs(x) / sigma
    pos = sigma * np.exp(-z * z / 2) * (1 / math.sqrt(2 * math.pi) - z * erfcx(z / math.sqrt(2)) / 2)
    return np.where(x >= 0, pos, -x + pos)


def _jitter_weights(step, sigma, dj_pp):
    """Weights w_j, j = -n..n, of the jitter J = N(0, sigma^2) + (+-dj_pp/2, probability 1/2 each) on the
    hat functions of a grid of `step`: w_j = E[hat(j - J/step)], hat(u) = max(1 - |u|, 0). With
    hat(u) = R(u+1) - 2 R(u) + R(u-1), R the ramp, and H(x) = E[max(J - x, 0)],
        w_j = (H((j+1) step) - 2 H(j step) + H((j-1) step)) / step,   j >= 1
        w_-j = w_j (J symmetric),   w_0 = 1 - 2 sum_{j>=1} w_j        (sum_j hat(j - u) = 1)
    H(x) = (E[max(Z - x + d, 0)] + E[max(Z - x - d, 0)]) / 2, d = dj_pp/2."""
    d = dj_pp / 2
    n = int(math.ceil((d + RJ_REACH * sigma) / step)) + 2
    x = np.arange(n + 2) * step
    big_h = (_mean_excess(x - d, sigma) + _mean_excess(x + d, sigma)) / 2
    w = (big_h[2:] - 2 * big_h[1:-1] + big_h[:-2]) / step          # j = 1..n
    w = np.maximum(w, 0.0)                                          # round-off below 0 is 0
    return np.concatenate([w[::-1], [max(1 - 2 * np.sum(w), 0.0)], w])


# ---------------------------------------------------------------------------------------------------
# The statistical eye


def _response(r, dt, times):
    """r (sampled every dt from t = 0) at the given times, straight lines between samples; 0 before
    t = 0 (causal) and after its end (settled)."""
    return np.interp(times, np.arange(r.size) * dt, r, left=0.0, right=0.0)


class StatEye:
    """The statistical eye of one pulse-width code at one corner (module docstring: the equations).

    Both UIs' amplitude distributions are built on construction, at every phase of a 2 ui window
    centred on each UI's pulse peak (2 x 1000 phases x M voltage bins in single precision, about 16 MB
    for M = 2048); ber(), opening_ui() and centre_s() then cost a convolution over the phases.
    """

    def __init__(self, p, pw_code, rj_data_s=4e-12, rj_clock_s=4e-12, dj_pp_s=20e-12, xtalk=True):
        if not isinstance(p, dict) or "pulse" not in p or not isinstance(p["pulse"], dict):
            raise ValueError("StatEye needs the parameters from load_params or check_params")
        if isinstance(pw_code, bool) or not isinstance(pw_code, (int, np.integer)) \
                or int(pw_code) not in p["pulse"]:
            raise ValueError(f"pulse-width code {pw_code!r} is not in the parameters "
                             f"(codes {sorted(p['pulse'])})")
        for name, x in (("rj_data_s", rj_data_s), ("rj_clock_s", rj_clock_s), ("dj_pp_s", dj_pp_s)):
            if not (isinstance(x, (int, float)) and math.isfinite(x) and x >= 0):
                raise ValueError(f"{name} = {x!r} must be a finite number >= 0 s")
        self.p = p
        self.pw_code = int(pw_code)
        self.ui_s = p["ui_s"]
        self.rj_data_s, self.rj_clock_s, self.dj_pp_s = float(rj_data_s), float(rj_clock_s), float(dj_pp_s)
        self.xtalk = bool(xtalk)
        self.sigma_s = math.hypot(rj_data_s, rj_clock_s)   # data and clock RJ in quadrature, s
        self.step_s = self.ui_s / PHASES_PER_UI             # sampling-phase grid, s
        self._w = _jitter_weights(self.step_s, self.sigma_s, self.dj_pp_s)
        self._half = [self._build(u) for u in (0, 1)]

    # -- cursors ------------------------------------------------------------------------------------

    def _cursor_matrix(self, u, tau):
        """Main cursor c_0(tau), the other victim cursors and the crosstalk cursors at the phases tau
        (s after the start of the decided bit's UI, u the UI): (c0, victim (n, len(tau)), n indices,
        crosstalk (m, len(tau)))."""
        p, ui, dt = self.p, self.ui_s, self.p["dt_s"]
        pulses = self.p["pulse"][self.pw_code]
        length = pulses["ui0"].size * dt                     # response length, s
        # c_n(tau) = p_{(u+n) mod 2}(tau - n ui) / 2, for every n with tau - n ui inside the response
        n_all = np.arange(int(math.floor((tau[0] - length) / ui)), int(math.ceil(tau[-1] / ui)) + 1)
        rows = {int(n): _response(pulses[f"ui{(u + n) % 2}"], dt, tau - n * ui) / 2 for n in n_all}
        c0 = rows.pop(0)
        ns = np.array(sorted(rows), dtype=int)
        victim = np.array([rows[n] for n in ns]).reshape(len(ns), tau.size)
        xt = []
        if self.xtalk:
            t_abs = u * ui + tau                             # on the file's time base, s
            lag = p["xtalk_lag_s"]
            q_len = p["xtalk"]["n1"].size * dt
            ks = np.arange(int(math.floor((t_abs[0] - lag - q_len) / ui)),
                           int(math.ceil((t_abs[-1] - lag) / ui)) + 1)
            for j in ("n1", "n2"):
                # g_jk(tau) = q_j(u ui + tau - lag - k ui) / 2
                xt += [_response(p["xtalk"][j], dt, t_abs - lag - k * ui) / 2 for k in ks]
        xt = np.array(xt).reshape(len(xt), tau.size)
        return c0, victim, ns, xt

    def cursors(self, t_s, ui):
        """The cursors when the slicer of UI ui samples at t_s (the file's time base, mod 2 ui_s):
        (c0, n, c_n, g) with c0 the main cursor, c_n the victim's cursor of the bit n UIs after the
        decided one (n != 0), g the crosstalk cursors (n1's then n2's). Halves of the bit responses: the
        slicer input is sum a_n c_n + sum b g with a, b = +-1."""
        tau = np.array([self._tau_of(t_s, ui)])
        c0, victim, ns, xt = self._cursor_matrix(ui, tau)
        return float(c0[0]), ns, victim[:, 0], xt[:, 0]

    def _tau_of(self, t_s, u):
        """Phase after the decided bit's UI start, in the window [pk - ui, pk + ui) of UI u."""
        lo = self._window_start(u)
        return np.mod(np.asarray(t_s, dtype=float) - u * self.ui_s - lo, 2 * self.ui_s) + lo

    def _window_start(self, u):
        r = self.p["pulse"][self.pw_code][f"ui{u}"]
        return float(np.argmax(r)) * self.p["dt_s"] - self.ui_s     # pulse peak - ui, s

    # -- amplitude distribution ---------------------------------------------------------------------

    def _build(self, u):
        """Distribution of X at every phase of UI u: F(x) = P(X < x) on the voltage grid's bin edges."""
        tau = self._window_start(u) + self.step_s * np.arange(2 * PHASES_PER_UI)
        c0, victim, _, xt = self._cursor_matrix(u, tau)
        others = np.concatenate([victim, xt])
        peak = float(np.max(np.abs(c0)))
        small = np.max(np.abs(others), axis=1) < CURSOR_FLOOR * peak
        slack = np.sum(np.abs(others[small]), axis=0)        # s(tau): worst case of what is left out, V
        kept = np.abs(others[~small])                        # two-point +-c: only |c| matters, V
        span = float(np.max(np.sum(kept, axis=0))) if kept.size else 0.0   # max |X|, V
        # dv: BINS_PER_CURSOR bins under the main cursor's peak; M bins hold +-(span + one bin a cursor)
        dv = peak / BINS_PER_CURSOR
        need = lambda dv: 2 * (span + (len(kept) + 2) * dv) / dv   # noqa: E731
        if need(dv) > MAX_BINS:
            dv = 2 * span / (MAX_BINS - 2 * (len(kept) + 2))
        m = int(2 ** math.ceil(math.log2(max(need(dv), 64))))
        k = np.arange(m // 2 + 1, dtype=np.int64)
        cos_table = np.cos(2 * np.pi / m * np.arange(m))      # cos(2 pi i / m): exact arguments
        # F is kept in single precision (half the memory; 6e-8 of each value, and F is only ever read
        # in its lower tail or where the BER is large, never as 1 - F)
        cdf = np.empty((tau.size, m + 1), dtype=np.float32)
        for rows in np.array_split(np.arange(tau.size), max(1, tau.size // 200)):
            spec = np.ones((rows.size, k.size))
            for c in kept[:, rows]:
                if not c.any():
                    continue                                 # a cursor of 0 here: its factor is 1
                a = np.floor(c / dv)                         # |c| = (a + f) dv
                f = (c / dv - a)[:, None]
                ak = a.astype(np.int64)[:, None] * k         # w a dv = 2 pi a k / m
                # DFT of the binned two-point distribution: (1 - f) cos(w a dv) + f cos(w (a + 1) dv)
                spec *= (1 - f) * cos_table[ak & (m - 1)] + f * cos_table[(ak + k) & (m - 1)]
            pmf = np.fft.fftshift(np.fft.irfft(spec, n=m, axis=1), axes=1)   # bin j at (j - m/2) dv
            pmf = np.maximum(pmf, 0.0)                       # round-off below 0 is 0
            cdf[rows, 0] = 0.0
            cdf[rows, 1:] = np.cumsum(pmf, axis=1)           # F at the bin edges (j - m/2 + 1/2) dv
        return dict(tau=tau, c0=c0, slack=slack, cdf=cdf, dv=dv, x0=-(m // 2 + 0.5) * dv)

    def _cdf(self, h, x):
        """F(x) = P(X < x) at each phase (x one value a phase), straight lines between bin edges."""
        pos = (x - h["x0"]) / h["dv"]
        j = np.clip(np.floor(pos).astype(np.int64), 0, h["cdf"].shape[1] - 2)
        frac = np.clip(pos - j, 0.0, 1.0)
        rows = np.arange(x.size)
        f = (1 - frac) * h["cdf"][rows, j] + frac * h["cdf"][rows, j + 1]
        f = np.where(pos <= 0, 0.0, f)
        return np.where(pos >= h["cdf"].shape[1] - 1, h["cdf"][rows, -1], f)

    # -- error rates --------------------------------------------------------------------------------

    def _curve(self, u, threshold_v, bit=None):
        """BER(tau) of UI u on its phase grid, jitter included (module docstring)."""
        h = self._half[u]
        vt = float(threshold_v)
        miss_one = self._cdf(h, vt - h["c0"] + h["slack"])    # P(0 | 1) = F(vt - c0 + s)
        miss_zero = self._cdf(h, -vt - h["c0"] + h["slack"])  # P(1 | 0) = F(-vt - c0 + s)
        ber0 = {None: (miss_one + miss_zero) / 2, 1: miss_one, 0: miss_zero}[bit]
        # BER(tau) = sum_i BER_0(tau_i) w(tau - tau_i); beyond the window BER_0 holds its end values
        n = self._w.size // 2
        padded = np.concatenate([np.full(n, ber0[0]), ber0, np.full(n, ber0[-1])])
        return np.convolve(padded, self._w, mode="valid")

    def ber(self, t_s, threshold_v, ui, bit=None):
        """Probability that the slicer of UI ui (0 even, 1 odd) decides wrong when it samples at t_s
        (the file's time base, taken mod 2 ui_s; a number or an array) with its threshold at threshold_v
        against vref. bit=None: ones and zeros equally likely; bit=1: P(decides 0 | a one was sent);
        bit=0: P(decides 1 | a zero was sent). Between grid phases log BER is a straight line."""
        if ui not in (0, 1) or bit not in (None, 0, 1):
            raise ValueError(f"ui must be 0 or 1 and bit None, 0 or 1, got {ui!r}, {bit!r}")
        h = self._half[ui]
        tau = self._tau_of(t_s, ui)
        log_b = np.log(np.maximum(self._curve(ui, threshold_v, bit), 1e-300))
        b = np.exp(np.interp(tau, h["tau"], log_b))
        return float(b) if np.ndim(b) == 0 else b

    def open_interval(self, ui, ber=BER_TARGET, threshold_v=0.0):
        """(t_left, t_right) of UI ui's widest run of phases with BER <= ber, on the file's time base
        (t_left in [0, 2 ui_s)), edges where log BER crosses log ber; None if no phase is open."""
        if not 0 < ber < 0.5:
            raise ValueError(f"ber must be in (0, 0.5), got {ber!r}")
        h = self._half[ui]
        tau = h["tau"]
        lb = np.log(np.maximum(self._curve(ui, threshold_v), 1e-300)) - math.log(ber)  # <= 0: open
        is_open = lb <= 0
        if not np.any(is_open):
            return None
        edges = np.diff(np.concatenate([[0], is_open.astype(int), [0]]))
        starts, stops = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1   # runs [a, b]
        lefts, rights = [], []
        for a, b in zip(starts, stops):
            # edge between a closed and an open phase where lb = 0 on the straight line between them
            left = tau[a] if a == 0 else tau[a - 1] + self.step_s * lb[a - 1] / (lb[a - 1] - lb[a])
            right = tau[b] if b == tau.size - 1 else tau[b] + self.step_s * lb[b] / (lb[b] - lb[b + 1])
            lefts.append(left)
            rights.append(right)
        i = int(np.argmax(np.array(rights) - np.array(lefts)))   # the widest (a tie: the earliest)
        shift = ui * self.ui_s
        t_left = float(np.mod(lefts[i] + shift, 2 * self.ui_s))
        return t_left, t_left + float(rights[i] - lefts[i])

    def width_ui(self, ui, ber=BER_TARGET, threshold_v=0.0):
        """Horizontal opening of UI ui at that rate, UI (0 if closed)."""
        iv = self.open_interval(ui, ber, threshold_v)
        return 0.0 if iv is None else (iv[1] - iv[0]) / self.ui_s

    def opening_ui(self, ber=BER_TARGET, threshold_v=0.0):
        """Total horizontal opening at that rate, UI: the worse of the two UIs."""
        return min(self.width_ui(0, ber, threshold_v), self.width_ui(1, ber, threshold_v))

    def centre_s(self, ui, ber=BER_TARGET, threshold_v=0.0):
        """Middle of UI ui's open interval at that rate, s on the file's time base, in [0, 2 ui_s).
        Raises ValueError if the eye of that UI is closed at that rate."""
        iv = self.open_interval(ui, ber, threshold_v)
        if iv is None:
            raise ValueError(f"UI {ui} is closed at BER {ber:g} (code {self.pw_code}, threshold "
                             f"{threshold_v:+.4f} V): no centre")
        return float(np.mod((iv[0] + iv[1]) / 2, 2 * self.ui_s))

    def assumes(self, offset_v=None):
        """The noise and jitter an estimate of this eye assumes, in words."""
        off = "" if offset_v is None else f", slicer residual offset {offset_v * 1e3:.2f} mV"
        return (f"estimate of the statistical-eye model from {self.p['corner']} pulse responses: RJ "
                f"{self.rj_data_s * 1e12:g} ps rms on data and "
                f"{self.rj_clock_s * 1e12:g} ps rms on clock ({self.sigma_s * 1e12:.2f} ps combined), DJ "
                f"{self.dj_pp_s * 1e12:g} ps pp dual Dirac{off}, no voltage noise, "
                + ("both neighbours as independent aggressors" if self.xtalk else "no crosstalk"))


# ---------------------------------------------------------------------------------------------------
# Figures


def sampling_instants(p, deskew_code):
    """(even, odd) slicers' sampling instants for a deskew code, s on the file's time base:
    even = sample_s[code] (cke's rising edge at the slicer's clock pin plus the slicer's aperture lag,
    slicer_lag_s), odd = even + cke_duty * 2 ui_s (cko's rising edge, the same lag)."""
    if isinstance(deskew_code, bool) or not isinstance(deskew_code, (int, np.integer)) \
            or not 0 <= deskew_code < N_DESKEW:
        raise ValueError(f"deskew code {deskew_code!r} is not 0..{N_DESKEW - 1}")
    even = float(p["sample_s"][deskew_code])
    return even, even + p["cke_duty"] * 2 * p["ui_s"]


def residual_offset_v(p):
    """The slicer's residual offset after trim, V: one trim step. The calibration only sees the sign
    of decisions at in = ref, so it stops at the code where the sign changes and the offset lies
    somewhere inside that step; one LSB is the worst it leaves inside the trim range."""
    return p["trim_lsb_v"]


def eye_opening_ui(p, pw_code, ber=BER_TARGET, offset_v=None, **jitter):
    """The figure eye_opening_ui (estimate): total horizontal opening at ber, worse UI, with the slicer's
    threshold at its residual offset (residual_offset_v unless offset_v is given). jitter: the keywords
    of StatEye (rj_data_s, rj_clock_s, dj_pp_s, xtalk)."""
    off = residual_offset_v(p) if offset_v is None else offset_v
    return StatEye(p, pw_code, **jitter).opening_ui(ber, threshold_v=off)


def best_pw_code(p, ber=BER_TARGET, offset_v=None, codes=None, **jitter):
    """The pulse-width code with the widest eye_opening_ui among `codes` (default: every code in the
    parameters); a tie goes to the lower code. Returns (code, {code: opening_ui})."""
    codes = sorted(p["pulse"]) if codes is None else [int(c) for c in codes]
    if not codes:
        raise ValueError("no pulse-width code to choose from")
    widths = {c: eye_opening_ui(p, c, ber, offset_v, **jitter) for c in codes}
    return _widest(widths), widths


def _widest(widths):
    """The code of the widest opening; a tie goes to the lower code."""
    return max(sorted(widths), key=lambda c: (widths[c], -c))


def pattern_eye(p, pw_code, victim_bits, n1_bits=None, n2_bits=None, window_s=None):
    """Jitter-off eye of a finite pattern at the slicer input (blocks.md, bench lane: at vref, both
    UIs folded, width as a fraction of the UI): the bit responses superposed,
        v(t) - vref = sum_k (b_k - 1/2) p_{k mod 2}(t - k ui)
                    + sum_j sum_k (b_jk - 1/2) q_j(t - lag - k ui)
    victim bit k in the UI that starts at k ui (k even: an even UI, "ui0"), neighbour bit k in the UI
    that starts at xtalk_lag_s + k ui; a neighbour given as None is quiet. No jitter, no noise, no
    offset. The eye is measured by vupe.measure.eye over window_s = (t0, t1), by default the whole
    span where every bit that reaches v(t) was sent: t0 = max(pulse length, lag + xtalk length),
    t1 = min(n_victim ui, lag + n_neighbour ui). Returns measure.eye's dict (width_ui, height_mv,
    centre_s from t0) with t0_s and t1_s."""
    if int(pw_code) not in p["pulse"]:
        raise ValueError(f"pulse-width code {pw_code!r} is not in the parameters")
    ui, dt = p["ui_s"], p["dt_s"]
    steps = max(10, int(round(ui / dt)))                      # grid: ui / steps, the file's dt or near it
    h = ui / steps

    def bits_of(b, name):
        b = np.asarray(b)
        if b.ndim != 1 or b.size < 2 or not np.all((b == 0) | (b == 1)):
            raise ValueError(f"{name} must be a 1-D sequence of 0 and 1, at least 2 bits")
        return b.astype(float)

    vb = bits_of(victim_bits, "victim_bits")
    agg = {j: bits_of(b, f"{j}_bits") for j, b in (("n1", n1_bits), ("n2", n2_bits)) if b is not None}
    pulses = p["pulse"][int(pw_code)]
    p_len = pulses["ui0"].size * dt
    lag = p["xtalk_lag_s"]
    q_len = p["xtalk"]["n1"].size * dt
    t0 = p_len if not agg else max(p_len, lag + q_len)
    t1 = min([vb.size * ui] + [lag + b.size * ui for b in agg.values()])
    if window_s is not None:
        if not (t0 <= window_s[0] < window_s[1] <= t1):
            raise ValueError(f"window {window_s!r} s is outside the span [{t0!r}, {t1!r}] s where every "
                             "bit that reaches v(t) was sent")
        t0, t1 = float(window_s[0]), float(window_s[1])
    if t1 - t0 < 16 * ui:
        raise ValueError(f"the pattern leaves {max(t1 - t0, 0) / ui:.1f} UI where every bit that reaches "
                         "v(t) was sent; at least 16 are needed (send more bits)")

    n = int(math.ceil(t1 / h)) + 1
    t = np.arange(n) * h
    v = np.zeros(n)
    shapes = {u: _response(pulses[u], dt, t[:int(math.ceil(p_len / h))]) for u in ("ui0", "ui1")}
    for k, b in enumerate(vb):                                # victim: (b - 1/2) p(t - k ui)
        seg = shapes[f"ui{k % 2}"][:max(0, n - k * steps)]
        v[k * steps:k * steps + seg.size] += (b - 0.5) * seg
    for j, bits in agg.items():                               # neighbours: (b - 1/2) q(t - lag - k ui)
        # q(i h - lag - k ui) = qs[i - k steps], qs[m] = q(m h - lag) for m = m_lo .. m_hi - 1
        m_lo = int(math.floor(lag / h))
        m = np.arange(m_lo, int(math.ceil((lag + q_len) / h)) + 1)
        qs = _response(p["xtalk"][j], dt, m * h - lag)
        for k, b in enumerate(bits):
            i = m + k * steps
            inside = (i >= 0) & (i < n)
            v[i[inside]] += (b - 0.5) * qs[inside]
    r = measure.eye(t, v, ui, t0, t1)
    r.update(t0_s=t0, t1_s=t1)
    return r


# ---------------------------------------------------------------------------------------------------
# Command


def main(argv=None) -> int:
    """Print the corner's estimates: every code's opening (both UIs), the widest code and its opening."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m vupe.model PARAMS.json", file=sys.stderr)
        return 2
    p = load_params(argv[0])
    off = residual_offset_v(p)
    widths = {}
    for code in sorted(p["pulse"]):
        eye = StatEye(p, code)
        if not widths:
            print(eye.assumes(off) + f"; BER {BER_TARGET:g}; from: {p['provenance']}")
        w = [eye.width_ui(u, BER_TARGET, off) for u in (0, 1)]
        widths[code] = min(w)                                  # = eye.opening_ui(BER_TARGET, off)
        print(f"  pw code {code:2d}: opening {widths[code]:.4f} UI (even UI {w[0]:.4f}, odd UI {w[1]:.4f}), "
              "estimate")
    best = _widest(widths)
    print(f"pw_code = {best}")
    print(f"eye_opening_ui = {widths[best]:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
