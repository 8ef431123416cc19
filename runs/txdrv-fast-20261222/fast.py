"""Scratch benches of vupe_txdrv for the 110 ps complement pulse at slow (runs of 2026-12-22, the schematic).

The decks are runs/txdrv-taper-20261222/txdrv.py's (imported from there, unchanged): the pulse deck P, the
impedance deck Z and the energy deck E (T375). What this script changes:
  - the pulse widths: 105, 110, 115, 120, 130 and 200 ps at in (--widths), the width at in set by that
    folder's calibration offsets (results/cal-CORNER-offsets.json);
  - the loads of the pulse deck: the channel alone by default (--loads channel,p50 for both);
  - the reference driver "base": spice/vupe_txdrv.spice of commit a76f1fc (the nine-stage build); "new" is
    the working tree's netlist; any other key a variant of variants.json (explicit stages, finger counts and
    wires, see variant_netlist below);
  - the node deck (diag): every node's width and excursion from in to pad, on the channel load;
  - the core: one ngspice thread on the core given by --core (2 or 3).

Usage: python3 fast.py {pulse,z,energy,diag,cin} --corner slow --out build/RUN --variants base,new [--core 2]
"""
import argparse
import json
import pathlib
import re
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TAPER = ROOT / "runs/txdrv-taper-20261222"
sys.path.insert(0, str(TAPER))
import txdrv  # noqa: E402
from vupe import measure  # noqa: E402

BASE_COMMIT = "a76f1fc"
CORE = {"c": "2"}
KEEP = {"on": False}  # keep the node deck's waveforms (build/ only)


def run_ngspice(out, deck_text):
    out.mkdir(parents=True, exist_ok=True)
    (out / "deck.sp").write_text(deck_text)
    import os
    env = dict(os.environ, SPICE_USERINIT_DIR=str(txdrv.INIT_DIR), PDK="ihp-sg13g2")
    r = subprocess.run(["taskset", "-c", CORE["c"], "ngspice", "-b", "deck.sp"], cwd=out, capture_output=True,
                       text=True, env=env)
    (out / "ngspice.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice failed in {out}: {r.stdout[-2000:]} {r.stderr[-2000:]}")
    return r.stdout


txdrv.run_ngspice = run_ngspice


def netlist_from(text, name):
    body = [l for l in text.splitlines() if l and not l.startswith("*")]
    body = [re.sub(r"^\.subckt vupe_txdrv", f".subckt {name}", l) for l in body]
    body = [re.sub(r"^\.ends vupe_txdrv", f".ends {name}", l) for l in body]
    return "\n".join(body) + "\n"


def spec_netlist(name, spec):
    """A variant: stages [[wp, wn, ngp, ngn], ...] (pre-driver, in to the last stage's gate), last
    [wp, wn, ngp, ngn] (default 240u / 86u, 48 / 22 fingers), rw the rppd's width in um (default 5, l=0.5u),
    wires {node: fF}; nodes n1 .. nN."""
    stages = spec["stages"]
    last = spec.get("last", [240.0, 86.0, 48, 22])
    n = len(stages)
    lines = [f".subckt {name} in pad vdd vss"]
    prev = "in"
    for k, (wp, wn, gp, gn) in enumerate(stages, start=1):
        lines.append(f"xp{k} n{k} {prev} vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng={gp}")
        lines.append(f"xn{k} n{k} {prev} vss vss sg13_lv_nmos w={wn}u l=0.13u ng={gn}")
        prev = f"n{k}"
    lines += [f"xpo dp n{n} vdd vdd sg13_lv_pmos w={last[0]}u l=0.13u ng={last[2]}",
              f"xno dn n{n} vss vss sg13_lv_nmos w={last[1]}u l=0.13u ng={last[3]}",
              f"xru dp pad vss rppd w={spec.get('rw', 5)}u l=0.5u", f"xrd dn pad vss rppd w={spec.get('rw', 5)}u l=0.5u"]
    for node, c in spec["wires"].items():
        lines.append(f"cw{node} {node} vss c={{{c}f*cap_cpara}}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def variant_netlist(key, spec=None):
    if key == "base":
        text = subprocess.run(["git", "show", f"{BASE_COMMIT}:spice/vupe_txdrv.spice"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout
        txt = netlist_from(text, "drv_base")
    elif key == "new":
        txt = netlist_from((ROOT / "spice/vupe_txdrv.spice").read_text(), "drv_new")
    else:
        txt = spec_netlist(f"drv_{key}", spec)
    gate = re.search(r"^xpo \S+ (\S+) ", txt, re.M).group(1)
    return txt, gate


txdrv.variant_netlist = variant_netlist


def cmd_pulse(args, keys, specs, offs, loads):
    """txdrv.cmd_pulse with the loads chosen."""
    hdr, vdd = txdrv.header_lines(args.header)
    out = pathlib.Path(args.out)
    gates = txdrv.write_drivers(out, keys, specs)
    pts, edges, tstop = txdrv.pulse_pwl(vdd, txdrv.WIDTHS_PS, offs)
    lines = ["* vupe_txdrv pulse deck (P)"] + hdr + txdrv.includes() + [
        "vdd vddb 0 {vdd}", "vmid vmid 0 {vdd/2}", txdrv.pwl_text(pts)]
    save = ["v(src)"]
    for k in keys:
        for kind in loads:
            tag = f"_{k}_{kind}"
            lines += [f"xa{tag} a{tag} src vddb 0 sg13g2_inv_2", f"xb{tag} in{tag} a{tag} vddb 0 sg13g2_inv_2"]
            lines += [f"xd{tag} in{tag} pad{tag} vddb 0 drv_{k}"] + txdrv.load_lines(tag, f"pad{tag}", kind)
            save += [f"v(in{tag})", f"v(pad{tag})", f"v(xd{tag}.{gates[k]})"]
    lines += [".options klu", f".tran 1p {tstop:.6e} 0 2p",
              ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata pulse.txt " + " ".join(save), ".endc", ".end"]
    run_ngspice(out, "\n".join(lines) + "\n")
    d = measure.read_wrdata(out / "pulse.txt", save)
    t = d["time"]
    res = {"vdd": vdd, "widths": txdrv.WIDTHS_PS, "variants": {}}
    for k in keys:
        for kind in loads:
            tag = f"_{k}_{kind}"
            v = txdrv.analyse_pulse(t, d[f"v(in{tag})"], d[f"v(pad{tag})"], d[f"v(xd{tag}.{gates[k]})"], vdd, kind)
            if kind == "channel":
                ref = {q["sense"]: q["pass"] for q in v["pulses"] if q["w_ps"] == 200}
                for q in v["pulses"]:
                    q["norm"] = round(q["pass"] / ref[q["sense"]], 3)
            res["variants"][f"{k}/{kind}"] = v
    (out / "result.json").write_text(json.dumps(res, indent=1))
    (out / "pulse.txt").unlink()
    return res


def at_width(pulses, sense, key, w):
    """The ratio at width w at in (ps), linear between the widths run (nan outside them)."""
    pts = sorted((p["w_in_ps"], p[key]) for p in pulses if p["sense"] == sense)
    xs, ys = [a for a, _ in pts], [b for _, b in pts]
    return float(np.interp(w, xs, ys, left=np.nan, right=np.nan))


def summary(res):
    for name, v in res["variants"].items():
        key = "norm" if name.endswith("/channel") else "raw"
        row = []
        for s in ("hi", "lo"):
            row.append(s + " " + " ".join(f"{w}:{at_width(v['pulses'], s, key, w):.3f}" for w in (105, 110, 115, 120)))
        print(f"{name:22s} d {v['delay_rise_ps']:.1f}/{v['delay_fall_ps']:.1f} | " + " | ".join(row))


def diag(args, keys, specs, offs, load="channel"):
    hdr, vdd = txdrv.header_lines(args.header)
    out = pathlib.Path(args.out)
    gates = txdrv.write_drivers(out, keys, specs)
    pts, edges, tstop = txdrv.pulse_pwl(vdd, txdrv.WIDTHS_PS, offs)
    lines = ["* vupe_txdrv node deck"] + hdr + txdrv.includes() + ["vdd vddb 0 {vdd}", "vmid vmid 0 {vdd/2}",
                                                                  txdrv.pwl_text(pts)]
    save, nodes = [], {}
    for k in keys:
        tag = f"_{k}"
        lines += [f"xa{tag} a{tag} src vddb 0 sg13g2_inv_2", f"xb{tag} in{tag} a{tag} vddb 0 sg13g2_inv_2",
                  f"xd{tag} in{tag} pad{tag} vddb 0 drv_{k}"] + txdrv.load_lines(tag, f"pad{tag}", load)
        n = int(gates[k][1:])
        nodes[k] = [f"v(in{tag})"] + [f"v(xd{tag}.n{i})" for i in range(1, n + 1)] + \
            [f"v(xd{tag}.dp)", f"v(xd{tag}.dn)", f"v(pad{tag})"]
        save += nodes[k]
    lines += [".options klu", f".tran 1p {tstop:.6e} 0 2p", ".control", "set num_threads=1", "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata node.txt " + " ".join(save), ".endc", ".end"]
    run_ngspice(out, "\n".join(lines) + "\n")
    d = measure.read_wrdata(out / "node.txt", save)
    t = d["time"]
    text = []
    for k in keys:
        vin = d[nodes[k][0]]
        allc = np.sort(np.concatenate([txdrv.crossings(t, vin, vdd / 2, True), txdrv.crossings(t, vin, vdd / 2, False)]))
        nw = len(txdrv.WIDTHS_PS)
        starts = [allc[2 * i] for i in range(nw)] + [allc[2 * nw + 1 + 2 * i] for i in range(nw)]
        text.append(k)
        for j, t0 in enumerate(starts):
            row = []
            for name in nodes[k]:
                v = d[name]
                m = (t > t0 - 50e-12) & (t < t0 + 900e-12)
                base = float(np.interp(t0 - 20e-12, t, v))
                c = np.sort(np.concatenate([txdrv.crossings(t[m], v[m], vdd / 2, True),
                                            txdrv.crossings(t[m], v[m], vdd / 2, False)]))
                w = (c[1] - c[0]) * 1e12 if len(c) >= 2 else 0.0
                lag = (c[0] - t0) * 1e12 if len(c) else float("nan")
                exc = float(np.max(np.abs(v[m] - base))) / vdd
                label = name.split('.')[-1].strip(')').replace("v(", "")
                row.append(f"{label}:{w:.0f}/{exc:.2f}@{lag:.0f}")
            text.append("  " + ("hi" if j < nw else "lo") + str(txdrv.WIDTHS_PS[j % nw]) + " " + " ".join(row))
    if not KEEP["on"]:
        (out / "node.txt").unlink()
    (out / "diag.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cmd", choices=["pulse", "z", "energy", "diag", "cin"])
    ap.add_argument("--corner", required=True, choices=["slow", "tt", "fast"])
    ap.add_argument("--hdr", default="build/hdr-{c}/spec/pad/{c}/run.sp",
                    help="signoff's run.sp of the corner (signoff sim signoff/vupe.toml pad --corner C --out build/hdr-C)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--variants", default="base,new")
    ap.add_argument("--specs", default=str(HERE / "variants.json"))
    ap.add_argument("--widths", default="105,110,115,120,130,200")
    ap.add_argument("--loads", default="channel")
    ap.add_argument("--core", default="2", choices=["2", "3"])
    ap.add_argument("--keep", action="store_true", help="diag: keep node.txt")
    args = ap.parse_args()
    CORE["c"] = args.core
    KEEP["on"] = args.keep
    args.header = str(ROOT / args.hdr.format(c=args.corner))
    txdrv.WIDTHS_PS = [int(w) for w in args.widths.split(",")]
    keys = args.variants.split(",")
    specs = json.loads(pathlib.Path(args.specs).read_text()) if pathlib.Path(args.specs).exists() else {}
    offs = json.loads((TAPER / f"results/cal-{args.corner}-offsets.json").read_text())
    if args.cmd == "pulse":
        summary(cmd_pulse(args, keys, specs, offs, args.loads.split(",")))
    elif args.cmd == "diag":
        diag(args, keys, specs, offs)
    elif args.cmd == "z":
        txdrv.cmd_z(args, keys, specs)
    elif args.cmd == "cin":
        txdrv.cmd_cin(args, keys, specs)
    else:
        txdrv.cmd_energy(args, keys, specs, shape_ps=375.0)


if __name__ == "__main__":
    main()
