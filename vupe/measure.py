"""Waveform measurements for the lane bench: reading ngspice output, slicing bits, aligning the
received bits with the sent ones, the folded eye at the slicer input and the energy per bit.

All times are in seconds, voltages in volts, currents in amperes, unless a name says otherwise
(height_mv in mV, energy in pJ). ngspice's transient time steps are not uniform: nothing here
assumes they are; every value between two time points is the straight line between them.
"""

import numpy as np


# ---------------------------------------------------------------------------------------------------
# Input


def read_wrdata(path, names):
    """Read an ngspice `wrdata` ASCII file written with `set wr_singlescale` and `set wr_vecnames`.

    Layout: one header line of vector names, the first being `time`, then one row a time point,
    one column a vector. Names match without regard to case (ngspice folds them), e.g. "v(rxin)",
    "i(vdd)" or "Vdd#branch".

    Returns {"time": t, name: column for each name in names}, each a float64 array, t in s.

    Raises FileNotFoundError for a missing file and ValueError for an empty file, a header that is
    missing or repeats a name (wr_singlescale not set), a first column other than time, a requested
    name not in the header, a row with too few or too many fields, a field that is not a finite
    number, fewer than two rows, or a time that does not strictly increase.
    """
    with open(path, "r", encoding="ascii", errors="replace") as f:
        lines = [(n, line.split()) for n, line in enumerate(f, start=1)]
    lines = [(n, fields) for n, fields in lines if fields]  # blank lines carry nothing
    if not lines:
        raise ValueError(f"{path}: empty wrdata file")

    header_line, header = lines[0]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: line {header_line} is numbers, not vector names (set wr_vecnames)")
    keys = [h.lower() for h in header]
    if len(set(keys)) != len(keys):
        raise ValueError(f"{path}: header repeats a name, {header} (set wr_singlescale)")
    if keys[0] != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time (a transient's wrdata)")
    columns = {}
    for name in names:
        if name.lower() not in keys:
            raise ValueError(f"{path}: no vector {name!r} in header {header}")
        columns[name] = keys.index(name.lower())

    rows = []
    for n, fields in lines[1:]:
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {n} has {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise ValueError(f"{path}: line {n} has a field that is not a number: {fields}") from None
        if not all(np.isfinite(row)):
            raise ValueError(f"{path}: line {n} has a value that is not finite: {fields}")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, a waveform needs at least 2")

    data = np.array(rows, dtype=float)
    t = data[:, 0]  # s
    steps = np.diff(t)
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0))
        raise ValueError(f"{path}: time does not increase after t = {float(t[k])!r} s (data row {k + 1})")

    out = {"time": t}
    for name, col in columns.items():
        out[name] = data[:, col]
    return out


def _waveform(t, v):
    """t, v as float arrays, checked: 1-D, same length, at least 2 points, finite, t rising."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"t and v must be 1-D of one length, got shapes {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least 2 time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must strictly increase")
    return t, v


# ---------------------------------------------------------------------------------------------------
# Bits


def sample(t, v, times):
    """v at the given times by linear interpolation between the two neighbouring time points:

        v(x) = v[i] + (v[i+1] - v[i]) * (x - t[i]) / (t[i+1] - t[i]),  t[i] <= x <= t[i+1]

    Returns a float array shaped like `times`. Raises ValueError if any time is outside [t[0], t[-1]].
    """
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (np.min(times) < t[0] or np.max(times) > t[-1] or not np.all(np.isfinite(times))):
        raise ValueError(f"sample times span [{np.min(times)!r}, {np.max(times)!r}] s, "
                         f"outside the waveform's [{t[0]!r}, {t[-1]!r}] s")
    return np.interp(times, t, v)


def logic_bits(t, v, times, vdd):
    """Logic value of v at the given times: bit = 1 if v(time) > vdd / 2 else 0 (uint8 array).

    v(time) is interpolated as in `sample`. Raises ValueError for vdd <= 0 or a time outside t.
    """
    if not vdd > 0:
        raise ValueError(f"vdd must be > 0 V, got {vdd!r}")
    return (sample(t, v, times) > vdd / 2).astype(np.uint8)  # threshold vdd/2, V


def align(sent, got, max_lag):
    """The single latency alignment of the received bits `got` against the sent bits `sent`.

    Every lag L in 0..max_lag is scored over the same number of bits, m = min(len(sent),
    len(got) - max_lag), so that a lag with a shorter overlap does not win by comparing less:

        score(L) = sum_{k=0}^{m-1} [sent[k] != got[k + L]]

    The lag is the one with the lowest score; a tie goes to the smallest lag. At that lag the
    errors are counted over the whole overlap n(L) = min(len(sent), len(got) - L):

        errors(L) = sum_{k=0}^{n(L)-1} [sent[k] != got[k + L]]

    Returns (lag, errors(lag), n(lag)) as ints: n is the number of bits compared at that lag.
    (A PRBS7 aligns again every 127 bits: keep max_lag below 127 for one answer.)

    Raises ValueError for an empty input, bits other than 0 and 1, max_lag < 0 or
    max_lag >= len(got).
    """
    sent = np.asarray(sent)
    got = np.asarray(got)
    if sent.ndim != 1 or got.ndim != 1 or sent.size == 0 or got.size == 0:
        raise ValueError(f"sent and got must be non-empty 1-D bit arrays, got {sent.shape} and {got.shape}")
    for name, bits in (("sent", sent), ("got", got)):
        if not np.all((bits == 0) | (bits == 1)):
            raise ValueError(f"{name} holds values other than 0 and 1")
    max_lag = int(max_lag)
    if max_lag < 0 or max_lag >= got.size:
        raise ValueError(f"max_lag must be in 0..len(got)-1 = {got.size - 1}, got {max_lag}")
    sent = sent.astype(np.uint8)
    got = got.astype(np.uint8)

    m = min(sent.size, got.size - max_lag)  # bits scored at every lag
    best = None  # (score, lag)
    for lag in range(max_lag + 1):
        score = int(np.count_nonzero(sent[:m] != got[lag:lag + m]))
        if best is None or score < best[0]:  # strict: a tie keeps the smaller lag
            best = (score, lag)
    lag = best[1]
    n = min(sent.size, got.size - lag)  # bits in the whole overlap at that lag
    errors = int(np.count_nonzero(sent[:n] != got[lag:lag + n]))
    return lag, errors, n


# ---------------------------------------------------------------------------------------------------
# Eye


def eye(t, d, ui, t0, t1):
    """Eye of the differential waveform d = v(rxin) - v(vref) (V) over the window [t0, t1] (s),
    folded with period ui (both UIs of the half-rate clock on one UI).

    Crossings: every sign change of d between adjacent time points i, i+1 (d > 0 against d <= 0),
    at the straight-line zero
        tc = t[i] - d[i] * (t[i+1] - t[i]) / (d[i+1] - d[i])
    Phase of a crossing: phi = (tc - t0) mod ui. With the phases sorted, phi_0 <= ... <= phi_m-1,
    the gaps are phi_j+1 - phi_j and the circular one, phi_0 + ui - phi_m-1.
        width_ui  = max(gap) / ui                          (a tie goes to the earliest phi_j)
        centre_s  = (phi_j + max(gap) / 2) mod ui          phase from t0, s
    Height at the centre: s_n = d(t0 + centre_s + n * ui) for every n with the time in [t0, t1],
        height_mv = (min(s_n > 0) - max(s_n < 0)) * 1e3    mV; negative if the eye is closed

    Returns dict(width_ui=..., height_mv=..., centre_s=...). Raises ValueError if the window is
    outside t, shorter than one ui, d never crosses 0 in it (no data), or the centre samples
    are all on one side of 0 (or exactly 0).
    """
    return eye_segments([(t, d, t0, t1)], ui)


def eye_segments(segments, ui, ref=None):
    """eye over several windows as one: segments = [(t, d, t0, t1), ...], each a waveform and its window as
    eye takes them, every waveform on one time base (the lane deck's parts: each from the same clock phase at
    t = 0; several windows of one waveform). Every crossing's phase is taken from ref (default the first
    window's t0), so the windows form one fold, and the height takes the centre samples of every window;
    centre_s is from ref. One segment gives eye's figures. Raises ValueError as eye does for any window, or
    for no segment."""
    ui = float(ui)
    if not ui > 0:
        raise ValueError(f"ui must be > 0 s, got {ui!r}")
    if not segments:
        raise ValueError("no window to measure an eye on")
    wins = []
    for t, d, t0, t1 in segments:
        t, d = _waveform(t, d)
        t0, t1 = float(t0), float(t1)
        if not (t[0] <= t0 < t1 <= t[-1]):
            raise ValueError(f"window [{t0!r}, {t1!r}] s is not inside the waveform's [{t[0]!r}, {t[-1]!r}] s")
        if t1 - t0 < ui:
            raise ValueError(f"window of {t1 - t0!r} s is shorter than one UI of {ui!r} s")
        wins.append((t, d, t0, t1))
    ref = wins[0][2] if ref is None else float(ref)
    phis = []
    for t, d, t0, t1 in wins:
        # the window's time points, with d interpolated at its two ends
        inside = (t > t0) & (t < t1)
        tw = np.concatenate(([t0], t[inside], [t1]))  # s
        dw = np.concatenate(([np.interp(t0, t, d)], d[inside], [np.interp(t1, t, d)]))  # V
        above = dw > 0
        i = np.flatnonzero(above[:-1] != above[1:])  # a crossing between i and i+1
        if i.size == 0:
            raise ValueError("d never crosses 0 in the window: no data in the eye")
        tc = tw[i] - dw[i] * (tw[i + 1] - tw[i]) / (dw[i + 1] - dw[i])  # zero of the straight line, s
        phi = np.mod(tc - ref, ui)  # crossing phases, s, in [0, ui)
        phi[phi >= ui] -= ui  # mod rounds a crossing a hair before t0 + n*ui up to ui
        phis.append(phi)
    phi = np.sort(np.concatenate(phis))
    gaps = np.append(np.diff(phi), phi[0] + ui - phi[-1])  # s; the last one wraps round the fold
    j = int(np.argmax(gaps))  # first of the widest
    width = gaps[j]  # s
    centre = float(np.mod(phi[j] + width / 2, ui))  # s from ref

    samples = []
    for t, d, t0, t1 in wins:
        n = np.arange(int(np.ceil((t0 - ref - centre) / ui)), int(np.floor((t1 - ref - centre) / ui)) + 1)
        ts = ref + centre + n * ui  # s
        ts = ts[(ts >= t0) & (ts <= t1)]
        samples.append(np.interp(ts, t, d))  # V
    s = np.concatenate(samples)
    ones, zeros = s[s > 0], s[s < 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError(f"at the eye's centre ({centre!r} s) the {s.size} samples are all on one side of 0")
    height = (np.min(ones) - np.max(zeros)) * 1e3  # mV

    return dict(width_ui=float(width / ui), height_mv=float(height), centre_s=centre)


# ---------------------------------------------------------------------------------------------------
# Energy


def energy_pj_per_bit(t, i_src, vdd, t0, t1, nbits):
    """Energy that a supply of vdd (V) delivered over [t0, t1] (s), per bit, in pJ.

    ngspice's current through a voltage source is negative when the source delivers power, so

        E = -vdd * integral_{t0}^{t1} i_src dt                      J
          ~ -vdd * sum_k (i[k] + i[k+1]) / 2 * (t[k+1] - t[k])     trapezoids on ngspice's own steps,
                                                                   i interpolated at t0 and t1
        energy_pj_per_bit = E / nbits * 1e12                       pJ

    Raises ValueError if t0 or t1 is outside t, t0 >= t1, vdd <= 0 or nbits <= 0.
    """
    t, i_src = _waveform(t, i_src)
    t0, t1 = float(t0), float(t1)
    if not vdd > 0:
        raise ValueError(f"vdd must be > 0 V, got {vdd!r}")
    if not nbits > 0:
        raise ValueError(f"nbits must be > 0, got {nbits!r}")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window [{t0!r}, {t1!r}] s is not inside the waveform's [{t[0]!r}, {t[-1]!r}] s")

    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))  # s
    iw = np.concatenate(([np.interp(t0, t, i_src)], i_src[inside], [np.interp(t1, t, i_src)]))  # A
    charge = np.sum((iw[:-1] + iw[1:]) / 2 * np.diff(tw))  # C, integral of i dt
    energy = -float(vdd) * charge  # J, positive when the supply delivers
    return float(energy / nbits * 1e12)  # pJ per bit
