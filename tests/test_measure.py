"""Known answers for vupe.prbs and vupe.measure: each signal is built so that its answer follows in
closed form, and the numbers are set so that a factor of 2, a swapped edge or a swapped
sign would miss them."""

import numpy as np
import pytest

from vupe.measure import align, energy_pj_per_bit, eye, logic_bits, read_wrdata, sample
from vupe.prbs import prbs7

PS = 1e-12  # s
UI = 500 * PS  # s, 2 Gb/s


# ---------------------------------------------------------------------------------------------------
# prbs7


def test_prbs7_first_bits_by_hand():
    # b[n] = b[n-6] XOR b[n-7]; seed 0x7F gives b[-7..-1] = 1 1 1 1 1 1 1
    # b0..b5 = 1^1 = 0                     (all from the seed)
    # b6  = b0 ^ b-1 = 0 ^ 1 = 1
    # b7  = b1 ^ b0  = 0     b8  = b2 ^ b1 = 0     b9  = b3 ^ b2 = 0
    # b10 = b4 ^ b3  = 0     b11 = b5 ^ b4 = 0
    # b12 = b6 ^ b5  = 1     b13 = b7 ^ b6 = 1
    # b14 = b8 ^ b7  = 0     b15 = b9 ^ b8 = 0
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    bits = prbs7(16)
    assert bits.dtype == np.uint8
    assert bits.tolist() == expected


def test_prbs7_seed_bit_order_by_hand():
    # Seed 0x01: seed bit 0 is stage 1 is b[-1], so b[-1] = 1 and b[-7..-2] = 0. (Seed 0x7F reads the
    # same in both bit orders; 0x01 does not: read the other way round, b[-7] = 1 and b0 = 1.)
    # b0..b4 = 0 (b[n-6], b[n-7] both from the zero stages)
    # b5  = b-1 ^ b-2 = 1    b6  = b0 ^ b-1 = 1
    # b7  = b1 ^ b0 = 0      b8  = b2 ^ b1 = 0      b9  = b3 ^ b2 = 0      b10 = b4 ^ b3 = 0
    # b11 = b5 ^ b4 = 1      b12 = b6 ^ b5 = 0      b13 = b7 ^ b6 = 1
    # b14 = b8 ^ b7 = 0      b15 = b9 ^ b8 = 0
    expected = [0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0]
    assert prbs7(16, seed=0x01).tolist() == expected
    # seed 0x40 (stage 7 alone) is the other reading of 0x01: b[-7] = 1, so b0 = b-6 ^ b-7 = 1 and
    # b1..b5 = 0, b6 = b0 ^ b-1 = 1, b7 = b1 ^ b0 = 1
    assert prbs7(8, seed=0x40).tolist() == [1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    one = bits[:127]
    assert np.array_equal(bits[127:254], one) and np.array_equal(bits[254:], one)
    assert all(not np.array_equal(np.roll(one, p), one) for p in range(1, 127))  # no shorter period
    assert int(one.sum()) == 64 and int((one == 0).sum()) == 63


def _circular_runs(bits, value):
    """Lengths of the runs of `value` in one period, taken round the circle."""
    start = int(np.flatnonzero(bits != bits[0])[0])  # begin at a change so no run is cut
    b = np.roll(bits, -start)
    runs, n = [], 0
    for x in np.append(b, 1 - b[-1]):
        if x == value:
            n += 1
        elif n:
            runs.append(n)
            n = 0
    return runs


def test_prbs7_longest_runs():
    one = prbs7(127)
    ones, zeros = _circular_runs(one, 1), _circular_runs(one, 0)
    assert ones.count(7) == 1 and max(ones) == 7
    assert zeros.count(6) == 1 and max(zeros) == 6


def test_prbs7_seeds():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs7(10, seed=0x80)
    with pytest.raises(ValueError):
        prbs7(-1)
    assert prbs7(0).size == 0
    # another seed is the same sequence at another phase
    a, b = prbs7(254), prbs7(127, seed=0x01)
    assert any(np.array_equal(a[p:p + 127], b) for p in range(127))


# ---------------------------------------------------------------------------------------------------
# read_wrdata


def _write(path, text):
    path.write_text(text)
    return path


# as ngspice writes it: header, 16-wide columns, a trailing space on each line
GOOD = (
    " time            v(rxin)         v(vref)         Vdd#branch      \n"
    " 0.00000000e+00  6.00000000e-01  6.00000000e-01  0.00000000e+00 \n"
    " 1.00000000e-13  6.10000000e-01  6.00000000e-01 -2.00000000e-03 \n"
    " 3.50000000e-13  7.00000000e-01  5.99000000e-01 -4.50000000e-03 \n"
)


def test_read_wrdata_good(tmp_path):
    w = read_wrdata(_write(tmp_path / "a.txt", GOOD), ["v(rxin)", "v(vref)", "vdd#branch"])
    assert set(w) == {"time", "v(rxin)", "v(vref)", "vdd#branch"}
    assert np.array_equal(w["time"], [0.0, 1e-13, 3.5e-13])
    assert np.array_equal(w["v(rxin)"], [0.6, 0.61, 0.7])
    assert np.array_equal(w["v(vref)"], [0.6, 0.6, 0.599])
    assert np.array_equal(w["vdd#branch"], [0.0, -2e-3, -4.5e-3])


@pytest.mark.parametrize("text", [
    "",                                                       # empty
    "\n  \n",                                                 # blank
    GOOD.splitlines(True)[0],                                 # header alone
    "".join(GOOD.splitlines(True)[:2]),                       # one row
    "".join(GOOD.splitlines(True)[1:]),                       # no header (wr_vecnames not set)
    GOOD.replace("-2.00000000e-03", "-2.0000000oe-03"),       # text in a number
    GOOD.replace("-2.00000000e-03", "nan"),                   # not finite
    GOOD.replace(" 5.99000000e-01 -4.50000000e-03 \n", "\n"),  # short row
    GOOD + " 4.00000000e-13  7.0e-01  6.0e-01  1.0e-3  9.9 \n",  # long row
    GOOD.replace("3.50000000e-13", "0.50000000e-13"),         # decreasing time
    GOOD.replace("3.50000000e-13", "1.00000000e-13"),         # repeated time
    GOOD.replace("v(vref) ", "time    "),                     # repeated name (wr_singlescale not set)
    GOOD.replace(" time ", " frequency "),                    # not a transient
])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(_write(tmp_path / "bad.txt", text), ["v(rxin)"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(rxin)"])
    with pytest.raises(ValueError):  # a column that is not there
        read_wrdata(_write(tmp_path / "a.txt", GOOD), ["v(rxin)", "v(qe)"])


# ---------------------------------------------------------------------------------------------------
# sample, logic_bits


def test_sample_nonuniform():
    t = np.array([0.0, 1.0, 1.5, 4.0]) * 1e-9  # s
    v = 0.3 + 0.2e9 * t  # V, a straight line: interpolation is exact
    at = np.array([0.0, 0.25, 1.2, 3.9, 4.0]) * 1e-9
    assert np.allclose(sample(t, v, at), 0.3 + 0.2e9 * at, rtol=0, atol=1e-15)
    for bad in ([-1e-12], [4.001e-9]):
        with pytest.raises(ValueError):
            sample(t, v, bad)
    with pytest.raises(ValueError):
        sample(t[::-1], v, [1e-9])


def test_logic_bits():
    u = 2.0 ** -30  # s, about 0.93 ns: a power of 2, so that every time and level below is exact
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * u
    v = np.array([0.0, 1.2, 0.6, 0.0, 1.2])  # V; 0.6 is 1.2 / 2 to the last bit (halving is exact)
    at = np.array([0.49, 0.51, 1.0, 2.0, 3.0, 3.5, 3.75]) * u
    # v there: 0.588 < 0.6, 0.612 > 0.6, 1.2, 0.6 exactly (a grid point), 0, 0.6 exactly (half-way
    # from 0 to 1.2 on a power-of-2 step), 0.9 (above vdd/2, below vdd)
    assert sample(t, v, at[[3, 5]]).tolist() == [1.2 / 2, 1.2 / 2]  # the two samples on the threshold
    bits = logic_bits(t, v, at, 1.2)
    assert bits.dtype == np.uint8
    assert bits.tolist() == [0, 1, 1, 0, 0, 0, 1]  # exactly vdd/2 is not above it: 0
    assert logic_bits(t, v, [0.51 * u], 2.4).tolist() == [0]  # threshold is vdd/2, not vdd/4
    for vdd in (0.0, -1.2):
        with pytest.raises(ValueError):
            logic_bits(t, v, [u], vdd)
    with pytest.raises(ValueError):  # a time outside the waveform
        logic_bits(t, v, [4.5 * u], 1.2)


# ---------------------------------------------------------------------------------------------------
# align


def test_align_latency_and_errors():
    sent = prbs7(300)
    got = np.concatenate(([1, 0, 1, 1, 0], sent)).astype(np.uint8)  # latency 5
    assert align(sent, got, 20) == (5, 0, 300)
    got[[5 + 10, 5 + 100, 5 + 299]] ^= 1  # three injected errors
    assert align(sent, got, 20) == (5, 3, 300)
    got = got[:-40]  # a shorter capture: compared over the overlap, 300 - 40 bits
    assert align(sent, got, 20) == (5, 2, 260)


def test_align_picks_fewest_errors_either_order():
    # A PRBS7 aligns at lag p and again at p + 127: two candidate lags, each 0 errors.
    p, n = 3, 200
    pattern = prbs7(n + 127)
    sent = pattern[:n]
    got = np.concatenate(([0, 1, 1], pattern)).astype(np.uint8)  # len n + p + 127
    assert align(sent, got, 140) == (p, 0, n)  # tie: the smaller lag

    early = got.copy()
    early[p + 5] ^= 1  # compared at lag p only
    assert align(sent, early, 140) == (p + 127, 0, n)

    late = got.copy()
    late[-1] ^= 1  # compared at lag p + 127 only
    assert align(sent, late, 140) == (p, 0, n)

    late[p + 5] ^= 1
    late[p + 6] ^= 1  # now 2 errors at lag p, 1 at p + 127
    assert align(sent, late, 140) == (p + 127, 1, n)


def test_align_raises():
    sent = prbs7(20)
    with pytest.raises(ValueError):
        align([], sent, 0)
    with pytest.raises(ValueError):
        align(sent, [], 0)
    with pytest.raises(ValueError):
        align(sent, sent, 20)  # max_lag == len(got)
    with pytest.raises(ValueError):
        align(sent, sent, -1)
    with pytest.raises(ValueError):
        align(sent * 2, sent, 3)  # not bits
    assert align(sent, sent, 19)[:2] == (0, 0)


# ---------------------------------------------------------------------------------------------------
# eye

# An NRZ PRBS7 at the slicer input, d = v(rxin) - v(vref), with a known answer:
#   level of bit k (s = +1 for a 1, -1 for a 0):  L_k = c + A s_k + a1 s_{k-1}
#   A = 250 mV, first post-cursor a1 = 50 mV, offset against vref c = 50 mV.
#   Straight edges of tr = 80 ps (0-100 %), centred on the boundary T_k = k UI, and late by
#   dt = 24 ps on odd boundaries (a half-rate duty-cycle error).
# An edge from L_{k-1} to L_k starts at T_k + delay - tr/2 and crosses 0 a fraction
#   f = L_{k-1} / (L_{k-1} - L_k) of tr later:
#   rising  after 0 0: -250 -> 250 mV, f = 0.5,   at T_k +  0 ps
#   rising  after 1 0: -150 -> 250 mV, f = 0.375, at T_k - 10 ps
#   falling after 1 1:  350 -> -150,   f = 0.7,   at T_k + 16 ps
#   falling after 0 1:  250 -> -150,   f = 0.625, at T_k + 10 ps
# Phases from an even boundary: even edges 0, 490, 16, 10 ps; odd edges 24, 14, 40, 34 ps.
# Sorted 0 10 14 16 24 34 40 490: the widest gap is 40 -> 490 ps, 450 ps = 0.9 UI,
# centre 40 + 225 = 265 ps. There every edge is over (the last ends 24 + 40 = 64 ps, the next
# starts at 460 ps), so the samples are the levels: ones 350 and 250 mV, zeros -150 and -250 mV,
# height = 250 - (-150) = 400 mV. (Rising edges alone would give 0.932 UI; no post-cursor 500 mV.)
A, A1, C = 0.250, 0.050, 0.050  # V
TR, DT = 80 * PS, 24 * PS  # s
NBITS = 3 * 127  # every 3-bit pattern at both boundary parities


def _nrz(seed=1):
    s = 2.0 * prbs7(NBITS) - 1.0
    s_prev = np.concatenate(([-1.0], s[:-1]))
    level = C + A * s + A1 * s_prev  # V, L_k
    t, v = [0.0], [level[0]]
    for k in range(1, NBITS):
        tk = k * UI + (DT if k % 2 else 0.0)  # s, edge centre
        t += [tk - TR / 2, tk + TR / 2]
        v += [level[k - 1], level[k]]
    t.append(NBITS * UI)
    v.append(level[-1])
    t, v = np.array(t), np.array(v)
    # more time points at random places on the same straight lines: a nonuniform grid
    extra = np.random.default_rng(seed).uniform(0.0, NBITS * UI, 4000)
    tt = np.union1d(t, extra)
    return tt, np.interp(tt, t, v)


def test_eye_nrz_by_hand():
    t, d = _nrz()
    e = eye(t, d, UI, 2 * UI, (NBITS - 1) * UI)
    assert e["width_ui"] == pytest.approx(0.9, abs=1e-9)
    assert e["centre_s"] == pytest.approx(265 * PS, abs=1e-18)
    assert e["height_mv"] == pytest.approx(400.0, abs=1e-6)


def test_eye_swapped_sign():
    # v(vref) - v(rxin): the same crossings, ones and zeros trade places, the same opening
    t, d = _nrz()
    e = eye(t, -d, UI, 2 * UI, (NBITS - 1) * UI)
    assert e["width_ui"] == pytest.approx(0.9, abs=1e-9)
    assert e["centre_s"] == pytest.approx(265 * PS, abs=1e-18)
    assert e["height_mv"] == pytest.approx(400.0, abs=1e-6)


def test_eye_gap_wraps_round_the_fold():
    # t0 300 ps later: phases 190 200 210 214 216 224 234 240 ps; the widest gap runs from 240 ps
    # through the fold to 190 + 500 ps, still 450 ps, and its centre is 465 ps from t0
    # (t0 + 465 ps = 3 UI + 265 ps, the same instant as before).
    t, d = _nrz(seed=2)
    t0 = 2 * UI + 300 * PS
    e = eye(t, d, UI, t0, t0 + (NBITS - 4) * UI)
    assert e["width_ui"] == pytest.approx(0.9, abs=1e-9)
    assert e["centre_s"] == pytest.approx(465 * PS, abs=1e-18)
    assert e["height_mv"] == pytest.approx(400.0, abs=1e-6)


def _zigzag(phases, nui=12, amp=0.1, ui=UI):
    """d crossing 0 at the given phases (s) in every UI, with peaks of +-amp (V) straight between,
    each peak half-way between two crossings. Three crossings a UI: the sign flips UI to UI."""
    tc = np.sort(np.concatenate([np.asarray(phases) + n * ui for n in range(-1, nui + 1)]))
    tm = (tc[:-1] + tc[1:]) / 2  # s, peaks
    sign = np.where(np.arange(tm.size) % 2 == 0, 1.0, -1.0)
    t = np.concatenate((tc, tm))
    v = np.concatenate((np.zeros(tc.size), amp * sign))
    order = np.argsort(t)
    return t[order], v[order]


@pytest.mark.parametrize("phases_ps, width_ui, centre_ps", [
    ((20, 320, 370), 0.6, 170),   # gaps 300 50 150: the first is widest
    ((20, 70, 370), 0.6, 220),    # gaps 50 300 150: the second
    ((100, 150, 200), 0.8, 400),  # gaps 50 50 400: the one through the fold
    ((250, 300, 350), 0.8, 50),   # gaps 50 50 400: through the fold, centre past it
])
def test_eye_picks_the_widest_gap(phases_ps, width_ui, centre_ps):
    t, d = _zigzag(np.array(phases_ps) * PS)
    e = eye(t, d, UI, 0.0, 10 * UI)
    assert e["width_ui"] == pytest.approx(width_ui, abs=1e-9)
    assert e["centre_s"] == pytest.approx(centre_ps * PS, abs=1e-18)
    assert e["height_mv"] == pytest.approx(200.0, abs=1e-6)  # peaks of +-100 mV at the centre


def _with_dip(t, d, tn, level, flat=10 * PS, ramp=10 * PS):
    """d with a flat-bottomed dip to `level` (V) centred on tn (s): straight ramps of `ramp` from
    the waveform's own value, flat for `flat` at the level. It must stay on one side of 0."""
    a, b = tn - flat / 2 - ramp, tn + flat / 2 + ramp
    keep = (t <= a) | (t >= b)
    tt = np.concatenate((t[keep], [a, tn - flat / 2, tn + flat / 2, b]))
    dd = np.concatenate((d[keep], [np.interp(a, t, d), level, level, np.interp(b, t, d)]))
    order = np.argsort(tt)
    return tt[order], dd[order]


def test_eye_height_takes_the_last_centre_sample_and_nothing_past_t1():
    # The NRZ signal above, window from 2 UI to t1 = 380 UI + 250 ps. Its centre samples are at
    # n UI + 265 ps, n = 2..379; bits 379 and 380 are ones at 350 mV (PRBS7 bits 125, 126).
    # The last sample in the window, 379 UI + 265 ps, is dipped to 120 mV: height 120 - (-150)
    # = 270 mV. The next one, 380 UI + 265 ps, 15 ps past t1, is dipped to 20 mV and must not
    # count (it would give 170 mV). Without the last sample, or over part of the window, 400 mV.
    # The dips stay above 0 and lie where every edge is over: the crossings are unchanged.
    t, d = _nrz(seed=5)
    t, d = _with_dip(t, d, 379 * UI + 265 * PS, 0.120)
    t, d = _with_dip(t, d, 380 * UI + 265 * PS, 0.020)
    t1 = 380 * UI + 250 * PS  # the second dip starts at 380 UI + 250 ps + 5 ps, past t1
    e = eye(t, d, UI, 2 * UI, t1)
    assert e["width_ui"] == pytest.approx(0.9, abs=1e-9)
    assert e["centre_s"] == pytest.approx(265 * PS, abs=1e-18)
    assert e["height_mv"] == pytest.approx(270.0, abs=1e-6)
    # the window to 380 UI + 280 ps holds the second dip's sample: 20 - (-150) = 170 mV
    assert eye(t, d, UI, 2 * UI, 380 * UI + 280 * PS)["height_mv"] == pytest.approx(170.0, abs=1e-6)


@pytest.mark.parametrize("phases32, width32, centre32, other32", [
    ((0, 14, 18), 14, 7.0, 25.0),   # gaps 14 4 14: the first and the one through the fold tie
    ((0, 14, 28), 14, 7.0, 21.0),   # gaps 14 14 4: the first and the second
    ((0, 2, 17), 15, 9.5, 24.5),    # gaps 2 15 15: the second and the one through the fold
])
def test_eye_tie_goes_to_the_earliest_gap(phases32, width32, centre32, other32):
    # UI = 2^-31 s (about 466 ps), phases in 32nds of it, peaks of 125 mV: every time, level,
    # crossing and gap is exact in binary, so the two widest gaps tie exactly and the rule decides:
    # the centre of the gap that starts at the earlier phase, not the later one's (other32).
    # The window starts on a crossing (phase 0), so that its first value is a grid point's.
    ui = 2.0 ** -31  # s
    t, d = _zigzag(np.array(phases32) * ui / 32, amp=0.125, ui=ui)
    e = eye(t, d, ui, 0.0, 10 * ui)
    assert e["width_ui"] == width32 / 32
    assert e["centre_s"] == centre32 * ui / 32 != other32 * ui / 32
    assert e["height_mv"] == pytest.approx(250.0, abs=1e-9)  # both centres are peaks of +-125 mV


def test_eye_raises():
    t = np.linspace(0.0, 10 * UI, 101)
    with pytest.raises(ValueError):  # no crossing: no data
        eye(t, np.full(t.size, 0.2), UI, 0.0, 10 * UI)
    t2, d2 = _zigzag(np.array([100.0, 200.0]) * PS)  # two crossings a UI: the centre always above
    with pytest.raises(ValueError):
        eye(t2, d2, UI, 0.0, 10 * UI)
    t3, d3 = _nrz()
    with pytest.raises(ValueError):  # window outside t
        eye(t3, d3, UI, -UI, 10 * UI)
    with pytest.raises(ValueError):
        eye(t3, d3, UI, 2 * UI, (NBITS + 1) * UI)
    with pytest.raises(ValueError):  # shorter than a UI
        eye(t3, d3, UI, 2 * UI, 2.5 * UI)


# ---------------------------------------------------------------------------------------------------
# energy_pj_per_bit


def test_energy_constant():
    t = np.sort(np.random.default_rng(3).uniform(0.0, 10e-9, 500))  # s, nonuniform
    i = np.full(t.size, -10e-3)  # A, delivered by the supply
    # E = 1.2 V * 10 mA * (5 - 1) ns = 48 pJ over 8 bits = 6 pJ/bit
    assert energy_pj_per_bit(t, i, 1.2, 1e-9, 5e-9, 8) == pytest.approx(6.0, rel=1e-12)
    assert energy_pj_per_bit(t, -i, 1.2, 1e-9, 5e-9, 8) == pytest.approx(-6.0, rel=1e-12)


def test_energy_square_wave():
    # -20 mA for 450 ps, 50 ps edges, 0 A for 450 ps: period 1 ns, charge a period
    # 20 mA * (450 + 50/2 + 50/2) ps = 10 pC
    edges = []
    for n in range(10):
        p = n * 1e-9
        edges += [(p, 0.0), (p + 50 * PS, -20e-3), (p + 500 * PS, -20e-3), (p + 550 * PS, 0.0)]
    t_corner, i_corner = np.array(edges).T
    t = np.union1d(t_corner, np.random.default_rng(4).uniform(0.0, 9.9e-9, 700))
    i = np.interp(t, t_corner, i_corner)
    # four whole periods from 0.3 ns: E = 1.2 V * 4 * 10 pC = 48 pJ, over 8 bits 6 pJ/bit
    assert energy_pj_per_bit(t, i, 1.2, 0.3e-9, 4.3e-9, 8) == pytest.approx(6.0, rel=1e-9)
    assert energy_pj_per_bit(t, -i, 1.2, 0.3e-9, 4.3e-9, 8) == pytest.approx(-6.0, rel=1e-9)
    # inside one high part, ends between grid points: 1.2 V * 20 mA * 300 ps = 7.2 pJ, 2 bits
    assert energy_pj_per_bit(t, i, 1.2, 2.1e-9, 2.4e-9, 2) == pytest.approx(3.6, rel=1e-9)
    # inside the low part: nothing
    assert energy_pj_per_bit(t, i, 1.2, 3.6e-9, 3.95e-9, 1) == pytest.approx(0.0, abs=1e-15)


def test_energy_raises():
    t = np.linspace(0.0, 1e-9, 11)
    i = np.full(t.size, -1e-3)
    for args in ((-1e-12, 1e-9, 4), (0.0, 1.1e-9, 4), (0.5e-9, 0.5e-9, 4), (0.0, 1e-9, 0), (0.0, 1e-9, -2)):
        t0, t1, nbits = args
        with pytest.raises(ValueError):
            energy_pj_per_bit(t, i, 1.2, t0, t1, nbits)


def test_align_scores_every_lag_over_the_same_count():
    # The true latency is 5, with 15 errors in its 95 compared bits, none in the first 10. At lags
    # near 90 the overlap is only 10 bits, with about 5 errors by chance: fewer errors, over fewer
    # bits. Scored over the same 10 bits at every lag, lag 5 must win; its errors are then counted
    # over its whole overlap.
    rng = np.random.default_rng(11)
    sent = rng.integers(0, 2, 95).astype(np.uint8)
    got = np.concatenate([rng.integers(0, 2, 5), sent]).astype(np.uint8)
    flip = 5 + np.arange(12, 95, 5)[:15]
    got[flip] ^= 1
    lag, errors, bits = align(sent, got, 90)
    assert (lag, errors, bits) == (5, 15, 95)


def _clock_like(phases, amp, ui=500e-12, edge=2e-12, dt=1e-12):
    """A waveform that changes sign every UI, UI k's crossing at k ui + phases[k % len(phases)], +-amp between."""
    n = 24
    t = np.arange(0, n * ui + dt / 2, dt)
    d = np.empty_like(t)
    level = -amp
    d[:] = level
    for k in range(1, n):
        tc = k * ui + phases[k % len(phases)]
        new = amp if level < 0 else -amp
        ramp = np.clip((t - (tc - edge / 2)) / edge, 0, 1)
        d = np.where(t >= tc - edge / 2, level + (new - level) * ramp, d)
        level = new
    return t, d


def test_eye_segments_is_the_union_of_its_windows():
    from vupe.measure import eye_segments
    ui = 500e-12
    ta, da = _clock_like([0.0, 0.1 * ui], 0.3)                  # alone: crossings at 0 and 0.1 UI, 0.9 UI wide
    tb, db = _clock_like([0.5 * ui], 0.2)                       # alone: one phase, the whole UI
    a = (ta, da, 1e-9, 11e-9)
    b = (tb, db, 1e-9, 11e-9)
    assert eye_segments([a], ui)["width_ui"] == pytest.approx(0.9, abs=0.01)
    assert eye_segments([a], ui) == eye(*a[:2], ui, *a[2:])    # one window: eye's figures
    assert eye_segments([b], ui)["width_ui"] == pytest.approx(1.0, abs=0.01)
    # together: phases 0, 0.1, 0.5 UI; the widest gap 0.5 to 1.0 UI, its centre 0.75 UI; the height from both
    # windows' samples there, the smaller swing's: 2 x 0.2 V; either order
    for segs in ([a, b], [b, a]):
        e = eye_segments(segs, ui)
        assert e["width_ui"] == pytest.approx(0.5, abs=0.01)
        assert e["centre_s"] == pytest.approx(0.75 * ui, abs=2e-12)
        assert e["height_mv"] == pytest.approx(400.0, abs=1.0)


def test_eye_segments_raises():
    from vupe.measure import eye_segments
    ui = 500e-12
    ta, da = _clock_like([0.0], 0.3)
    with pytest.raises(ValueError, match="no window"):
        eye_segments([], ui)
    # one time base: a window that starts 100 ps later is folded from the first one's start, not its own
    one = eye_segments([(ta, da, 1e-9, 11e-9)], ui)
    two = eye_segments([(ta, da, 1e-9, 11e-9), (ta, da, 1.1e-9, 11e-9)], ui)
    assert two == pytest.approx(one)
    # ref moves the fold's origin, not the eye: a quarter UI later, the centre a quarter UI earlier (mod UI)
    shifted = eye_segments([(ta, da, 1e-9, 11e-9)], ui, ref=1e-9 + 0.25 * ui)
    assert shifted["width_ui"] == pytest.approx(one["width_ui"]) and shifted["height_mv"] == pytest.approx(one["height_mv"])
    assert shifted["centre_s"] == pytest.approx((one["centre_s"] - 0.25 * ui) % ui, abs=1e-15)
    with pytest.raises(ValueError, match="not inside"):
        eye_segments([(ta, da, 1e-9, 11e-9), (ta, da, 1e-9, 30e-9)], ui)
    assert eye_segments([(ta, da, 1e-9, 11e-9), (ta, da, 3e-9, 11e-9)], ui)["width_ui"] == pytest.approx(1.0, abs=0.01)
