"""The reset test of vupe_link in Icarus: every output bit checked against X and Z after reset.

Usage:   python3 tests/logic/reset_bench.py [WORKDIR]      (default: $SIGNOFF_DIR, else build/logic/reset)
Purpose: compile tests/logic/tb_reset.sv with rtl/ and run it; print its lines and the figure
         reset_unknown_bits = N (output bits X or Z during reset before any clock edge plus four clocks
         after release). Exits non-zero when the compile or the run fails or the figure is missing, so
         a missing output port (tb_reset connects every port by name) or a broken design fails.
"""

from __future__ import annotations

import os
import pathlib
import sys

BENCH_DIR = pathlib.Path(__file__).resolve().parent
if str(BENCH_DIR.parents[1]) not in sys.path:     # the package vupe at the project root
    sys.path.insert(0, str(BENCH_DIR.parents[1]))
from vupe import rtl  # noqa: E402


def run(workdir: pathlib.Path) -> tuple[int, dict[str, int], str]:
    """Compile and run the reset test in `workdir`: (unknown bits, {output: width}, output text)."""
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / "tb_reset.vvp"
    rtl.iverilog(out, [BENCH_DIR / "tb_reset.sv"], top="tb_reset")
    text = rtl.vvp(out)
    figs = rtl.figures(text)
    if "reset_unknown_bits" not in figs:
        raise rtl.ToolError(f"the reset test printed no reset_unknown_bits:\n{text}")
    outputs = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "output":
            outputs[parts[1]] = int(parts[2])
    return int(figs["reset_unknown_bits"]), outputs, text


def main(argv: list[str]) -> int:
    if len(argv) > 1:
        workdir = pathlib.Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "reset"
    else:
        workdir = rtl.ROOT / "build" / "logic" / "reset"
    try:
        n, _, text = run(workdir)
    except rtl.ToolError as exc:
        print(f"reset test failed to run: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
