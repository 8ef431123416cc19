"""The statistical eye of the Vupe data lane at the slicer input, from one corner's pulse responses.

Usage:   python3 -m vupe.model PARAMS.json      prints the corner's estimates (`name = value` lines)
         from vupe import model                 the interface the logic bench uses (below)

    p = model.load_params(path)          # validates; a missing, empty or garbled field raises ValueError
    eye = model.StatEye(p, pw_code, rj_data_s=4e-12, rj_clock_s=4e-12, dj_pp_s=20e-12, xtalk=True)
                                         # neighbours at their worst phase (lags_s= fixes them)
    eye.ber(t_s, threshold_v, ui)        # P(one slicer's decision is wrong), sampling at t_s (mod 2 ui_s)
    eye.lane_opening(ber=1e-12)          # the lane's figure: both pairings over the deskew line's instants,
                                         # the one the logic's scan trains to, each slicer's worse threshold
    eye.joint_interval(ber, (thr_even, thr_odd), pairing=0)  # one pairing's open interval over every instant
    eye.joint_opening_ui(ber, (thr_even, thr_odd), pairing=0)  # its width, UI
    eye.opening_ui(ber=1e-12, threshold_v=0.0)      # the worse UI's own opening, UI (an extra)
    eye.centre_s(ui, ber=1e-12)          # middle of one UI's open interval at that rate, s (mod 2 ui_s)
    model.pattern_eye(p, pw_code, victim_bits, n1_bits, n2_bits)   # jitter-off eye of a finite pattern
    model.eye_opening_ui(p, pw_code)     # the figure: the lane's opening at 1e-12 (version 2 files)
    model.figures(p, pw_code)            # the figure and its extras (pairing, deskew code, thresholds, lags)
    model.best_pw_code(p, codes=None)    # the pulse-width code with the widest opening
    model.residual_ranges_v(p)           # ((lo, hi) even, (lo, hi) odd): residual offsets after trim, V
    model.residual_offsets_v(p)          # (even, odd) their largest magnitudes, V (to print)
    model.sampling_instants(p, deskew_code)      # (even, odd) slicers' sampling instants, s
    model.deskew_pick(open_codes, ui_codes)      # the deskew code the logic's scan picks (rtl/, in Python)

What the model is (the specification's model paragraph; blocks.md, bench `model`):

  Signal. The slicer input against vref is the superposition of every bit's response,
      v(t) - vref = sum_n a_n c_n(t) + sum_j sum_k b_jk g_jk(t),    a_n, b_jk = +-1 (bit 1 / bit 0)
  where c_n = p_u(t - n ui)/2 and g = h_j(t - lag - k ui)/2 are halves of the one-minus-zero bit
  responses ("pulse" p_u of the parameter file for a bit in UI u; h_j for neighbour j, its pulse-width
  shaped bit formed from the file's NRZ record "xtalk" q_j, or q_j itself, below): with the
  levels of a one and of a zero symmetric about vref, v - vref = sum (bit - 1/2) p = sum a p / 2. What
  is not symmetric about vref is a threshold offset, and enters as threshold_v.
  Half-rate clock: a bit in the even UI (ck high) has the response "ui0", a bit in the odd UI "ui1";
  the even slicer decides even bits and the odd slicer odd ones, so each UI has its own cursors and
  its own eye. The two neighbours are full-rate, independent of the victim and of each other.

  Cursors. Sampling the bit of UI u at tau after its UI starts (t = u ui + tau on the file's time base),
      c_n(tau) = p_{(u+n) mod 2}(tau - n ui) / 2      bit n UIs after the decided one; c_0 the main cursor
      g_jk(tau) = h_j(u ui + tau - lag_j - k ui) / 2  neighbour j's bit k
  Every bit whose response reaches tau gives a cursor (the responses are zero before their first sample,
  at t = pulse_t0_s (0 for version 1), and settled at their end, which load_params checks; between
  samples a response is the straight line).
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

  Opening (the specification's model row; blocks.md, bench model). The lane has one deskew code for both
  slicers: the even slicer, on cke, samples at t (sample_s[code], its clock edge plus its aperture lag), the
  odd one, on cko, at t + cke_cko_s (cko's measured rising edge after cke's, the clock its slicer takes; files
  before version 3 give cke's duty, and the instant cke_duty 2 ui). The deskew line reaches
  the instants t from sample_s[0] to sample_s[63] (reach_s), more than one UI but less than two, so cke can
  sit in either UI's eye: pairing 0, the even slicer deciding the even UI's bits and the odd slicer the odd
  UI's, or pairing 1, the even slicer deciding the odd UI's bits and the odd slicer the next even UI's (the
  received stream slips one bit, which the logic's PRBS checker takes). For each pairing the open interval
  at a rate r is the widest run of instants t within the line's reach with
      BER_(UI of cke)(t) <= r  and  BER_(other UI)(t + cke_cko_s) <= r,
  each slicer at its own threshold, whichever UI it decides (lane_opening). The logic's deskew scan picks one
  code (rtl/vupe_lane_seq.sv at its reset registers: a code open when the two slicers' BERs, counted in one
  window, add up to at most SCAN_BER;
  deskew_pick, the same rule in Python, with UI_CODES from the line, ui_codes); the pairing in which that code
  is open is the one the lane trains to, and its opening, in UI, is the figure. Each pairing's opening and
  each UI's own (the widest run of its phases with BER <= r) are printed as extras; joint_interval gives one
  pairing's interval over every instant, not bounded by the line.
  Thresholds: each slicer's residual offset in mission mode after the trim found under cal lies in
  (shift - LSB, shift + LSB), shift the difference between its thresholds with cal = 0 and with cal = 1
  (version 2 files; residual_ranges_v): the trim leaves the threshold under cal within one LSB of vref, of
  either sign. With the slicer's lag per polarity the eye is not even in the threshold, so each slicer is
  taken at the worse end of its range: of the four pairs of ends, the one that narrows the pairing's opening
  most (and at each code of the scan each slicer at the worse of its two ends).

  Neighbours. Lanes of the same slice on the same forwarded clock: PRBS with the same pulse-width
  shaping as the victim at the lane's code (the bit for PW, then its complement), formed from each
  neighbour's recorded step response by superposition (neighbour_response: an approximation, a linear
  driver and channel; a version 1 file, which records neither PW nor the step, gives its NRZ records as
  they are); their UIs start within the slice's lane-to-lane skew of the victim's, LANE_SKEW_UI either
  side of their measured alignment with the victim at the drivers (the file's xtalk_centre_s at the code:
  the lag at which their UI-start edges meet the victim's; the nominal xtalk_lag_s where the file has none).
  The figure takes the worst phase there: the narrowest figure (the
  pairing the logic trains to at those lags, its worse thresholds) over the neighbours' lags on a grid of
  LAG_STEP_UI, both at one lag first, then each on its own with the other held (coordinate rounds), since
  the two lanes' skews need not be equal: each alone can only make it narrower or leave it. The phase enters only through the crosstalk cursors,
      g_jk(tau) = h_j(u ui + tau - lag_j - k ui) / 2,
  whose set repeats every UI in (tau - lag_j) (full-rate bits), so each neighbour's product spectrum is
  built once over one UI of arguments and every lag on the phase grid is a shift of it.

  Lag per polarity (optional, the file's slicer_lag_rise_s and slicer_lag_fall_s or polarity_lags_s):
  the slicer decides a rising input at its instant plus d_rise and a falling one plus d_fall (d = that
  polarity's lag minus slicer_lag_s, which sample_s holds). At an eye's left half a one is lost to a
  rising crossing not yet made and a zero to a falling one, at its right half the other way round, so
  P(0 | 1) is read d_rise later on the left and d_fall later on the right, P(1 | 0) the opposite: with
  d_rise > d_fall both edges close, the opening by d_rise - d_fall (StatEye._jittered).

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
# The neighbours' phase: lanes of one slice on one forwarded clock, their edges within the slice's stated
# lane-to-lane skew of the victim's (+-0.25 UI, the project's description); the opening is the worst over
# that range, searched on a grid of LAG_STEP_UI (0.02 UI = 10 ps at 2 Gb/s; on the tt block runs of
# 2026-12-19, codes 9 and 10, the figure at 0.04 and at 0.01 UI was the same to 0.0001 UI, and a full grid of
# both neighbours' lags apart found none narrower than both at one lag; scratch runs)
LANE_SKEW_UI = 0.25      # +- UI about the neighbours' alignment (xtalk_centre_s, else the nominal xtalk_lag_s)
LAG_STEP_UI = 0.02       # UI, a multiple of the phase grid (ui / PHASES_PER_UI)
LAG_ROUNDS = 3           # coordinate rounds of the independent search after the same-lag scan, at most
LAG_NEAR = 3             # each round tries each neighbour's lag within this many grid steps of its last
PARAMS_VERSION = 3       # the newest parameter-file version this model reads (check_params: what each needs)
# The logic's deskew scan, which decides the pairing the lane trains to (rtl/vupe_lane_seq.sv, its registers at
# their reset values in rtl/vupe_link_pkg.sv and vupe_link_regs.sv): M = 2^DsLog2Reset = 64 words a code, a code
# open when its count of checker errors is 0 (open_max's reset value). The count is one window over both
# slicers' bits (the checker's errors of each 16-bit word, 8 bits a slicer): the model calls a code open when
# the two slicers' BERs there add up to at most ln 2 / (8 M), at which the window's 8 M decisions of each
# slicer hold no error with probability 1/2 (the scan's edge rate, as vupe/train.py takes it).
SCAN_WORDS = 64          # words a deskew code in the scan, M
SCAN_BER = math.log(2) / (8 * SCAN_WORDS)
PAIRINGS = {0: "cke on the even UI", 1: "cke on the odd UI"}   # the slicer on cke decides that UI's bits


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


def _settled(r, ui_steps, where, start=True):
    """A response must start from rest and end settled: |r| at its first sample (t = 0, the model takes
    it as zero before) and over its last UI within SETTLED * max |r| (start=False: the end alone)."""
    peak = float(np.max(np.abs(r)))
    if peak == 0:
        raise ValueError(f"{where}: all zero")
    tail = float(np.max(np.abs(r[-ui_steps:])))
    if tail > SETTLED * peak:
        raise ValueError(f"{where}: not settled at its end ({tail:.3g} V in its last UI against a peak "
                         f"of {peak:.3g} V): a truncated response")
    if start and abs(float(r[0])) > SETTLED * peak:
        raise ValueError(f"{where}: does not start from rest ({float(r[0]):.3g} V at t = 0 against a peak "
                         f"of {peak:.3g} V): the response began before its record")


def _slicer_pair(d, key, where):
    """d[key] as {"even": V, "odd": V}, each a finite threshold within +-50 mV of vref; ValueError if not."""
    x = d.get(key)
    if not isinstance(x, dict) or set(x) != {"even", "odd"}:
        raise ValueError(f"{where}: {key!r} must hold exactly 'even' and 'odd'")
    return {s: _number(x, s, f"{where}: {key}", -0.05, 0.05) for s in ("even", "odd")}


def check_params(d: dict, where: str = "params") -> dict:
    """Validate a parsed parameter file (the contract's keys, SI units) and return it with every
    response as a float64 array and "pulse" keyed by int code. ValueError on any missing, empty or
    garbled field: a key missing, a number not finite or out of its range, a response that is not a
    list of finite numbers, responses of one kind of unequal length, shorter than 4 UI, not settled over
    their last UI or (version 2) not at rest at their first sample (both within SETTLED of the peak),
    "sample_s" not 64 values, a pulse code outside 0..15 or without both "ui0" and "ui1".

    Versions ("params_version"; a file without the key is version 1, as every file written before it):
      1  the keys above; one slicer threshold (offset_v) for calibration and mission mode alike, the
         neighbours' records NRZ bits with no pulse width known: the figure (eye_opening_ui) needs 2.
      2  also, every one required:
           pw_s              {code: s} for every pulse code: the width of a bit's own part of its UI
                             (then its complement) at the transmitter's driver input, PW of that code
                             (the pulse decks' own transmitter run), in (0, ui_s]: ui_s for a code whose
                             complement never reaches the driver's input (the bit for the whole UI, NRZ)
           xtalk_step        {"n1": [V], "n2": [V]}: each neighbour's step response at the victim's
                             slicer input, half of a rising minus a falling step of its driver (the
                             crosstalk deck), every dt_s from the step's UI start, at rest at t = 0 and
                             settled to its last value over its last UI, at least 4 UI, both alike long
                             (the pulse-width-shaped neighbours are formed from it: neighbour_response)
           pulse_t0_s        s, -ui..0: the pulse records' first sample after their bit's UI start
           offset_cal_v      {"even": V, "odd": V}: each slicer's threshold against vref at trim code 16
                             with cal = 1 (both inputs on vref through the input switch), what the
                             calibration trims
           offset_mission_v  {"even": V, "odd": V}: the same with cal = 0 (input from the pad), where the
                             lane decides
         and every response must start from rest (|r(0)| <= SETTLED of its peak; version 1 files are
         checked at their end only, as they were written).
      3  also "cke_cko_s", s in (0, 2 ui_s): cko's measured rising edge after cke's at the slicers' clock
         pins (the forwarded-clock lane's deck), the odd slicer's sampling instant after the even one's;
         "offset_sigma_v" is no longer required (an offset spread is the logic bench's stimulus, not a
         figure of the block runs). Versions 1 and 2 place cko's edge at cke's duty, cke_duty 2 ui_s.
      any  optionally "slicer_lag_rise_s" and "slicer_lag_fall_s", both or neither: the slicer's aperture
           lag for a rising and for a falling input step (StatEye: a lag per polarity).
    Every version's p["cke_cko_s"] is the odd slicer's instant after the even one's, s (cke_duty 2 ui_s
    before version 3)."""
    if not isinstance(d, dict):
        raise ValueError(f"{where}: not a JSON object")
    p = {}
    version = d.get("params_version", 1)
    if isinstance(version, bool) or not isinstance(version, int) or not 1 <= version <= PARAMS_VERSION:
        raise ValueError(f"{where}: params_version {version!r} is not 1..{PARAMS_VERSION}")
    p["params_version"] = version
    for key in ("corner", "provenance"):
        if not isinstance(d.get(key), str) or not d[key].strip():
            raise ValueError(f"{where}: {key!r} missing or empty")
        p[key] = d[key]
    p["vdd"] = _number(d, "vdd", where, 0.0, low_open=True)
    p["ui_s"] = _number(d, "ui_s", where, 0.0, low_open=True)
    p["dt_s"] = _number(d, "dt_s", where, 0.0, p["ui_s"] / 10, low_open=True)   # >= 10 samples a UI
    p["xtalk_lag_s"] = _number(d, "xtalk_lag_s", where)
    # optional: the lag at which the neighbours' UI-start edges meet the victim's at the drivers, {code: s},
    # the centre of the lane-to-lane skew searched (StatEye); without it the skew is centred on xtalk_lag_s
    if "xtalk_centre_s" in d:
        xc = d["xtalk_centre_s"]
        if not isinstance(xc, dict) or not xc:
            raise ValueError(f"{where}: 'xtalk_centre_s' must be a non-empty object {{code: s}}")
        p["xtalk_centre_s"] = {}
        for c in xc:
            if not (isinstance(c, str) and c.isdigit() and int(c) in PW_CODES):
                raise ValueError(f"{where}: xtalk_centre_s code {c!r} is not 0..15")
            p["xtalk_centre_s"][int(c)] = _number(xc, c, f"{where}: xtalk_centre_s", p["xtalk_lag_s"] - p["ui_s"] / 2,
                                                  p["xtalk_lag_s"] + p["ui_s"] / 2)
    p["cke_duty"] = _number(d, "cke_duty", where, 0.0, 1.0, low_open=True)
    p["trim_lsb_v"] = _number(d, "trim_lsb_v", where, 0.0, low_open=True)
    p["trim_min_v"] = _number(d, "trim_min_v", where)
    p["trim_max_v"] = _number(d, "trim_max_v", where)
    if version < 3 or "offset_sigma_v" in d:
        p["offset_sigma_v"] = _number(d, "offset_sigma_v", where, 0.0)
    # the odd slicer's instant after the even one's: cko's measured rising edge after cke's (version 3), cke's
    # duty before it
    if version >= 3:
        p["cke_cko_s"] = _number(d, "cke_cko_s", where, 0.0, 2 * p["ui_s"], low_open=True)
        if not p["cke_cko_s"] < 2 * p["ui_s"]:
            raise ValueError(f"{where}: cke_cko_s = {p['cke_cko_s']!r} must be below 2 ui_s")
    else:
        p["cke_cko_s"] = p["cke_duty"] * 2 * p["ui_s"]
    p["noise_sigma_v"] = _number(d, "noise_sigma_v", where, 0.0)
    # the slicer's own threshold at trim code 16 against vref (no mismatch), V, and its aperture lag: the
    # instant it decides on, after its clock's vdd/2 crossing, s (sample_s already holds it)
    p["offset_v"] = _number(d, "offset_v", where, -0.05, 0.05)
    p["slicer_lag_s"] = _number(d, "slicer_lag_s", where, -p["ui_s"], p["ui_s"])
    lags = [k for k in ("slicer_lag_rise_s", "slicer_lag_fall_s") if k in d]
    if len(lags) == 1:
        raise ValueError(f"{where}: {lags[0]!r} without its other polarity: give both or neither")
    for k in lags:
        p[k] = _number(d, k, where, -p["ui_s"], p["ui_s"])
    # the pulse records' first sample after their bit's UI start, s: 0 in version 1; version 2 may start
    # them earlier, so that a bit's effect before its UI (an odd-UI bit's, at tt) is held
    p["pulse_t0_s"] = _number(d, "pulse_t0_s", where, -p["ui_s"], 0.0) if version >= 2 else 0.0
    if version >= 2:
        p["offset_cal_v"] = _slicer_pair(d, "offset_cal_v", where)
        p["offset_mission_v"] = _slicer_pair(d, "offset_mission_v", where)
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
    if "xtalk_centre_s" in p and set(p["xtalk_centre_s"]) != set(p["pulse"]):
        raise ValueError(f"{where}: 'xtalk_centre_s' must hold exactly the pulse codes {sorted(p['pulse'])}")
    if version >= 2:
        pw = d.get("pw_s")
        if not isinstance(pw, dict) or set(pw) != {str(c) for c in p["pulse"]}:
            raise ValueError(f"{where}: 'pw_s' must hold exactly the pulse codes "
                             f"{sorted(p['pulse'])} (as strings)")
        p["pw_s"] = {int(c): _number(pw, c, f"{where}: pw_s", 0.0, p["ui_s"], low_open=True) for c in pw}
        xs = d.get("xtalk_step")
        if not isinstance(xs, dict) or set(xs) != {"n1", "n2"}:
            raise ValueError(f"{where}: 'xtalk_step' must hold exactly 'n1' and 'n2'")
        p["xtalk_step"] = {j: _series(xs[j], f"{where}: xtalk_step {j}") for j in ("n1", "n2")}
        if len({r.size for r in p["xtalk_step"].values()}) != 1 or p["xtalk_step"]["n1"].size < 4 * ui_steps:
            raise ValueError(f"{where}: xtalk_step responses of unequal length or shorter than 4 UI")
        for j, r in p["xtalk_step"].items():
            _step_settled(r, ui_steps, f"{where}: xtalk_step {j}")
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
            _settled(r, ui_steps, f"{where}: pulse {code} {u}", start=version >= 2)
            if np.max(r) <= 0:
                raise ValueError(f"{where}: pulse {code} {u} never rises above vref (one minus zero)")
    for j, r in p["xtalk"].items():
        _settled(r, ui_steps, f"{where}: xtalk {j}", start=version >= 2)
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


def _response(r, dt, times, t0=0.0):
    """r (sampled every dt from t = t0) at the given times, straight lines between samples; 0 before
    t0 (causal) and after its end (settled)."""
    return np.interp(times, t0 + np.arange(r.size) * dt, r, left=0.0, right=0.0)


def lag_pair(lags_s) -> tuple:
    """The neighbours' lags (n1, n2), s, from a number (both) or a pair; ValueError for anything else or a
    lag that is not finite."""
    pair = (lags_s, lags_s) if np.ndim(lags_s) == 0 else tuple(lags_s)
    if len(pair) != 2 or not all(math.isfinite(float(x)) for x in pair):
        raise ValueError(f"lags_s = {lags_s!r} must be a number or two (n1, n2), s")
    return float(pair[0]), float(pair[1])


def neighbour_response(p, j, pw_code):
    """Neighbour j's bit response with the lane's pulse-width shaping at pw_code, V: the bit for PW of
    the UI, then its complement (an edge in most UIs), formed by superposition from the neighbour's step
    response S_j (the file's "xtalk_step", version 2: half of a rising minus a falling step of the
    neighbour's bench driver, the victim quiet). In units of the one-minus-zero swing a shaped bit is
    u(t) - 2 u(t - pw) + u(t - ui), so
        h(t) = S(t) - 2 S(t - pw) + S(t - ui)                                          V
    with S = 0 before its record and at its last value after it (settled, which load_params checks),
    sampled every dt_s from 0 for the length of the record plus one UI, and held to a record's check
    (settled over its last UI). pw = pw_s[pw_code], the width at the transmitter's driver input; pw = ui
    (no complement reaches the driver's input) gives the NRZ bit S(t) - S(t - ui).
    An approximation, stated wherever it is used: a linear driver and channel (the neighbour's own
    vupe_txdrv edges at 0, pw and ui taken as the bench driver's step, shifted), one width for a one and
    for a zero. The NRZ bit record q = S(t) - S(t - ui) would give S = sum_k q(t - k ui) too, but that
    sum gathers every record's small errors (on the tt block runs of 2026-12-19 the UI-spaced sums of
    the 6 UI records still vary by 2.6 mV over a UI: the shaped bit's last UI at 2.7 % of its peak), so
    the step is recorded. Needs a version 2 file (pw_s, xtalk_step)."""
    if "pw_s" not in p or "xtalk_step" not in p:
        raise ValueError(f"pulse-width-shaped neighbours need pw_s and xtalk_step (params version 2); this file "
                         f"is version {p.get('params_version', 1)}: regenerate it")
    if int(pw_code) not in p["pw_s"]:
        raise ValueError(f"pw_s has no code {pw_code!r}")
    s, dt, ui = p["xtalk_step"][j], p["dt_s"], p["ui_s"]
    pw = p["pw_s"][int(pw_code)]
    ui_steps = int(round(ui / dt))
    t = np.arange(s.size + ui_steps) * dt                    # s

    def step(x):                                             # S(x): 0 before, its last value after, V
        return np.interp(x, np.arange(s.size) * dt, s, left=0.0, right=float(s[-1]))

    h = step(t) - 2 * step(t - pw) + step(t - ui)            # V
    _settled(h, ui_steps, f"neighbour {j} shaped at pulse-width code {pw_code} (pw {pw * 1e12:.1f} ps)",
             start=False)
    return h


def _step_settled(r, ui_steps, where):
    """A step response must start from rest (|r(0)| <= SETTLED of its largest |r|) and end settled: over its
    last UI within SETTLED of that of its last value."""
    peak = float(np.max(np.abs(r)))
    if peak == 0:
        raise ValueError(f"{where}: all zero")
    if abs(float(r[0])) > SETTLED * peak:
        raise ValueError(f"{where}: does not start from rest ({float(r[0]):.3g} V at t = 0 against {peak:.3g} V)")
    wander = float(np.max(np.abs(r[-ui_steps:] - r[-1])))
    if wander > SETTLED * peak:
        raise ValueError(f"{where}: not settled at its end ({wander:.3g} V about its last value in its last UI "
                         f"against {peak:.3g} V): a truncated step")


class StatEye:
    """The statistical eye of one pulse-width code at one corner (module docstring: the equations).

    On construction: each UI's victim cursors and each neighbour's cursors (their product spectra:
    the victim's at every phase of a 2 ui window centred on the UI's pulse peak, a neighbour's at every
    phase of one UI, since its bits are full-rate, the set of its cursors repeats every UI); then, unless
    lags_s is given, the neighbours' worst phase for the lane's figure (_worst_shifts: lane_opening at each
    lag pair tried, the slicers' thresholds search_thresholds_v); then both UIs' amplitude distributions at
    those lags (2 x 1000 phases x M voltage bins in single precision, about 16 MB for M = 2048; the
    spectra, about 32 MB then, are dropped once the distributions are built).
    ber(), opening_ui(), joint_interval(), lane_opening() and centre_s() then cost a convolution over the
    phases.

    Options: xtalk=False leaves the neighbours out; neighbours "pw" (pulse-width shaped at this code,
    neighbour_response; the default for a version 2 file) or "nrz" (the file's records as they are; the
    only choice for a version 1 file, which records no pulse width); lags_s a number (both neighbours) or
    a pair (n1, n2), s on the file's time base, taken to the phase grid, else the worst phase;
    polarity_lags_s (rise, fall): the slicer's aperture lag for a rising and for a falling input step, s
    (default the file's slicer_lag_rise_s and slicer_lag_fall_s when it has them, else one lag);
    search_thresholds_v: the slicers' thresholds the worst-phase search judges the figure at, each slicer's
    candidates ((even...), (odd...)), a pair or one number (default the ends of residual_ranges_v).
    """

    def __init__(self, p, pw_code, rj_data_s=4e-12, rj_clock_s=4e-12, dj_pp_s=20e-12, xtalk=True,
                 neighbours=None, lags_s=None, polarity_lags_s=None, search_thresholds_v=None):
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
        version = p.get("params_version", 1)
        if neighbours is None:
            neighbours = "pw" if version >= 2 else "nrz"
        if neighbours not in ("pw", "nrz"):
            raise ValueError(f"neighbours must be 'pw' or 'nrz', got {neighbours!r}")
        self.neighbours = neighbours
        if polarity_lags_s is None and "slicer_lag_rise_s" in p:
            polarity_lags_s = (p["slicer_lag_rise_s"], p["slicer_lag_fall_s"])
        if polarity_lags_s is None:
            self.polarity_lags_s = None
            self._d_rise = self._d_fall = 0.0
        else:
            rise, fall = (float(x) for x in polarity_lags_s)
            if not (math.isfinite(rise) and math.isfinite(fall)):
                raise ValueError(f"polarity_lags_s = {polarity_lags_s!r} must be two finite numbers, s")
            self.polarity_lags_s = (rise, fall)
            # the sampling instants (sample_s) hold slicer_lag_s: each polarity decides this much after
            self._d_rise, self._d_fall = rise - p["slicer_lag_s"], fall - p["slicer_lag_s"]
        self.lag0_s = float(p["xtalk_lag_s"])               # the file's nominal neighbour lag, s: the records' base
        # the centre of the lane-to-lane skew searched: the neighbours' measured alignment at this code where the
        # file gives it (xtalk_centre_s), else the nominal lag; in phase steps from lag0, on the phase grid
        centre = p.get("xtalk_centre_s", {}).get(pw_code, self.lag0_s)
        self.skew_centre_steps = int(round((centre - self.lag0_s) / self.step_s))
        self.skew_centre_s = self.lag0_s + self.skew_centre_steps * self.step_s
        self._q = {}
        if self.xtalk:
            self._q = {j: (neighbour_response(p, j, self.pw_code) if neighbours == "pw" else p["xtalk"][j])
                       for j in ("n1", "n2")}
        self._tab = [self._tables(u) for u in (0, 1)]
        self.lag_scan = []                                  # (lag n1 s, lag n2 s, joint opening UI)
        if not self.xtalk:
            shifts = (0, 0)
        elif lags_s is None:
            shifts = self._worst_shifts(search_thresholds_v)
        else:
            shifts = tuple(int(round((x - self.lag0_s) / self.step_s)) for x in lag_pair(lags_s))
        self.shifts = shifts
        self.lags_s = tuple(self.lag0_s + d * self.step_s for d in shifts) if self.xtalk else None
        self._half = [self._build(u, shifts) for u in (0, 1)]
        for t in self._tab:                                 # the spectra serve the search and _build only
            t["spectra"] = None

    # -- cursors ------------------------------------------------------------------------------------

    def _victim(self, u, tau):
        """Main cursor c_0(tau) and the other victim cursors at the phases tau (s after the start of the
        decided bit's UI, u the UI): (c0, victim (n, len(tau)), n indices)."""
        ui, dt = self.ui_s, self.p["dt_s"]
        pulses = self.p["pulse"][self.pw_code]
        t0 = self.p.get("pulse_t0_s", 0.0)                  # the records' first sample, s
        length = t0 + pulses["ui0"].size * dt               # response end, s
        # c_n(tau) = p_{(u+n) mod 2}(tau - n ui) / 2, for every n with tau - n ui inside the response
        n_all = np.arange(int(math.floor((tau[0] - length) / ui)), int(math.ceil((tau[-1] - t0) / ui)) + 1)
        rows = {int(n): _response(pulses[f"ui{(u + n) % 2}"], dt, tau - n * ui, t0) / 2 for n in n_all}
        c0 = rows.pop(0)
        ns = np.array(sorted(rows), dtype=int)
        victim = np.array([rows[n] for n in ns]).reshape(len(ns), tau.size)
        return c0, victim, ns

    def _neighbour(self, j, s):
        """Neighbour j's cursors at the arguments s (s = u ui + tau - lag, one UI of them): every bit k of
        its full-rate stream, g_jk = h_j(s - k ui) / 2, as rows (one a bit)."""
        q, dt, ui = self._q[j], self.p["dt_s"], self.ui_s
        length = q.size * dt
        ks = np.arange(int(math.floor((s[0] - length) / ui)), int(math.ceil(s[-1] / ui)) + 1)
        return np.array([_response(q, dt, s - k * ui) / 2 for k in ks]).reshape(len(ks), s.size)

    def _cursor_matrix(self, u, tau, shifts=None):
        """(c0, victim, n indices, crosstalk (m, len(tau))) at the phases tau, the neighbours at the
        eye's lags (or lag0 + shifts phase steps)."""
        c0, victim, ns = self._victim(u, tau)
        xt = []
        if self.xtalk:
            shifts = self.shifts if shifts is None else shifts
            for j, d in zip(("n1", "n2"), shifts):
                # g_jk(tau) = h_j(u ui + tau - lag - k ui) / 2
                xt.append(self._neighbour(j, u * self.ui_s + tau - self.lag0_s - d * self.step_s))
        xt = np.concatenate(xt) if xt else np.zeros((0, tau.size))
        return c0, victim, ns, xt

    def cursors(self, t_s, ui):
        """The cursors when the slicer of UI ui samples at t_s (the file's time base, mod 2 ui_s):
        (c0, n, c_n, g) with c0 the main cursor, c_n the victim's cursor of the bit n UIs after the
        decided one (n != 0), g the crosstalk cursors (n1's then n2's) at the eye's lags. Halves of the
        bit responses: the slicer input is sum a_n c_n + sum b g with a, b = +-1."""
        tau = np.array([self._tau_of(t_s, ui)])
        c0, victim, ns, xt = self._cursor_matrix(ui, tau)
        return float(c0[0]), ns, victim[:, 0], xt[:, 0]

    def _tau_of(self, t_s, u):
        """Phase after the decided bit's UI start, in the window [pk - ui, pk + ui) of UI u."""
        lo = self._window_start(u)
        return np.mod(np.asarray(t_s, dtype=float) - u * self.ui_s - lo, 2 * self.ui_s) + lo

    def _window_start(self, u):
        r = self.p["pulse"][self.pw_code][f"ui{u}"]
        t0 = self.p.get("pulse_t0_s", 0.0)
        return t0 + float(np.argmax(r)) * self.p["dt_s"] - self.ui_s   # pulse peak - ui, s

    # -- amplitude distribution ---------------------------------------------------------------------

    def _tables(self, u):
        """UI u's cursors as product spectra on one voltage grid, for any neighbour lag on the phase grid:
        the victim's V(tau_i) at the 2 PHASES_PER_UI phases tau_i, and each neighbour's N_j(s_m) at the
        PHASES_PER_UI arguments s_m = u ui + tau_0 - lag0 + m step (one UI): a neighbour lagging lag0 +
        d step is N_j(s_((i - d) mod P)) at phase i. Cursors under CURSOR_FLOOR of the main cursor's peak
        (over the window) are left out of the spectra; their magnitudes sum to the slack."""
        P = PHASES_PER_UI
        tau = self._window_start(u) + self.step_s * np.arange(2 * P)
        c0, victim, _ = self._victim(u, tau)
        peak = float(np.max(np.abs(c0)))
        groups = {"victim": victim}
        if self.xtalk:
            s = u * self.ui_s + tau[0] - self.lag0_s + self.step_s * np.arange(P)
            for j in ("n1", "n2"):
                groups[j] = self._neighbour(j, s)
        kept, slack, span = {}, {}, 0.0
        for g, rows in groups.items():
            small = np.max(np.abs(rows), axis=1) < CURSOR_FLOOR * peak if rows.size else np.zeros(0, bool)
            slack[g] = np.sum(np.abs(rows[small]), axis=0) if rows.size else np.zeros(rows.shape[1])
            kept[g] = np.abs(rows[~small])                   # two-point +-c: only |c| matters, V
            span += float(np.max(np.sum(kept[g], axis=0))) if kept[g].size else 0.0   # max |X|, V
        n_kept = sum(len(k) for k in kept.values())
        # dv: BINS_PER_CURSOR bins under the main cursor's peak; M bins hold +-(span + one bin a cursor),
        # span the largest |X| at any phase and any lags
        dv = peak / BINS_PER_CURSOR
        need = lambda dv: 2 * (span + (n_kept + 2) * dv) / dv   # noqa: E731
        if need(dv) > MAX_BINS:
            dv = 2 * span / (MAX_BINS - 2 * (n_kept + 2))
        m = int(2 ** math.ceil(math.log2(max(need(dv), 64))))
        k = np.arange(m // 2 + 1, dtype=np.int64)
        cos_table = np.cos(2 * np.pi / m * np.arange(m))      # cos(2 pi i / m): exact arguments
        spectra = {}
        for g, rows in kept.items():
            n_ph = rows.shape[1] if rows.ndim == 2 and rows.size else groups[g].shape[1]
            spec = np.ones((n_ph, k.size))
            for c in rows:
                if not c.any():
                    continue                                 # a cursor of 0 here: its factor is 1
                a = np.floor(c / dv)                         # |c| = (a + f) dv
                f = (c / dv - a)[:, None]
                ak = a.astype(np.int64)[:, None] * k         # w a dv = 2 pi a k / m
                # DFT of the binned two-point distribution: (1 - f) cos(w a dv) + f cos(w (a + 1) dv)
                spec *= (1 - f) * cos_table[ak & (m - 1)] + f * cos_table[(ak + k) & (m - 1)]
            spectra[g] = spec
        # the eye's middle for the polarity split (_jittered): the middle of the run of phases about the
        # main cursor's peak where it is above half that peak (the pulse's 50 % width)
        above = c0 >= peak / 2
        i_pk = int(np.argmax(np.abs(c0)))
        lo, hi = i_pk, i_pk
        while lo > 0 and above[lo - 1]:
            lo -= 1
        while hi < above.size - 1 and above[hi + 1]:
            hi += 1
        return dict(tau=tau, c0=c0, spectra=spectra, slack=slack, dv=dv, m=m, x0=-(m // 2 + 0.5) * dv,
                    split=(lo + hi + 1) // 2)

    def _cdf_rows(self, u, shifts, rows):
        """F(x) = P(X < x) on the voltage grid's bin edges at the phases `rows` of UI u, the neighbours at
        lag0 + shifts phase steps, and the slack there: (cdf (len(rows), m + 1), slack)."""
        t = self._tab[u]
        P = PHASES_PER_UI
        spec = t["spectra"]["victim"][rows].copy()
        slack = t["slack"]["victim"][rows].copy()
        if self.xtalk:
            for j, d in zip(("n1", "n2"), shifts):
                idx = (rows - d) % P
                spec *= t["spectra"][j][idx]
                slack += t["slack"][j][idx]
        raw = np.fft.irfft(spec, n=t["m"], axis=1)          # bin j at j dv (j < m/2), (j - m) dv above
        half = t["m"] // 2
        cdf = np.empty((rows.size, t["m"] + 1))
        cdf[:, 0] = 0.0
        cdf[:, 1:half + 1] = raw[:, half:]                   # bins -m/2 .. -1, then 0 .. m/2 - 1
        cdf[:, half + 1:] = raw[:, :half]
        np.maximum(cdf, 0.0, out=cdf)                        # round-off below 0 is 0
        np.cumsum(cdf, axis=1, out=cdf)                      # F at the bin edges (j - m/2 + 1/2) dv
        return cdf, slack

    def _build(self, u, shifts):
        """Distribution of X at every phase of UI u at the given lags: F on the voltage grid's bin edges.
        F is kept in single precision (half the memory; 6e-8 of each value, and F is only ever read in its
        lower tail or where the BER is large, never as 1 - F)."""
        t = self._tab[u]
        n = t["tau"].size
        cdf = np.empty((n, t["m"] + 1), dtype=np.float32)
        slack = np.empty(n)
        for rows in np.array_split(np.arange(n), max(1, n // 200)):
            cdf[rows], slack[rows] = self._cdf_rows(u, shifts, rows)
        return dict(tau=t["tau"], c0=t["c0"], slack=slack, cdf=cdf, dv=t["dv"], x0=t["x0"])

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

    def _misses(self, h, vt):
        """P(0 | 1) = F(vt - c0 + s) and P(1 | 0) = F(-vt - c0 + s) at each phase of h, jitter off."""
        return self._cdf(h, vt - h["c0"] + h["slack"]), self._cdf(h, -vt - h["c0"] + h["slack"])

    def _jittered(self, miss_one, miss_zero, bit, tau, split):
        """BER(tau) from the jitter-off misses: each polarity at its own instant (a lag per polarity),
        then the jitter.
          Polarity: at the eye's left half (tau before `split`, the middle of the main cursor's 50 %
          width) a one is
          lost to a rising crossing not yet made and a zero to a falling one, at its right half a one to
          a falling crossing already made and a zero to a rising one; the slicer decides a rising input
          at its instant + d_rise and a falling one at + d_fall (d = that polarity's lag - slicer_lag_s,
          which the instants hold), so
              P(0 | 1)(tau) = P_0(0 | 1)(tau + d_rise) left, (tau + d_fall) right
              P(1 | 0)(tau) = P_0(1 | 0)(tau + d_fall) left, (tau + d_rise) right
          (exact at the edges, where one crossing decides; where the halves meet the rate is far below
          any rate asked of it). With d_rise > d_fall both edges close by their difference.
          Jitter: BER(tau) = sum_i BER_0(tau_i) w(tau - tau_i); beyond the window BER_0 holds its end
          values (module docstring)."""
        if self._d_rise or self._d_fall:
            left = np.arange(tau.size) < split
            at = lambda f, d: np.interp(tau + d, tau, f)       # noqa: E731  (straight lines, ends held)
            miss_one = np.where(left, at(miss_one, self._d_rise), at(miss_one, self._d_fall))
            miss_zero = np.where(left, at(miss_zero, self._d_fall), at(miss_zero, self._d_rise))
        ber0 = {None: (miss_one + miss_zero) / 2, 1: miss_one, 0: miss_zero}[bit]
        n = self._w.size // 2
        padded = np.concatenate([np.full(n, ber0[0]), ber0, np.full(n, ber0[-1])])
        return np.convolve(padded, self._w, mode="valid")

    def _curve(self, u, threshold_v, bit=None):
        """BER(tau) of UI u on its phase grid, jitter included (module docstring)."""
        h = self._half[u]
        miss_one, miss_zero = self._misses(h, float(threshold_v))
        return self._jittered(miss_one, miss_zero, bit, h["tau"], self._tab[u]["split"])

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

    @staticmethod
    def _widest_run(x, lb):
        """(left, right) of the widest run of x (a rising grid) with lb <= 0, edges where lb crosses 0 on the
        straight line between a closed and an open point, or at the grid's end; None if none is open."""
        is_open = lb <= 0
        if not np.any(is_open):
            return None
        edges = np.diff(np.concatenate([[0], is_open.astype(int), [0]]))
        starts, stops = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1   # runs [a, b]
        lefts, rights = [], []
        for a, b in zip(starts, stops):
            left = x[a] if a == 0 else x[a - 1] + (x[a] - x[a - 1]) * lb[a - 1] / (lb[a - 1] - lb[a])
            right = x[b] if b == x.size - 1 else x[b] + (x[b + 1] - x[b]) * lb[b] / (lb[b] - lb[b + 1])
            lefts.append(left)
            rights.append(right)
        i = int(np.argmax(np.array(rights) - np.array(lefts)))   # the widest (a tie: the earliest)
        return float(lefts[i]), float(rights[i])

    def open_interval(self, ui, ber=BER_TARGET, threshold_v=0.0):
        """(t_left, t_right) of UI ui's widest run of phases with BER <= ber, on the file's time base
        (t_left in [0, 2 ui_s)), edges where log BER crosses log ber; None if no phase is open."""
        if not 0 < ber < 0.5:
            raise ValueError(f"ber must be in (0, 0.5), got {ber!r}")
        h = self._half[ui]
        lb = np.log(np.maximum(self._curve(ui, threshold_v), 1e-300)) - math.log(ber)  # <= 0: open
        run = self._widest_run(h["tau"], lb)
        if run is None:
            return None
        t_left = float(np.mod(run[0] + ui * self.ui_s, 2 * self.ui_s))
        return t_left, t_left + (run[1] - run[0])

    def width_ui(self, ui, ber=BER_TARGET, threshold_v=0.0):
        """Horizontal opening of UI ui on its own at that rate, UI (0 if closed)."""
        iv = self.open_interval(ui, ber, threshold_v)
        return 0.0 if iv is None else (iv[1] - iv[0]) / self.ui_s

    def opening_ui(self, ber=BER_TARGET, threshold_v=0.0):
        """The worse of the two UIs' own openings at that rate, UI (each slicer on its own instant; the
        lane's figure is joint_opening_ui)."""
        return min(self.width_ui(0, ber, threshold_v), self.width_ui(1, ber, threshold_v))

    def _log_ber_at(self, curve, u, t_s):
        """log BER of UI u's curve (on its phase grid) at the instants t_s (the file's time base, mod 2 ui_s),
        a straight line between grid phases."""
        return np.interp(self._tau_of(t_s, u), self._tab[u]["tau"], np.log(np.maximum(curve, 1e-300)))

    def _joint_lb(self, curves, ber, odd_s, pairing=0):
        """log BER - log ber of the worse slicer at each cke instant on the grid of the UI that cke's slicer
        decides (pairing 0: the even UI, 1: the odd UI), the file's time base: the slicer on cke at t, the one
        on cko at t + odd_s, deciding the other UI. curves: {UI: BER curve of that UI at the threshold of
        the slicer that decides it}."""
        uc, uo = pairing, 1 - pairing
        t = uc * self.ui_s + self._tab[uc]["tau"]            # cke instants, s (UI u starts at u ui)
        log_c = np.log(np.maximum(curves[uc], 1e-300))
        log_o = self._log_ber_at(curves[uo], uo, t + odd_s)
        return t, np.maximum(log_c, log_o) - math.log(ber)

    def joint_interval(self, ber=BER_TARGET, thresholds_v=(0.0, 0.0), duty=None, pairing=0):
        """The lane's open interval at that rate over every instant (not bounded by the deskew line; the
        figure's is lane_opening): (t_left, t_right), s on the file's time base (t_left in [0, 2 ui_s)), the
        widest run of cke instants t at which both slicers reach ber, the one on cke (the even slicer)
        sampling at t with its threshold thresholds_v[0], the one on cko (the odd slicer) at t + cke_cko_s
        (the file's; duty, if given, places it at duty 2 ui_s instead) with thresholds_v[1]; pairing 0: the
        even slicer decides the even UI's bits, 1: the odd UI's (and the odd slicer the even UI's). None if
        closed."""
        if not 0 < ber < 0.5:
            raise ValueError(f"ber must be in (0, 0.5), got {ber!r}")
        if pairing not in (0, 1):
            raise ValueError(f"pairing must be 0 or 1, got {pairing!r}")
        odd_s = self.p["cke_cko_s"] if duty is None else float(duty) * 2 * self.ui_s
        curves = {pairing: self._curve(pairing, thresholds_v[0]),
                  1 - pairing: self._curve(1 - pairing, thresholds_v[1])}
        t, lb = self._joint_lb(curves, ber, odd_s, pairing)
        run = self._widest_run(t, lb)
        if run is None:
            return None
        t_left = float(np.mod(run[0], 2 * self.ui_s))
        return t_left, t_left + (run[1] - run[0])

    def joint_opening_ui(self, ber=BER_TARGET, thresholds_v=(0.0, 0.0), duty=None, pairing=0):
        """The lane's opening at that rate over every instant, UI: the width of joint_interval (0 if closed)."""
        iv = self.joint_interval(ber, thresholds_v, duty, pairing)
        return 0.0 if iv is None else (iv[1] - iv[0]) / self.ui_s

    # -- the lane's figure: the deskew line's instants, both pairings, the pairing the logic trains to ------

    def reach_s(self):
        """The cke instants the deskew line reaches, s on the file's time base: a grid from sample_s[0] to
        sample_s[63] (both ends held) no coarser than the phase grid."""
        s0, s1 = float(self.p["sample_s"][0]), float(self.p["sample_s"][N_DESKEW - 1])
        return np.linspace(s0, s1, max(2, int(math.ceil((s1 - s0) / self.step_s)) + 1))

    def _lane(self, curves, cands, ber):
        """The lane's figure from BER curves {(UI, threshold): curve on that UI's grid} that hold every UI at
        every candidate threshold of both slicers (cands: ((even...), (odd...))): lane_opening's dict."""
        duty_s = self.p["cke_cko_s"]                          # the odd slicer's instant after the even one's
        x = self.reach_s()
        s = np.asarray(self.p["sample_s"], dtype=float)
        log_r, log_scan = math.log(ber), math.log(SCAN_BER)
        per, open_at = {}, {}
        for q in (0, 1):
            uc, uo = q, 1 - q                                  # the UIs the even (cke) and odd (cko) slicers decide
            le = {v: self._log_ber_at(curves[(uc, v)], uc, x) for v in cands[0]}
            lo = {v: self._log_ber_at(curves[(uo, v)], uo, x + duty_s) for v in cands[1]}
            worst = None
            for ve in cands[0]:
                for vo in cands[1]:
                    run = self._widest_run(x, np.maximum(le[ve], lo[vo]) - log_r)
                    w = 0.0 if run is None else (run[1] - run[0]) / self.ui_s
                    if worst is None or w < worst[0]:          # a tie keeps the first pair
                        worst = (w, (ve, vo), run)
            per[q] = dict(opening_ui=worst[0], thresholds_v=worst[1], interval_s=worst[2])
            # the scan: each slicer at its worse candidate at each code's instants; the logic counts both
            # slicers' errors in one window, so a code is open where their BERs add up to at most SCAN_BER
            ke = np.max([self._log_ber_at(curves[(uc, v)], uc, s) for v in cands[0]], axis=0)
            ko = np.max([self._log_ber_at(curves[(uo, v)], uo, s + duty_s) for v in cands[1]], axis=0)
            open_at[q] = np.logaddexp(ke, ko) <= log_scan
        k = deskew_pick(open_at[0] | open_at[1], ui_codes(self.p))
        pairing = None if k is None else (0 if open_at[0][k] else 1)
        fig = per[0 if pairing is None else pairing]
        iv = fig["interval_s"] if pairing is not None else None
        codes = None
        if iv is not None:
            inside = np.flatnonzero((s >= iv[0]) & (s <= iv[1]))
            codes = (int(inside[0]), int(inside[-1])) if inside.size else None
        return dict(opening_ui=fig["opening_ui"] if pairing is not None else 0.0, pairing=pairing, deskew=k,
                    interval_s=None if iv is None else (float(iv[0]), float(iv[1])), codes=codes,
                    thresholds_v=fig["thresholds_v"], pairings=per,
                    open_codes={q: [int(c) for c in np.flatnonzero(open_at[q])] for q in (0, 1)})

    def lane_opening(self, ber=BER_TARGET, thresholds_v=None):
        """The lane's figure at that rate (blocks.md, bench model), a dict:
          pairings    {q: dict(opening_ui, thresholds_v, interval_s)} for both pairings q (0: cke on the even
                      UI, the even slicer deciding the even bits and the odd slicer the odd ones; 1: cke on the
                      odd UI, the even slicer deciding the odd bits, the odd slicer the even ones): the widest
                      run of cke instants within the deskew line's reach (sample_s[0] .. sample_s[63]; reach_s)
                      at which both slicers reach ber, the one on cke at t, the one on cko at t + cke_cko_s,
                      UI, for the pair of the slicers' candidate thresholds that narrows it most (and that pair)
          open_codes  {q: the deskew codes open at the scan's rate in pairing q: the two slicers' BERs add up
                      to at most SCAN_BER}, each slicer at its worse
                      candidate threshold
          deskew      the code the logic's scan picks from them (deskew_pick, UI_CODES as ui_codes), or None
          pairing     the pairing in which that code is open: the one the logic trains to, or None
          opening_ui, thresholds_v, interval_s   that pairing's (0.0 and None when no code is open)
          codes       (first, last) deskew code whose instant lies in interval_s, or None.
        thresholds_v: each slicer's candidates ((even...), (odd...)), a pair or one number (_candidates); default
        the ends of residual_ranges_v."""
        if not 0 < ber < 0.5:
            raise ValueError(f"ber must be in (0, 0.5), got {ber!r}")
        cands = _candidates(residual_ranges_v(self.p) if thresholds_v is None else thresholds_v)
        every = sorted(set(cands[0]) | set(cands[1]))
        curves = {(u, v): self._curve(u, v) for u in (0, 1) for v in every}
        return self._lane(curves, cands, ber)

    def centre_s(self, ui, ber=BER_TARGET, threshold_v=0.0):
        """Middle of UI ui's open interval at that rate, s on the file's time base, in [0, 2 ui_s).
        Raises ValueError if the eye of that UI is closed at that rate."""
        iv = self.open_interval(ui, ber, threshold_v)
        if iv is None:
            raise ValueError(f"UI {ui} is closed at BER {ber:g} (code {self.pw_code}, threshold "
                             f"{threshold_v:+.4f} V): no centre")
        return float(np.mod((iv[0] + iv[1]) / 2, 2 * self.ui_s))

    # -- the neighbours' worst phase ------------------------------------------------------------------

    def _figure_at(self, shifts, cands, ber):
        """The lane's figure (UI, lane_opening's opening_ui) with the neighbours at lag0 + shifts phase steps
        (the search's evaluation: the distributions are not kept)."""
        every = sorted(set(cands[0]) | set(cands[1]))
        curves = {}
        for u in (0, 1):
            t = self._tab[u]
            n = t["tau"].size
            miss = {v: [np.empty(n), np.empty(n)] for v in every}
            for rows in np.array_split(np.arange(n), max(1, n // 200)):
                cdf, slack = self._cdf_rows(u, shifts, rows)
                h = dict(cdf=cdf, c0=t["c0"][rows], slack=slack, dv=t["dv"], x0=t["x0"])
                for v in every:
                    miss[v][0][rows], miss[v][1][rows] = self._misses(h, v)
            for v in every:
                curves[(u, v)] = self._jittered(miss[v][0], miss[v][1], None, t["tau"], t["split"])
        return self._lane(curves, cands, ber)["opening_ui"]

    def _worst_shifts(self, thresholds_v=None, ber=BER_TARGET):
        """The neighbours' lags (in phase steps from lag0) with the narrowest figure (lane_opening), each within
        +-LANE_SKEW_UI of the skew's centre (skew_centre_steps: xtalk_centre_s, else lag0) on a grid of
        LAG_STEP_UI: first both at one lag (the whole grid), then each on its own with the other held, over the
        grid points within LAG_NEAR steps either side of its last lag (not the whole grid), for up to LAG_ROUNDS
        rounds while the lags still move; a tie keeps the lag found first. thresholds_v: the figure's candidates for each slicer (the
        ends of residual_ranges_v unless given; _candidates). Records every lag pair tried in lag_scan."""
        cands = _candidates(residual_ranges_v(self.p) if thresholds_v is None else thresholds_v)
        P = PHASES_PER_UI
        reach, step = int(round(LANE_SKEW_UI * P)), int(round(LAG_STEP_UI * P))
        c = self.skew_centre_steps
        grid = sorted({c, c + reach, c - reach} | {c + s * d for d in range(step, reach + 1, step) for s in (1, -1)})
        seen = {}

        def f(d1, d2):
            if (d1, d2) not in seen:
                seen[(d1, d2)] = self._figure_at((d1, d2), cands, ber)
                self.lag_scan.append((self.lag0_s + d1 * self.step_s, self.lag0_s + d2 * self.step_s,
                                      seen[(d1, d2)]))
            return seen[(d1, d2)]

        best = min(grid, key=lambda d: f(d, d))              # min keeps the first of a tie
        d1 = d2 = best

        def near(d):                                         # the grid within LAG_NEAR steps of d
            i = grid.index(d)
            return grid[max(0, i - LAG_NEAR):i + LAG_NEAR + 1]

        for _ in range(LAG_ROUNDS):
            n1 = min(near(d1), key=lambda d: (f(d, d2), d != d1))
            n2 = min(near(d2), key=lambda d: (f(n1, d), d != d2))
            if (n1, n2) == (d1, d2):
                break
            d1, d2 = n1, n2
        return d1, d2

    def assumes(self, offset_v=None):
        """The noise and jitter an estimate of this eye assumes, in words; offset_v: a residual offset (one
        number), a pair (even, odd), or each slicer's range ((lo, hi), (lo, hi)), V, or None."""
        if offset_v is None:
            off = ""
        elif np.ndim(offset_v) == 0:
            off = f", slicer residual offset {offset_v * 1e3:.2f} mV"
        elif np.ndim(offset_v) == 1:
            off = f", slicer residual offsets {offset_v[0] * 1e3:.2f} / {offset_v[1] * 1e3:.2f} mV (even / odd)"
        else:
            off = (", slicer residual offsets "
                   + " / ".join(f"{lo * 1e3:+.2f}..{hi * 1e3:+.2f}" for lo, hi in offset_v)
                   + " mV (even / odd, the worse end of each)")
        if not self.xtalk:
            nb = "no crosstalk"
        else:
            kind = ("pulse-width shaped at the lane's code (superposed from the recorded step: an approximation)"
                    if self.neighbours == "pw" else "NRZ bits as recorded")
            nb = (f"both neighbours as independent PRBS aggressors, {kind}, lagging "
                  f"{self.lags_s[0] * 1e12:.0f} / {self.lags_s[1] * 1e12:.0f} ps")
        pol = ("" if self.polarity_lags_s is None else
               f", slicer lag {self.polarity_lags_s[0] * 1e12:.1f} ps rising / "
               f"{self.polarity_lags_s[1] * 1e12:.1f} ps falling")
        return (f"estimate of the statistical-eye model from {self.p['corner']} pulse responses: RJ "
                f"{self.rj_data_s * 1e12:g} ps rms on data and "
                f"{self.rj_clock_s * 1e12:g} ps rms on clock ({self.sigma_s * 1e12:.2f} ps combined), DJ "
                f"{self.dj_pp_s * 1e12:g} ps pp dual Dirac{off}{pol}, no voltage noise, " + nb)


# ---------------------------------------------------------------------------------------------------
# Figures


def sampling_instants(p, deskew_code):
    """(even, odd) slicers' sampling instants for a deskew code, s on the file's time base:
    even = sample_s[code] (cke's rising edge at the slicer's clock pin plus the slicer's aperture lag,
    slicer_lag_s), odd = even + cke_cko_s (cko's measured rising edge after cke's, the same lag; cke_duty 2 ui_s
    in files before version 3)."""
    if isinstance(deskew_code, bool) or not isinstance(deskew_code, (int, np.integer)) \
            or not 0 <= deskew_code < N_DESKEW:
        raise ValueError(f"deskew code {deskew_code!r} is not 0..{N_DESKEW - 1}")
    even = float(p["sample_s"][deskew_code])
    return even, even + p["cke_cko_s"]


def residual_ranges_v(p):
    """((even_lo, even_hi), (odd_lo, odd_hi)): the range each slicer's residual offset in mission mode can take
    after the trim found under cal, V against vref (the slicer decides 1 when in - vref is above it):
        version 2:  (shift - trim_lsb_v, shift + trim_lsb_v),   shift = offset_mission_v[s] - offset_cal_v[s]
    The calibration sees the sign of decisions at in = ref with cal = 1 and stops at the code where it changes,
    so the threshold under cal lies within one LSB of vref, of either sign (one LSB is the worst it leaves
    inside the trim range); in mission mode (cal = 0) the same trim code moves it by the mission-mode
    threshold minus the calibration's, whose sign the front-end deck gives. The eye is not even in the
    threshold once the slicer's lag differs between polarities, so the sign matters: the figure takes each
    slicer at the worse end of its range (figures). Version 1 records one threshold for both modes (offset_v):
    (-trim_lsb_v, +trim_lsb_v) each."""
    lsb = p["trim_lsb_v"]
    if p.get("params_version", 1) < 2:
        return (-lsb, lsb), (-lsb, lsb)
    shift = [p["offset_mission_v"][s] - p["offset_cal_v"][s] for s in ("even", "odd")]
    return tuple((d - lsb, d + lsb) for d in shift)


def residual_offsets_v(p):
    """(even, odd): the largest magnitude each slicer's residual offset reaches in mission mode after the trim
    found under cal, V: trim_lsb_v + |offset_mission_v[s] - offset_cal_v[s]| (version 2), trim_lsb_v
    (version 1); the larger end of residual_ranges_v in magnitude. A figure to print: the eye itself takes the
    signed ends (residual_ranges_v)."""
    return tuple(max(abs(lo), abs(hi)) for lo, hi in residual_ranges_v(p))


def residual_offset_v(p):
    """The larger of the two slicers' residual offsets in magnitude, V (residual_offsets_v): one figure to print."""
    return max(residual_offsets_v(p))


def ui_codes(p) -> int:
    """Deskew codes in one UI as firmware programs UI_CODES from the corner's deskew line:
    round(63 ui_s / (sample_s[63] - sample_s[0])), within the register's 1..127."""
    span = float(p["sample_s"][N_DESKEW - 1] - p["sample_s"][0])
    if not span > 0:
        raise ValueError(f"sample_s does not rise from code 0 to code {N_DESKEW - 1}: no deskew codes a UI")
    return int(min(127, max(1, round((N_DESKEW - 1) * p["ui_s"] / span))))


def deskew_pick(open_codes, ui_codes_):
    """The deskew code the logic's scan settles on (rtl/vupe_lane_seq.sv, DsNext and DsPick, written again in
    Python), from which of the 64 codes are open (a sequence of 64 truths) and UI_CODES (P): runs of open codes
    from code 0 up; a run that starts at code 0 is the head, one that ends at 63 the tail, any other is bounded
    and counts when it holds at least P // 4 codes. The pick: the middle (floor) of the widest bounded run (the
    first on a tie); else 31 when all are open; else, with a head [0, hs] and a tail [ts, 63], c = floor((ts +
    hs + P) / 2) if it lies in the tail, c - P if that lies in the head, else the middle of the longer (the head
    on a tie); else the middle of the head or of the tail alone. None when no code is open (the lane goes down).
    ValueError for anything but 64 truths or a P outside 1..127."""
    o = [bool(x) for x in open_codes]
    if len(o) != N_DESKEW or not all(isinstance(x, (bool, np.bool_)) or x in (0, 1) for x in open_codes):
        raise ValueError(f"open_codes must be {N_DESKEW} truths, got {len(o)} values")
    if isinstance(ui_codes_, bool) or int(ui_codes_) != ui_codes_ or not 1 <= int(ui_codes_) <= 127:
        raise ValueError(f"ui_codes {ui_codes_!r} is not an integer in 1..127")
    big_p, min_run = int(ui_codes_), int(ui_codes_) >> 2
    best = None                                        # (lo, hi, length) of the widest bounded run
    head_hi = tail_lo = None
    all_open = False
    prev, run_lo = False, 0
    for k, now in enumerate(o):
        lo_eff = k if (now and not prev) else run_lo
        if now and k == N_DESKEW - 1:
            if lo_eff == 0:
                all_open = True
            else:
                tail_lo = lo_eff
        if not now and prev:                           # a run ended at k - 1
            length = k - run_lo
            if run_lo == 0:
                head_hi = k - 1
            elif length >= min_run and (best is None or length > best[2]):
                best = (run_lo, k - 1, length)
        if now:
            run_lo = lo_eff
        prev = now
    if best is not None:
        return (best[0] + best[1]) >> 1
    if all_open:
        return 31
    if head_hi is not None and tail_lo is not None:
        c1 = (tail_lo + head_hi + big_p) >> 1
        if tail_lo <= c1 <= N_DESKEW - 1:
            return c1
        if c1 >= big_p and c1 - big_p <= head_hi:
            return c1 - big_p
        return (tail_lo + 63) >> 1 if (64 - tail_lo) > (head_hi + 1) else head_hi >> 1
    if head_hi is not None:
        return head_hi >> 1
    if tail_lo is not None:
        return (tail_lo + 63) >> 1
    return None


V1_SHORT = ("note: a version 1 parameter file: the neighbours are NRZ bits as recorded, not pulse-width shaped, "
            "and each slicer's residual offset is one trim step of either sign, with no mission-mode threshold; "
            "the opening is the lane's (both slicers on one deskew code, the pairing the logic trains to, over the "
            "deskew line's instants, neighbours at their worst lag), short of the specification's definition in "
            "those two terms")


def _candidates(thresholds_v):
    """((even slicer's thresholds), (odd slicer's thresholds)) from a number (one for both), a pair of numbers,
    or a pair of sequences of numbers (each slicer's candidates, of which the figure takes the worse), V."""
    if np.ndim(thresholds_v) == 0:
        thresholds_v = (thresholds_v, thresholds_v)
    pair = tuple(thresholds_v)
    if len(pair) != 2:
        raise ValueError(f"thresholds {thresholds_v!r}: give one, a pair (even, odd), or a pair of sequences")
    out = []
    for x in pair:
        c = tuple(float(v) for v in ((x,) if np.ndim(x) == 0 else x))
        if not c or not all(math.isfinite(v) for v in c):
            raise ValueError(f"thresholds {thresholds_v!r}: each slicer needs finite thresholds")
        out.append(tuple(dict.fromkeys(c)))                     # each once, in the order given
    return tuple(out)


def _figure_inputs(p, offset_v, kw):
    """The slicers' candidate thresholds ((even...), (odd...)) and the StatEye keywords of the figure: the
    neighbours pulse-width shaped unless the caller says otherwise; the thresholds the ends of each slicer's
    residual range (residual_ranges_v), or offset_v as given (one for both or a pair, nothing searched). A
    version 1 file records neither the pulse width nor the step nor the mission-mode threshold: its figure
    takes the neighbours' NRZ records as they are and one trim step of either sign on each slicer, short of the
    definition, which main says (V1_SHORT)."""
    kw = dict(kw)
    v1 = p.get("params_version", 1) < 2
    kw.setdefault("neighbours", "nrz" if v1 else "pw")
    cands = _candidates(residual_ranges_v(p) if offset_v is None else offset_v)
    kw.setdefault("search_thresholds_v", cands)
    return cands, kw


def figures(p, pw_code, ber=BER_TARGET, offset_v=None, **kw):
    """The figure of one code and its extras (estimates), a dict:
      joint        the figure eye_opening_ui, UI: the lane's opening (StatEye.lane_opening) at ber, for the
                   pairing the logic trains to, over the deskew line's instants, each slicer at the worse end of
                   its residual range, the neighbours at their worst phase
      pairing      0 (cke on the even UI) or 1 (cke on the odd UI), the pairing the logic trains to; None when no
                   deskew code is open at the scan's rate (then joint is 0)
      deskew       the deskew code the logic's scan picks (deskew_pick), or None
      codes        (first, last) deskew code whose instant lies in the figure's open interval, or None
      interval_s   (left, right), s: the figure's open interval of cke instants (within sample_s), or None
      thresholds_v (even, odd), V: the ends of the slicers' ranges that give the figure
      openings     {0: UI, 1: UI}: each pairing's opening over the line's instants at its own worse ends
      even, odd    each UI's own opening at the worse threshold of the slicer that decides it, UI
      lags_s, nominal, eye   the neighbours' worst lags (or None), the figure with both at the file's lag (UI, or
                   None when not searched), the StatEye.
    offset_v: one threshold for both slicers or a pair, taken as given (no sign searched); kw: StatEye's."""
    cands, kw = _figure_inputs(p, offset_v, kw)
    eye = StatEye(p, pw_code, **kw)
    nominal = [w for l1, l2, w in eye.lag_scan if l1 == l2 == eye.skew_centre_s]
    lane = eye.lane_opening(ber, cands)
    pairing = 0 if lane["pairing"] is None else lane["pairing"]
    ui_of = {pairing: 0, 1 - pairing: 1}                        # UI u is decided by slicer ui_of[u]
    own = {u: min(eye.width_ui(u, ber, thr) for thr in cands[ui_of[u]]) for u in (0, 1)}
    return dict(joint=lane["opening_ui"], pairing=lane["pairing"], deskew=lane["deskew"], codes=lane["codes"],
                interval_s=lane["interval_s"], thresholds_v=lane["thresholds_v"],
                openings={q: lane["pairings"][q]["opening_ui"] for q in (0, 1)},
                even=own[0], odd=own[1], lags_s=eye.lags_s, nominal=nominal[0] if nominal else None, eye=eye)


def eye_opening_ui(p, pw_code, ber=BER_TARGET, offset_v=None, **kw):
    """The figure eye_opening_ui (estimate; blocks.md, bench model): the lane's opening at ber (figures:
    StatEye.lane_opening), both slicers on one deskew code (the odd one cke_cko_s after the even one), over
    the instants the deskew line reaches, for the pairing of cke with the even or the odd UI that the logic's
    scan trains to, each slicer's threshold at the worse end of its residual range (residual_ranges_v unless
    offset_v is given), the neighbours pulse-width shaped at this code and at their worst phase within the
    lane-to-lane skew (StatEye). kw: StatEye's keywords (rj_data_s, rj_clock_s, dj_pp_s, xtalk, neighbours,
    lags_s, polarity_lags_s)."""
    return figures(p, pw_code, ber, offset_v, **kw)["joint"]


def best_pw_code(p, ber=BER_TARGET, offset_v=None, codes=None, **kw):
    """The pulse-width code with the widest eye_opening_ui among `codes` (default: every code in the
    parameters); a tie goes to the lower code. Returns (code, {code: opening_ui})."""
    codes = sorted(p["pulse"]) if codes is None else [int(c) for c in codes]
    if not codes:
        raise ValueError("no pulse-width code to choose from")
    widths = {c: eye_opening_ui(p, c, ber, offset_v, **kw) for c in codes}
    return _widest(widths), widths


def _widest(widths):
    """The code of the widest opening; a tie goes to the lower code."""
    return max(sorted(widths), key=lambda c: (widths[c], -c))


def pattern_eye(p, pw_code, victim_bits, n1_bits=None, n2_bits=None, window_s=None, neighbours="nrz",
                lags_s=None, windows_s=None):
    """Jitter-off eye of a finite pattern at the slicer input (blocks.md, bench lane: at vref, both
    UIs folded, width as a fraction of the UI): the bit responses superposed,
        v(t) - vref = sum_k (b_k - 1/2) p_{k mod 2}(t - k ui)
                    + sum_j sum_k (b_jk - 1/2) q_j(t - lag_j - k ui)
    victim bit k in the UI that starts at k ui (k even: an even UI, "ui0"), neighbour bit k in the UI
    that starts at lag_j + k ui; a neighbour given as None is quiet. q_j: the file's record of an NRZ bit
    of the neighbour's bench driver (neighbours "nrz"), or its bit with the lane's pulse-width shaping at
    pw_code (neighbours "pw": neighbour_response, a version 2 file). lags_s: a number (both) or a pair
    (n1, n2), s, default the file's xtalk_lag_s. No jitter, no noise, no offset. The eye is measured by
    vupe.measure.eye over window_s = (t0, t1), by default the whole span where every bit that reaches
    v(t) was sent: t0 = max(pulse length, lag_j + q_j's length), t1 = min(n_victim ui, lag_j +
    n_neighbour ui). windows_s: several windows (t0, t1), each inside that span and 16 UI or longer, measured
    as one eye (measure.eye_segments; the lane deck's parts), in place of window_s. Returns measure.eye's dict
    (width_ui, height_mv, centre_s from t0) with t0_s and t1_s (the first window's start, the last one's end)."""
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
    p_t0 = p.get("pulse_t0_s", 0.0)                           # the records' first sample, s (<= 0)
    p_len = p_t0 + pulses["ui0"].size * dt                    # response end, s
    if neighbours not in ("nrz", "pw"):
        raise ValueError(f"neighbours must be 'nrz' or 'pw', got {neighbours!r}")
    lag_of = dict(zip(("n1", "n2"), lag_pair(p["xtalk_lag_s"] if lags_s is None else lags_s)))
    resp = {j: (neighbour_response(p, j, pw_code) if neighbours == "pw" else p["xtalk"][j]) for j in agg}
    t0 = max([p_len] + [lag_of[j] + resp[j].size * dt for j in agg])
    t1 = min([vb.size * ui + p_t0] + [lag_of[j] + b.size * ui for j, b in agg.items()])
    if window_s is not None:
        if not (t0 <= window_s[0] < window_s[1] <= t1):
            raise ValueError(f"window {window_s!r} s is outside the span [{t0!r}, {t1!r}] s where every "
                             "bit that reaches v(t) was sent")
        t0, t1 = float(window_s[0]), float(window_s[1])
    if windows_s is not None:
        if window_s is not None:
            raise ValueError("window_s and windows_s: one of them")
        wins = [(float(a), float(b)) for a, b in windows_s]
        if not wins:
            raise ValueError("windows_s holds no window")
        for a, b in wins:
            if not (t0 <= a < b <= t1):
                raise ValueError(f"window {(a, b)!r} s is outside the span [{t0!r}, {t1!r}] s where every "
                                 "bit that reaches v(t) was sent")
            if b - a < 16 * ui:
                raise ValueError(f"window {(a, b)!r} s holds {(b - a) / ui:.1f} UI; at least 16 are needed")
        t1 = max(b for _, b in wins)
    elif t1 - t0 < 16 * ui:
        raise ValueError(f"the pattern leaves {max(t1 - t0, 0) / ui:.1f} UI where every bit that reaches "
                         "v(t) was sent; at least 16 are needed (send more bits)")

    n = int(math.ceil(t1 / h)) + 1
    t = np.arange(n) * h
    v = np.zeros(n)
    # victim: (b - 1/2) p(t - k ui); p(i h - k ui) = ps[i - k steps], ps[m] = p(m h) for m = m_lo ..
    mp = np.arange(int(math.floor(p_t0 / h)), int(math.ceil(p_len / h)) + 1)
    shapes = {u: _response(pulses[u], dt, mp * h, p_t0) for u in ("ui0", "ui1")}
    for k, b in enumerate(vb):
        i = mp + k * steps
        inside = (i >= 0) & (i < n)
        v[i[inside]] += (b - 0.5) * shapes[f"ui{k % 2}"][inside]
    for j, bits in agg.items():                               # neighbours: (b - 1/2) q(t - lag - k ui)
        # q(i h - lag - k ui) = qs[i - k steps], qs[m] = q(m h - lag) for m = m_lo .. m_hi - 1
        lag, q_len = lag_of[j], resp[j].size * dt
        m_lo = int(math.floor(lag / h))
        m = np.arange(m_lo, int(math.ceil((lag + q_len) / h)) + 1)
        qs = _response(resp[j], dt, m * h - lag)
        for k, b in enumerate(bits):
            i = m + k * steps
            inside = (i >= 0) & (i < n)
            v[i[inside]] += (b - 0.5) * qs[inside]
    if windows_s is not None:
        r = measure.eye_segments([(t, v, a, b) for a, b in wins], ui)
        r.update(t0_s=wins[0][0], t1_s=wins[-1][1], windows_s=wins)
        return r
    r = measure.eye(t, v, ui, t0, t1)
    r.update(t0_s=t0, t1_s=t1)
    return r


# ---------------------------------------------------------------------------------------------------
# Command


def main(argv=None) -> int:
    """Print the corner's estimates: every code's figure (the lane's opening for the pairing the logic trains
    to) with its extras (that pairing, the logic's deskew code and the codes in the open interval, the slicers'
    thresholds that give it, both pairings' openings over the deskew line, each UI's own, the neighbours' worst
    lags), then the widest code and its opening (the figure)."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m vupe.model PARAMS.json", file=sys.stderr)
        return 2
    p = load_params(argv[0])
    ranges = residual_ranges_v(p)
    if p.get("params_version", 1) < 2:
        print(V1_SHORT)
    s = p["sample_s"]
    widths = {}
    for code in sorted(p["pulse"]):
        f = figures(p, code)
        if not widths:
            print(f["eye"].assumes(ranges) + f"; BER {BER_TARGET:g}; lags searched over +-{LANE_SKEW_UI:g} UI of "
                  + ("the neighbours' alignment at each code (xtalk_centre_s, printed with each code)"
                     if "xtalk_centre_s" in p else f"the nominal {p['xtalk_lag_s'] * 1e12:.0f} ps")
                  + f" in steps of {LAG_STEP_UI:g} UI; the deskew line's instants "
                  f"{s[0] * 1e12:.1f} to {s[N_DESKEW - 1] * 1e12:.1f} ps ({(s[N_DESKEW - 1] - s[0]) / p['ui_s']:.3f} "
                  f"UI, UI_CODES {ui_codes(p)}); the pairing the logic's scan trains to at {SCAN_BER:.2e} "
                  f"({SCAN_WORDS} words a code); from: {p['provenance']}")
        widths[code] = f["joint"]
        nominal = "" if f["nominal"] is None else (
            f", {f['nominal']:.4f} UI with both at the skew's centre {f['eye'].skew_centre_s * 1e12:.1f} ps")
        if f["pairing"] is None:
            trained = "no deskew code open at the scan's rate: the logic leaves the lane down"
        else:
            codes = "no code" if f["codes"] is None else f"codes {f['codes'][0]}..{f['codes'][1]}"
            trained = (f"{PAIRINGS[f['pairing']]} (deskew {f['deskew']}; {codes} inside), thresholds "
                       f"{f['thresholds_v'][0] * 1e3:+.2f} / {f['thresholds_v'][1] * 1e3:+.2f} mV")
        print(f"  pw code {code:2d}: opening {f['joint']:.4f} UI, both slicers on one deskew code, {trained}; "
              f"over the line: {f['openings'][0]:.4f} UI with cke on the even UI, {f['openings'][1]:.4f} on "
              f"the odd (each UI on its own: even {f['even']:.4f}, odd {f['odd']:.4f} UI); neighbours' worst "
              f"lags {f['lags_s'][0] * 1e12:.0f} / {f['lags_s'][1] * 1e12:.0f} ps{nominal}; estimate")
    best = _widest(widths)
    print(f"pw_code = {best}")
    print(f"eye_opening_ui = {widths[best]:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
