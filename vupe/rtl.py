"""The logic's RTL file list and its Icarus and Yosys runs, for the logic benches and the lane training.

Every function raises when a tool is missing or a compile or run fails, so a check that can't run fails.
"""

from __future__ import annotations

import json
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL_DIR = ROOT / "rtl"

# The design's files in compile order (the package first); one module a file.
RTL_FILES = [RTL_DIR / f for f in (
    "vupe_link_pkg.sv",
    "vupe_rst_sync.sv",
    "vupe_prbs_gen.sv",
    "vupe_prbs_chk.sv",
    "vupe_lane_seq.sv",
    "vupe_lane.sv",
    "vupe_link_regs.sv",
    "vupe_link.sv",
)]

# Icarus prints this for `unique case` (it ignores the keyword); nothing else is accepted silently.
_IVERILOG_IGNORED = re.compile(r"sorry: Case unique/unique0 qualities are ignored\.")
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.eE+-]+)\s*$")


class ToolError(RuntimeError):
    """A tool is missing, or a compile, simulation or synthesis failed."""


def require(tool: str) -> str:
    """Path of `tool` on PATH; ToolError when it is missing (a check that can't run fails)."""
    path = shutil.which(tool)
    if path is None:
        raise ToolError(f"{tool} is not on PATH: the logic's checks need it")
    return path


def iverilog(out: pathlib.Path, tb_files: list[pathlib.Path], params: dict | None = None,
             top: str | None = None) -> str:
    """Compile RTL_FILES plus `tb_files` with Icarus (-g2012) into `out`; returns the compiler's
    messages other than the ignored `unique` note. ToolError on a failed compile."""
    require("iverilog")
    cmd = ["iverilog", "-g2012", "-o", str(out)]
    if top:
        cmd += ["-s", top]
    for name, value in (params or {}).items():
        cmd += ["-P", f"{name}={value}"]
    cmd += [str(f) for f in RTL_FILES + list(tb_files)]
    res = subprocess.run(cmd, capture_output=True, text=True)
    msgs = "\n".join(l for l in (res.stdout + res.stderr).splitlines()
                     if l.strip() and not _IVERILOG_IGNORED.search(l))
    if res.returncode != 0 or not out.exists():
        raise ToolError(f"iverilog failed (exit {res.returncode}):\n{msgs}")
    return msgs


def vvp(compiled: pathlib.Path, plusargs: list[str] | None = None, timeout: float = 600) -> str:
    """Run a compiled Icarus simulation; returns its output. ToolError on a non-zero exit."""
    require("vvp")
    res = subprocess.run(["vvp", "-n", str(compiled)] + list(plusargs or []),
                         capture_output=True, text=True, timeout=timeout)
    if res.returncode != 0:
        raise ToolError(f"vvp failed (exit {res.returncode}):\n{res.stdout}\n{res.stderr}")
    return res.stdout


def figures(text: str) -> dict[str, float]:
    """The `name = number` lines of a run's output (a later line of the same name wins)."""
    out = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def yosys_synth(workdir: pathlib.Path) -> tuple[str, dict]:
    """`read_slang` of RTL_FILES, the ports of vupe_link as read, then `synth -top vupe_link` and
    `check -assert`. Returns (log text, {port: (direction, width)}). ToolError when Yosys exits
    non-zero (a read error, a failed synthesis or a problem found by check)."""
    require("yosys")
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / "yosys.log"
    ports_json = workdir / "ports.json"
    files = " ".join(str(f) for f in RTL_FILES)
    script = (f"read_slang {files}; hierarchy -top vupe_link; write_json {ports_json}; "
              f"synth -top vupe_link; check -assert; stat")
    res = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    if res.returncode != 0:
        raise ToolError(f"yosys failed (exit {res.returncode}):\n{res.stderr[-4000:]}\n{text[-4000:]}")
    mod = json.loads(ports_json.read_text())["modules"]["vupe_link"]
    ports = {name: (p["direction"], len(p["bits"])) for name, p in mod["ports"].items()}
    return text, ports


def cocotb_run(test_module: str, workdir: pathlib.Path, result: pathlib.Path, extra_env: dict,
               paths=(), what: str = "the bench") -> dict:
    """Build vupe_link (RTL_FILES) with cocotb's Icarus runner in workdir and run the one cocotb test of
    `test_module`, which writes its figures to `result` (JSON); returns them. `paths` go on sys.path first,
    with ROOT: cocotb hands the simulator's Python this process's sys.path (not PYTHONPATH from extra_env).
    ToolError when Icarus is missing, the build fails, the test did not pass or wrote no result."""
    from cocotb_tools.runner import get_results, get_runner
    require("iverilog")
    if result.exists():
        result.unlink()
    runner = get_runner("icarus")
    runner.build(sources=RTL_FILES, hdl_toplevel="vupe_link", build_args=["-g2012"],
                 build_dir=workdir / "sim_build", timescale=("1ns", "1ps"), always=True,
                 log_file=workdir / "build.log")
    for path in (*map(str, paths), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    xml = runner.test(test_module=test_module, hdl_toplevel="vupe_link", test_dir=workdir,
                      build_dir=workdir / "sim_build", results_xml=str(workdir / "results.xml"),
                      log_file=workdir / "sim.log", extra_env=extra_env)
    ntests, nfailed = get_results(xml)
    if ntests != 1 or nfailed != 0 or not result.exists():
        log = (workdir / "sim.log").read_text() if (workdir / "sim.log").exists() else ""
        raise ToolError(f"{what} did not finish ({ntests} tests, {nfailed} failed); "
                        f"the end of {workdir / 'sim.log'}:\n{log[-3000:]}")
    return json.loads(result.read_text())
