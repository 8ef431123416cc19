"""vupe.lane's own reductions around the transistor deck: the codes it takes from the logic and the
figure eye_width_error_pct (the model's eye of the lane's bits against the transistors'). The deck
itself runs in the bench `lane`, not here. Whole file: about 2 s.
"""

import pathlib

import numpy as np
import pytest

from vupe import lane, model
from vupe.prbs import prbs7

PS = 1e-12
UI = 500 * PS


def test_check_codes():
    ok = {"pw": 9, "deskew": 40, "trim_even": 15, "trim_odd": 17}
    assert lane.check_codes(ok) == ok
    for key, bad in (("pw", 16), ("deskew", -1), ("trim_even", 32), ("trim_odd", 2.5)):
        with pytest.raises(ValueError):
            lane.check_codes(dict(ok, **{key: bad}))
    with pytest.raises(ValueError):
        lane.check_codes({"pw": 9, "deskew": 40, "trim_even": 15})            # one missing


def test_time_base_of_bit_zero():
    # the clock source's first crossing of vdd/2 (200 ps + 20 ps), then two UIs (vupe/blocks.py's t_bit)
    assert lane.T_BIT0 == pytest.approx(1220 * PS)


def _params():
    """A trapezoid bit response with a little ISI (a 10 % first post-cursor), quiet-ish neighbours."""
    t = np.arange(4000) * PS
    ramp = lambda x: np.clip(x / (80 * PS), 0.0, 1.0)                          # noqa: E731
    p = 0.6 * (ramp(t - 50 * PS) - ramp(t - 50 * PS - UI)) + 0.06 * (ramp(t - 50 * PS - UI) - ramp(t - 50 * PS - 2 * UI))
    bump = 1e-3 * (np.clip((t - 100 * PS) / (50 * PS), 0, 1) - np.clip((t - 600 * PS) / (50 * PS), 0, 1))
    return model.check_params({
        "corner": "test", "vdd": 1.2, "ui_s": UI, "dt_s": PS,
        "pulse": {"8": {"ui0": p.tolist(), "ui1": p.tolist()}},
        "xtalk": {"n1": bump.tolist(), "n2": bump.tolist()}, "xtalk_lag_s": 800 * PS,
        "sample_s": [0.3e-9 + 10 * PS * k for k in range(64)], "cke_duty": 0.5,
        "trim_lsb_v": 1.4e-3, "trim_min_v": -22e-3, "trim_max_v": 22e-3, "offset_sigma_v": 4e-3,
        "noise_sigma_v": 1e-3, "offset_v": 1e-3, "slicer_lag_s": 80e-12,
        "provenance": "tests/test_lane.py: a synthetic pulse, not corner data"})


def _lane_result(p, width_ui, skip_ui=20, n=290):
    sent = prbs7(n, seed=lane.VICTIM_SEED)
    t0 = lane.T_BIT0 + skip_ui * UI
    return {"sent_bits": sent, "t0": t0, "t1": t0 + 250 * UI, "eye_width_ui": width_ui}


def test_width_error_against_the_transistors():
    p = _params()
    r = _lane_result(p, 1.0)
    _, m = lane.model_width_error_pct(p, 8, r)
    w = m["width_ui"]
    assert 0.5 < w < 1.0
    # the lane's span moved to the model's time base: 20 UI after bit 0's UI, 250 UI long
    assert m["t0_s"] == pytest.approx(20 * UI) and m["t1_s"] == pytest.approx(270 * UI)
    assert lane.model_width_error_pct(p, 8, _lane_result(p, w))[0] == pytest.approx(0.0, abs=1e-9)
    # |model - lane| / lane: a lane half as wide is 100 % off, one twice as wide 50 %
    assert lane.model_width_error_pct(p, 8, _lane_result(p, w / 2))[0] == pytest.approx(100.0)
    assert lane.model_width_error_pct(p, 8, _lane_result(p, 2 * w))[0] == pytest.approx(50.0)


def test_width_error_cuts_the_span_to_the_models():
    p = _params()
    # a lane span that starts before the model has every bit (2 UI after bit 0) starts where it has
    _, m = lane.model_width_error_pct(p, 8, _lane_result(p, 0.8, skip_ui=2))
    assert m["t0_s"] > 2 * UI + 1e-15


def test_width_error_refuses_bad_input():
    p = _params()
    with pytest.raises(ValueError):
        lane.model_width_error_pct(p, 8, _lane_result(p, 0.0))                 # a closed transistor eye
    with pytest.raises(ValueError):
        lane.model_width_error_pct(p, 7, _lane_result(p, 0.8))                 # a code the run lacks
    with pytest.raises(KeyError):
        bad = _lane_result(p, 0.8)
        del bad["sent_bits"]
        lane.model_width_error_pct(p, 8, bad)


def test_ties_a_cell_a_pin():
    t = lane.Ties()
    nets = t.code(10, 4, "vddl")                             # 10 = 0b1010, bit 0 first
    assert len(set(nets)) == 4
    c = t.net(1, "vddc")
    cells = {ln.split()[1]: (ln.split()[2], ln.split()[-1]) for ln in t.lines()}
    assert [cells[n] for n in nets] == [("vddl", "sg13g2_tielo"), ("vddl", "sg13g2_tiehi"),
                                        ("vddl", "sg13g2_tielo"), ("vddl", "sg13g2_tiehi")]
    assert cells[c] == ("vddc", "sg13g2_tiehi") and len(cells) == 5
    assert [ln.split()[0] for ln in t.lines()] == [f"x{n}" for n in nets + [c]]
    for bad in (lambda: t.code(16, 4, "vddl"), lambda: t.code(-1, 4, "vddl"), lambda: t.net(2, "vddl")):
        with pytest.raises(ValueError):
            bad()


def _tx_level(tmp_path, ports):
    f = tmp_path / "vupe_tx.spice"
    f.write_text(f"* a test level\n.subckt vupe_tx {' '.join(ports)}\n.ends vupe_tx\n")
    return [str(f)]


# a lock deck's state as LoopLock.state gives it: the loop's nodes, and each lane's generator
LOCK = {"loop": {"vbn": 0.5579, "vbp": 0.4713, "r1": 0.61, "enb": 0.02},
        "generators": {"xtxd": {"x0": 1.2, "d0": 0.0}, "xtxc": {"x0": 0.0, "d0": 1.2}}}
TX_NETS = dict(d0="a0", d1="a1", ck="ck", ckb="ckb", pw0="p0", pw1="p1", pw2="p2", pw3="p3", pad="padtx", vdd="vddl")


def test_tx_line_follows_the_levels_ports(tmp_path):
    old = _tx_level(tmp_path, lane.TX_PINS)                   # a vupe_tx without bias pins: no loop
    bias, lines = lane.tx_bias("vddl", levels=old)
    assert (bias, lines) == ({}, []) and not lane.tx_has_bias(old)
    assert lane.tx_line("xtxd", TX_NETS, bias, old) == "xtxd a0 a1 ck ckb p0 p1 p2 p3 padtx vddl 0 vupe_tx"
    with pytest.raises(ValueError):
        lane.tx_line("xtxd", {k: v for k, v in TX_NETS.items() if k != "pw2"}, bias, old)   # a port without a net
    # the project's vupe_tx: vbn vbp after pw3 (vupe_pwdll's bias): the bias block and the pins, in the level's order
    assert lane.level_ports("vupe_tx") == lane.TX_PINS[:8] + ["vbn", "vbp"] + lane.TX_PINS[8:]
    assert lane.tx_has_bias()
    with pytest.raises(ValueError, match="lock deck"):
        lane.tx_bias("vddl")                                  # no long deck waits for the loop to lock
    with pytest.raises(ValueError, match="lock deck"):
        lane.tx_bias("vddl", ic={"vbp": 0.634})               # no vbn: not a start of the loop
    with pytest.raises(ValueError, match="not numbers"):
        lane.tx_bias("vddl", ic={"vbn": 0.512, "vbp": float("nan")})
    bias, lines = lane.tx_bias("vddl", ic={"vbn": 0.512, "vbp": 0.634})
    assert lines == ["xpwdll ck ckb vbn vbp vddl 0 vupe_pwdll", ".ic v(vbn)=0.512000 v(vbp)=0.634000"]
    # the lock deck starts the loop as the chip does: the loop and no .ic; an imposed state with it is refused
    assert lane.tx_bias("vddc", power_up=True) == (bias, ["xpwdll ck ckb vbn vbp vddc 0 vupe_pwdll"])
    with pytest.raises(ValueError, match="operating point"):
        lane.tx_bias("vddc", ic={"vbn": 0.512}, power_up=True)
    with pytest.raises(ValueError, match="operating point"):
        lane.tx_bias("vddc", gen={"xtxd": {"an0": 0.1}}, power_up=True)
    assert lane.tx_line("xtxd", TX_NETS, bias) == "xtxd a0 a1 ck ckb p0 p1 p2 p3 vbn vbp padtx vddl 0 vupe_tx"
    # the loop's other state nodes by their names inside the loop, six a line
    state = {"vbn": 0.5, "vbp": 0.6, **{f"r{k}": 0.1 * k for k in range(1, 10)}}
    _, lines = lane.tx_bias("vddc", ic=state)
    assert lines[1] == ".ic v(vbn)=0.500000 v(vbp)=0.600000 v(xpwdll.r1)=0.100000 v(xpwdll.r2)=0.200000 " \
                       "v(xpwdll.r3)=0.300000 v(xpwdll.r4)=0.400000"
    assert lines[2] == "+ v(xpwdll.r5)=0.500000 v(xpwdll.r6)=0.600000 v(xpwdll.r7)=0.700000 v(xpwdll.r8)=0.800000 " \
                       "v(xpwdll.r9)=0.900000" and len(lines) == 3 and lines[0].split()[5] == "vddc"
    with pytest.raises(ValueError):
        lane.tx_bias("vddl", levels=_tx_level(tmp_path, lane.TX_PINS[:8] + ["vb"] + lane.TX_PINS[8:]))


# bench/pwgen.sp's list of the loop's nodes that its code runs start from (the loop with its start circuit): a
# known answer
LOOP_NODES = ("af ar c0 c0d en enb f_a f_d f_m f_t fin k_m nref od1 otl p_b p_t pd pref pu qbf qbr qbr2 qf qr "
              "r1 r1_na r1_pa r1k0 r1k1 r1k2 r1k3 r2 r2_na r2_pa r2k0 r2k1 r2k2 r2k3 r3 r3_na r3_pa r3k0 r3k1 "
              "r3k2 r3k3 r4 r4_na r4_pa r4k0 r4k1 r4k2 r4k3 r5 r5_na r5_pa r5k0 r5k1 r5k2 r5k3 r6 r6_na r6_pa "
              "r6k0 r6k1 r6k2 r6k3 r7 r7_na r7_pa r7k0 r7k1 r7k2 r7k3 r_a r_m r_t rin rst rst_t s set_m st stn "
              "vdum").split()


def test_pwgen_bench_lists_the_loops_nodes():
    text = (lane.ROOT / "bench" / "pwgen.sp").read_text()
    listed = next(ln for ln in text.splitlines() if ln.startswith("foreach nd af ar ")).split()[2:]
    assert listed == LOOP_NODES
    ic = " ".join(ln for ln in lane._joined(text).splitlines() if ln.startswith(".ic v(vbn)={vstart}"))
    assert [f"v(xdll.{n})={{ic{k + 1}}}" in ic for k, n in enumerate(LOOP_NODES)] == [True] * len(LOOP_NODES)


def test_loop_nodes_are_the_loops_internal_nets(tmp_path):
    nodes = lane.loop_nodes(lane.ROOT / "spice" / "vupe_pwdll.spice")
    assert sorted(nodes) == LOOP_NODES and len(nodes) == 85
    assert not {"vbn", "vbp", "ck", "ckb", "vdd", "vss", "0"} & set(nodes)
    # continuation lines, M, R and C elements, parameters; a port or ground is no state node
    text = (".subckt vupe_pwdll ck ckb vbn vbp\n+ vdd vss\nxm1 a ck vss vss sg13_lv_nmos w=1u\n+ l=0.13u\n"
            "m2 b a vss vss nmos\nc1 b vss c={5f*cap_cpara}\nr1 vbn a 1k\nxff en enb ar af qbr qbf vdd vss sub\n"
            "* a comment n9\n.ends vupe_pwdll\n")
    f = tmp_path / "n.spice"
    f.write_text(text)
    assert lane.loop_nodes(f) == ["a", "b", "en", "enb", "ar", "af", "qbr", "qbf"]
    f.write_text(text.replace("ck ckb vbn vbp", "ck ckb vbp vbn"))
    with pytest.raises(ValueError, match="ports"):
        lane.loop_nodes(f)
    f.write_text(text.replace("vupe_pwdll", "vupe_other"))
    with pytest.raises(ValueError, match="no .subckt"):
        lane.loop_nodes(f)
    f.write_text(text.replace("m2 b a", "q2 b a"))               # an element the reader does not know
    with pytest.raises(ValueError, match="not an element"):
        lane.loop_nodes(f)


T_LOCK = 60e-9          # the known answers' record length (whole periods; read_lock takes any)


def _lock_record(path, nodes, vbn, t_end=T_LOCK, n=6001, gen=()):
    """A wrdata file as the lock deck writes it: vbn(t) from the function vbn, vbp = 1.1 - vbn, loop node k at
    0.01 k, generator node k at 0.1 + 0.01 k in xtxd and 0.2 + 0.01 k in xtxc."""
    t = np.linspace(0.0, t_end, n)
    cols = {"v(vbn)": vbn(t), "v(vbp)": 1.1 - vbn(t), **{f"v(xpwdll.{x})": 0.01 * (k + 1) + 0 * t
                                                         for k, x in enumerate(nodes)},
            **{f"v({tx}.xpw.{x})": base + 0.01 * k + 0 * t for tx, base in (("xtxd", 0.1), ("xtxc", 0.2))
               for k, x in enumerate(gen)}}
    rows = ["time " + " ".join(cols)] + [" ".join(f"{v:.9e}" for v in [t[i], *(c[i] for c in cols.values())])
                                         for i in range(n)]
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


def test_read_lock_known_answer(tmp_path):
    nodes = ["r1", "enb", "vdum"]
    f = tmp_path / "lock.wr"
    # a loop that settles from 5 mV above 0.5574 V with 20 ns, plus a 3 mV pp ripple at the clock period
    settle = lambda t: 0.5574 + 5e-3 * np.exp(-t / 4e-9) + 1.5e-3 * np.sin(2 * np.pi * t / lane.T_CK)  # noqa: E731
    _lock_record(f, nodes, settle, gen=["x0", "out_1"])
    r = lane.read_lock(f, nodes, T_LOCK, gen=["x0", "out_1"])
    assert r["vbn_mean_v"] == pytest.approx(0.5574, abs=2e-6)          # the ripple averages out over whole periods
    assert r["ripple_v"] == pytest.approx(3e-3, rel=1e-3) and abs(r["creep_v"]) < 1e-6
    assert r["vbn_start_v"] == pytest.approx(0.5624)
    # on each period's mean (the ripple out) vbn is last 2.5 mV off (5 e^(-t/4) >= 2.5 mV) at t = 4 ln 2 ns
    # = 2.77 ns: the end of that period, 3 ns
    assert r["relock_s"] == pytest.approx(3e-9)
    assert r["generators"] == {"xtxd": {"x0": pytest.approx(0.1), "out_1": pytest.approx(0.11)},
                               "xtxc": {"x0": pytest.approx(0.2), "out_1": pytest.approx(0.21)}}
    want = {"vbn": pytest.approx(settle(T_LOCK)), "vbp": pytest.approx(1.1 - settle(T_LOCK)),
            "r1": pytest.approx(0.01), "enb": pytest.approx(0.02), "vdum": pytest.approx(0.03)}
    assert r["state"] == want
    # the state is tx_bias's ic: every node of the loop in the .ic
    _, lines = lane.tx_bias("vddc", ic=r["state"])
    assert "v(xpwdll.vdum)=0.030000" in " ".join(lines)


def test_read_lock_refuses_an_unlocked_missing_or_garbled_record(tmp_path):
    nodes = ["r1", "enb"]
    f = tmp_path / "lock.wr"
    with pytest.raises(FileNotFoundError):
        lane.read_lock(f, nodes, T_LOCK)                                # no file
    _lock_record(f, nodes, lambda t: 0.5574 + 40e-3 * np.exp(-t / 30e-9))   # still 3.6 mV off at 55 ns
    with pytest.raises(RuntimeError, match="has not locked"):
        lane.read_lock(f, nodes, T_LOCK)
    _lock_record(f, nodes, lambda t: 0.5574 + 1.2e-3 * t / T_LOCK * 6)     # creeps 1.2 mV a window
    with pytest.raises(RuntimeError, match="creep"):
        lane.read_lock(f, nodes, T_LOCK)
    # a ripple of 5 mV pp (its crest 2.5 mV off the mean every period) is locked
    _lock_record(f, nodes, lambda t: 0.5574 + 2.6e-3 * np.sin(2 * np.pi * t / lane.T_CK))
    assert lane.read_lock(f, nodes, T_LOCK)["relock_s"] == 0.0
    with pytest.raises(ValueError):
        lane.read_lock(f, nodes + ["qbf"], T_LOCK)                      # a node the deck did not write
    with pytest.raises(ValueError):
        lane.read_lock(f, nodes, T_LOCK, gen=["x0"])                    # generator nodes it did not write
    _lock_record(f, nodes, lambda t: 0.5574 + 0 * t, t_end=59e-9)
    with pytest.raises(ValueError, match="not at the lock deck's end"):
        lane.read_lock(f, nodes, T_LOCK)
    _lock_record(f, nodes, lambda t: 0.5574 + 0 * t)
    f.write_text(f.read_text().replace("5.574000000e-01", "nan", 1))      # a field that is not a number
    with pytest.raises(ValueError):
        lane.read_lock(f, nodes, T_LOCK)
    text = f.read_text().splitlines()
    f.write_text("\n".join(text[:1000]) + "\n")                         # cut short (the run died)
    with pytest.raises(ValueError):
        lane.read_lock(f, nodes, T_LOCK)


def test_bias_drift_known_answer():
    t = np.linspace(0, 40e-9, 40001)
    ripple = 2e-3 * np.sin(2 * np.pi * t / lane.T_CK)
    x = lane.bias_drift(t, 0.55 + 1e-3 * t / 40e-9 + ripple)             # 1 mV over 40 ns, 10 ns windows
    assert x["window_s"] == pytest.approx(10e-9)
    assert x["first_v"] == pytest.approx(0.55 + 0.125e-3, abs=1e-7) and x["drift_v"] == pytest.approx(0.75e-3, abs=1e-7)
    short = t <= 12e-9                                                   # a short deck: quarters of whole periods
    assert lane.bias_drift(t[short], 0.55 + ripple[short])["window_s"] == pytest.approx(3e-9)
    with pytest.raises(ValueError):
        lane.bias_drift(t[t <= 1.5e-9], 0.55 + ripple[t <= 1.5e-9])


def test_lock_deck_holds_both_generators_on_the_loop(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    cells = tmp_path / "cells.spice"                                    # the loop and the generator, as signoff's
    cells.write_text((lane.ROOT / "spice" / "vupe_pwdll.spice").read_text()
                     + (lane.ROOT / "spice" / "vupe_pwgen.spice").read_text())
    nodes, gen = lane.write_lock_deck(tmp_path / "lock.sp", "h.spice", cells, 1.14, "slow", "lock.wr")
    assert sorted(nodes) == LOOP_NODES
    assert gen == lane.generator_nodes(cells) and "an0" in gen and "vbn" not in gen
    lines = (tmp_path / "lock.sp").read_text().splitlines()
    text = "\n".join(lines)
    assert lines.count("xpwdll ck ckb vbn vbp vddc 0 vupe_pwdll") == 1          # one loop, on the clock lane's supply
    tx = {ln.split()[0]: ln.split() for ln in lines if ln.endswith(" vupe_tx")}
    assert sorted(tx) == ["xtxc", "xtxd"] and all(x[9:11] == ["vbn", "vbp"] for x in tx.values())
    # the chip's start: no .ic and no uic, the transient from the operating point with the clock held until T_CK0
    assert not [ln for ln in lines if ln.lower().startswith((".ic", "+ v(", ".nodeset"))] and " uic" not in text
    # whole clock periods (200 at slow), every node of the loop and of both generators written
    assert "tran 5p 2.0000e-07 0 1.000e-11" in text and lane.lock_time("slow") == pytest.approx(200e-9)
    assert lane.lock_time("tt") == pytest.approx(100e-9) and lane.lock_time("fast") == pytest.approx(80e-9)
    wr = next(ln for ln in lines if ln.startswith("wrdata lock.wr "))
    assert wr.split()[2:] == lane.lock_vectors(nodes, gen) and len(wr.split()) == 2 + 87 + 2 * len(gen)
    assert "v(xtxc.xpw.an0)" in wr and "v(xtxd.xpw.an0)" in wr
    # the data lane on PW's reset code (8 = 1000), the clock lane on FC_PW, each from its tie cells
    from vupe import train
    tie = {ln.split()[1]: ln.split()[-1] for ln in lines if ln.split()[-1:] in (["sg13g2_tiehi"], ["sg13g2_tielo"])}
    for name, code in (("xtxd", train.PW_RESET), ("xtxc", lane.FC_PW)):
        assert [tie[n] for n in tx[name][5:9]] == ["sg13g2_tiehi" if code >> b & 1 else "sg13g2_tielo" for b in range(4)]
    # each pad on the trace's estimate, no channel or neighbour line (nothing taken from the deck rests on them)
    assert "channel_15mm" not in text and "vupe_txdrv" not in text and " ideal" not in text
    assert {ln.split()[1]: ln.split()[-2:] for ln in lines if ln.startswith("xcpad")} == {
        "padtx": ["cparasitic", "c=1p"], "padtxc": ["cparasitic", "c=1p"]}
    with pytest.raises(ValueError, match="corner"):
        lane.write_lock_deck(tmp_path / "x.sp", "h.spice", cells, 1.2, "ff", "x.wr")


def test_loop_lock_runs_its_deck_once(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    runs = []

    cells = tmp_path / "cells.spice"
    cells.write_text((lane.ROOT / "spice" / "vupe_pwdll.spice").read_text()
                     + (lane.ROOT / "spice" / "vupe_pwgen.spice").read_text())

    def fake_ngspice(deck, log):
        runs.append(deck.name)
        _lock_record(deck.parent / "lock.wr", lane.loop_nodes(cells), lambda t: 0.5574 + 0 * t,
                     t_end=lane.lock_time("tt"), gen=lane.generator_nodes(cells))
        log.write_text("Total iterations = 1234\n")
        return 60.0
    monkeypatch.setattr(lane, "run_ngspice", fake_ngspice)
    logs = []
    lk = lane.LoopLock(tmp_path / "lock", "h.spice", cells, 1.2, "tt", log=logs.append)
    a = lk.state()
    a["loop"]["vbn"] = 0.0                                               # a caller's copy, not the lock's
    a["generators"]["xtxc"]["an0"] = 0.0
    b = lk.state()
    assert runs == ["lock.sp"] and b["loop"]["vbn"] == pytest.approx(0.5574) and len(b["loop"]) == 87
    assert lk.cpu_s == 60.0 and lk.iterations == 1234 and len(logs) == 1 and "lock deck at tt" in logs[0]
    assert b["generators"]["xtxc"]["an0"] == pytest.approx(0.2 + 0.01 * lane.generator_nodes(cells).index("an0"))
    assert sorted(b["generators"]) == ["xtxc", "xtxd"] and len(b["generators"]["xtxd"]) == len(lane.generator_nodes(cells)) > 50
    # tx_bias's arguments for a deck's lanes: the loop, and each lane's own generator
    kw = lane.lock_ic(b, ["xtxc"])
    assert kw["ic"] == b["loop"] and list(kw["gen"]) == ["xtxc"] and lane.lock_ic(None, ["xtxd"]) == {}
    with pytest.raises(ValueError, match="no lane"):
        lane.lock_ic(b, ["xtxq"])
    assert lane.tx_state("xtxc", {"x0": 0.5, "d0": 1.0}) == [".ic v(xtxc.xpw.x0)=0.500000 v(xtxc.xpw.d0)=1.000000"]
    with pytest.raises(ValueError):
        lane.tx_state("xtxc", {})
    # a lock deck that fails fails every caller, and is not run again
    bad = lane.LoopLock(tmp_path / "bad", "h.spice", cells, 1.2, "tt", log=logs.append)
    monkeypatch.setattr(lane, "run_ngspice", lambda deck, log: (runs.append("bad"), 1.0)[1])
    with pytest.raises(FileNotFoundError):
        bad.state()
    with pytest.raises(RuntimeError, match="lock deck failed"):
        bad.state()
    assert runs.count("bad") == 1


def _fake_runs(monkeypatch, outcomes):
    """lane._ngspice_once replaced: each call takes the next (exit code, log text) of outcomes and records the
    deck it ran with its text."""
    ran = []

    def once(deck, log):
        rc, text = outcomes[len(ran)]
        ran.append((deck.name, deck.read_text()))
        log.write_text(text)
        return rc, 2.0

    monkeypatch.setattr(lane, "_ngspice_once", once)
    return ran


OP_FAIL_LOG = ("Warning: source stepping failed\nError: Transient op failed, timestep too small\n"
               "Error: The operating point could not be simulated successfully.\n")


def test_run_ngspice_reruns_on_the_default_solver_when_klu_finds_no_operating_point(tmp_path, monkeypatch, capsys):
    deck, log = tmp_path / "lane.sp", tmp_path / "lane.log"
    deck.write_text(f"* a deck\nr1 a 0 1k\n{lane.SOLVER}\n.control\ntran 1p 1n\n.endc\n.end\n")
    ran = _fake_runs(monkeypatch, [(0, OP_FAIL_LOG), (0, "Total iterations = 12\n")])
    assert lane.run_ngspice(deck, log) == pytest.approx(4.0)                     # both runs' CPU time
    assert [name for name, _ in ran] == ["lane.sp", "lane_sparse.sp"]
    assert lane.SOLVER in ran[0][1].splitlines() and lane.SOLVER not in ran[1][1].splitlines()
    assert "tran 1p 1n" in ran[1][1] and "r1 a 0 1k" in ran[1][1]                 # the same deck otherwise
    assert log.read_text() == "Total iterations = 12\n"                        # the log is the run that passed
    assert "could not be simulated" in (tmp_path / "lane_klu.log").read_text()
    assert "the run on KLU found no operating point" in capsys.readouterr().out
    # the default solver fails as well: the run fails, once more only
    ran = _fake_runs(monkeypatch, [(0, OP_FAIL_LOG), (0, OP_FAIL_LOG)])
    with pytest.raises(RuntimeError, match="lane_sparse.sp"):
        lane.run_ngspice(deck, log)
    assert len(ran) == 2


STEP_FAIL_LOG = 'doAnalyses: TRAN:  Timestep too small; time = 1.282e-08, timestep = 1.25e-23: trouble with node "vbn"\n'


def test_run_ngspice_reruns_on_the_default_solver_when_the_klu_transient_stops(tmp_path, monkeypatch, capsys):
    deck, log = tmp_path / "lane.sp", tmp_path / "lane.log"
    deck.write_text(f"* a deck\nr1 a 0 1k\n{lane.SOLVER}\n.control\ntran 1p 1n\n.endc\n.end\n")
    ran = _fake_runs(monkeypatch, [(0, STEP_FAIL_LOG), (0, "Total iterations = 9\n")])
    assert lane.run_ngspice(deck, log) == pytest.approx(4.0)
    assert [name for name, _ in ran] == ["lane.sp", "lane_sparse.sp"] and lane.SOLVER not in ran[1][1].splitlines()
    assert "time step too small" in ran[1][1] and "Timestep too small" in (tmp_path / "lane_klu.log").read_text()
    assert "stopped with its time step too small" in capsys.readouterr().out
    # on the default solver it stops as well: the run fails, after one more run only
    ran = _fake_runs(monkeypatch, [(0, STEP_FAIL_LOG), (0, STEP_FAIL_LOG)])
    with pytest.raises(RuntimeError, match="lane_sparse.sp"):
        lane.run_ngspice(deck, log)
    assert len(ran) == 2


def test_run_ngspice_does_not_rerun_other_failures(tmp_path, monkeypatch):
    deck, log = tmp_path / "d.sp", tmp_path / "d.log"
    deck.write_text(f"* a deck\n{lane.SOLVER}\n.end\n")
    ran = _fake_runs(monkeypatch, [(0, "Error: no such vector v(x)\n")])
    with pytest.raises(RuntimeError, match="d.sp"):
        lane.run_ngspice(deck, log)                                              # another error is not rerun
    assert len(ran) == 1
    deck.write_text("* a deck on the default solver\n.end\n")
    ran = _fake_runs(monkeypatch, [(0, STEP_FAIL_LOG)])
    with pytest.raises(RuntimeError, match="d.sp"):
        lane.run_ngspice(deck, log)                                              # no KLU: nothing to fall back to
    assert len(ran) == 1
    deck.write_text(f"* a deck\n{lane.SOLVER}\n.end\n")
    ran = _fake_runs(monkeypatch, [(1, "")])
    with pytest.raises(RuntimeError, match="exit 1"):
        lane.run_ngspice(deck, log)
    assert len(ran) == 1
    deck.write_text("* a deck on the default solver\n.end\n")                  # no KLU: nothing to fall back to
    ran = _fake_runs(monkeypatch, [(0, OP_FAIL_LOG)])
    with pytest.raises(RuntimeError, match="could not be simulated"):
        lane.run_ngspice(deck, log)
    assert len(ran) == 1
    ran = _fake_runs(monkeypatch, [(0, "Total iterations = 3\n")])
    assert lane.run_ngspice(deck, log) == pytest.approx(2.0) and len(ran) == 1


def test_ngspice_counts(tmp_path):
    log = tmp_path / "x.log"
    log.write_text("Total analysis time (seconds) = 1.5\nTotal iterations = 14193\n\nTransient iterations = 13785\n"
                   "Transient timepoints = 3539\n")
    assert lane.ngspice_counts(log) == {"iterations": 14193, "tran_iterations": 13785, "timepoints": 3539}
    log.write_text("Total iterations = 12\n")
    assert lane.ngspice_counts(log) == {"iterations": 12}


def test_lane_deck_codes_and_ties(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    codes = {"pw": 10, "deskew": 57, "trim_even": 15, "trim_odd": 17}
    lane.write_deck(tmp_path / "l.sp", "h.spice", "n.spice", 1.2, codes, 40, "l.wr", lock=LOCK)
    text = (tmp_path / "l.sp").read_text()
    lines = text.splitlines()
    assert lane.SOLVER in lines
    cells = {ln.split()[1]: (ln.split()[2], ln.split()[-1]) for ln in lines
             if ln.split()[-1:] in (["sg13g2_tiehi"], ["sg13g2_tielo"])}
    assert len(cells) == 29                                   # a cell a pin (the flops share their reset)
    rx = next(ln.split() for ln in lines if ln.startswith("xrx "))
    pin = dict(zip(lane.level_ports("vupe_rx"), rx[1:-1]))
    for name, width, code in (("k", 6, 57), ("te", 5, 15), ("to", 5, 17)):
        assert [cells[pin[f"{name}{b}"]] for b in range(width)] == \
            [("vddl", "sg13g2_tiehi" if code >> b & 1 else "sg13g2_tielo") for b in range(width)]
    assert cells[pin["cal"]] == ("vddl", "sg13g2_tielo")
    # the data lane on PW (10), the forwarded clock on its own code FC_PW (8): a swap or one code for both fails
    assert lane.FC_PW != codes["pw"]
    for tx, supply, d, pw in (("xtxd", "vddl", None, 10), ("xtxc", "vddc", ("sg13g2_tiehi", "sg13g2_tielo"), lane.FC_PW)):
        t = next(ln.split() for ln in lines if ln.startswith(tx + " "))
        assert [cells[n] for n in t[5:9]] == [(supply, "sg13g2_tiehi" if pw >> b & 1 else "sg13g2_tielo")
                                              for b in range(4)]
        if d:
            assert tuple(cells[n][1] for n in t[1:3]) == d        # the clock lane sends 1010
        assert t[9:11] == ["vbn", "vbp"]                          # both on the one loop's bias
    # one loop, on the clock lane's supply through the 0 V source whose current is its share (not vddl's energy),
    # started from the lock deck's state at every node it gives
    assert [ln for ln in lines if "vupe_pwdll" in ln] == ["xpwdll ck ckb vbn vbp vddc_dll 0 vupe_pwdll"]
    assert "vidll vddc_dll vddc 0" in lines
    assert ".ic v(vbn)=0.557900 v(vbp)=0.471300 v(xpwdll.r1)=0.610000 v(xpwdll.enb)=0.020000" in lines
    # each lane's generator from the lock deck's generator of the same lane
    assert lane.GENERATOR_IC
    assert ".ic v(xtxd.xpw.x0)=1.200000 v(xtxd.xpw.d0)=0.000000" in lines
    assert ".ic v(xtxc.xpw.x0)=0.000000 v(xtxc.xpw.d0)=1.200000" in lines
    wr = next(ln for ln in lines if ln.startswith("wrdata "))
    assert wr.endswith(" v(vbn) i(vidll)") and " i(vddl)" in wr
    with pytest.raises(ValueError, match="lock deck"):
        lane.write_deck(tmp_path / "l.sp", "h.spice", "n.spice", 1.2, codes, 40, "l.wr")   # no lock, no deck


def test_training_takes_the_thresholds_under_cal_of_a_version_2_file():
    p = _params()                                             # version 1: its one threshold on both slicers
    assert lane.training_offsets(p)[0] == (1e-3, 1e-3)
    p2 = dict(p, params_version=2, offset_cal_v={"even": -9.45e-3, "odd": -9.85e-3},
              offset_mission_v={"even": -8.50e-3, "odd": -8.65e-3})
    offsets, where = lane.training_offsets(p2)
    assert offsets == (-9.45e-3, -9.85e-3) and "cal = 1" in where    # not offset_v, not the mission-mode ones


def _pwl_points(line):
    """(times, volts) of a PWL source line as pwl() and pwl_shaped() write it."""
    body = line[line.index("pwl(") + 4:line.rindex(")")].split()
    x = np.array(body, dtype=float)
    return x[0::2], x[1::2]


def _crossings(line, vh):
    t, v = _pwl_points(line)
    out = []
    for a, b, va, vb in zip(t[:-1], t[1:], v[:-1], v[1:]):
        if (va - vh) * (vb - vh) < 0:
            out.append(a + (vh - va) / (vb - va) * (b - a))
    return np.array(out)


def test_shaped_source_is_the_bit_then_its_complement():
    # bits 0 0 1 1 0 1 with pw = 350 ps from t = 2 ns: an edge crossing at 2 ns + n UI + pw in every UI, and
    # at 2 ns + n UI where bit n repeats bit n - 1 (UIs 1 and 3); each crossing T_EDGE / 2 after the edge's start
    bits, pw, t1 = np.array([0, 0, 1, 1, 0, 1]), 350 * PS, 2e-9
    line = lane.pwl_shaped("vn1", "n1raw", bits, t1, pw, 1.2)
    want = sorted([t1 + n * UI + pw for n in range(6)] + [t1 + n * UI for n in (1, 3)])
    got = _crossings(line, 0.6) - lane.T_EDGE / 2
    assert np.allclose(got, want, atol=1e-15)
    t, v = _pwl_points(line)
    level = lambda x: np.interp(x, t, v)                                      # noqa: E731
    for n, b in enumerate(bits):                                 # the bit after its UI's start, then not bit
        assert level(t1 + n * UI + pw - 10 * PS) == pytest.approx(1.2 * b)
        assert level(t1 + n * UI + pw + lane.T_EDGE + 10 * PS) == pytest.approx(1.2 * (1 - b))
    # late in a deck (120 ns) and off any grid (358.7 ps): the PWL's times keep their 0.1 ps (the lane deck's
    # neighbours run to 150 ns, where four significant digits rounded them to 10 ps)
    late = lane.pwl_shaped("vn1", "n1raw", bits, 120e-9 + 0.3 * PS, 358.7 * PS, 1.2)
    want = sorted([120e-9 + 0.3 * PS + n * UI + 358.7 * PS for n in range(6)] +
                  [120e-9 + 0.3 * PS + n * UI for n in (1, 3)])
    assert np.allclose(_crossings(late, 0.6) - lane.T_EDGE / 2, want, rtol=0, atol=0.05 * PS)
    # a whole UI is the NRZ source; widths that leave no room for an edge are refused
    assert lane.pwl_shaped("vn1", "n1raw", bits, t1, UI, 1.2) == lane.pwl("vn1", "n1raw", bits, t1, UI, 1.2)
    for bad in (UI - lane.T_EDGE / 2, UI - lane.T_EDGE, lane.T_EDGE, lane.T_EDGE / 2, 0.0):
        with pytest.raises(ValueError):
            lane.pwl_shaped("vn1", "n1raw", bits, t1, bad, 1.2)


def test_lane_deck_neighbours_at_their_lags(tmp_path, monkeypatch):
    # NRZ neighbours by default at the nominal lag (800 ps): neighbour bit 0's UI from T_BIT0 + 800 ps (the
    # crossing of vdd/2); shaped neighbours at lags of their own (900 / 700 ps: n1's and n2's, not swapped),
    # their first crossing at pw
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    codes = {"pw": 10, "deskew": 57, "trim_even": 15, "trim_odd": 17}
    lane.write_deck(tmp_path / "a.sp", "h.spice", "n.spice", 1.2, codes, 40, "a.wr", lock=LOCK)
    src = {ln.split()[0]: ln for ln in (tmp_path / "a.sp").read_text().splitlines() if ln.startswith("vn")}
    agg = prbs7(40, seed=lane.AGGRESSOR_SEEDS[0])
    first = int(np.argmax(agg[1:] != agg[:-1])) + 1                         # n1's first bit change
    assert _crossings(src["vn1"], 0.6)[0] == pytest.approx(lane.T_BIT0 + 800 * PS + first * UI)
    pw = 330 * PS
    lane.write_deck(tmp_path / "b.sp", "h.spice", "n.spice", 1.2, codes, 40, "b.wr",
                    neighbours=dict(pw_s=pw, lags_s=(900 * PS, 700 * PS)), lock=LOCK)
    src = {ln.split()[0]: ln for ln in (tmp_path / "b.sp").read_text().splitlines() if ln.startswith("vn")}
    for name, lag in (("vn1", 900 * PS), ("vn2", 700 * PS)):
        assert _crossings(src[name], 0.6)[0] == pytest.approx(lane.T_BIT0 + lag + pw)


def test_width_error_with_shaped_neighbours():
    # the model's eye takes the deck's shaped neighbours at the deck's lags; a deck whose neighbours are not
    # the file's width at that code is refused
    p = _params()
    step = 30e-3 * np.clip((np.arange(4000) * PS - 100 * PS) / (50 * PS), 0, 1)
    p2 = dict(p, params_version=2, pw_s={8: 300 * PS}, xtalk_step={"n1": step, "n2": step})
    r = _lane_result(p2, 0.9)
    e, m = lane.model_width_error_pct(p2, 8, r, dict(pw_s=300 * PS, lags_s=(800 * PS, 800 * PS)))
    e0, m0 = lane.model_width_error_pct(p2, 8, r)
    assert m["width_ui"] != m0["width_ui"]                 # the shaped neighbours are not the NRZ records
    with pytest.raises(ValueError, match="not the same neighbours"):
        lane.model_width_error_pct(p2, 8, r, dict(pw_s=310 * PS, lags_s=(800 * PS, 800 * PS)))


def test_neighbour_lag_is_the_block_runs():
    # the deck's nominal neighbour lag and the parameter file's xtalk_lag_s (vupe/blocks.py) are one number
    from vupe import blocks
    assert lane.NEIGHBOUR_LAG_S == pytest.approx(blocks.XTALK_LAG_S, abs=1e-18)



def test_logic_figures_are_the_benchs_own_under_the_lanes_names():
    res = {"failures": 2, "lanes_up": 15, "bad_lane_down": 1, "train_time_us": 73.6, "findings": ["lane 3 off", "x"]}
    lines = lane.logic_figures(res)
    assert lines[:2] == ["logic bench: FAILED: lane 3 off", "logic bench: FAILED: x"]
    assert lines[2:] == ["logic_failures = 2", "logic_lanes_up = 15", "logic_bad_lane_down = 1",
                         "logic_train_time_us = 73.6"]
    swapped = dict(res, lanes_up=1, bad_lane_down=15)               # each figure from its own key
    assert lane.logic_figures(swapped)[3:5] == ["logic_lanes_up = 1", "logic_bad_lane_down = 15"]
    for bad in ({k: v for k, v in res.items() if k != "lanes_up"}, dict(res, failures=None),
                dict(res, train_time_us=float("nan")), dict(res, bad_lane_down="1"), dict(res, failures=True)):
        with pytest.raises(ValueError):
            lane.logic_figures(bad)


def test_the_logic_bench_needs_this_runs_own_model(tmp_path):
    with pytest.raises(RuntimeError, match="no parameter file"):
        lane.start_logic_bench(tmp_path)


def test_a_logic_bench_that_fails_or_writes_nothing_fails_the_lane(tmp_path):
    import subprocess
    import sys
    log = tmp_path / "logic" / "logic_bench.log"
    log.parent.mkdir()
    log.write_text("it broke\n")
    for code in ("import sys; sys.exit(1)", "pass"):                 # non-zero exit; exit 0 with no result
        proc = subprocess.Popen([sys.executable, "-c", code])
        with pytest.raises(RuntimeError, match="the logic bench failed"):
            lane.finish_logic_bench(proc, log)


@pytest.mark.parametrize("where", ["simulate", "model"])
def test_the_logic_bench_is_stopped_when_the_lane_bench_stops(tmp_path, monkeypatch, where):
    # the lane deck's parts (simulate_parts) or a step after them (the model's eye of the same bits) fails: the logic bench
    # started beside it does not outlive the bench
    import subprocess
    import sys
    from vupe import model, train
    procs = []

    def fake_start(workdir):
        procs.append(subprocess.Popen([sys.executable, "-c", "import time; time.sleep(60)"]))
        return procs[-1], tmp_path / "logic.log"

    class FakeEye:
        lags_s = (800e-12, 800e-12)

        def __init__(self, p, pw):
            pass

        def assumes(self, r):
            return "no noise"

    def fail(*a, **k):
        raise RuntimeError("stopped here")
    codes = dict(pw=8, deskew=20, trim_even=16, trim_odd=16)
    monkeypatch.setattr(lane, "start_logic_bench", fake_start)
    monkeypatch.setattr(model, "StatEye", FakeEye)
    monkeypatch.setattr(model, "residual_ranges_v", lambda p: {})
    monkeypatch.setattr(model, "ui_codes", lambda p: 35)
    monkeypatch.setattr(train, "train_lane", lambda *a, **k: dict(codes, findings=[], up=True, train_words=1,
                                                                  train_us=1.0, ber_even=0, ber_odd=0,
                                                                  centre_error_steps=0.0))
    monkeypatch.setattr(lane, "simulate_parts", fail if where == "simulate" else
                        lambda *a, **k: dict(clock_from_centre_ps=0.0, eye_width_ui=0.7, eye_height_mv=600.0,
                                             energy_pj_per_bit=5.0))
    monkeypatch.setattr(lane, "model_width_error_pct", fail)
    p = dict(params_version=1, offset_v=0.0, pw_s={8: 330e-12}, slicer_lag_s=10e-12)
    with pytest.raises(RuntimeError, match="stopped here"):
        lane.on_model(tmp_path, "h", "n", 1.2, "tt", p, 8, {8: 0.4}, say=lambda s: None)
    assert len(procs) == 1 and procs[0].poll() is not None


def test_lane_deck_part_sends_its_slice_of_the_streams(tmp_path, monkeypatch):
    # part 1 of two: stream bits 144 .. 287 of the victim's and of each neighbour's PRBS7, from the same instants
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    codes = {"pw": 10, "deskew": 57, "trim_even": 15, "trim_odd": 17}
    whole = lane.write_deck(tmp_path / "a.sp", "h.spice", "n.spice", 1.2, codes, 288, "a.wr", lock=LOCK)
    part = lane.write_deck(tmp_path / "b.sp", "h.spice", "n.spice", 1.2, codes, 144, "b.wr", lock=LOCK, start=144)
    first = lane.write_deck(tmp_path / "c.sp", "h.spice", "n.spice", 1.2, codes, 144, "c.wr", lock=LOCK)
    assert list(part) == list(whole[144:]) and list(first) == list(whole[:144]) and list(part) != list(first)
    def src(name, f):
        return next(ln for ln in (tmp_path / f).read_text().splitlines() if ln.startswith(name + " "))
    b, c = src("vn1", "b.sp"), src("vn1", "c.sp")
    assert b != c                                                   # the neighbour's own later bits
    agg = prbs7(288, seed=lane.AGGRESSOR_SEEDS[0])
    assert b == lane.pwl("vn1", "n1raw", agg[144:], lane.T_BIT0 + lane.NEIGHBOUR_LAG_S - lane.T_EDGE / 2, UI, 1.2)
    assert list(prbs7(432, seed=lane.AGGRESSOR_SEEDS[0])[:288]) == list(agg)    # a stream's prefix is the stream
    for bad in (-2, 143):
        with pytest.raises(ValueError, match="even stream bit"):
            lane.write_deck(tmp_path / "e.sp", "h.spice", "n.spice", 1.2, codes, 144, "e.wr", lock=LOCK, start=bad)


def _part(start, n, errors, bits, settle, change, setup, hold, duty, cko, energy, t, d, t0, t1, drift=None):
    r = dict(start=start, sent_bits=prbs7(start + n, seed=lane.VICTIM_SEED)[start:], errors=errors, bits=bits,
             decisions=bits + 5, sent=n, lag=8, q_settle_ps=settle, q_change_ps=change, setup_margin_ps=setup,
             hold_margin_ps=hold, cke_duty_pct=duty, cke_cko_ps=cko, energy_pj_per_bit=energy, wave=(t, d),
             t0=t0, t1=t1, te0=t0 + 0.3 * UI)
    if drift is not None:
        r.update(vbn_drift_mv=drift, pwdll_power_uw=1000.0 + drift)
    return r


def test_combine_parts_known_answer():
    # two parts: sums, the worse margins, the mean duty and spacing, the bit-weighted energy (5 pJ over 100 bits
    # and 8 over 300: 7.25), the union eye (measure.eye_segments), the windows on the stream's time base
    from tests.test_measure import _clock_like
    ta, da = _clock_like([0.0, 0.1 * UI], 0.3)
    tb, db = _clock_like([0.5 * UI], 0.2)
    a = _part(0, 144, 1, 100, 240.0, 160.0, 500.0, 90.0, 50.0, 500.0, 5.0, ta, da, 1e-9, 11e-9, drift=-0.4)
    b = _part(144, 144, 2, 300, 250.0, 150.0, 480.0, 95.0, 52.0, 498.0, 8.0, tb, db, 1e-9, 11e-9, drift=0.6)
    r = lane.combine_parts([a, b])
    assert (r["errors"], r["bits"], r["decisions"], r["sent"], r["parts"]) == (3, 400, 410, 288, 2)
    assert (r["q_settle_ps"], r["q_change_ps"], r["setup_margin_ps"], r["hold_margin_ps"]) == (250.0, 150.0, 480.0, 90.0)
    assert r["cke_duty_pct"] == pytest.approx(51.0) and r["cke_cko_ps"] == pytest.approx(499.0)
    assert r["energy_pj_per_bit"] == pytest.approx(7.25)
    assert r["eye_width_ui"] == pytest.approx(0.5, abs=0.01) and r["eye_height_mv"] == pytest.approx(400.0, abs=1.0)
    assert r["windows"] == [pytest.approx((1e-9, 11e-9)), pytest.approx((1e-9 + 144 * UI, 11e-9 + 144 * UI))]
    assert list(r["sent_bits"]) == list(prbs7(288, seed=lane.VICTIM_SEED))
    assert r["vbn_drift_mv"] == pytest.approx(0.6) and r["pwdll_power_uw"] == pytest.approx((999.6 * 100 + 1000.6 * 300) / 400)
    # the other order of two equal parts' margins gives the same worst; parts out of order or with a gap fail
    r2 = lane.combine_parts([dict(a, setup_margin_ps=480.0), dict(b, setup_margin_ps=500.0)])
    assert r2["setup_margin_ps"] == 480.0
    with pytest.raises(ValueError, match="one after another"):
        lane.combine_parts([b, a])
    with pytest.raises(ValueError, match="one after another"):
        lane.combine_parts([a, dict(b, start=146)])
    with pytest.raises(ValueError, match="no part"):
        lane.combine_parts([])


def test_width_error_over_the_parts_windows():
    # two adjacent windows of the stream (the parts') give the model's eye of their union: over one window
    # spanning both it is the same pattern, so the same width; a window the model cannot fill is cut to its span
    p = _params()
    sent = prbs7(290, seed=lane.VICTIM_SEED)
    t0 = lane.T_BIT0 + 20 * UI
    one = {"sent_bits": sent, "t0": t0, "t1": t0 + 250 * UI, "eye_width_ui": 0.8}
    two = dict(one, windows=[(t0, t0 + 125 * UI), (t0 + 125 * UI, t0 + 250 * UI)])
    e1, m1 = lane.model_width_error_pct(p, 8, one)
    e2, m2 = lane.model_width_error_pct(p, 8, two)
    assert m2["width_ui"] == pytest.approx(m1["width_ui"], abs=0.005) and e2 == pytest.approx(e1, abs=1.0)
    assert m2["windows_s"][0][0] == pytest.approx(20 * UI) and m2["windows_s"][1][1] == pytest.approx(270 * UI)


def test_width_error_over_windows_cut_to_the_span_and_off_one_another():
    # the first part's window starting before the model has every bit (cut to the model's span, off the UI grid)
    # and the second's 44 ps off the first's grid (the CI run of 3e506cc: the fold took each window's own start and
    # refused them): one fold from the first window's start, the width as over one window
    p = _params()
    sent = prbs7(290, seed=lane.VICTIM_SEED)
    t0 = lane.T_BIT0 + 20 * UI
    one = {"sent_bits": sent, "t0": t0, "t1": t0 + 250 * UI, "eye_width_ui": 0.8}
    two = dict(one, windows=[(lane.T_BIT0 + 2 * UI, t0 + 125 * UI), (t0 + 125 * UI + 44 * PS, t0 + 250 * UI)])
    _, m1 = lane.model_width_error_pct(p, 8, one)
    _, m2 = lane.model_width_error_pct(p, 8, two)
    assert m2["windows_s"][0][0] > 2 * UI + 1e-15                   # cut to the span
    assert m2["width_ui"] == pytest.approx(m1["width_ui"], abs=0.01)


def test_width_error_cuts_each_part_to_its_own_history():
    # a part that starts at stream bit 144 had no earlier bits in its deck: its model window starts where the
    # model has every bit of that part, span t0 + 144 UI, not where the stream has them
    p = _params()
    sent = prbs7(290, seed=lane.VICTIM_SEED)
    t0 = lane.T_BIT0 + 2 * UI
    r = {"sent_bits": sent, "t0": t0, "t1": t0 + 280 * UI, "eye_width_ui": 0.8,
         "windows": [(t0, t0 + 140 * UI), (t0 + 142 * UI, t0 + 280 * UI)], "starts": [0, 144]}
    from vupe import model
    s = model.pattern_eye(p, 8, sent, *[prbs7(290, seed=x) for x in lane.AGGRESSOR_SEEDS])
    _, m = lane.model_width_error_pct(p, 8, r)
    assert m["windows_s"][0][0] == pytest.approx(s["t0_s"])
    assert m["windows_s"][1][0] == pytest.approx(s["t0_s"] + 144 * UI)
