"""The training trace: what the sequencer drives onto two lanes' code pins from reset release on.

Usage:   make training-trace   (runs the logic bench on tests/cases/model_tt.json, then
                                python3 tests/logic/trace_plot.py RESULT docs/training_trace.png)
Purpose: from the logic bench's result (logic_result.json: the `trace` of lanes 0 and the lane beyond
         the trim range, sampled every few words of 8 ns), plot against time the even and odd trim
         codes (te, to) and the deskew code (k), with the calibration phase (cal = 1) shaded and the
         word where lane_up rises marked. The title names the model run and its source.
"""

from __future__ import annotations

import json
import pathlib
import sys

CLK_US = 8e-3          # one word of the 125 MHz word clock, us


def load_trace(path: pathlib.Path) -> dict:
    """The result's trace as {lane: columns}, each column a list; fails on a missing or short trace."""
    r = json.loads(path.read_text())
    cols = r.get("trace_columns")
    if cols != ["words", "k", "te", "to", "cal", "up"] or not r.get("trace"):
        raise ValueError(f"{path}: no training trace (trace_columns {cols!r})")
    out = {}
    for lane, rows in r["trace"].items():
        if len(rows) < 10 or any(len(x) != len(cols) for x in rows):
            raise ValueError(f"{path}: lane {lane}'s trace has {len(rows)} rows, or a row of the wrong length")
        out[int(lane)] = {c: [x[i] for x in rows] for i, c in enumerate(cols)}
    return out, r


def main(argv: list[str]) -> int:
    if len(argv) not in (3, 4):
        print(__doc__)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace, r = load_trace(pathlib.Path(argv[1]))
    params = argv[3] if len(argv) == 4 else "tests/cases/model_tt.json"
    fig, axes = plt.subplots(len(trace), 1, figsize=(7.2, 2.2 * len(trace) + 0.6), sharex=True)
    for ax, (lane, c) in zip(axes, sorted(trace.items())):
        t = [w * CLK_US for w in c["words"]]
        # the calibration phase, shaded
        on = None
        for ti, cal in zip(t, c["cal"]):
            if cal and on is None:
                on = ti
            elif not cal and on is not None:
                ax.axvspan(on, ti, color="0.9")
                on = None
        if on is not None:
            ax.axvspan(on, t[-1], color="0.9")
        ax.step(t, c["te"], where="post", label="te (even trim)")
        ax.step(t, c["to"], where="post", label="to (odd trim)")
        ax.step(t, c["k"], where="post", label="k (deskew)")
        up = [ti for ti, u in zip(t, c["up"]) if u]
        if up:
            ax.axvline(up[0], color="k", ls=":", lw=1)
            ax.text(up[0], 60, " lane_up", va="top", fontsize=8)
        state = "up" if up else "down"
        ax.set_ylabel("code")
        ax.set_ylim(-2, 66)
        ax.set_title(f"lane {lane} ({state})" + (" : even slicer's offset beyond the trim range"
                                                 if lane == r.get("bad_lane") else ""), fontsize=9)
        ax.legend(fontsize=7, loc="center right")
    axes[-1].set_xlabel("time from reset release (us); shaded: cal = 1 (offset calibration)")
    fig.suptitle(f"vupe_link training in Icarus on the model run {params} (model, typical corner);\n"
                 f"pulse-width code {r['pw_code']}, {r['lanes_up']} lanes up, trained in "
                 f"{r['train_time_us']:.1f} us", fontsize=9)
    fig.text(0.99, 0.005, "made by `make training-trace` (tests/logic/trace_plot.py)", ha="right",
             fontsize=7, color="0.4")
    fig.tight_layout()
    out = pathlib.Path(argv[2])
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
