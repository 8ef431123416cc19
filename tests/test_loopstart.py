"""Tests of vupe/loopstart.py, bench pwdll's post script: its figures from a record as bench/pwdll.sp writes it."""

import numpy as np
import pytest

from vupe import loopstart
from test_timing import NS, PS, clock30


def _record(path, delay_s, t0=5 * NS, tend=30 * NS, vdd=1.2, stop_r7=None):
    t = np.linspace(0, tend, int(round(tend / (3.3 * PS))) + 1)
    first = t0 + 0.3 * NS
    r1, r3, r7 = (clock30(t, first + d, v=vdd) for d in (0, delay_s / 3, delay_s))   # six cells, r3 two in
    if stop_r7 is not None:
        r7 = np.where(t > stop_r7, 0.0, r7)
    vbn = 0.8 - 0.01 * t / NS
    cols = [t, r1, r3, r7, vbn, 0 * t + t0, 0 * t + tend, 0 * t + vdd]
    head = "time v(xdll.r1) v(xdll.r3) v(xdll.r7) v(vbn) t0c tendc vsupc"
    path.write_text(head + "\n" + "\n".join(" ".join(f"{c[i]:.9e}" for c in cols) for i in range(len(t))) + "\n")


def test_figures_known_answer(tmp_path):
    f = tmp_path / "pwdll.wr"
    _record(f, 1015 * PS)                                     # 1.5 % long, every period
    r = loopstart.figures(f)
    assert r["start_line_error_pct"] == pytest.approx(1.5, abs=0.01) and r["start_lock_ns"] == 0
    assert r["start_vbn_mv"] == pytest.approx(500.0, abs=0.01)
    _record(f, 1980 * PS)                                     # parked at two periods: 98 %, not 2 %
    assert loopstart.figures(f)["start_line_error_pct"] == pytest.approx(98.0, abs=0.01)


def test_figures_missing_garbled_or_stopped_record_fails(tmp_path):
    f = tmp_path / "pwdll.wr"
    with pytest.raises(FileNotFoundError):
        loopstart.figures(f)
    _record(f, 1000 * PS, stop_r7=20 * NS)                    # the line's output stops: no figure
    with pytest.raises(ValueError):
        loopstart.figures(f)
    _record(f, 1000 * PS)
    text = f.read_text().splitlines()
    f.write_text("\n".join(text[:2000]) + "\n")               # cut short of its stated end
    with pytest.raises(ValueError):
        loopstart.figures(f)
    f.write_text(text[0].replace("v(xdll.r3)", "v(xdll.r4)") + "\n" + "\n".join(text[1:]) + "\n")
    with pytest.raises(ValueError):
        loopstart.figures(f)
