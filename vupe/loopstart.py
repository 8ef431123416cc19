"""Bench pwdll's figures from its deck's record (signoff's post script of bench/pwdll.sp).

Usage:   python3 -m vupe.loopstart        (post = of bench pwdll: reads $SIGNOFF_DIR/pwdll.wr)
Purpose: the replica line of vupe_pwdll, r1 rising to r7 rising, in each clock period from the clock's
         start (timing.line_per_period), and from it (timing.loop_start):
           start_line_error_pct = the largest abs(line - period) / period * 100 over the NMEAS periods that
                                  end at the deck's end (the stated time after the clock starts);
           start_lock_ns        = from the clock's start, the end of the last period whose line is missing
                                  or lies outside 2 % of the period;
           start_vbn_mv         = vbn at the deck's end.
         The record's constant columns t0c, tendc and vsupc give the clock's start, the deck's end and the
         supply (the edges are read at half of it). A missing or
         garbled record, or a missing line among the NMEAS periods, prints no figure and exits 1.
"""

import os
import pathlib
import sys

import numpy as np

from vupe import measure, timing

PERIOD_S = 1e-9      # the transmit clock's period (1 GHz)
NMEAS = 5            # periods before the stated time that the figure takes
VECTORS = ["v(xdll.r1)", "v(xdll.r3)", "v(xdll.r7)", "v(vbn)", "t0c", "tendc", "vsupc"]
SHARE = 2 / 6        # r3 lies two of the line's six cells after r1


def figures(path) -> dict:
    """The bench's figures from its wrdata file (module docstring). FileNotFoundError / ValueError for a missing
    or garbled record, or a line missing among the last NMEAS periods."""
    w = measure.read_wrdata(path, VECTORS)
    t = w["time"]
    t0, tend, vdd = float(w["t0c"][0]), float(w["tendc"][0]), float(w["vsupc"][0])
    if not 0 <= t0 < tend or abs(t[-1] - tend) > 1e-12:
        raise ValueError(f"{path}: the record ends at {t[-1]!r} s, not at its stated end {tend!r} s, or starts after it")
    n = int(np.floor((tend - t0) / PERIOD_S + 1e-9)) - 1
    line = timing.line_per_period(t, w["v(xdll.r1)"], w["v(xdll.r3)"], w["v(xdll.r7)"], vdd / 2, t0, PERIOD_S, n, SHARE)
    err, lock = timing.loop_start(line, PERIOD_S, NMEAS)
    return dict(start_line_error_pct=err * 100, start_lock_ns=lock * PERIOD_S * 1e9,
                start_vbn_mv=float(w["v(vbn)"][-1]) * 1e3, last_line_ps=float(line[-1]) * 1e12)


def main() -> int:
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "pwdll.wr"
    try:
        f = figures(path)
    except (OSError, ValueError) as err:
        print(f"loopstart: {err}", file=sys.stderr)
        return 1
    print(f"the replica line in the last period: {f['last_line_ps']:.1f} ps")
    for k in ("start_line_error_pct", "start_lock_ns", "start_vbn_mv"):
        print(f"{k} = {f[k]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
