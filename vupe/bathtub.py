"""The statistical eye's bathtub at one corner: BER against the sampling phase, both UIs.

Usage:   make bathtub    (the model bench at slow, then
                          python3 -m vupe.bathtub build/signoff/vupe.sim.model/spec/model/slow/model_params.json
                          docs/bathtub_slow.png)
Purpose: for the pulse-width code with the widest opening (best_pw_code, the register setting), the
         model's BER of the even and the odd slicer against where it samples, one UI either side of
         that UI's eye centre at 1e-12 (each slicer's curve drawn about its own centre, whose place
         after the UI's start at the transmitter's clock source the legend gives), with the slicer's
         threshold at its residual offset after trim (one trim step); the 1e-12 line and the opening
         there. An estimate: 4 ps rms RJ on data and 4 ps rms on clock, 20 ps pp
         DJ as dual Dirac, both neighbours as independent aggressors, no voltage noise.
"""

from __future__ import annotations

import pathlib
import sys

import numpy as np

from vupe import model

FLOOR = 1e-18          # the plot's lowest BER


def bathtub(p, code, ui, n=401, threshold_v=None):
    """(x_s, ber, eye, centre_s): n phases from one UI before to one UI after UI ui's eye centre at 1e-12
    (x from the centre, s), the BER of that UI's slicer at each, the StatEye and the centre (s, the
    file's time base, mod 2 UI)."""
    thr = model.residual_offset_v(p) if threshold_v is None else threshold_v
    eye = model.StatEye(p, code)
    c = eye.centre_s(ui, threshold_v=thr)
    x = np.linspace(-p["ui_s"], p["ui_s"], n)
    return x, np.maximum(eye.ber(c + x, thr, ui), FLOOR), eye, c


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    p = model.load_params(argv[1])
    code, widths = model.best_pw_code(p)
    fig, ax = plt.subplots(figsize=(7.0, 3.6))
    ui_ps = p["ui_s"] * 1e12
    for ui in (0, 1):
        x, b, eye, c = bathtub(p, code, ui)
        # the slicer of UI ui decides the bit whose UI starts at ui * UI: its centre after that start
        after = (c - ui * p["ui_s"] + p["ui_s"]) % (2 * p["ui_s"]) - p["ui_s"]      # within a UI either way
        ax.semilogy(x * 1e12, b, label=f"UI{ui} ({'even' if ui == 0 else 'odd'} slicer): "
                    f"{eye.width_ui(ui, threshold_v=model.residual_offset_v(p)):.3f} UI open at 1e-12, centre "
                    f"{after * 1e12:+.0f} ps from its UI's start at the transmitter")
    ax.axhline(1e-12, color="k", lw=0.8, ls="--")
    ax.set_ylim(FLOOR, 1)
    ax.set_xlim(-ui_ps, ui_ps)
    ax.set_xlabel("sampling phase from the eye's centre at 1e-12 (ps)")
    ax.set_ylabel("BER (estimate)")
    ax.legend(fontsize=7, loc="center")
    ax.set_title(f"statistical eye at {p['corner']} (model of schematic block runs), pulse-width code {code}: "
                 f"opening {widths[code]:.3f} UI at 1e-12\nRJ 4 + 4 ps rms, DJ 20 ps pp, residual offset "
                 f"{model.residual_offset_v(p) * 1e3:.2f} mV, both neighbours", fontsize=8)
    fig.text(0.99, 0.005, "made by `make bathtub` (vupe/bathtub.py)", ha="right", fontsize=7, color="0.4")
    fig.tight_layout()
    out = pathlib.Path(argv[2])
    fig.savefig(out, dpi=80)
    print(f"wrote {out}; code {code}, opening {widths[code]:.4f} UI")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
