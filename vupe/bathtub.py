"""The statistical eye's bathtub at one corner: each slicer's BER against the lane's deskew instant.

Usage:   make bathtub    (the model bench at slow, then
                          python3 -m vupe.bathtub build/signoff/vupe.sim.model/spec/model/slow/model_params.json
                          docs/bathtub_slow.png)
Purpose: for the pulse-width code with the widest opening (best_pw_code, the register setting), the
         model's BER of the even and the odd slicer against the even slicer's sampling instant (one
         deskew code moves both; the odd slicer samples cke's measured duty times 2 UI later), one UI
         either side of the middle of the lane's open interval at 1e-12, in the pairing of cke with the
         even or the odd UI that the logic's scan trains to (model.figures: the slicer on cke decides that
         UI's bits, the one on cko the other UI's); each slicer's threshold at the worse end of its residual
         offset's range in mission mode after the trim found under cal (the pair that gives the figure);
         the 1e-12 line, the instants the deskew line reaches (sample_s[0] to sample_s[63]), and the lane's
         opening within them (both slicers at or below 1e-12), which is the figure eye_opening_ui. The
         neighbours are pulse-width shaped at that code and at their worst phase within the lane-to-lane
         skew. An estimate: 4 ps rms RJ on data and 4 ps rms on clock, 20 ps pp DJ as dual Dirac, no voltage
         noise.
"""

from __future__ import annotations

import pathlib
import sys

import numpy as np

from vupe import model

FLOOR = 1e-18          # the plot's lowest BER


def bathtub(p, code, n=401, thresholds_v=None, **kw):
    """(x_s, ber_even, ber_odd, eye, centre_s, fig): n even-slicer instants from one UI before to one UI after
    the middle of the figure's open interval at 1e-12 (x from it, s), each slicer's BER there in the pairing
    the logic trains to (fig["pairing"]: the even slicer on the UI cke samples, the odd one at x + cke_cko_s
    on the other UI), each at the thresholds that give the figure (fig["thresholds_v"]), the figure's
    StatEye, that middle (s, the file's time base) and model.figures' dict. thresholds_v: (even, odd) taken
    as given (default each slicer's worse end of residual_ranges_v); kw: StatEye's keywords. ValueError when
    the lane is closed at 1e-12 within the deskew line's instants."""
    f = model.figures(p, code, offset_v=thresholds_v, **kw)
    if f["interval_s"] is None or f["pairing"] is None:
        raise ValueError(f"code {code}: the lane is closed at 1e-12 within the deskew line's instants, no middle "
                         "to draw about")
    eye, q, thr = f["eye"], f["pairing"], f["thresholds_v"]
    c = (f["interval_s"][0] + f["interval_s"][1]) / 2
    x = np.linspace(-p["ui_s"], p["ui_s"], n)
    odd = c + x + p["cke_cko_s"]
    return (x, np.maximum(eye.ber(c + x, thr[0], q), FLOOR), np.maximum(eye.ber(odd, thr[1], 1 - q), FLOOR),
            eye, c, f)


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    p = model.load_params(argv[1])
    code, widths = model.best_pw_code(p)
    x, b_even, b_odd, eye, c, f = bathtub(p, code)
    q, thr = f["pairing"], f["thresholds_v"]
    fig, ax = plt.subplots(figsize=(7.0, 3.6))
    for s, b in ((0, b_even), (1, b_odd)):
        u = q if s == 0 else 1 - q                      # the UI this slicer decides
        ax.semilogy(x * 1e12, b, label=f"{'even' if s == 0 else 'odd'} slicer on UI{u}: its own eye "
                    f"{eye.width_ui(u, threshold_v=thr[s]):.3f} UI at 1e-12, threshold {thr[s] * 1e3:+.2f} mV")
    ax.axhline(1e-12, color="k", lw=0.8, ls="--")
    for t in (p["sample_s"][0], p["sample_s"][model.N_DESKEW - 1]):
        ax.axvline((t - c) * 1e12, color="0.5", lw=0.8, ls=":")
    ax.set_ylim(FLOOR, 1)
    ax.set_xlim(-p["ui_s"] * 1e12, p["ui_s"] * 1e12)
    ax.set_xlabel(f"even slicer's instant from the lane's middle at 1e-12 (ps); odd slicer "
                  f"{p['cke_cko_s'] * 1e12:.0f} ps later;\ndotted: deskew codes 0 and 63", fontsize=8)
    ax.set_ylabel("BER (estimate)")
    ax.legend(fontsize=7, loc="center")
    lags = "/".join(f"{x * 1e12:.0f}" for x in eye.lags_s)
    ax.set_title(f"statistical eye at {p['corner']} (model of schematic block runs): pulse-width code {code}, "
                 f"{model.PAIRINGS[q]} (deskew {f['deskew']})\nlane opening {widths[code]:.3f} UI at 1e-12; "
                 f"RJ 4 + 4 ps rms, DJ 20 ps pp;\nboth neighbours "
                 f"{'pulse-width shaped' if eye.neighbours == 'pw' else 'NRZ'} at their worst lags ({lags} ps)",
                 fontsize=7.0)
    fig.text(0.99, 0.005, "made by `make bathtub` (vupe/bathtub.py)", ha="right", fontsize=7, color="0.4")
    fig.tight_layout()
    out = pathlib.Path(argv[2])
    fig.savefig(out, dpi=80)
    print(f"wrote {out}; code {code}, opening {widths[code]:.4f} UI")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
