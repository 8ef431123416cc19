"""Plot the lane's eye at the slicer input from a finished lane run.

Usage:   make eye-plot      (runs the lane bench at tt, then `python3 -m vupe.eyeplot RUNDIR/lane
                            docs/eye_tt.png`, RUNDIR the bench's corner folder, named after the corner)
Purpose: the folded eye of v(rxin) - v(vref) over the compared bits of the lane deck's first part
         (RUNDIR/lane: stream bits 0 to lane.PART_BITS - 1; the lane's own figures take every part), both UIs
         folded onto one UI, with that part's eye width at vref and height at the centre, where
         the even slicer's clock edge falls and, from the run's block runs (RUNDIR/model), the instant
         it decides on (the edge plus the slicer's aperture lag). The title names the run and its
         source (schematic).
"""

from __future__ import annotations

import pathlib
import sys
import time

import numpy as np

from vupe import lane, measure, model, prbs, timing


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__)
        return 2
    run, out = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    deck = (run / "lane.sp").read_text()
    vdd = float(deck.split("vddl vddl 0 ")[1].split()[0])
    names = ["v(xrx.rxin)", "v(xrx.vref)", "v(cke)", "v(cko)", "v(qe)", "v(qo)", "v(qef)", "v(qof)",
             "i(vddl)"]
    w = measure.read_wrdata(run / "lane.wr", names)
    nbits = int(deck.split("PRBS7, ")[1].split()[0])
    sent = prbs.prbs7(nbits, seed=lane.VICTIM_SEED)
    corner = run.parent.name     # the bench's corner folder, named after the corner, holds lane/ and model/
    if corner not in lane.T_SETUP:
        raise ValueError(f"{run}: its folder's parent {corner!r} is not a corner (tt, slow, fast)")
    r = lane.analyse(w, sent, vdd, corner)
    lag_ps = model.load_params(run.parent / "model" / "model_params.json")["slicer_lag_s"] * 1e12

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = w["time"]
    d = w["v(xrx.rxin)"] - w["v(xrx.vref)"]
    te = timing.crossings(t, w["v(cke)"], vdd / 2, +1)
    te = te[te > lane.T_SETTLE]
    t0 = r["t0"]
    t1 = t0 + r["bits"] * lane.UI
    ui_ps = lane.UI * 1e12
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
    for k in range(r["bits"] - 1):
        a, b = t0 + k * lane.UI - 0.25 * lane.UI, t0 + (k + 1) * lane.UI + 0.25 * lane.UI
        if a < t[0] or b > t1:
            continue
        m = (t >= a) & (t <= b)
        ax.plot((t[m] - t0 - k * lane.UI) * 1e12, d[m] * 1e3, color="tab:blue", lw=0.4, alpha=0.35)
    c = r["centre_ps"]
    ax.axvline(c, color="k", ls=":", lw=0.8)
    ax.axvline(c + r["clock_from_centre_ps"], color="tab:red", lw=0.8)
    ax.axvline(c + r["clock_from_centre_ps"] + lag_ps, color="tab:red", lw=0.8, ls="--")
    ax.axhline(0, color="gray", lw=0.5)
    ax.set_xlim(-0.25 * ui_ps, 1.25 * ui_ps)
    ax.set_xlabel("time in the UI (ps), both UIs folded")
    ax.set_ylabel("v(rxin) - v(vref) (mV)")
    ax.set_title(f"lane eye at the slicer input, {corner}, schematic (transistor lane), "
                 f"{r['bits']} bits of the deck's first part\nwidth {r['eye_width_ui']:.3f} UI at vref, height "
                 f"{r['eye_height_mv']:.0f} mV at the centre (dotted); red: even slicer's clock edge,\n"
                 f"dashed: the instant it decides on ({lag_ps:.0f} ps later, the block runs' aperture lag)",
                 fontsize=8)
    fig.text(0.99, 0.01, f"made by vupe/eyeplot.py (`make eye-plot`) on {time.strftime('%Y-%m-%d')}",
             ha="right", fontsize=6, color="gray")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
