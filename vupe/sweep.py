"""Short code sweep on the transistor lane at one corner: the pulse-width and deskew codes.

Usage:   make sweep    (runs `signoff sim bench/sweep.toml sweep --corner tt`, which calls this module)
Purpose: choose the codes the lane runs with until the training logic finds them on the model:
  1. pulse width: the lane at each code in PW_CODES (deskew as in codes.toml), 96 bits each; the code with
     the widest eye at the slicer input (blocks.md, bench lane: width at vref, both UIs folded) wins;
  2. deskew: at that pulse width, the lane at each code in DESKEW_CODES; the even slicer's clock edge
     is measured against the eye's centre, unwrapped over the codes (the forwarded clock's phase
     repeats every UI for the pair of slicers) and the code nearest the centre is taken by
     interpolation, then run once more to check it;
  3. trim: the lane has no mismatch, so both slicers keep code 16 (no trim); the slicer bench's search
     finds the code per mismatch sample.
Each run is a folder of its own under the signoff run folder; the record (a table of every run) goes
to runs/sweep/CORNER-STAMP/sweep.txt and the chosen codes to bench/codes.toml.
"""

from __future__ import annotations

import concurrent.futures as cf
import os
import pathlib
import sys
import time

import numpy as np

from vupe import lane

PW_CODES = [4, 6, 8, 10, 12]             # pulse-width codes tried (of 0..15)
DESKEW_CODES = list(range(0, 64, 9))  # deskew codes tried: 0, 9, .., 63, about 100 ps apart at tt
NBITS = 96                               # bits sent per sweep run (about 70 compared)


def _one(args):
    workdir, header, netlist, vdd, codes, tag = args
    try:
        return tag, codes, lane.simulate(pathlib.Path(workdir), header, netlist, vdd, codes, NBITS, tag)
    except Exception as exc:  # a failed run is recorded as failed, never as a figure
        return tag, codes, {"failed": str(exc)}


def run_all(jobs, workers):
    with cf.ProcessPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(_one, jobs))


def fmt(tag, codes, r):
    if "failed" in r:
        return f"{tag:12s} pw={codes['pw']:2d} deskew={codes['deskew']:2d}  FAILED: {r['failed']}"
    return (f"{tag:12s} pw={codes['pw']:2d} deskew={codes['deskew']:2d}  errors={r['errors']:3d}/"
            f"{r['bits']:3d}  eye_width_ui={r['eye_width_ui']:.3f}  eye_height_mv={r['eye_height_mv']:.1f}"
            f"  clock_from_centre_ps={r['clock_from_centre_ps']:+.1f}")


def choose_deskew(codes: list[int], phase_ps: list[float]) -> int:
    """The code whose clock edge is nearest the eye centre, by linear interpolation of the unwrapped
    phase over the codes (phase in ps, wrapped to +-UI/2)."""
    ui_ps = lane.UI * 1e12
    ph = np.unwrap(np.asarray(phase_ps) * 2 * np.pi / ui_ps) * ui_ps / (2 * np.pi)
    fine = np.arange(codes[0], codes[-1] + 1)
    ph_fine = np.interp(fine, codes, ph)
    wrapped = (ph_fine + ui_ps / 2) % ui_ps - ui_ps / 2
    return int(fine[np.argmin(np.abs(wrapped))])


def main() -> int:
    header, netlist, workdir, vdd, corner = lane.signoff_env()
    base = lane.load_codes(corner)
    workers = max(1, min(len(os.sched_getaffinity(0)), 8))
    stamp = time.strftime("%Y%m%dT%H%M%SZ", time.gmtime())
    record = lane.ROOT / "runs" / "sweep" / f"{corner}-{stamp}"
    record.mkdir(parents=True, exist_ok=False)
    lines = [f"# Code sweep on the transistor lane (schematic), corner {corner}, vdd {vdd} V, "
             f"{NBITS} bits a run, made by vupe/sweep.py ({stamp})"]

    jobs = []
    for pw in PW_CODES:
        c = dict(base, pw=pw)
        jobs.append((str(workdir / f"pw{pw:02d}"), header, netlist, vdd, c, f"pw{pw:02d}"))
    res = run_all(jobs, workers)
    lines += ["", f"## pulse width (deskew {base['deskew']})"] + [fmt(*r) for r in res]
    ok = [(r["eye_width_ui"], c["pw"]) for _, c, r in res if "failed" not in r]
    if not ok:
        print("\n".join(lines))
        raise RuntimeError("every pulse-width run failed")
    pw_best = max(ok)[1]

    jobs = []
    for k in DESKEW_CODES:
        c = dict(base, pw=pw_best, deskew=k)
        jobs.append((str(workdir / f"dk{k:02d}"), header, netlist, vdd, c, f"dk{k:02d}"))
    res = run_all(jobs, workers)
    lines += ["", f"## deskew (pw {pw_best})"] + [fmt(*r) for r in res]
    good = [(c["deskew"], r["clock_from_centre_ps"]) for _, c, r in res if "failed" not in r]
    if len(good) < 2:
        print("\n".join(lines))
        raise RuntimeError("too few deskew runs succeeded")
    dk_best = choose_deskew([g[0] for g in good], [g[1] for g in good])

    final = dict(base, pw=pw_best, deskew=dk_best)
    res = run_all([(str(workdir / "final"), header, netlist, vdd, final, "final")], 1)
    lines += ["", "## chosen codes, checked"] + [fmt(*r) for r in res]
    (record / "sweep.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    lane.CODES_FILE.write_text(
        "# Codes the transistor lane runs with, by corner (\"default\" serves a corner with no table).\n"
        "# Generated by `make sweep` (vupe/sweep.py) from a short sweep on the transistor lane at "
        f"{corner};\n# its record is runs/sweep/{corner}-{stamp}/sweep.txt. Until the training logic "
        "finds the codes\n# on the model, these sweep results stand in.\n[default]\n"
        f"pw = {pw_best}\ndeskew = {dk_best}\ntrim_even = {base['trim_even']}\n"
        f"trim_odd = {base['trim_odd']}\n")
    r = res[0][2]
    if "failed" in r:
        raise RuntimeError("the check run at the chosen codes failed")
    print(f"pw_code = {pw_best}")
    print(f"deskew_code = {dk_best}")
    print(f"check_errors = {r['errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
