"""Timing measurements on the receive side of the lane: clock edges, the receive clock's duty and the
even-to-odd spacing, and when each slicer decision settles against the deserialiser flop that takes it.

All times in seconds. Waveforms are ngspice transients with non-uniform time steps: a crossing time is
found by straight-line interpolation between the two samples around it.
"""

import numpy as np


def crossings(t, v, vth, direction):
    """Times where v crosses vth: direction +1 rising, -1 falling, 0 both, in time order, s.

    A sample exactly at vth counts as on the side it leaves towards, so a waveform that touches vth and
    turns back gives no crossing. Raises ValueError on arrays of unequal length, fewer than two samples,
    a non-finite value, or a direction other than -1, 0, +1.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError("crossings needs two equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("crossings: a sample is not finite")
    if direction not in (-1, 0, 1):
        raise ValueError(f"crossings: direction {direction!r} is not -1, 0 or +1")
    above = v > vth
    k_up = np.nonzero(~above[:-1] & above[1:])[0]
    k_dn = np.nonzero(above[:-1] & ~above[1:])[0]
    k = {1: k_up, -1: k_dn, 0: np.sort(np.concatenate([k_up, k_dn]))}[direction]
    # straight line between samples k and k+1: t_x = t_k + (vth - v_k) (t_k+1 - t_k) / (v_k+1 - v_k)
    dv = v[k + 1] - v[k]
    return t[k] + (vth - v[k]) * (t[k + 1] - t[k]) / dv


def duty_and_spacing(t, ck, ckn, vth, t_from):
    """High time over period of ck, and the delay from each rising edge of ck to the next rising edge
    of ckn (its complement), both from the edges after t_from.

    Returns (duty, spacing_s): duty = mean(t_fall - t_rise) / mean period (a fraction), spacing_s = the
    mean delay ck rising -> ckn rising, s. For an ideal complement spacing = duty * period. Raises
    ValueError when fewer than three whole periods of ck follow t_from.
    """
    r = crossings(t, ck, vth, +1)
    f = crossings(t, ck, vth, -1)
    rn = crossings(t, ckn, vth, +1)
    r = r[r > t_from]
    if len(r) < 4:
        raise ValueError(f"duty_and_spacing: {len(r)} rising edges after {t_from:g} s, need 4")
    period = float(np.mean(np.diff(r)))
    highs, gaps = [], []
    for a in r[:-1]:
        nf = f[f > a]
        nr = rn[rn > a]
        if len(nf) == 0 or len(nr) == 0:
            raise ValueError("duty_and_spacing: an edge of ck has no falling edge or ckn edge after it")
        highs.append(nf[0] - a)
        gaps.append(nr[0] - a)
    return float(np.mean(highs)) / period, float(np.mean(gaps))


def decision_timing(t, q, vth, edges, period):
    """When a slicer's output q settles after each of its clock's rising edges.

    For each edge e in edges, the crossings of q through vth in (e, e + period) are found: the first
    is when q starts to change after e, the last when it has settled (a decision that leaves q as it
    was has none). Returns (latest_settle_s, earliest_change_s) over all edges, each taken from the
    edge before it: the latest last crossing, and the earliest first crossing (np.inf where q never
    changed). A deserialiser flop on the next rising edge of the same clock takes q with
        setup margin = period - latest_settle_s - t_setup,
        hold margin  = earliest_change_s - t_hold.
    Raises ValueError for no edges or for an edge whose window runs past the end of the waveform.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("decision_timing: no clock edges")
    if edges[-1] + period > t[-1]:
        raise ValueError("decision_timing: the last edge's window runs past the waveform's end")
    x = crossings(t, q, vth, 0)
    latest, earliest = -np.inf, np.inf
    for e in edges:
        w = x[(x > e) & (x < e + period)]
        if len(w):
            latest = max(latest, w[-1] - e)
            earliest = min(earliest, w[0] - e)
    if not np.isfinite(latest):
        latest = 0.0  # q never changed: it was settled at every edge
    return float(latest), float(earliest)


def line_per_period(t, r1, rq, rend, vth, t0, period, n, share):
    """The delay of a line of like cells, r1 rising to rend rising at the line's end, for each of the n clock
    periods from t0 (bench pwdll: vupe_pwdll's replica line r1 .. r7 of six cells, rq = r3 two cells after r1,
    share = 2 / 6), s.

    Period k takes r1's first rise in [t0 + k period, t0 + (k+1) period) and the next rises of rq and rend
    after it. rend's next rise lies (line modulo the period) after r1's; rq's, share of the line's cells in,
    lies that share of the line after it, which gives the whole periods to add: line = d1e + round((d1q /
    share - d1e) / period) period, for a line shorter than period / share (three periods at 2 / 6), so that a
    line of almost two periods reads as two, not as its remainder. Returns an array of n values, NaN for a period without those
    rises. ValueError as crossings, or for n < 1, period <= 0 or share outside (0, 1)."""
    if n < 1 or not period > 0:
        raise ValueError(f"line_per_period: n = {n!r} periods of {period!r} s")
    if not 0 < share < 1:
        raise ValueError(f"line_per_period: share {share!r} of the line at rq, not between 0 and 1")
    e1, eq, ee = (crossings(t, v, vth, +1) for v in (r1, rq, rend))
    out = np.full(n, np.nan)
    for k in range(n):
        a = t0 + k * period
        c1 = e1[(e1 >= a) & (e1 < a + period)]
        if not c1.size:
            continue
        t1 = c1[0]
        cq, ce = eq[eq > t1], ee[ee > t1]
        if not (cq.size and ce.size):
            continue
        d1e, d1q = ce[0] - t1, cq[0] - t1
        out[k] = d1e + np.floor((d1q / share - d1e) / period + 0.5) * period
    return out


def loop_start(line, period, nmeas, band=0.02):
    """The loop's start figures from line_per_period's values: (error, lock_index). error = the largest
    abs(line - period) / period over the last nmeas values (a fraction); lock_index = the number of periods
    up to and including the last one whose line is missing or lies outside band of the period (0 when none
    does). ValueError when a value of the last nmeas is missing (NaN), or nmeas is not 1 .. len(line)."""
    line = np.asarray(line, dtype=float)
    if line.ndim != 1 or not 1 <= nmeas <= len(line):
        raise ValueError(f"loop_start: {nmeas!r} periods of {len(line)} measured")
    last = line[-nmeas:]
    if np.any(np.isnan(last)):
        raise ValueError(f"loop_start: {int(np.sum(np.isnan(last)))} of the last {nmeas} periods have no line")
    err = float(np.max(np.abs(last - period)) / period)
    off = np.nonzero(np.isnan(line) | (np.abs(line - period) > band * period))[0]
    return err, int(off[-1] + 1) if off.size else 0
