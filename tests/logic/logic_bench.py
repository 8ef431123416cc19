"""The logic bench: vupe_link in Icarus, 16 lanes closed around one corner's model.

Usage:   python3 tests/logic/logic_bench.py PARAMS [--model MODULE] [--workdir DIR]
           PARAMS  one corner's model run (JSON, the model's interface): bench lane at tt passes the
                   parameter file its own block runs have just written; `make logic` the committed tt
                   case in tests/cases/ (a unit test's input, for the training trace)
           MODULE  the module serving load_params and StatEye (default vupe.model)
           DIR     build and run folder (default $SIGNOFF_DIR, else build/logic/bench)
Purpose: the figures of blocks.md's logic row, printed as `name = value` (bench lane at tt prints them as
         lane.logic_NAME from the result file, DIR/bench/logic_result.json):
           failures            failed checks of the self-checking bench (tests/logic/link_bench.py)
           lanes_up            lanes trained and checked, of 16
           bad_lane_down       1 when the lane with its offset beyond the trim range ended down
           train_time_us       reset release to the last lane done, us (words of 8 ns)
         and a table of each lane's codes and margins. Exits non-zero when a compile or the simulation
         fails to run (a failed check is counted in `failures`, not an exit code). The reset test is
         bench logic's (tests/logic/reset_bench.py).
"""

from __future__ import annotations

import argparse
import json
import os
import pathlib
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for _path in (str(HERE), str(ROOT)):      # link_bench here, the package vupe at the root
    if _path not in sys.path:
        sys.path.insert(0, _path)
from vupe import rtl  # noqa: E402


def run_bench(params: pathlib.Path, model: str, workdir: pathlib.Path) -> dict:
    """Build vupe_link with cocotb's Icarus runner and run link_bench; returns its result JSON."""
    result = workdir / "logic_result.json"
    return rtl.cocotb_run("link_bench", workdir, result, paths=[HERE], what="the logic bench",
                          extra_env={"VUPE_LOGIC_PARAMS": str(params.resolve()), "VUPE_LOGIC_MODEL": model,
                                     "VUPE_LOGIC_RESULT": str(result)})


def lane_table(res: dict) -> str:
    rows = ["lane  state cause  te  to   k  off_e_mv off_o_mv res_e_mv res_o_mv  ber_even  ber_odd  "
            "open_ui centre_steps"]
    for r in res["lanes"]:
        def f(key, fmt):
            v = r.get(key)
            return format(v, fmt) if v is not None else "-"
        rows.append(f"{r['lane']:4d} {r['state']:6d} {r['cause']:5d} {r['te']:3d} {r['to']:3d} {r['k']:3d} "
                    f"{r['offset_even_mv']:9.2f}{r['offset_odd_mv']:9.2f} {f('residual_even_mv', '8.2f')} "
                    f"{f('residual_odd_mv', '8.2f')} {f('ber_even', '9.1e')} {f('ber_odd', '8.1e')} "
                    f"{f('open_ui', '8.3f')} {f('centre_error_steps', '+8.2f')}")
    return "\n".join(rows)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", type=pathlib.Path)
    ap.add_argument("--model", default="vupe.model")
    ap.add_argument("--workdir", type=pathlib.Path, default=None)
    a = ap.parse_args(argv)
    if a.workdir is not None:
        workdir = a.workdir
    elif os.environ.get("SIGNOFF_DIR"):
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        workdir = rtl.ROOT / "build" / "logic" / "bench"
    workdir = workdir.resolve()          # the simulator runs in its own folder: every path absolute
    workdir.mkdir(parents=True, exist_ok=True)
    if not a.params.is_file():
        print(f"no model run at {a.params}", file=sys.stderr)
        return 1
    t0 = time.time()
    try:
        res = run_bench(a.params, a.model, workdir / "bench")
    except (rtl.ToolError, ValueError, OSError) as exc:
        print(f"logic bench failed to run: {exc}", file=sys.stderr)
        return 1
    print(f"model run: {a.params}; pulse-width code {res['pw_code']} (openings at 1e-12, UI: "
          + ", ".join(f"{c}: {float(v):.3f}" for c, v in sorted(res["openings_ui"].items(), key=lambda x: int(x[0])))
          + f"); offsets: the front end's {res['offset_systematic_v'][0] * 1e3:+.2f} / "
          f"{res['offset_systematic_v'][1] * 1e3:+.2f} mV (even / odd) plus N(0, {res['offset_spread_v'] * 1e3:g} mV) "
          f"drawn with seed {res['offset_seed']}, lane {res['bad_lane']} beyond the trim range")
    print(lane_table(res))
    for msg in res["findings"]:
        print(f"FAILED: {msg}")
    print(f"training: {res['train_words']} words from reset release; bench run {time.time() - t0:.0f} s")
    print(f"failures = {res['failures']}")
    print(f"lanes_up = {res['lanes_up']}")
    print(f"bad_lane_down = {res['bad_lane_down']}")
    print(f"train_time_us = {res['train_time_us']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
