"""bench/fcrx.sp's figures on signals with known answers: the deck's own parameters and analysis section
(everything from its Analysis marker), the circuit replaced by sources on the nets it reads (ck, cke, padrx,
vdd). Run from the project root (python3 -m pytest tests/test_fcrx_deck.py); ngspice single-threaded.
"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "bench" / "fcrx.sp").read_text()
VDD = 1.2


def analysis(deck: str) -> str:
    """The deck's .param / .csparam lines and its analysis section, as the bench runs them."""
    params = [ln for ln in deck.splitlines() if ln.startswith((".param", ".csparam"))]
    i = deck.index("* ---------------------------------------------------------------- Analysis")
    return "\n".join(params) + "\n" + deck[i:]


def run(tmp_path: Path, sources: str, deck: str = DECK) -> tuple[dict, str]:
    text = f"fcrx analysis on known signals\n.param vdd = {VDD}\nvdd vdd 0 {VDD}\n{sources}\n{analysis(deck)}"
    (tmp_path / "t.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    out = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figs = {k: float(v) for k, v in re.findall(r"^(\w+)[ \t]+=[ \t]+(\S+)", out.stdout, re.M)}
    return figs, out.stdout + out.stderr


# a clock of the given high time (ns) from 0 to hi volts, low level lo, 20 ps edges, 1 ns period
def clock(name: str, node: str, high_ns: float, lo: float = 0.0, hi: float = VDD) -> str:
    return f"{name} {node} 0 pulse({lo} {hi} 0.3n 20p 20p {high_ns - 0.02}n 1n)"


PAD = "vpad padrx 0 sin(0.6 0.45 1e9)"


def test_full_clocks_count_every_period_and_give_their_duties_unswapped(tmp_path):
    figs, log = run(tmp_path, "\n".join([clock("vck", "ck", 0.30), clock("vcke", "cke", 0.60), PAD]))
    assert figs["ck_periods"] == 20 and figs["cke_periods"] == 20, log
    # pulse high time 0.30 ns plus half of each 20 ps edge at vdd / 2: 30 % of the period, and 60 %
    assert figs["ck_duty_pct"] == pytest.approx(30.0, abs=0.3)
    assert figs["cke_duty_pct"] == pytest.approx(60.0, abs=0.3)
    assert figs["pad_min_v"] == pytest.approx(0.15, abs=0.01) and figs["pad_max_v"] == pytest.approx(1.05, abs=0.01)


def test_a_clock_short_of_the_rails_counts_no_period(tmp_path):
    # ck swings 0.2 .. 1.0 V: never below 0.1 vdd (0.12) nor above 0.9 vdd (1.08); cke swings 0 .. 1.09 V
    figs, log = run(tmp_path, "\n".join([clock("vck", "ck", 0.5, lo=0.2, hi=1.0),
                                         clock("vcke", "cke", 0.5, hi=1.09), PAD]))
    assert figs["ck_periods"] == 0 and figs["cke_periods"] == 20, log


def test_a_lost_period_counts_one_less(tmp_path):
    # ck held low from 14.9 to 16.0 ns (the period of the window that starts at 15 ns has no high part)
    src = "\n".join([clock("vp", "p1", 0.5), "vg g1 0 pwl(0 0 14.9n 0 14.91n 1 16n 1 16.01n 0)",
                     "bck ck 0 v = v(p1) * (1 - v(g1))", clock("vcke", "cke", 0.5), PAD])
    figs, log = run(tmp_path, src)
    assert figs["ck_periods"] == 19 and figs["cke_periods"] == 20, log


def test_a_missing_net_is_an_error_and_counts_no_period(tmp_path):
    # no source on cke: ngspice reports the missing vector (an error, which voids a run) and the deck's
    # count of it stays at 0, a failing figure; ck is still read
    figs, log = run(tmp_path, "\n".join([clock("vck", "ck", 0.5), PAD]))
    assert re.search(r"Error: no such vector v\(cke\)", log)
    assert figs["cke_periods"] == 0 and figs["ck_periods"] == 20
