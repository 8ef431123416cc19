"""One lane of the training logic (rtl/, vupe_link) trained on one corner's model: the codes it finds.

Usage:   python3 -m vupe.train PARAMS PW OFFSET_EVEN_MV OFFSET_ODD_MV [--workdir DIR]
           PARAMS          one corner's model run (JSON, vupe.model's interface), e.g. tests/cases/
           PW              the pulse-width code written to PW (one of the run's pulse codes)
           OFFSET_EVEN_MV  the even slicer's own untrimmed offset, mV (threshold at trim code 16
                           against vref: q = 1 needs in - vref above it)
           OFFSET_ODD_MV   the odd slicer's, mV
           DIR             build and run folder (default build/train)
         from vupe.train import train_lane
         res = train_lane(params_path, pw_code, (offset_even_v, offset_odd_v), workdir)
Purpose: the codes (deskew k, trims te and to) the real RTL settles on for a lane whose analog side is
         the model's at one corner and whose slicers have the given offsets, so that the transistor
         lane bench can run on codes the logic would choose. The CLI prints them and the figures of
         the run as `name = value` lines, and each finding as `FINDING: ...`; it exits non-zero when the
         run fails (a lane that ends down is a result, printed with up = 0 and its cause).

What it does:
  1. Checks the inputs: vupe.model.load_params reads PARAMS (ValueError when it is missing or not
     valid), PW must be one of its pulse codes, the offsets finite.
  2. Builds vupe_link (vupe.rtl.RTL_FILES) with cocotb's Icarus runner, as tests/logic/logic_bench.py
     does, and runs the cocotb test vupe/train_bench.py in it: lane 0's analog side is a
     vupe.lanestim.LaneStimulus on one StatEye for PW (RJ 4 ps rms data and clock, DJ 20 ps pp,
     neighbours on: pulse-width shaped at PW for a version 2 file, at their worst phase within the
     lane-to-lane skew, as the model's figure has them) with the given offsets (the thresholds under
     cal, which the logic trims; the lane decides at them plus the file's mission-mode shift) and
     decisions drawn from numpy's default_rng(seed) (TRAIN_SEED unless given). Both slicers sit on the
     one deskew code the logic scans, the odd one cke's duty after the even one, and the logic's scan
     counts the errors of both (rtl/vupe_lane_seq.sv): it centres on the lane's joint eye.
     Reset as the logic bench does, PW written, CTRL start on lane 0 only
     (CTRL [0] start, [31:16] the lanes it acts on: 0x00010001); the other 15 lanes are never started
     and see rx_word 0. SUMMARY is read every POLL_WORDS words until lane 0 is done, at most MAX_WORDS
     words after the start write.
  3. Reads PW and lane 0's CODES, STATUS, ERRCNT and TIME; raises when the build or the simulation
     fails, when lane 0 is not done within MAX_WORDS words, or when CODES disagrees with the pins.
  4. Returns the codes, the lane's state, and the model's view of them: each slicer's BER at the
     chosen codes and the deskew code's distance from the middle of the model's open interval at the
     scan's edge rate ln 2 / (8 M) (M words a deskew code, read from COUNTS), in deskew steps.
"""

from __future__ import annotations

import argparse
import json
import math
import pathlib
import sys

from vupe import model, rtl

LANE = 0                     # the lane trained
PW_RESET = 8                 # PW's reset value (vupe_link_pkg's PwReset): the lane sends at this code from
                             # reset until PW is written, so its training needs this code's eye too
TRAIN_SEED = 1219            # lane 0's decisions: numpy default_rng(seed)
MAX_WORDS = 25000            # 200 us: twice the specification's training time
POLL_WORDS = 128             # words between reads of SUMMARY
CENTRE_TOL_STEPS = 2.0       # deskew centring beyond which a finding is reported, codes
BER_LINK = 1e-12             # the model's rate at the chosen codes above which a finding is reported
WORD_NS = 8.0                # 125 MHz word clock

RETURN_KEYS = ("pw", "deskew", "trim_even", "trim_odd", "up", "state", "cause", "errcnt", "train_words",
               "train_us", "ber_even", "ber_odd", "centre_error_steps", "findings")


def _run_sim(config: dict, workdir: pathlib.Path) -> dict:
    """Build vupe_link and run vupe.train_bench in Icarus through cocotb; returns its result JSON."""
    result = workdir / "train_result.json"
    cfg_path = workdir / "train_config.json"
    cfg_path.write_text(json.dumps(dict(config, result=str(result)), indent=1))
    return rtl.cocotb_run("vupe.train_bench", workdir, result, {"VUPE_TRAIN_CONFIG": str(cfg_path)},
                          what="the training run")


def train_lane(params_path, pw_code: int, offsets_v: tuple[float, float], workdir,
               seed: int = TRAIN_SEED, ui_codes: int | None = None) -> dict:
    """Train lane 0 of vupe_link in Icarus on the model run `params_path` (see the module's text).

    pw_code: the pulse-width code written to PW; offsets_v: (even, odd) the slicers' own untrimmed
    offsets under cal, V (for a version 2 file its offset_cal_v; in mission mode the lane adds the
    file's offset_mission_v - offset_cal_v); workdir: build and run folder (created); seed: the seed of
    lane 0's decisions;
    ui_codes: written to UI_CODES (deskew codes in one UI, 1..127) before the start when given, else the
    register keeps its reset value.
    Returns {"pw", "deskew", "trim_even", "trim_odd", "up" (0/1), "state", "cause", "errcnt",
    "train_words" (the start write's access clock to lane 0's lane_up, or to its end by TIME when it
    ends down), "train_us", "ber_even", "ber_odd", "centre_error_steps" (None when the deskew code is
    not open at the scan's edge rate), "findings" (list of str)} plus "time_words", "rail_even",
    "rail_odd", "residual_even_v", "residual_odd_v", "open_ui".
    Raises ValueError on bad inputs (a params file missing or not valid, PW not one of its codes, an
    offset not finite), vupe.rtl.ToolError when the build or the simulation fails, RuntimeError when
    lane 0 is not done within MAX_WORDS words or CODES disagrees with the pins. A lane that ends
    down is returned with up = 0 and its cause."""
    params_path = pathlib.Path(params_path).resolve()
    p = model.load_params(params_path)
    if isinstance(pw_code, bool) or int(pw_code) != pw_code or int(pw_code) not in p["pulse"]:
        raise ValueError(f"pulse-width code {pw_code!r} is not in {params_path} "
                         f"(codes {sorted(p['pulse'])})")
    offs = tuple(float(x) for x in offsets_v)
    if len(offs) != 2 or not all(math.isfinite(x) for x in offs):
        raise ValueError(f"offsets_v must be two finite numbers (even, odd), V: got {offsets_v!r}")
    if ui_codes is not None and (isinstance(ui_codes, bool) or int(ui_codes) != ui_codes
                                 or not 1 <= int(ui_codes) <= 127):
        raise ValueError(f"ui_codes {ui_codes!r} is not an integer in 1..127")
    workdir = pathlib.Path(workdir).resolve()       # the simulator runs in its own folder
    workdir.mkdir(parents=True, exist_ok=True)
    r = _run_sim({"params": str(params_path), "pw": int(pw_code), "offsets_v": list(offs),
                  "seed": int(seed), "ui_codes": None if ui_codes is None else int(ui_codes)}, workdir)
    if not r["done"]:
        raise RuntimeError(f"lane {LANE} not done within {r['max_words']} words: state {r['state']}")
    pins = r["pins"]
    if (r["te"], r["to"], r["k"]) != (pins["te"], pins["to"], pins["k"]):
        raise RuntimeError(f"CODES reads te/to/k {r['te']}/{r['to']}/{r['k']}, the pins carry "
                           f"{pins['te']}/{pins['to']}/{pins['k']}")
    return {
        "pw": r["pw"], "deskew": r["k"], "trim_even": r["te"], "trim_odd": r["to"],
        "up": r["up"], "state": r["state"], "cause": r["cause"], "errcnt": r["errcnt"],
        "train_words": r["train_words"], "train_us": r["train_words"] * WORD_NS * 1e-3,
        "ber_even": r["ber_even"], "ber_odd": r["ber_odd"],
        "centre_error_steps": r["centre_error_steps"],
        "findings": list(r["findings"]),
        "time_words": r["time_words"], "rail_even": r["rail_even"], "rail_odd": r["rail_odd"],
        "residual_even_v": r["residual_even_v"], "residual_odd_v": r["residual_odd_v"],
        "open_ui": r["open_ui"],
    }


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", type=pathlib.Path)
    ap.add_argument("pw", type=int)
    ap.add_argument("offset_even_mv", type=float)
    ap.add_argument("offset_odd_mv", type=float)
    ap.add_argument("--workdir", type=pathlib.Path, default=rtl.ROOT / "build" / "train")
    a = ap.parse_args(argv)
    try:
        res = train_lane(a.params, a.pw, (1e-3 * a.offset_even_mv, 1e-3 * a.offset_odd_mv), a.workdir)
    except (rtl.ToolError, RuntimeError, ValueError, OSError) as exc:
        print(f"training failed to run: {exc}", file=sys.stderr)
        return 1
    for msg in res["findings"]:
        print(f"FINDING: {msg}")
    for key in RETURN_KEYS[:-1]:
        v = res[key]
        print(f"{key} = {'nan' if v is None else v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
