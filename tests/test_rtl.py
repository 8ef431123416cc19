"""Fast checks of the link logic (rtl/) in Icarus and Yosys, against known answers.

- the PRBS7 generator against vupe.prbs (bit order: bit 0 of a word the first in time);
- the checker's exact error counts for injected errors (one, two, bursts, a stuck lane, saturation);
- the sequencer's trims, deskew code, causes and training time on a behavioural lane
  (tests/logic/tb_lane_seq.sv, whose header defines it);
- Yosys read_slang + synth -top vupe_link with no error or warning, and its ports against the reset test;
- the reset test at 0 unknown output bits;
- the logic bench's lane stimulus (vupe/lanestim.py) on vupe.model with an ideal pulse: trim
  shifts, bit offsets across the UI, decisions under cal, latency and the one-bit slip, the open
  interval against its closed form, garbled inputs.
A missing tool fails (vupe.rtl.ToolError); nothing is skipped. Whole file: about 95 s here, 70 s of
it Yosys's synthesis of the 16 lanes.
"""

import math
import pathlib
import sys

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr

from vupe import lanestim, model, rtl
from vupe.prbs import prbs7

BENCH = pathlib.Path(__file__).resolve().parent / "logic"     # the logic's benches
sys.path.insert(0, str(BENCH))
import reset_bench  # noqa: E402


def words_of(bits):
    """16-bit words from a bit array, bit 0 of each word the first bit in time."""
    bits = np.asarray(bits, dtype=np.int64).reshape(-1, 16)
    return [int((b << np.arange(16)).sum()) for b in bits]


def test_words_of_bit_order():
    # bit 0 first: a lone 1 as the first bit is 0x0001, as the last bit 0x8000
    assert words_of([1] + [0] * 15 + [0] * 15 + [1]) == [0x0001, 0x8000]


# ---------------------------------------------------------------------------------------------------
# PRBS7 generator

@pytest.mark.parametrize("seed", [0x7F, 0x01, 0x35])
def test_prbs_gen_matches_python(tmp_path, seed):
    # Seed 0x01 reads differently in the two bit orders of the state (vupe/prbs.py's test), so a
    # reversed seed or a reversed word would miss; 40 words span five PRBS periods.
    nwords = 40
    out = tmp_path / "gen.vvp"
    rtl.iverilog(out, [BENCH / "tb_prbs_gen.sv"], top="tb_prbs_gen",
                      params={"tb_prbs_gen.SEED": seed, "tb_prbs_gen.NWORDS": nwords})
    text = rtl.vvp(out)
    got = [int(l.split()[1], 16) for l in text.splitlines() if l.startswith("word ")]
    assert len(got) == nwords
    assert got == words_of(prbs7(16 * nwords, seed=seed))
    assert "reset_word 0000" in text


# ---------------------------------------------------------------------------------------------------
# PRBS7 checker

NWORDS_CHK = 64


def checker_run(tmp_path, words, cntbits=24):
    vec = tmp_path / "vec.hex"
    vec.write_text("".join(f"{w:04x}\n" for w in words))
    out = tmp_path / f"chk{cntbits}.vvp"
    rtl.iverilog(out, [BENCH / "tb_prbs_chk.sv"], top="tb_prbs_chk",
                      params={"tb_prbs_chk.CNTBITS": cntbits})
    figs = rtl.figures(rtl.vvp(out, [f"+vec={vec}", f"+n={len(words)}"]))
    return int(figs["errors"]), int(figs["checked"])


def stream_with_errors(flips, seed=0x35, nwords=NWORDS_CHK):
    """PRBS7 words, with the bits at the given stream positions flipped (word 0 is the seed word)."""
    bits = prbs7(16 * nwords, seed=seed).copy()
    for b in flips:
        assert b >= 16, "errors are injected after the seed word"
        bits[b] ^= 1
    return words_of(bits)


@pytest.mark.parametrize("name, flips", [
    ("clean", []),
    ("one", [16 * 10 + 5]),
    ("two in one word", [16 * 20 + 3, 16 * 20 + 4]),
    ("two in two words", [16 * 5 + 0, 16 * 40 + 15]),
    ("burst of 21 across a word boundary", list(range(16 * 30 + 9, 16 * 30 + 30))),
    ("a whole word", list(range(16 * 33, 16 * 34))),
    ("burst of 7 right after the seed word", list(range(16, 23))),
    ("last bit of the stream", [16 * NWORDS_CHK - 1]),
])
def test_checker_counts_exactly(tmp_path, name, flips):
    errors, checked = checker_run(tmp_path, stream_with_errors(flips))
    assert checked == NWORDS_CHK - 1      # every word after the seed word
    assert errors == len(flips), name     # each wrong bit once (a feed-forward checker counts 3 a bit)


def test_checker_stuck_lane_counts(tmp_path):
    # An all-zero seed word is replaced by 0x7F, so the checker predicts prbs7(seed 0x7F) and a stuck-at-0
    # lane counts every predicted one: exactly the ones of 63 words of that sequence.
    errors, _ = checker_run(tmp_path, [0] * NWORDS_CHK)
    expected = int(prbs7(16 * (NWORDS_CHK - 1), seed=0x7F).sum())
    assert expected > 400
    assert errors == expected


def test_checker_saturates(tmp_path):
    # 6-bit counter: far more than 63 errors read 63, not the count modulo 64
    errors, _ = checker_run(tmp_path, [0] * NWORDS_CHK, cntbits=6)
    assert errors == 63


# ---------------------------------------------------------------------------------------------------
# Sequencer on the behavioural lane (tests/logic/tb_lane_seq.sv)

# States and causes of vupe_link_pkg
ST_UP, ST_DOWN = 14, 15
ST_OC_COUNT, ST_OC_DECIDE, ST_DS_PICK, ST_LK_SETTLE, ST_CK_DECIDE = 2, 3, 8, 9, 13
CAUSE_NONE, CAUSE_RAIL, CAUSE_NOEYE, CAUSE_CHECK, CAUSE_TIMEOUT = 0, 1, 2, 3, 4
SHORT = ["+dslog2=2", "+cklog2=6"]   # 4 words a deskew code, 64 check words: the same logic, sooner


@pytest.fixture(scope="module")
def lane_tb(tmp_path_factory):
    out = tmp_path_factory.mktemp("lane") / "lane.vvp"
    rtl.iverilog(out, [BENCH / "tb_lane_seq.sv"], top="tb_lane_seq")
    return out


def lane_run(lane_tb, *args):
    figs = rtl.figures(rtl.vvp(lane_tb, SHORT + list(args)))
    return {k: int(v) for k, v in figs.items()}


@pytest.mark.parametrize("args, te, to", [
    # p(code) = 0.5 - 0.5 (code - x0): 20.3 -> p(20) = 0.65, p(21) = 0.15: 20 is nearer half
    (["+x0e=20.3", "+x0o=9.7"], 20, 10),       # 9.7 -> p(9) = 0.85, p(10) = 0.35: 10
    (["+x0e=9.7", "+x0o=20.3"], 10, 20),       # the same, slicers swapped
    (["+x0e=15.5", "+x0o=4.5"], 15, 4),        # p = 0.75 / 0.25: a tie keeps the lower code
    (["+x0e=0.3", "+x0o=30.8"], 0, 31),        # at a rail but not one-sided: p(0) = 0.65, p(31) = 0.4
])
def test_seq_trim(lane_tb, args, te, to):
    r = lane_run(lane_tb, *args)
    assert (r["te"], r["to"]) == (te, to)
    assert (r["state"], r["cause"], r["up"], r["cal"]) == (ST_UP, CAUSE_NONE, 1, 0)


@pytest.mark.parametrize("args, te, to, rail_even, rail_odd", [
    (["+x0e=40"], 31, 15, 1, 0),               # beyond the top: all ones at 30 and 31
    (["+x0e=31.2"], 31, 15, 1, 0),             # p(31) = 0.6: the majority is still 1 at the rail
    (["+x0o=-6"], 15, 0, 0, 1),                # beyond the bottom: no ones at 0
    (["+x0e=-0.4", "+x0o=40"], 0, 31, 1, 1),   # p(0) = 0.3: still 0 at the rail; both slicers
])
def test_seq_rail(lane_tb, args, te, to, rail_even, rail_odd):
    r = lane_run(lane_tb, *args)
    assert (r["state"], r["cause"], r["up"]) == (ST_DOWN, CAUSE_RAIL, 0)
    assert (r["rail_even"], r["rail_odd"]) == (rail_even, rail_odd)
    assert (r["te"], r["to"]) == (te, to)
    assert r["fail_state"] == ST_OC_DECIDE
    assert r["time_words"] == 287             # calibration only: 7 x (8 + 32 + 1)


@pytest.mark.parametrize("name, args, k", [
    ("one eye, both edges", ["+lo1=10", "+hi1=40"], 25),
    ("one eye, odd width", ["+lo1=11", "+hi1=40"], 25),                     # floor(51 / 2)
    # tt-like wrap: head 0..28, tail 41..63, P = 45: the eye spans 41..73, c = floor(114 / 2) = 57
    ("wrap into the tail", ["+lo1=0", "+hi1=28", "+lo2=41", "+hi2=63", "+slip=35"], 57),
    # head 0..40, tail 52..63: c = floor(137 / 2) = 68 > 63, so 68 - 45 = 23 in the head
    ("wrap into the head", ["+lo1=0", "+hi1=40", "+lo2=52", "+hi2=63", "+slip=46"], 23),
    # P = 30 does not fit: c = (41 + 28 + 30) / 2 = 49 in the tail
    ("wrap, another UI", ["+lo1=0", "+hi1=28", "+lo2=41", "+hi2=63", "+slip=35", "+ui=30"], 49),
    # the eye twice: a cut one at 0..8 and a whole one at 20..50: the whole one, 35
    ("whole eye beside a cut one", ["+lo1=0", "+hi1=8", "+lo2=20", "+hi2=50", "+spur=63",
                                    "+slip=15"], 35),
    # a lone open code at 34 in the closed region is narrower than 45 / 4 codes: ignored, still 57
    ("lone open code ignored", ["+lo1=0", "+hi1=28", "+lo2=41", "+hi2=63", "+slip=35", "+spur=34"], 57),
    ("two whole eyes, the wider", ["+lo1=3", "+hi1=20", "+lo2=30", "+hi2=60", "+slip=25"], 45),
    ("only a head", ["+lo1=0", "+hi1=20"], 10),
    ("only a tail", ["+lo1=40", "+hi1=63"], 51),
    ("all open", ["+lo1=0", "+hi1=63"], 31),
])
def test_seq_deskew(lane_tb, name, args, k):
    r = lane_run(lane_tb, *args)
    assert r["k"] == k, name
    assert (r["state"], r["cause"], r["up"]) == (ST_UP, CAUSE_NONE, 1), name
    assert r["err_cnt"] == 0


def test_seq_no_eye(lane_tb):
    r = lane_run(lane_tb, "+lo1=-1", "+hi1=-1")
    assert (r["state"], r["cause"], r["fail_state"], r["up"]) == (ST_DOWN, CAUSE_NOEYE, ST_DS_PICK, 0)


@pytest.mark.parametrize("ckerr, checkmax, up", [(1, 0, 0), (2, 2, 1), (3, 2, 0)])
def test_seq_check(lane_tb, ckerr, checkmax, up):
    r = lane_run(lane_tb, f"+ckerr={ckerr}", f"+checkmax={checkmax}")
    assert r["err_cnt"] == ckerr               # the check counts each injected error once
    if up:
        assert (r["state"], r["cause"]) == (ST_UP, CAUSE_NONE)
    else:
        assert (r["state"], r["cause"], r["fail_state"]) == (ST_DOWN, CAUSE_CHECK, ST_CK_DECIDE)


@pytest.mark.parametrize("args, fail_state, time_words", [
    (["+tolk=5"], ST_LK_SETTLE, 287 + 64 * (8 + 1 + 1 + 4 + 1) + 1 + 5),   # lock: 8 settle words > 5
    (["+tooc=100"], ST_OC_COUNT, 100),      # trial 2 is counting when 100 words have passed
])
def test_seq_timeout(lane_tb, args, fail_state, time_words):
    r = lane_run(lane_tb, *args)
    assert (r["state"], r["cause"], r["fail_state"], r["up"]) == (ST_DOWN, CAUSE_TIMEOUT, fail_state, 0)
    assert r["time_words"] == time_words


def test_seq_training_time_as_in_the_header(lane_tb):
    # vupe_link.sv's header: 287 + 4801 + 11 + 4097 = 9196 words at the reset counts
    figs = rtl.figures(rtl.vvp(lane_tb, ["+x0e=20.3", "+x0o=9.7"]))
    assert int(figs["time_words"]) == 9196
    assert (int(figs["state"]), int(figs["te"]), int(figs["to"]), int(figs["k"])) == (ST_UP, 20, 10, 25)


# ---------------------------------------------------------------------------------------------------
# Yosys and the reset test

def test_reset_test_and_synthesis(tmp_path):
    n, outputs, _ = reset_bench.run(tmp_path / "reset")
    assert n == 0
    log, ports = rtl.yosys_synth(tmp_path / "yosys")
    assert "Build succeeded: 0 errors, 0 warnings" in log          # read_slang
    warnings = [l for l in log.splitlines() if l.startswith("Warning:")]
    assert warnings == []                                          # synth (ABC's notes excepted)
    assert "Found and reported 0 problems" in log                  # check
    design_outputs = {p: w for p, (d, w) in ports.items() if d == "output"}
    assert outputs == design_outputs                               # the reset test saw every output
    assert {p for p, (d, _) in ports.items() if d == "input"} == {
        "clk", "rst_n", "psel", "penable", "pwrite", "paddr", "pwdata", "rx_word"}


# ---------------------------------------------------------------------------------------------------
# The logic bench's lane stimulus (vupe/lanestim.py) on vupe.model, with an ideal pulse

PS = 1e-12
UI = 500 * PS
T0, EDGE, A = 37.3 * PS, 60 * PS, 0.3     # trapezoid bit response: start, edges, cursor (V)
CENTRE = T0 + EDGE / 2 + UI / 2           # even eye's centre: half a UI after the 50 % crossing
K_CENTRE = 5                              # the deskew code that samples there (10 ps a code)


def stim_params(**over):
    t = np.arange(4000) * PS
    ramp = lambda x: np.clip(x / EDGE, 0.0, 1.0)          # noqa: E731
    pulse = 2 * A * (ramp(t - T0) - ramp(t - T0 - UI))     # no ISI, height 2A
    bump = 1e-3 * (np.clip((t - 100 * PS) / (50 * PS), 0, 1) - np.clip((t - 600 * PS) / (50 * PS), 0, 1))
    d = {"corner": "test", "vdd": 1.2, "ui_s": UI, "dt_s": PS,
         "pulse": {"8": {"ui0": pulse.tolist(), "ui1": pulse.tolist()}},
         "xtalk": {"n1": bump.tolist(), "n2": bump.tolist()}, "xtalk_lag_s": 0.0,
         "sample_s": [CENTRE + (k - K_CENTRE) * 10 * PS for k in range(64)], "cke_duty": 0.5,
         "trim_lsb_v": 2e-3, "trim_min_v": -30e-3, "trim_max_v": 36e-3, "offset_sigma_v": 5e-3,
         "noise_sigma_v": 1e-3, "offset_v": 0.0, "slicer_lag_s": 0.0, "provenance": "tests/test_rtl.py: an ideal pulse, not corner data"}
    d.update(over)
    return model.check_params(d)


@pytest.fixture(scope="module")
def stim_eye():
    p = stim_params()
    return p, model.StatEye(p, 8, xtalk=False)


def make_stim(stim_eye, offsets=(0.0, 0.0), seed=3):
    p, eye = stim_eye
    return lanestim.LaneStimulus(p, {8: eye}, offsets, np.random.default_rng(seed))


def test_trim_shift_known_points():
    p = {"trim_min_v": -30e-3, "trim_max_v": 36e-3}      # unequal halves: a swap would show
    assert lanestim.trim_shift_v(p, 16) == 0.0
    assert lanestim.trim_shift_v(p, 0) == pytest.approx(-30e-3)
    assert lanestim.trim_shift_v(p, 31) == pytest.approx(36e-3)
    assert lanestim.trim_shift_v(p, 8) == pytest.approx(-15e-3)
    assert lanestim.trim_shift_v(p, 26) == pytest.approx(24e-3)
    assert lanestim.trim_step_v(p, 16) == pytest.approx(2.4e-3)      # the upper half's step
    assert lanestim.trim_step_v(p, 5) == pytest.approx(1.875e-3)
    with pytest.raises(ValueError):
        lanestim.trim_shift_v(p, 32)


def test_stim_bit_offsets_across_the_ui(stim_eye):
    st = make_stim(stim_eye)
    c0, c1 = lanestim.eye_centres_s(stim_eye[1], UI)
    assert c0 == pytest.approx(CENTRE, abs=1 * PS)
    assert c1 == pytest.approx(CENTRE + UI, abs=1 * PS)
    for shift, offset in ((0, 0), (UI, 1), (-UI, -1), (2 * UI, 2), (3 * UI, 3)):
        n, ber = st.decision_at(8, CENTRE + shift, 0.0)
        assert n == offset
        assert ber < 1e-15
    # half a UI off the centre is the crossing: BER near 1/2 (transition density 1/2 times 1)
    assert st.decision_at(8, CENTRE + UI / 2 - 1 * PS, 0.0)[1] > 0.2


def test_stim_cal_decisions(stim_eye):
    # offsets +1 mV (even) and -1 mV (odd), noise 1 mV, code 16: P(1) = Phi(-1) and Phi(+1)
    st = make_stim(stim_eye, offsets=(1e-3, -1e-3))
    words = [st.word(0, 1, 0, 16, 16, 8) for _ in range(3000)][5:]
    bits = np.array([[(w >> i) & 1 for i in range(16)] for w in words])
    even, odd = bits[:, 0::2].mean(), bits[:, 1::2].mean()
    n = bits[:, 0::2].size
    tol = 4 * math.sqrt(0.16 * 0.84 / n)
    assert even == pytest.approx(ndtr(-1.0), abs=tol)
    assert odd == pytest.approx(ndtr(1.0), abs=tol)
    # a trim that lowers the even threshold by 10 mV makes it decide 1 nearly always
    assert st.p_one_cal(0, 11) > 0.999999            # -1 mV ... shift(11) = -9.4 mV: thr = -8.4 mV


def test_stim_data_latency_and_slip(stim_eye):
    st = make_stim(stim_eye)
    tx = words_of(prbs7(16 * 40, seed=0x35))
    got = [st.word(w, 0, K_CENTRE, 16, 16, 8) for w in tx]
    lat = lanestim.DATA_LATENCY
    assert got[lat + 2:] == tx[2:len(tx) - lat]           # the centre: the stream, 2 words late
    # 50 codes later the even slicer samples one UI later and decides the next bit: one bit early
    st = make_stim(stim_eye)
    got = [st.word(w, 0, K_CENTRE + 50, 16, 16, 8) for w in tx]
    bits = prbs7(16 * 40, seed=0x35)
    shifted = words_of(np.concatenate([bits[1:], [0]]))
    assert got[lat + 2:-1] == shifted[2:len(tx) - lat - 1]


def math_tail(y, sigma=math.hypot(4 * PS, 4 * PS), dj=20 * PS):
    return (ndtr(-(y - dj / 2) / sigma) + ndtr(-(y + dj / 2) / sigma)) / 2


def test_stim_open_interval_closed_form(stim_eye):
    # ideal pulse: each slicer's BER at x inside the crossing = 1/2 P(J > x), both slicers at the same phase of
    # their UIs (duty 0.5); the scan counts both in one window, so the code is open at r where twice that,
    # P(J > x), equals r (one slicer alone would give 1/2 P(J > x) = r: 1.7 ps a side wider at 1e-3)
    st = make_stim(stim_eye)
    r = 1e-3
    x = brentq(lambda y: math_tail(y) - r, 0, 100 * PS)
    assert x - brentq(lambda y: 0.5 * math_tail(y) - r, 0, 100 * PS) > 1.5 * PS   # wider than the tolerance below
    left, right = st.open_interval_s(8, K_CENTRE, 16, 16, r)
    assert right - left == pytest.approx(UI - 2 * x, abs=1.5 * PS)
    assert 0.5 * (left + right) == pytest.approx(CENTRE, abs=1 * PS)
    assert st.open_interval_s(8, K_CENTRE + 25, 16, 16, r) is None     # 250 ps off: the crossing


def test_stim_garbled_inputs_fail(stim_eye):
    p, eye = stim_eye
    bad = dict(p)
    bad["sample_s"] = p["sample_s"][:63]
    with pytest.raises(ValueError):
        lanestim.LaneStimulus(bad, {8: eye}, (0.0, 0.0), np.random.default_rng(1))
    with pytest.raises(ValueError):
        lanestim.LaneStimulus(p, {}, (0.0, 0.0), np.random.default_rng(1))
    st = make_stim(stim_eye)
    with pytest.raises(ValueError):
        for _ in range(4):
            st.word(0, 0, 10, 16, 16, 9)                  # no eye for pulse-width code 9


# ---------------------------------------------------------------------------------------------------
# The forwarded clock's code: one value in the RTL, the register map's copy and the block runs

def _localparam(name: str) -> int:
    text = (pathlib.Path(rtl.__file__).resolve().parents[1] / "rtl" / "vupe_link_pkg.sv").read_text()
    m = __import__("re").search(rf"localparam\s+logic\s+\[[^]]+\]\s+{name}\s*=\s*\d+'([hd])([0-9A-Fa-f]+);", text)
    assert m, f"no localparam {name} in vupe_link_pkg.sv"
    return int(m.group(2), 16 if m.group(1) == "h" else 10)


def test_forwarded_clock_code_is_the_same_everywhere():
    from vupe import apb, blocks
    assert _localparam("AddrFcPw") == apb.A_FC_PW == 0x02C
    assert _localparam("FcPwReset") == apb.FC_PW_RESET == blocks.FC_PW
    assert _localparam("AddrPw") == apb.A_PW != apb.A_FC_PW
    from vupe import train
    assert _localparam("PwReset") == train.PW_RESET      # the code the lane bench's block runs always simulate
