"""The model's analog side of one lane, for the logic bench and the lane bench's training: the slicers'
decisions drawn from the statistical eye.

The class LaneStimulus turns, once a word, what vupe_link drives into a lane (tx_word, cal, k, te, to,
pw) into the lane's rx_word, the way the slice would decide it according to the model:

- cal = 1 (both slicers see in = ref): each decision is 1 with probability
      P(q = 1) = Phi(-thr / noise_sigma_v),   thr = offset + shift(trim code)   (V, against vref)
  i.e. the slicer decides in - ref = 0 against its threshold thr with Gaussian input-referred noise;
  offset is the slicer's threshold at trim code 16 under cal, shift(code) the trim's threshold shift,
  linear from trim_min_v at code 0 to 0 at code 16 and from 0 to trim_max_v at code 31 (a larger code
  raises the threshold).
- cal = 0 (PRBS through the link): the even slicer samples at t = sample_s[k], the odd one at
  t + cke_cko_s (the model's time base, t = 0 = start of the even UI at the transmitter's
  clock source): one deskew code moves both, the odd one cke's measured duty after the even one, as
  the model's lane opening (joint_interval) has them. Each slicer decides against its mission-mode
  threshold, thr + mission shift (the file's offset_mission_v - offset_cal_v of that slicer, version 2;
  a version 1 file records one threshold for both modes, shift 0), so a trim found under cal leaves the
  mission-mode residual the model's figure assumes. Each slicer decides the bit whose eye centre is
  nearest its instant: an even bit's eye centre is at c0 + 2 j ui_s, an odd bit's at c1 + 2 j ui_s
  (c0, c1 = eye.centre_s(0 and 1) at CENTRE_BER, both on that time base, as the model's ber takes t
  for both UIs). It is wrong with probability eye.ber(t, thr, ui) of that bit's UI (the model's rate
  for that phase, trim and pulse-width code), drawn independently for every bit. The eyes are the
  model's StatEye as the figure builds it: neighbours pulse-width shaped at the eye's code (version 2)
  and at their worst phase within the lane-to-lane skew (StatEye's default), so the lane the logic
  trains on is the lane whose opening the figure gives.
  As k moves the instant across a UI boundary, the slicer decides the next bit: the received stream
  slips by one bit, as the half-rate clock does.
- latency: the received stream is the transmitted one DATA_LATENCY words late, and a code acts
  CODE_LATENCY words after the logic changes it (serialiser, channel and deserialiser). Bit offsets
  count from the even bit whose eye centre is c0: a slicer that decides bit offset n in word position
  i (even slicer i = 2m, odd 2m + 1) returns stream bit 2m + n of the word sent DATA_LATENCY words
  before, so at a code whose even slicer decides offset 0 the word comes back unchanged.

The eye objects are StatEye-like: anything with ber(t_s, threshold_v, ui), opening_ui(ber, threshold_v)
and centre_s(ui, ber) as in the model's interface, one for each pulse-width code.
"""

from __future__ import annotations

import math
from collections import deque

import numpy as np

DATA_LATENCY = 2     # words from tx_word to the rx_word that carries it
CODE_LATENCY = 1     # words from a code change to its effect on rx_word
WORD = 16            # bits a word, bit 0 the first in time
HISTORY = 6          # words of the transmitted stream kept: bit offsets -48..+33 fit


def phi(x: float) -> float:
    """Standard normal cumulative distribution."""
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def trim_shift_v(params: dict, code: int) -> float:
    """Threshold shift of trim code 0..31 against code 16, V: linear through (0, trim_min_v), (16, 0),
    (31, trim_max_v)."""
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} outside 0..31")
    if code <= 16:
        return params["trim_min_v"] * (16 - code) / 16.0
    return params["trim_max_v"] * (code - 16) / 15.0


def trim_step_v(params: dict, code: int) -> float:
    """The larger of the threshold steps on either side of `code`, V."""
    steps = [abs(trim_shift_v(params, c + 1) - trim_shift_v(params, c)) for c in (code - 1, code)
             if 0 <= c <= 30]
    return max(steps)


CENTRE_BER = 1e-3    # rate at which the eye centres that tell the bits apart are taken


def eye_centres_s(eye, ui_s: float) -> tuple[float, float]:
    """(c0, c1): the middles of the even and the odd UI's open intervals at CENTRE_BER, s, on the
    model's time base (t = 0 = start of the even UI at the transmitter's clock source, for both UIs),
    c1 taken as the odd bit's centre that follows c0: c0 < c1 < c0 + 2 ui_s (centre_s folds both into
    one period). On that base the odd eye lies about one UI after the even one; ValueError when it
    does not (more than half a UI away), since the bench's bit bookkeeping rests on it."""
    c0 = float(eye.centre_s(0, ber=CENTRE_BER))
    c1 = float(eye.centre_s(1, ber=CENTRE_BER))
    d = (c1 - c0) % (2.0 * ui_s)
    if abs(d - ui_s) > ui_s / 2:
        raise ValueError(f"the odd eye's centre is {d * 1e12:.1f} ps after the even one's (mod 2 UI), "
                         f"not about one UI")
    return c0, c0 + d


class LaneStimulus:
    """The analog side of one lane on the model (see the module's text).

    params: the model run's parameters (model.load_params); eyes: {pw code: StatEye-like};
    offset_v: (even, odd) input-referred offsets of the slicers under cal, V (the threshold at trim
    code 16 against vref; q = 1 needs in - vref above it); rng: a numpy Generator for this lane's draws;
    mission_shift_v: (even, odd) mission-mode threshold minus the one under cal, V (default: the file's
    offset_mission_v - offset_cal_v, version 2; 0 for a version 1 file, which records one threshold).
    """

    def __init__(self, params: dict, eyes: dict, offset_v: tuple[float, float],
                 rng: np.random.Generator, mission_shift_v: tuple[float, float] | None = None):
        if not eyes:
            raise ValueError("no eye: at least one pulse-width code is needed")
        self.p = params
        self.eyes = dict(eyes)
        self.offset_v = (float(offset_v[0]), float(offset_v[1]))
        if mission_shift_v is None:
            if params.get("params_version", 1) >= 2:
                mission_shift_v = tuple(params["offset_mission_v"][s] - params["offset_cal_v"][s]
                                        for s in ("even", "odd"))
            else:
                mission_shift_v = (0.0, 0.0)
        self.mission_shift_v = (float(mission_shift_v[0]), float(mission_shift_v[1]))
        if not all(math.isfinite(x) for x in self.offset_v + self.mission_shift_v):
            raise ValueError(f"offsets {offset_v!r} and mission shifts {mission_shift_v!r} must be finite, V")
        self.rng = rng
        self.ui = float(params["ui_s"])
        self.sample_s = np.asarray(params["sample_s"], dtype=float)
        if self.sample_s.shape != (64,):
            raise ValueError(f"sample_s must hold 64 instants, got {self.sample_s.shape}")
        # the odd slicer's instant after the even one's, s: cko's measured rising edge after cke's (the model's
        # cke_cko_s, which check_params gives every version of the file)
        if "cke_cko_s" not in params:
            raise ValueError("the parameters hold no cke_cko_s (the odd slicer's instant after the even one's): "
                             "take them from model.check_params or load_params")
        self.dt_odd = float(params["cke_cko_s"])
        if not 0 < self.dt_odd < 2 * self.ui:
            raise ValueError(f"cke_cko_s = {self.dt_odd!r} s is not within (0, 2 ui)")
        self.noise_v = float(params["noise_sigma_v"])
        self._centres = {}    # pw -> (c0, c1)
        self._ber = {}        # (pw, k, slicer, trim) -> (bit offset, ber)
        self._tx = deque([0] * HISTORY, maxlen=HISTORY)         # last words sent, oldest first
        self._codes = deque([(1, 32, 16, 16, None)] * (CODE_LATENCY + 1), maxlen=CODE_LATENCY + 1)

    # ---- the slicers ----
    def threshold_v(self, slicer: int, trim: int) -> float:
        """Threshold of a slicer (0 even, 1 odd) at a trim code against vref under cal, V."""
        return self.offset_v[slicer] + trim_shift_v(self.p, trim)

    def mission_threshold_v(self, slicer: int, trim: int) -> float:
        """Threshold of a slicer at a trim code against vref in mission mode (cal = 0), V."""
        return self.threshold_v(slicer, trim) + self.mission_shift_v[slicer]

    def p_one_cal(self, slicer: int, trim: int) -> float:
        """P(q = 1) under cal: in = ref against the threshold, with Gaussian noise."""
        thr = self.threshold_v(slicer, trim)
        if self.noise_v <= 0.0:
            return 1.0 if thr < 0 else (0.0 if thr > 0 else 0.5)
        return phi(-thr / self.noise_v)

    def _eye(self, pw: int):
        if pw not in self.eyes:
            raise ValueError(f"pulse-width code {pw} has no eye (codes: {sorted(self.eyes)})")
        if pw not in self._centres:
            self._centres[pw] = eye_centres_s(self.eyes[pw], self.ui)
        return self.eyes[pw]

    def decide(self, pw: int, t_s, thr_v: float):
        """(bit offsets, BERs) of decisions at the instants t_s (array, s) with threshold thr_v: the bit
        offset is 2 j + ui of the bit whose eye centre (c_ui + 2 j ui_s) is nearest the instant
        (ui = 0 even, 1 odd), counted from the even bit whose centre is c0; the BER is eye.ber of that
        bit's UI at that instant."""
        eye = self._eye(pw)
        t = np.atleast_1d(np.asarray(t_s, dtype=float))
        period = 2.0 * self.ui
        j = []
        dist = []
        for c in self._centres[pw]:
            jj = np.round((t - c) / period)
            j.append(jj)
            dist.append(np.abs(t - c - jj * period))
        odd = dist[1] < dist[0]
        offs = np.where(odd, 2 * j[1] + 1, 2 * j[0]).astype(int)
        ber = np.empty_like(t)
        for ui, mask in ((0, ~odd), (1, odd)):
            if np.any(mask):
                ber[mask] = eye.ber(t[mask], thr_v, ui)
        if np.any(~np.isfinite(ber)) or np.any(ber < 0) or np.any(ber > 1):
            raise ValueError("eye.ber gave a value outside 0..1")
        return offs, ber

    def decision_at(self, pw: int, t_s: float, thr_v: float) -> tuple[int, float]:
        """decide() at one instant."""
        offs, ber = self.decide(pw, [t_s], thr_v)
        return int(offs[0]), float(ber[0])

    def decision(self, pw: int, k: int, slicer: int, trim: int) -> tuple[int, float]:
        """(bit offset, BER) of a slicer at deskew code k and a trim code (cached)."""
        key = (pw, k, slicer, trim)
        if key not in self._ber:
            t = self.sample_s[k] + (self.dt_odd if slicer else 0.0)
            self._ber[key] = self.decision_at(pw, t, self.mission_threshold_v(slicer, trim))
        return self._ber[key]

    # ---- one word ----
    def word(self, tx_word: int, cal: int, k: int, te: int, to: int, pw: int) -> int:
        """The rx_word of this clock, given what the logic drives in this clock."""
        self._tx.append(int(tx_word))
        self._codes.append((int(cal), int(k), int(te), int(to), int(pw)))
        cal, k, te, to, pw = self._codes[0]          # the codes that act now
        u = self.rng.random(WORD)
        if pw is None:                               # before the first clock: nothing sent yet
            return 0
        if cal:
            p = (self.p_one_cal(0, te), self.p_one_cal(1, to))
            return sum(1 << i for i in range(WORD) if u[i] < p[i & 1])
        window = sum(w << (WORD * i) for i, w in enumerate(self._tx))   # oldest word at bit 0
        base = WORD * (len(self._tx) - 1 - DATA_LATENCY)
        dec = (self.decision(pw, k, 0, te), self.decision(pw, k, 1, to))
        rx = 0
        for i in range(WORD):
            n, ber = dec[i & 1]
            idx = base + (i & ~1) + n
            if not 0 <= idx < WORD * len(self._tx):
                raise ValueError(f"bit offset {n} reaches outside the bench's stream window")
            bit = (window >> idx) & 1
            if u[i] < ber:
                bit ^= 1
            rx |= bit << i
        return rx

    # ---- references for the bench's checks ----
    def open_interval_s(self, pw: int, k: int, te: int, to: int, ber_edge: float,
                        res_s: float = 0.25e-12) -> tuple[float, float] | None:
        """The interval of even-slicer instants around sample_s[k] in which both slicers (the odd one
        cke_cko_s later, each at its mission-mode threshold) decide with BERs that add up to at most
        ber_edge (the logic's scan counts both slicers' errors in one window): (left, right), s, to res_s (the model's joint_interval, taken about k);
        None when sample_s[k] itself is outside. ValueError when the interval reaches a UI either side
        (no edge found)."""
        t0 = float(self.sample_s[k])
        n = int(round(self.ui / res_s))
        t = t0 + res_s * np.arange(-n, n + 1)
        _, be = self.decide(pw, t, self.mission_threshold_v(0, te))
        _, bo = self.decide(pw, t + self.dt_odd, self.mission_threshold_v(1, to))
        ok = be + bo <= ber_edge           # the scan counts both slicers' errors in one window
        if not ok[n]:
            return None
        closed = np.flatnonzero(~ok)
        left, right = closed[closed < n], closed[closed > n]
        if left.size == 0 or right.size == 0:
            raise ValueError("the open interval reaches a UI either side: no edge found")
        # edges midway between the last open and the first closed instant
        return float(t[left[-1]] + res_s / 2), float(t[right[0]] - res_s / 2)
