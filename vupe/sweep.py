"""Short code sweep on the transistor lane at one corner: the pulse-width and deskew codes.

Usage:   make sweep    (runs `signoff sim bench/sweep.toml sweep --corner tt`, which calls this module)
Purpose: choose the codes the lane runs with until the training logic finds them on the model:
  1. pulse width: the lane at each code in PW_CODES (deskew as in codes.toml), NBITS bits each, all in
     parallel; the code with the widest eye at the slicer input (blocks.md, bench lane: width at vref,
     both UIs folded) wins;
  2. deskew: that run also gives where the even slicer's clock edge falls against the eye's centre; the
     centre is predicted a whole number of codes away with the deskew line's nominal step
     (NOMINAL_STEP_PS, only to place the probes), and the lane runs at three codes around it
     (PROBE_SPREAD apart, in parallel); the code nearest the centre is taken by interpolation of the
     three measured phases, unwrapped (the pair of slicers repeats every UI), and run once more to
     check it unless it was one of the probes;
  3. trim: the lane has no mismatch, so both slicers keep code 16 (no trim); the slicer bench's search
     finds the code per mismatch sample.
Each run is a folder of its own under the signoff run folder; the record (a table of every run) goes
to runs/sweep/CORNER-STAMP/sweep.txt and the chosen codes to bench/codes.toml: the table "default" at
tt, the corner's own table elsewhere, every other table kept (write_codes). A failed or timed-out
sweep leaves no codes; its signoff log says why.
"""

from __future__ import annotations

import concurrent.futures as cf
import os
import pathlib
import sys
import time
import tomllib

import numpy as np

from vupe import lane

PW_CODES = [4, 6, 8, 10, 12, 14]         # pulse-width codes tried (of 0..15)
NOMINAL_STEP_PS = 11.0                   # deskew step at tt (bench deskew), only to place the probes
PROBE_SPREAD = 6                         # codes between the three deskew probes (about 66 ps at tt)
NBITS = 96                               # bits sent per sweep run (about 70 compared)


def _one(args):
    workdir, header, netlist, vdd, corner, codes, tag = args
    try:
        return tag, codes, lane.simulate(pathlib.Path(workdir), header, netlist, vdd, corner, codes, NBITS,
                                         tag)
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


CODES_HEADER = (
    "# Codes the transistor lane runs with, by corner (\"default\" serves a corner with no table of its own;\n"
    "# `make sweep` at tt writes \"default\"). Written by vupe/sweep.py, which replaces its corner's table and\n"
    "# keeps the others; each table's `source` says which run chose it. Until the training logic finds the\n"
    "# codes on each corner's model, these stand in.\n")


def write_codes(path: pathlib.Path, key: str, table: dict) -> None:
    """Replace (or add) table `key` of the codes file, keeping every other table as it is."""
    data = tomllib.loads(path.read_text()) if path.exists() else {}
    data[key] = table
    order = ["default"] + sorted(k for k in data if k != "default")
    out = [CODES_HEADER.rstrip("\n")]
    for k in order:
        if k not in data:
            continue
        t = data[k]
        out += ["", f"[{k}]"]
        if "source" in t:
            out.append(f"source = \"{t['source']}\"")
        out += [f"{c} = {int(t[c])}" for c in ("pw", "deskew", "trim_even", "trim_odd")]
    path.write_text("\n".join(out) + "\n")


def choose_deskew(codes: list[int], phase_ps: list[float]) -> int:
    """The code whose clock edge is nearest the eye centre, by linear interpolation of the unwrapped
    phase over the codes (phase in ps, wrapped to +-UI/2)."""
    ui_ps = lane.UI * 1e12
    ph = np.unwrap(np.asarray(phase_ps) * 2 * np.pi / ui_ps) * ui_ps / (2 * np.pi)
    fine = np.arange(codes[0], codes[-1] + 1)
    ph_fine = np.interp(fine, codes, ph)
    wrapped = (ph_fine + ui_ps / 2) % ui_ps - ui_ps / 2
    return int(fine[np.argmin(np.abs(wrapped))])


def probe_codes(k0: int, phase_ps: float, step_ps: float = NOMINAL_STEP_PS,
                spread: int = PROBE_SPREAD) -> list[int]:
    """Three deskew codes around the predicted centre: the clock edge at k0 lies phase_ps from the eye's
    centre (wrapped to +-UI/2; positive = late), so the centre is near k0 - phase_ps / step_ps; whole
    UIs of codes (UI / step) are added or taken away until all three probes lie in 0..63."""
    ui_codes = lane.UI * 1e12 / step_ps
    k = k0 - phase_ps / step_ps
    while k - spread < 0:
        k += ui_codes
    while k + spread > 63:
        k -= ui_codes
    if k - spread < 0:
        raise ValueError(f"a UI is {ui_codes:.1f} codes: three probes {spread} apart do not fit in 0..63")
    kc = int(round(k))
    kc = min(max(kc, spread), 63 - spread)
    return [kc - spread, kc, kc + spread]


def main() -> int:
    header, netlist, workdir, vdd, corner = lane.signoff_env()
    base = lane.load_codes(corner)
    workers = max(1, min(len(os.sched_getaffinity(0)), 8))
    stamp = time.strftime("%Y%m%dT%H%M%SZ", time.gmtime())
    record = lane.ROOT / "runs" / "sweep" / f"{corner}-{stamp}"
    record.mkdir(parents=True, exist_ok=False)
    lines = [f"# Code sweep on the transistor lane (schematic), corner {corner}, vdd {vdd} V, "
             f"{NBITS} bits a run, made by vupe/sweep.py ({stamp}); written after each stage, so a sweep "
             "that stops early leaves what it reached"]

    def save():
        (record / "sweep.txt").write_text("\n".join(lines) + "\n")
    save()

    jobs = []
    for pw in PW_CODES:
        c = dict(base, pw=pw)
        jobs.append((str(workdir / f"pw{pw:02d}"), header, netlist, vdd, corner, c, f"pw{pw:02d}"))
    res = run_all(jobs, workers)
    lines += ["", f"## pulse width (deskew {base['deskew']})"] + [fmt(*r) for r in res]
    save()
    ok = [(r["eye_width_ui"], c["pw"]) for _, c, r in res if "failed" not in r]
    if not ok:
        print("\n".join(lines))
        raise RuntimeError("every pulse-width run failed")
    pw_best = max(ok)[1]

    best = [r for _, c, r in res if "failed" not in r and c["pw"] == pw_best][0]
    probes = probe_codes(base["deskew"], best["clock_from_centre_ps"])
    jobs = []
    for k in probes:
        c = dict(base, pw=pw_best, deskew=k)
        jobs.append((str(workdir / f"dk{k:02d}"), header, netlist, vdd, corner, c, f"dk{k:02d}"))
    res = run_all(jobs, workers)
    lines += ["", f"## deskew (pw {pw_best}; clock edge {best['clock_from_centre_ps']:+.1f} ps from the "
              f"centre at deskew {base['deskew']}; probes {probes})"] + [fmt(*r) for r in res]
    save()
    good = [(c["deskew"], r["clock_from_centre_ps"]) for _, c, r in res if "failed" not in r]
    if len(good) < 2:
        print("\n".join(lines))
        raise RuntimeError("too few deskew runs succeeded")
    dk_best = choose_deskew([g[0] for g in good], [g[1] for g in good])

    final = dict(base, pw=pw_best, deskew=dk_best)
    done = [r for r in res if r[1]["deskew"] == dk_best and "failed" not in r[2]]
    if not done:
        done = run_all([(str(workdir / "final"), header, netlist, vdd, corner, final, "final")], 1)
    res = done
    lines += ["", "## chosen codes, checked"] + [fmt(*r) for r in res]
    save()
    print("\n".join(lines))

    key = "default" if corner == "tt" else corner
    write_codes(lane.CODES_FILE, key, dict(final, source=f"make sweep at {corner}, record "
                                                      f"runs/sweep/{corner}-{stamp}/sweep.txt"))
    r = res[0][2]
    if "failed" in r:
        raise RuntimeError("the check run at the chosen codes failed")
    print(f"pw_code = {pw_best}")
    print(f"deskew_code = {dk_best}")
    print(f"check_errors = {r['errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
