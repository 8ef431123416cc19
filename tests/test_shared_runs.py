"""blocks.shared_model and source_key: the benches lane and model at one corner share one set of block
runs; anything the runs read that changes runs them again."""
import json
import pathlib
import shutil
import threading

import pytest

from vupe import blocks

CASE = pathlib.Path(__file__).parent / "cases" / "model_tt.json"


def _project(tmp_path):
    """A project root with the three keyed folders, a header and a netlist as signoff writes them."""
    root = tmp_path / "proj"
    for f in blocks.KEY_FOLDERS:
        (root / f).mkdir(parents=True)
    (root / "spice" / "vupe_tx.spice").write_text(".subckt vupe_tx a b\n.ends\n")
    (root / "bench" / "slicer.sp").write_text("slicer bench\n")
    (root / "vupe" / "blocks.py").write_text("# code\n")
    hdr = tmp_path / "header.spice"
    hdr.write_text("* tt\n.temp 27\n")
    net = tmp_path / "cells.spice"
    net.write_text("* The cells of bench lane\n.subckt vupe_pad p vdd vss\n.ends\n")
    return root, hdr, net


ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": "/a", "SIGNOFF_HEADER": "/b"}


def _key(root, hdr, net, env=ENV, corner="tt"):
    return blocks.source_key(hdr, net, corner, 1.2, root=root, env=env)


def test_key_ignores_comments_and_paths_but_not_what_the_runs_read(tmp_path):
    root, hdr, net = _project(tmp_path)
    k = _key(root, hdr, net)
    net2 = tmp_path / "model_cells.spice"
    net2.write_text("* The cells of bench model\n.subckt vupe_pad p vdd vss\n.ends\n")
    assert _key(root, hdr, net2) == k                                       # only the comment differs
    assert _key(root, hdr, net, env=dict(ENV, SIGNOFF_DIR="/elsewhere")) == k
    net2.write_text("* The cells of bench model\n.subckt vupe_pad p vdd vss\nc1 p vss 1f\n.ends\n")
    assert _key(root, hdr, net2) != k                                       # a device line
    assert _key(root, hdr, net, env=dict(ENV, SIGNOFF_TEMP="105")) != k     # a corner variable
    assert _key(root, hdr, net, corner="slow") != k
    (root / "spice" / "vupe_tx.spice").write_text(".subckt vupe_tx a b\nr1 a b 1k\n.ends\n")
    assert _key(root, hdr, net) != k                                        # a level, as a fault patches it
    k2 = _key(root, hdr, net)
    (root / "bench" / "new.sp").write_text("x\n")
    assert _key(root, hdr, net) != k2                                       # a new bench source


def test_key_fails_on_a_missing_input(tmp_path):
    root, hdr, net = _project(tmp_path)
    with pytest.raises(FileNotFoundError):
        _key(root, hdr, tmp_path / "nothing.spice")
    shutil.rmtree(root / "bench")
    with pytest.raises(FileNotFoundError):
        _key(root, hdr, net)


def _runner(calls, widths=None, fail=False):
    def run(folder, header, netlist, vdd, corner, log=print, **kw):
        calls.append(str(folder))
        if fail:
            raise RuntimeError("a deck failed")
        shutil.copy(CASE, pathlib.Path(folder) / "model_params.json")
        (pathlib.Path(folder) / "fclane.json").write_text(json.dumps({"pw": 6, "cpu_s": 120.0}))
        return blocks.model.load_params(pathlib.Path(folder) / "model_params.json"), 7, widths or {6: 0.41, 7: 0.45}
    return run


def test_the_second_bench_takes_the_first_ones_runs(tmp_path):
    root, hdr, net = _project(tmp_path)
    calls, said = [], []
    a = blocks.shared_model(tmp_path / "lane" / "model", hdr, net, 1.2, "tt", log=said.append, root=root,
                            runner=_runner(calls))
    b = blocks.shared_model(tmp_path / "model", hdr, net, 1.2, "tt", log=said.append, root=root,
                            runner=_runner(calls, widths={6: 0.1}))
    assert len(calls) == 1
    assert a[1] == b[1] == 7 and b[2] == {6: 0.41, 7: 0.45}               # the first run's, not a rerun's
    assert (tmp_path / "model" / "model_params.json").read_bytes() == CASE.read_bytes()
    assert json.loads((tmp_path / "model" / "fclane.json").read_text())["pw"] == 6
    assert "run here" in said[0] and "taken from" in said[-1]
    # another corner, or a changed netlist, runs again
    blocks.shared_model(tmp_path / "slow", hdr, net, 1.14, "slow", log=said.append, root=root, runner=_runner(calls))
    assert len(calls) == 2


def test_two_benches_at_once_run_them_once(tmp_path):
    root, hdr, net = _project(tmp_path)
    calls, out = [], {}
    def bench(name):
        out[name] = blocks.shared_model(tmp_path / name, hdr, net, 1.2, "tt", log=lambda s: None, root=root,
                                        runner=_runner(calls))
    ts = [threading.Thread(target=bench, args=(n,)) for n in ("lane", "model")]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert len(calls) == 1 and out["lane"][1] == out["model"][1] == 7


def test_a_failed_run_is_not_shared_and_a_garbled_record_fails(tmp_path):
    root, hdr, net = _project(tmp_path)
    calls = []
    with pytest.raises(RuntimeError):
        blocks.shared_model(tmp_path / "a", hdr, net, 1.2, "tt", log=lambda s: None, root=root,
                            runner=_runner(calls, fail=True))
    blocks.shared_model(tmp_path / "b", hdr, net, 1.2, "tt", log=lambda s: None, root=root, runner=_runner(calls))
    assert len(calls) == 2                                                  # the failure left nothing to take
    done = next((root / blocks.SHARED).glob("tt-*")) / "done.json"
    done.write_text("{not json")
    with pytest.raises(ValueError):
        blocks.shared_model(tmp_path / "c", hdr, net, 1.2, "tt", log=lambda s: None, root=root, runner=_runner(calls))
    d = {"by": "x", "files": ["model_params.json", "gone.json"], "code": 7, "widths": {"7": 0.4}, "cpu_min": 1.0}
    done.write_text(json.dumps(d))
    with pytest.raises(FileNotFoundError):
        blocks.shared_model(tmp_path / "d", hdr, net, 1.2, "tt", log=lambda s: None, root=root, runner=_runner(calls))
