"""Tests of vupe.channel: the bench's 15 mm RLGC ladder, its S-parameters, fit and pulse responses.

Run from the project root (python3 -m pytest tests/test_channel.py); ngspice single-threaded (each run
folder gets a .spiceinit with num_threads=1). About 5 s on this machine.
"""
import math
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from vupe import channel as ch

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "bench" / "channel.spice"

LOSS_MIN, LOSS_MAX = 8.0, 8.5           # the locked channel_loss row, dB
FEXT_MIN, FEXT_MAX = -30.0, -29.0       # the locked channel_fext row, dB
# Pulse responses against the IFFT, in parts of the IFFT's peak. Measured (this test's functions on the
# pinned packages of requirements.txt): ladder 0.46 %, fit 1.65 %. Each tolerance is the measured
# figure with a stated margin: the ladder's about 2x (ngspice's time steps), the fit's 1.5x (the
# fit's poles move with scikit-rf's version). Measured on copies with a deliberate change: the fit's
# T line 2 ps long gives 3.7 %, a 53 ohm ladder load 4.9 %; both passed the 5 % used before.
LADDER_TOL = 0.010                      # ladder (ngspice) against the IFFT, 1.0 % of the peak
FIT_TOL = 0.025                         # fit + T line (ngspice) against the IFFT, 2.5 % of the peak


@pytest.fixture(scope="module")
def sec():
    return ch.read_section(SPICE)


@pytest.fixture(scope="module")
def sweep(sec):
    f = ch.frequencies()
    return f, ch.ladder_s(sec, f)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("channel")


def at(x, f, fq):
    return x[int(np.argmin(np.abs(f - fq)))]


# ---- the rows' figures ----

def test_loss_and_fext_at_nyquist_in_rows(sweep):
    f, s = sweep
    loss = -ch.db(at(s[:, ch.VOUT, ch.VIN], f, 1e9))
    fext = ch.stronger_fext_db(at(s, f, 1e9))
    assert LOSS_MIN <= loss <= LOSS_MAX, loss
    assert FEXT_MIN <= fext <= FEXT_MAX, fext


def test_ngspice_ladder_agrees_with_numpy_cascade(sec, work):
    """ngspice ac of the netlist against the NumPy cascade of the same section values, around 1 GHz
    (a 3-point grid 0.5, 1, 1.5 GHz), every S column driven from a near end."""
    f = np.array([0.5e9, 1e9, 1.5e9])
    fs, s_ng = ch.ngspice_s(SPICE, f, work / "ac")
    s_np = ch.ladder_s(sec, f)[:, :, :3]
    assert np.max(np.abs(s_ng - s_np)) < 1e-6
    loss_ng = -ch.db(s_ng[1, ch.VOUT, ch.VIN])
    assert LOSS_MIN <= loss_ng <= LOSS_MAX


# ---- known answers of the S-parameter code ----

def test_series_resistor_known_answer():
    """Series R between 50 ohm ports: S21 = 2 Z0/(2 Z0 + R), S11 = R/(2 Z0 + R)."""
    f = np.array([0.0, 1e9])
    s = ch.two_port_s(50.0, 0.0, f)
    assert np.allclose(s[:, 1, 0], 2 / 3, atol=1e-12)           # a factor of 2 would give 1/3 or 4/3
    assert np.allclose(s[:, 0, 0], 1 / 3, atol=1e-12)
    assert np.allclose(s[:, 0, 1], s[:, 1, 0])


def test_rc_section_known_answer_and_sign():
    """Series R then shunt C, chain matrix [[1 + R y, R], [y, 1]] with y = j w C:
    S21 = 2/(A + B/Z0 + C Z0 + D) = 2/(2 + R y + R/Z0 + y Z0); with exp(+j w t) the phase lags."""
    r, c = 10.0, 1e-12
    f = np.array([1e9, 3e9])
    y = 2j * np.pi * f * c
    s = ch.two_port_s(r, y, f)
    expect = 2 / (2 + r * y + r / ch.Z0 + y * ch.Z0)
    assert np.allclose(s[:, 1, 0], expect, rtol=1e-12)
    assert np.allclose(s[:, 0, 1], expect, rtol=1e-12)
    assert np.all(s[:, 1, 0].imag < 0)


def test_ladder_dc_known_answer(sec, sweep):
    """At DC only R0 is left (inductors short, capacitors open, no coupling):
    S21 = 2 Z0/(2 Z0 + N R0), the neighbours see nothing, and S is reciprocal at every frequency."""
    f, s = sweep
    assert f[0] == 0
    assert abs(s[0, ch.VOUT, ch.VIN] - 2 * ch.Z0 / (2 * ch.Z0 + ch.N_SECTIONS * sec.r0)) < 1e-9
    assert abs(s[0, ch.VOUT, ch.N1IN]) < 1e-9
    assert np.allclose(s, np.swapaxes(s, 1, 2), atol=1e-9)


def test_stronger_fext_picks_the_larger_in_both_orders():
    s = np.zeros((6, 6), complex)
    s[ch.VOUT, ch.N1IN], s[ch.VOUT, ch.N2IN] = 0.01, 0.03
    assert math.isclose(ch.stronger_fext_db(s), 20 * math.log10(0.03))
    s[ch.VOUT, ch.N1IN], s[ch.VOUT, ch.N2IN] = 0.03j, -0.01
    assert math.isclose(ch.stronger_fext_db(s), 20 * math.log10(0.03))


def test_bench_deck_picks_the_stronger_neighbour_in_both_orders(work):
    """bench/channel.sp on copies of the ladder with one neighbour's Cm halved, each way round."""
    deck = (ROOT / "bench" / "channel.sp").read_text()
    text = SPICE.read_text()
    fexts = {}
    for weak in ("cmab", "cmac"):
        d = work / f"deck_{weak}"
        d.mkdir()
        patched = re.sub(rf"^{weak} (\S+) (\S+) \{{ch_cm\*ks\}}", rf"{weak} \1 \2 {{ch_cm*ks*0.5}}",
                         text, flags=re.M)
        assert patched != text
        (d / "channel.spice").write_text(patched)
        (d / "channel.sp").write_text(deck.replace(".include bench/channel.spice",
                                                   f".include {d / 'channel.spice'}"))
        (d / ".spiceinit").write_text("set num_threads=1\n")
        out = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=d, capture_output=True,
                             text=True, timeout=120).stdout
        vals = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
        fexts[weak] = {k: float(v) for k, v in vals.items()}
    a, b = fexts["cmab"], fexts["cmac"]
    assert a["fext_n1_db"] < a["fext_n2_db"] - 2 and a["fext_db"] == a["fext_n2_db"]
    assert b["fext_n2_db"] < b["fext_n1_db"] - 2 and b["fext_db"] == b["fext_n1_db"]


# ---- known answers of the pulse code ----

def test_pulse_spectrum_area_and_linear_phase():
    """Vs(0) = area of the trapezoid = width x 1 V. Vs(f) against a direct Fourier integral of the
    trapezoid in time (magnitude and phase). Its phase is linear, -2 pi f t_c with t_c = start +
    edge/2 + width/2 = 100 + 25 + 250 = 375 ps, below 2 GHz where both sincs are positive; a start
    later by tau multiplies it by exp(-j 2 pi f tau), a pure delay."""
    assert math.isclose(abs(ch.pulse_spectrum(np.array([0.0]))[0]), ch.PULSE_WIDTH, rel_tol=1e-12)
    dt = 0.01e-12                                               # s
    t = np.arange(0.0, 1e-9 + dt / 2, dt)
    v = ch.trapezoid(t)                                         # V, zero outside 100..650 ps
    fq = np.array([0.3e9, 1.1e9, 2.7e9, 7.3e9])
    direct = np.array([np.trapezoid(v * np.exp(-2j * np.pi * x * t), t) for x in fq])   # V s
    assert np.allclose(ch.pulse_spectrum(fq), direct, rtol=0, atol=1e-6 * ch.PULSE_WIDTH)
    f = np.linspace(0.05e9, 1.95e9, 39)
    vs = ch.pulse_spectrum(f)
    assert np.allclose(vs / np.abs(vs), np.exp(-2j * np.pi * f * 375e-12), rtol=0, atol=1e-12)
    tau = 137e-12
    assert np.allclose(ch.pulse_spectrum(f, start=ch.PULSE_DELAY + tau), vs * np.exp(-2j * np.pi * f * tau),
                       rtol=0, atol=1e-12 * ch.PULSE_WIDTH)


def test_pulse_from_pure_delay_is_the_shifted_pulse():
    """S21 = exp(-j w tau) (a matched lossless line): vout = vs(t - tau)/2. Swept to 200 GHz, so
    that the band limit leaves 0.5 % of the peak as ripple at the corners (4.9 % at 20 GHz)."""
    f = ch.frequencies(f_max=200e9)
    tau = 300e-12
    t = np.arange(0, 3e-9, 1e-12)
    v = ch.pulse_from_s21(f, np.exp(-2j * np.pi * f * tau), t)
    expect = 0.5 * ch.trapezoid(t - tau)
    assert np.max(np.abs(v - expect)) < 0.01 * 0.5               # a sign error puts it at -tau


def test_pulse_from_single_pole_matches_analytic():
    """S21 = 1/(1 + j w T): the trapezoid's response is the sum of four first-order ramp responses
    r(t) = (t - T (1 - exp(-t/T)))/edge for t > 0."""
    big_t = 150e-12
    f = ch.frequencies()
    t = np.arange(0, 4e-9, 1e-12)
    v = ch.pulse_from_s21(f, 1 / (1 + 2j * np.pi * f * big_t), t)

    def ramp(x):
        x = np.maximum(x, 0.0)
        return (x - big_t * (1 - np.exp(-x / big_t))) / ch.PULSE_EDGE

    t0, e, w = ch.PULSE_DELAY, ch.PULSE_EDGE, ch.PULSE_WIDTH
    expect = 0.5 * (ramp(t - t0) - ramp(t - t0 - e) - ramp(t - t0 - w) + ramp(t - t0 - w - e))
    assert np.max(np.abs(v - expect)) < 0.005 * np.max(expect)


# ---- known answers of the lane view and the 50 % delay ----

def _y_stamp(nf, *branches):
    """Nodal Y (nf, 6, 6) of resistors between ports: (port a, port b, ohm)."""
    y = np.zeros((nf, 6, 6), complex)
    for a, b, r in branches:
        y[:, a, a] += 1 / r
        y[:, b, b] += 1 / r
        y[:, a, b] -= 1 / r
        y[:, b, a] -= 1 / r
    return y


def test_lane_view_dc_open_far_end_and_quiet_terminations():
    """At DC the pads carry nothing and the open far ends no current. 20 ohm vin-vout, 30 ohm
    n1in-n1out, 40 ohm n2in-n2out, and 100 ohm from vin to n1in; 1 V behind 50 ohm at vin, 50 ohm
    at n1in and n2in: V(n1in) = V(vin) 50/150, (1 - V(vin))/50 = V(vin)/150, so V(vin) = 0.75 V,
    V(n1in) = 0.25 V; each far end at its near end's voltage, the n2 trace at 0. (Far ends
    terminated in 50 ohm would give V(vout) = 0.75 x 50/70 V.)"""
    f = np.array([0.0])
    s = ch.y_to_s(_y_stamp(1, (ch.VIN, ch.VOUT, 20.0), (ch.N1IN, ch.N1OUT, 30.0),
                           (ch.N2IN, ch.N2OUT, 40.0), (ch.VIN, ch.N1IN, 100.0)))
    v = ch.lane_view(s, f)[0]
    expect = {ch.VIN: 0.75, ch.VOUT: 0.75, ch.N1IN: 0.25, ch.N1OUT: 0.25, ch.N2IN: 0.0, ch.N2OUT: 0.0}
    for port, value in expect.items():
        assert abs(v[port] - value) < 1e-12, (ch.PORTS[port], v[port])


def test_lane_view_pads_known_answer():
    """One trace of series R with c_pad at both ends, no coupling: Vs behind r_src, then c_pad, R,
    c_pad at the open far end. With Yc = j w c_pad, the near end's load is Yn = Yc + Yc/(1 + R Yc)
    (the far pad through R): V(near) = Vs (1/r_src)/(1/r_src + Yn), V(far) = V(near)/(1 + R Yc).
    The victim (20 ohm) driven at vin, then n1 (60 ohm) driven at n1in: the driven trace gets the
    answer, the others 0. At 5 GHz a 150 fF pad is 212 ohm; doubled, V(far) moves by 0.35 of Vs."""
    f = np.array([0.0, 0.5e9, 2e9, 5e9])
    s = ch.y_to_s(_y_stamp(f.size, (ch.VIN, ch.VOUT, 20.0), (ch.N1IN, ch.N1OUT, 60.0),
                           (ch.N2IN, ch.N2OUT, 20.0)))
    w = 2 * np.pi * f

    def by_hand(r, c, r_src=50.0):
        yc = 1j * w * c                                         # S
        near = (1 / r_src) / (1 / r_src + yc + yc / (1 + r * yc))
        return near, near / (1 + r * yc)

    for drive, near_p, far_p, r in ((ch.VIN, ch.VIN, ch.VOUT, 20.0), (ch.N1IN, ch.N1IN, ch.N1OUT, 60.0)):
        v = ch.lane_view(s, f, drive=drive)
        near, far = by_hand(r, 150e-15)
        assert np.allclose(v[:, near_p], near, rtol=1e-9, atol=1e-12)
        assert np.allclose(v[:, far_p], far, rtol=1e-9, atol=1e-12)
        others = [p for p in range(6) if p not in (near_p, far_p)]
        assert np.max(np.abs(v[:, others])) < 1e-12
    assert abs(by_hand(20.0, 300e-15)[1][-1] - by_hand(20.0, 150e-15)[1][-1]) > 0.3
    v = ch.lane_view(s, f, r_src=25.0, c_pad=300e-15)           # the arguments are the ones used
    near, far = by_hand(20.0, 300e-15, r_src=25.0)
    assert np.allclose(v[:, ch.VOUT], far, rtol=1e-9, atol=1e-12)


def test_lane_view_of_the_ladder_at_dc(sweep):
    """The bench's ladder in the lane view: at DC the open far end is at the source's 1 V."""
    f, s = sweep
    v = ch.lane_view(s, f)
    assert abs(v[0, ch.VOUT] - 1.0) < 1e-9 and abs(v[0, ch.VIN] - 1.0) < 1e-9
    assert abs(v[0, ch.N1OUT]) < 1e-9


@pytest.mark.parametrize("bad", ["f_short", "s_short", "four_ports", "nan", "far_drive", "r_src_0"])
def test_lane_view_garbled_raises(sweep, bad):
    f, s = sweep
    args = {"f_short": (s, f[:1]), "s_short": (s[:5], f), "four_ports": (s[:, :4, :4], f),
            "nan": (np.where(np.arange(f.size)[:, None, None] == 3, np.nan, s), f)}
    kw = {"far_drive": {"drive": ch.VOUT}, "r_src_0": {"r_src": 0.0}}
    with pytest.raises(ValueError):
        ch.lane_view(*args.get(bad, (s, f)), **kw.get(bad, {}))


def test_delay_50_known_answers():
    """h = a exp(-j w tau): the step is the source's, tau later, whatever a (0.5 between 50 ohm ports,
    1 at an open end). h = 0.5/(1 + j w T), T = 100 ps: the 50 ps ramp's response is
    y(x) = r(x) - r(x - e), r(x) = (x - T (1 - exp(-x/T)))/e for x > 0, with x from the ramp's start;
    y = 1/2 at x50, and the delay is x50 - e/2 = 70.53 ps (a step would give T ln 2 = 69.3 ps).
    The answer is the first 1 ps grid point past the crossing: late by 0 to 1 ps."""
    from scipy.optimize import brentq

    f = ch.frequencies()
    jw = 2j * np.pi * f
    big_t, e = 100e-12, ch.PULSE_EDGE

    def r(x):
        x = np.maximum(x, 0.0)
        return (x - big_t * (1 - np.exp(-x / big_t))) / e

    rc = brentq(lambda x: r(x) - r(x - e) - 0.5, 0.0, 1e-9) - e / 2
    assert rc == pytest.approx(70.53e-12, abs=0.01e-12)
    for h, expect in ((0.5 * np.exp(-jw * 300e-12), 300e-12), (1.0 * np.exp(-jw * 300e-12), 300e-12),
                      (0.5 * np.exp(-jw * 1234e-12), 1234e-12), (0.5 / (1 + jw * big_t), rc),
                      (0.5 * np.exp(-jw * 300e-12) / (1 + jw * big_t), 300e-12 + rc)):
        d = ch.delay_50(f, h)
        assert expect - 1e-15 <= d <= expect + ch.T_STEP + 1e-15, (d, expect)


def test_delay_50_garbled_raises():
    f = ch.frequencies()
    h = 0.5 * np.exp(-2j * np.pi * f * 300e-12)
    with pytest.raises(ch.ChannelError):                        # no step at all
        ch.delay_50(f, np.zeros(f.size))
    for bad_f, bad_h in ((f, h[:5]), (f, np.array([0.5])), (f, np.where(f == f[3], np.nan, h)),
                         (f + ch.DF, h)):                       # short, one value, not finite, f not from 0
        with pytest.raises(ValueError):
            ch.delay_50(bad_f, bad_h)


# ---- the fit and the transients against the IFFT ----

@pytest.fixture(scope="module")
def fit(sec, sweep, work):
    f, s = sweep
    return ch.fit_s21(f, s[:, ch.VOUT, ch.VIN], ch.delay_hf(sec), work / "fit")


def test_fit_is_passive_and_close(fit, sweep):
    f, s = sweep
    assert fit.passive
    assert fit.rms_error < 0.01
    fq = 1e9
    assert abs(ch.db(at(fit.s21(f), f, fq)) - ch.db(at(s[:, ch.VOUT, ch.VIN], f, fq))) < 0.1


def test_pulse_responses_agree_with_ifft(fit, sweep, work):
    """Ladder (ngspice) and fit + T line (ngspice), 500 ps pulse between 50 ohm ports, against the
    inverse FFT of the ladder's S21: within LADDER_TOL and FIT_TOL of the peak at every time point."""
    f, s = sweep
    t, v_ladder = ch.ladder_pulse(SPICE, work / "tran_ladder")
    _, v_fit = ch.fit_pulse(fit.spice, work / "tran_fit")
    v_ifft = ch.pulse_from_s21(f, s[:, ch.VOUT, ch.VIN], t)
    peak = np.max(np.abs(v_ifft))
    assert peak > 0.1                                            # about 0.21 V for 1 V at the source
    assert np.max(np.abs(v_ladder - v_ifft)) < LADDER_TOL * peak
    assert np.max(np.abs(v_fit - v_ifft)) < FIT_TOL * peak


# ---- missing or garbled inputs must raise ----

def test_missing_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        ch.read_section(tmp_path / "nothing.spice")


@pytest.mark.parametrize("old,new", [
    (".param ch_r0=9.14 ", ".param ch_r0=nine "),                # garbled number
    (" ch_cm=23f", ""),                                          # missing parameter
    ("xser15 a14 b14 c14 vout n1out n2out channel_ser1mm\n", ""),  # a section short
])
def test_garbled_netlist_raises(tmp_path, old, new):
    text = SPICE.read_text()
    assert old in text
    bad = tmp_path / "channel.spice"
    bad.write_text(text.replace(old, new))
    with pytest.raises(ch.ChannelError):
        ch.read_section(bad)


def test_missing_or_garbled_wrdata_raises(tmp_path):
    with pytest.raises(ch.ChannelError):
        ch.read_wrdata(tmp_path / "none.txt", 1, complex_data=False)
    g = tmp_path / "g.txt"
    g.write_text(" 0.0 1.0\n 1e-12 abc\n")
    with pytest.raises(ch.ChannelError):
        ch.read_wrdata(g, 1, complex_data=False)
    g.write_text(" 0.0 1.0 2.0\n 1e-12 1.0 2.0\n")               # three columns for one real vector
    with pytest.raises(ch.ChannelError):
        ch.read_wrdata(g, 1, complex_data=False)


def test_ngspice_failure_raises(tmp_path):
    with pytest.raises(ch.ChannelError):
        ch.run_ngspice("bad deck\nr1 a\n.end\n", tmp_path, "bad")
