"""Known answers for vupe.frontend (no ngspice): the reduction of a deck's log to the shifts between the
modes and the mission-mode residual, with unequal values so that a swapped mode, slicer or code, a sign
or a factor of 2 would miss them, the worst picked in both orders, and a missing, garbled or out-of-range
figure failing; the derived front-end level and the deck's text."""

import pathlib

import pytest

from vupe import blocks, frontend, lane

# thresholds (mV) chosen unequal everywhere: slicer, mode, code
THR = {("e", "cal", "c16"): 1.90, ("e", "mis", "c16"): -5.70, ("e", "cal", "ccal"): 0.30,
       ("e", "mis", "ccal"): -7.10, ("o", "cal", "c16"): 2.20, ("o", "mis", "c16"): -4.90,
       ("o", "cal", "ccal"): -0.40, ("o", "mis", "ccal"): -6.20}


def log_text(thr=THR, codes=(15, 14), in_range=None, drop=None, garble=None, reads=1, dc=1):
    lines = ["Circuit: front end", "Doing analysis at TEMP = 25"]
    lines += [f"fe_code_e = {codes[0]}", f"fe_code_o = {codes[1]}", f"fe_reads_ok = {reads}", f"fe_dc_ok = {dc}"]
    for (s, m, c), v in thr.items():
        lines.append(f"thr_{s}_{m}_{c}_v = {v * 1e-3:.6e}")
        ok = 1 if in_range is None or (s, m, c) != in_range else 0
        lines.append(f"thr_{s}_{m}_{c}_in_range = {ok}")
    if drop:
        lines = [ln for ln in lines if not ln.startswith(drop + " ")]
    if garble:
        lines = [f"{garble} = nan" if ln.startswith(garble + " ") else ln for ln in lines]
    return "\n".join(lines) + "\n"


def test_shifts_and_residual_known_answer():
    r = frontend.reduce_frontend(log_text(), log=lambda s: None)
    assert r["codes"] == {"e": 15, "o": 14}
    # mission minus cal, per slicer and code
    assert r["shift"]["e"]["c16"] == pytest.approx(-7.60e-3, abs=1e-9)
    assert r["shift"]["o"]["c16"] == pytest.approx(-7.10e-3, abs=1e-9)
    assert r["shift"]["e"]["ccal"] == pytest.approx(-7.40e-3, abs=1e-9)
    assert r["shift"]["o"]["ccal"] == pytest.approx(-5.80e-3, abs=1e-9)
    # the residual is the mission-mode threshold at the code found under cal, not the shift
    assert r["residual"] == {"e": pytest.approx(-7.10e-3), "o": pytest.approx(-6.20e-3)}
    assert r["residual_v"] == pytest.approx(7.10e-3)
    assert r["shift_v"] == pytest.approx(-7.40e-3)


def test_worst_residual_in_both_orders():
    swapped = dict(THR)
    swapped[("e", "mis", "ccal")], swapped[("o", "mis", "ccal")] = THR[("o", "mis", "ccal")], THR[("e", "mis", "ccal")]
    a = frontend.reduce_frontend(log_text(), log=lambda s: None)
    b = frontend.reduce_frontend(log_text(swapped), log=lambda s: None)
    assert a["residual_v"] == pytest.approx(7.10e-3) and b["residual_v"] == pytest.approx(7.10e-3)
    # a positive residual larger in magnitude than a negative one wins by |.|, not by sign
    pos = dict(THR)
    pos[("o", "mis", "ccal")] = 8.0
    assert frontend.reduce_frontend(log_text(pos), log=lambda s: None)["residual_v"] == pytest.approx(8.0e-3)


def test_missing_garbled_or_unbracketed_figures_fail():
    with pytest.raises(ValueError):
        frontend.reduce_frontend(log_text(drop="thr_o_mis_ccal_v"), log=lambda s: None)
    with pytest.raises(ValueError):
        frontend.reduce_frontend(log_text(garble="thr_e_cal_c16_v"), log=lambda s: None)
    with pytest.raises(ValueError):
        frontend.reduce_frontend(log_text(drop="fe_code_o"), log=lambda s: None)
    with pytest.raises(ValueError, match="edge of its"):
        frontend.reduce_frontend(log_text(in_range=("o", "cal", "ccal")), log=lambda s: None)
    with pytest.raises(ValueError, match="0..31"):
        frontend.reduce_frontend(log_text(codes=(15, 32)), log=lambda s: None)
    with pytest.raises(ValueError, match="reading window"):
        frontend.reduce_frontend(log_text(reads=0), log=lambda s: None)
    with pytest.raises(ValueError, match="operating point"):
        frontend.reduce_frontend(log_text(dc=0), log=lambda s: None)
    with pytest.raises(ValueError):
        frontend.reduce_frontend("", log=lambda s: None)


def test_fe_level_puts_rxsw_ref_on_its_own_port():
    fe = frontend.fe_level(lane.LEVELS)
    body = fe["lines"][1:-1]
    sw = [ln.split() for ln in body if ln.split()[-1] == "vupe_rxsw"]
    data = [t for t in sw if t[4] == "rxin"]
    refp = [t for t in sw if t[4] == "refs"]
    # the data switch's ref moves to vrefc; the reference path (in and ref on the level's vref, cal low) stays
    assert len(sw) == 2 and len(data) == 1 and data[0][2] == "vrefc" and data[0][1] == "pad"
    assert len(refp) == 1 and refp[0][1:4] == ["vref", "vref", "vss"]
    slicers = [ln.split() for ln in body if ln.split()[-1] == "vupe_slicer"]
    assert len(slicers) == 2 and all(s[1] == "rxin" and s[2] == "refs" for s in slicers)
    assert not any("vupe_deskew" in ln for ln in body)
    assert fe["lines"][0].startswith(".subckt vupe_fe ") and "vrefc" in fe["ports"]
    assert fe["rxin"] == "v(xfe.rxin)" and fe["vref"] == "v(xfe.refs)"


def test_fe_level_takes_a_level_whose_slicers_sit_on_vref(tmp_path):
    # the level before the reference path: the slicers' ref on vref itself, one switch
    src = (lane.ROOT / "spice" / "vupe_rx.spice").read_text()
    old = "\n".join(ln for ln in src.splitlines() if not ln.startswith(("xswr ", "xcwrefs ")))
    old = old.replace("rxin refs cke", "rxin vref cke").replace("rxin refs cko", "rxin vref cko")
    p = tmp_path / "vupe_rx.spice"
    p.write_text(old + "\n")
    fe = frontend.fe_level([str(p), "bench/channel.spice"])
    sw = [ln.split() for ln in fe["lines"] if ln.split()[-1] == "vupe_rxsw"]
    assert len(sw) == 1 and sw[0][2] == "vrefc" and fe["vref"] == "v(xfe.vref)"


def test_fe_level_refuses_slicers_on_a_ref_of_no_switch(tmp_path):
    src = (lane.ROOT / "spice" / "vupe_rx.spice").read_text()
    p = tmp_path / "vupe_rx.spice"
    p.write_text(src.replace("xswr vref vref vss refs", "xswr vref vref vss refz") + "\n")
    with pytest.raises(ValueError, match="neither"):
        frontend.fe_level([str(p), "bench/channel.spice"])


def test_fe_level_refuses_a_level_without_its_switch(tmp_path):
    src = (lane.ROOT / "spice" / "vupe_rx.spice").read_text()
    bad = tmp_path / "vupe_rx.spice"
    bad.write_text("\n".join(ln for ln in src.splitlines() if "vupe_rxsw" not in ln) + "\n")
    with pytest.raises(ValueError):
        frontend.fe_level([str(bad), "bench/channel.spice"])


def test_deck_text(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    p = tmp_path / "fe.sp"
    frontend.write_frontend_deck(p, "/h/header.spice", "/h/cells.spice", 1.14)
    t = p.read_text()
    assert "channel_15mm" in t and "xrefc vrefc vddr 0 vupe_refdiv" in t
    assert "xfe padrx cal te0 te1 te2 te3 te4 to0 to1 to2 to3 to4 qe qo cke cko vdd 0 vrefc vupe_fe" in t
    # complementary clocks: cko's source half a period after cke's
    assert "vcke ckes 0 pulse(0 1.14 1e-10 " in t and "vcko ckos 0 pulse(0 1.14 6e-10 " in t
    # every threshold the reduction reads is echoed, and the search's codes
    for n in frontend.figure_names():
        assert f'echo "{n} = ' in t
    # cal = 1 moves vrefc through vddr; cal = 0 moves the source behind the channel
    assert "alter vddr dc = $&vset" in t and "alter vin dc = $&vset" in t
    # every trial starts from the circuit's own state
    assert t.count("reset") == t.count("tran $&tstep")
    assert t.rstrip().endswith(".end")


def test_the_model_files_offsets_are_the_thresholds_at_code_16():
    # blocks.frontend_offsets: each slicer's threshold at trim code 16, cal = 1 for offset_cal_v and cal = 0
    # for offset_mission_v, even on te / cke and odd on to / cko (THR: unequal in every key)
    r = frontend.reduce_frontend(log_text(), log=lambda s: None)
    cal, mission = blocks.frontend_offsets(r)
    assert cal == {"even": pytest.approx(1.90e-3), "odd": pytest.approx(2.20e-3)}
    assert mission == {"even": pytest.approx(-5.70e-3), "odd": pytest.approx(-4.90e-3)}
    r["thr"]["o"]["mis"].pop("c16")
    with pytest.raises(ValueError):
        blocks.frontend_offsets(r)
    with pytest.raises(ValueError):
        blocks.frontend_offsets({})


def test_the_deck_without_the_search():
    # the thresholds at code 16 alone: no code figures and no ccal figures are read, none are needed
    code16 = {k: v for k, v in THR.items() if k[2] == "c16"}
    text = "\n".join(ln for ln in log_text(code16).splitlines() if not ln.startswith("fe_code_")) + "\n"
    r = frontend.reduce_frontend(text, log=lambda s: None, search=False)
    assert r["codes"] is None and r["residual"] is None and r["residual_v"] is None
    assert r["shift"]["e"] == {"c16": pytest.approx(-7.60e-3)} and r["shift"]["o"] == {"c16": pytest.approx(-7.10e-3)}
    assert r["shift_v"] == pytest.approx(-7.60e-3)
    assert blocks.frontend_offsets(r) == blocks.frontend_offsets(frontend.reduce_frontend(log_text(), log=lambda s: None))
    with pytest.raises(ValueError):                           # the full reduction needs what this deck leaves out
        frontend.reduce_frontend(text, log=lambda s: None)
    with pytest.raises(ValueError):
        frontend.reduce_frontend(text.replace("thr_o_mis_c16_v", "thr_o_mis_c16_x"), log=lambda s: None, search=False)
    assert frontend.figure_names(False) == [n for n in frontend.figure_names()
                                            if not n.startswith("fe_code_") and "ccal" not in n]


def test_deck_text_without_the_search(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    p = tmp_path / "fe.sp"
    frontend.write_frontend_deck(p, "/h/header.spice", "/h/cells.spice", 1.14, search=False)
    t = p.read_text()
    for n in frontend.figure_names(False):
        assert f'echo "{n} = ' in t
    assert "fe_code_e" not in t and "ccal" not in t and "foreach wb" not in t
    assert t.count("* thresholds, ") == 2 and t.rstrip().endswith(".end")
