"""Scratch benches of vupe_txdrv's pre-driver (runs of 2026-12-22, the schematic).

Decks (each written into its own run folder and run there with ngspice, one thread, on core 7):
  P  pulse deck: two kit sg13g2_inv_2 from a PWL source (40 ps edges) into each driver variant's in; each
     variant twice: pad on vupe_pad + 15 fF (vupe_tx's wire) into bench/channel.spice's channel_15mm, far end
     open on a vupe_pad, neighbours 50 ohm at the near end and a vupe_pad at the far end ("channel"), and pad
     on vupe_pad + 50 ohm to vdd/2 || 1 pF (the header's earlier run P load, "p50"). Sequence at in: low,
     then each pulse width high after 4 ns of low, a 4 ns high step, each width low after 4 ns of high,
     a 4 ns low step.
  Z  in held at vdd or 0, pad forced to vdd/2 by a DC source (and 1 MHz ac): large- and small-signal R.
  E  T375: PRBS7 (seed 0x7F) at 2 Gb/s, each UI the bit for 375 ps and then its complement, a PWL into
     sg13g2_buf_4 into in, the channel load above, each variant on its own supply; energy over the last
     262 UI.
The corner's header (models, temperature, vdd) is the one signoff writes: the lines of a signoff run's
run.sp before its `.include cells.spice` (signoff sim signoff/vupe.toml pad --corner C --out DIR).

Usage: python3 txdrv.py {pulse,z,energy,cal} --header RUN.sp --out DIR [--variants a,b]
"""
import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from vupe import measure, prbs  # noqa: E402

WIDTHS_PS = [110, 120, 125, 130, 140, 200]
SOURCE = {"pwgen": False}  # True: in driven as vupe_pwgen's output stage drives it (--source pwgen)
SETTLE_NS = 4.0
EDGE_PS = 40.0
# Metal2 at 0.169 fF/um (the kit's OpenROAD platform's setRC.tcl), about 1.25 um a finger along a
# stage's gate rows plus about 5 um of strap: the wire estimate on a node that drives a stage of many fingers.
FF_PER_UM = 0.169
UM_PER_FINGER = 1.25


EVEN = {"on": False}  # even finger counts: every drain shared between two fingers (the kit's ad = 0.19u * w)


def ng_p(w):
    if EVEN["on"]:
        return max(2, 2 * round(w / 10.0))
    return max(1, round(w / 5.0))


def ng_n(w):
    if EVEN["on"]:
        return max(2, 2 * round(w / 8.0))
    return max(1, round(w / 4.0))


def wire_ff(wp, wn):
    return round((ng_p(wp) + ng_n(wn)) * UM_PER_FINGER * FF_PER_UM + 5 * FF_PER_UM, 1)


def taper(n, wp1=3.5, wn1=1.5, last=(240.0, 86.0), skew=1.08, ratios=None):
    """Pre-driver sizes: n stages from wp1/wn1, each f larger (or `ratios`, one per step), the last
    pre-driver stage skewed (NMOS times skew, PMOS divided by skew) towards the pad's rising edge."""
    if ratios is None:
        f = ((last[0] + last[1]) / (wp1 + wn1)) ** (1.0 / n)
        ratios = [f] * (n - 1)
    sizes, s = [], 1.0
    for k in range(n):
        if k:
            s *= ratios[k - 1]
        sizes.append([wp1 * s, wn1 * s])
    sizes[-1][0] /= skew
    sizes[-1][1] *= skew
    return [(round(p, 2), round(q, 2)) for p, q in sizes]


CUR7 = [(3.5, 1.5), (6.4, 2.74), (11.71, 5.02), (21.43, 9.18), (39.2, 16.8), (71.71, 30.73), (121.47, 60.72)]


def driver_netlist(name, stages, last=(240.0, 86.0), wires=None, gate_name=None, even=False):
    """vupe_txdrv's topology with the given pre-driver stages. Node k is stage k's output; the last
    pre-driver stage's output (the last stage's gate) is named gate_name (default n<len(stages)>).
    wires: {node: fF} of estimated wiring; default the estimate on every node that drives >= 20 fingers,
    the last stage's gate 15.6 fF, dp 11.8, dn 6.3 (the current header's floorplan)."""
    EVEN["on"] = even
    n = len(stages)
    nodes = [f"n{k}" for k in range(1, n + 1)]
    if gate_name:
        nodes[-1] = gate_name
    lines = [f".subckt {name} in pad vdd vss"]
    prev = "in"
    for k, ((wp, wn), node) in enumerate(zip(stages, nodes), start=1):
        lines.append(f"xp{k} {node} {prev} vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng={ng_p(wp)}")
        lines.append(f"xn{k} {node} {prev} vss vss sg13_lv_nmos w={wn}u l=0.13u ng={ng_n(wn)}")
        prev = node
    g = nodes[-1]
    lines += [f"xpo dp {g} vdd vdd sg13_lv_pmos w={last[0]}u l=0.13u ng=48",
              f"xno dn {g} vss vss sg13_lv_nmos w={last[1]}u l=0.13u ng=22",
              "xru dp pad vss rppd w=5u l=0.5u", "xrd dn pad vss rppd w=5u l=0.5u"]
    if wires is None:
        wires = {}
        for k in range(1, n):  # node k drives stage k+1
            wp, wn = stages[k]
            if ng_p(wp) + ng_n(wn) >= 20:
                wires[nodes[k - 1]] = wire_ff(wp, wn)
        wires[g] = 15.6
        wires["dp"] = 11.8
        wires["dn"] = 6.3
    for node, c in wires.items():
        lines.append(f"cw{node} {node} vss c={{{c}f*cap_cpara}}")
    lines.append(f".ends {name}")
    EVEN["on"] = False
    return "\n".join(lines) + "\n"


def current_netlist(name, new=False):
    """The slice's driver as committed before this round ("cur", commit f761675), or spice/vupe_txdrv.spice
    of the working tree ("new"), renamed."""
    if new:
        text = (ROOT / "spice/vupe_txdrv.spice").read_text()
    else:
        text = subprocess.run(["git", "show", "f761675:spice/vupe_txdrv.spice"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout
    body = [l for l in text.splitlines() if l and not l.startswith("*")]
    body = [re.sub(r"^\.subckt vupe_txdrv", f".subckt {name}", l) for l in body]
    body = [re.sub(r"^\.ends vupe_txdrv", f".ends {name}", l) for l in body]
    return "\n".join(body) + "\n"


VARIANTS = {
    "cur": None,  # the current driver
    "t9": dict(stages=taper(9)),
    "t9u": dict(stages=taper(9, skew=1.0)),
    "t11": dict(stages=taper(11)),
    "c7": dict(stages=CUR7, even=True, wires={"n6": 8.2, "n7": 15.6, "dp": 11.8, "dn": 6.3}),
    "t9e": dict(stages=taper(9), even=True),
}


def variant_netlist(key, spec=None):
    if key in ("cur", "new"):
        txt = current_netlist(f"drv_{key}", new=key == "new")
        gate = re.search(r"^xpo \S+ (\S+) ", txt, re.M).group(1)
        return txt, gate
    spec = spec or VARIANTS[key]
    stages = spec["stages"]
    return driver_netlist(f"drv_{key}", stages, wires=spec.get("wires"), even=spec.get("even", False)), \
        f"n{len(stages)}"


INIT_DIR = None  # the folder of the .spiceinit that signoff wrote with the header (its run's spice/)


def header_lines(run_sp):
    """The corner's header of a signoff run's run.sp (build/NAME/spec/BENCH/CORNER/run.sp); the start-up file
    signoff wrote beside it (build/NAME/spice/.spiceinit) is used for every run."""
    global INIT_DIR
    INIT_DIR = pathlib.Path(run_sp).resolve().parents[3] / "spice"
    out = []
    for line in pathlib.Path(run_sp).read_text().splitlines():
        if line.startswith(".include cells.spice"):
            break
        out.append(line)
    vdd = float(re.search(r"^\.param vdd=([0-9.]+)", "\n".join(out), re.M).group(1))
    return out, vdd


def includes():
    pdk = os.environ["PDK_ROOT"]
    std = pathlib.Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return [f".include {std}", f".include {ROOT / 'spice/vupe_pad.spice'}",
            f".include {ROOT / 'bench/channel.spice'}", ".include drivers.spice"]


def load_lines(tag, pad, kind):
    if kind == "channel":
        return [f"xpp{tag} {pad} vddb 0 vupe_pad", f"xcw{tag} {pad} 0 cparasitic c=15f",
                f"xch{tag} {pad} far{tag} m1{tag} m1f{tag} m2{tag} m2f{tag} 0 channel_15mm",
                f"rm1{tag} m1{tag} 0 50", f"rm2{tag} m2{tag} 0 50",
                f"xpf{tag} far{tag} vddb 0 vupe_pad", f"xpm1{tag} m1f{tag} vddb 0 vupe_pad",
                f"xpm2{tag} m2f{tag} vddb 0 vupe_pad"]
    return [f"xpp{tag} {pad} vddb 0 vupe_pad", f"rl{tag} {pad} vmid 50", f"cl{tag} {pad} vmid 1p"]


def pulse_pwl(vdd, widths, offs):
    """PWL at the source: (t, v) and the nominal edge list [(kind, sense, width)] in order.
    offs: {'hi': ps, 'lo': ps} added to a high / low pulse's PWL width so that the width at in is nominal."""
    e = EDGE_PS * 1e-12
    t, pts, edges = SETTLE_NS * 1e-9, [(0.0, 0.0)], []
    level = 0.0

    def step(to):
        nonlocal t, level
        pts.append((t, level))
        pts.append((t + e, to))
        level = to

    for w in widths:
        step(vdd); edges.append(("hi", w, "lead")); t += (w + offs["hi"]) * 1e-12
        step(0.0); edges.append(("hi", w, "trail")); t += SETTLE_NS * 1e-9
    step(vdd); edges.append(("up", 0, "step")); t += SETTLE_NS * 1e-9
    for w in widths:
        step(0.0); edges.append(("lo", w, "lead")); t += (w + offs["lo"]) * 1e-12
        step(vdd); edges.append(("lo", w, "trail")); t += SETTLE_NS * 1e-9
    step(0.0); edges.append(("dn", 0, "step")); t += SETTLE_NS * 1e-9
    pts.append((t, 0.0))
    return pts, edges, t


def pwl_text(pts):
    body = " ".join(f"{a:.6e} {b:.4f}" for a, b in pts)
    return f"vsrc src 0 pwl({body})"


def run_ngspice(out, deck_text):
    out.mkdir(parents=True, exist_ok=True)
    (out / "deck.sp").write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(INIT_DIR), PDK="ihp-sg13g2")
    r = subprocess.run(["taskset", "-c", "7", "ngspice", "-b", "deck.sp"], cwd=out, capture_output=True, text=True,
                       env=env)
    (out / "ngspice.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "error" in r.stdout.lower() and "simulation interrupted" in r.stdout.lower():
        raise RuntimeError(f"ngspice failed in {out}: {r.stdout[-2000:]} {r.stderr[-2000:]}")
    return r.stdout


def crossings(t, v, level, rising):
    s = v - level
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return np.array([t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i]) for i in idx])


def first_after(ts, t0):
    later = ts[ts > t0]
    return float(later[0]) if len(later) else math.nan


def write_drivers(out, keys, specs=None):
    texts, gates = [], {}
    for k in keys:
        txt, g = variant_netlist(k, (specs or {}).get(k))
        texts.append(txt)
        gates[k] = g
    out.mkdir(parents=True, exist_ok=True)
    (out / "drivers.spice").write_text("\n".join(texts))
    return gates


def cmd_pulse(args, keys, specs, offs):
    hdr, vdd = header_lines(args.header)
    out = pathlib.Path(args.out)
    gates = write_drivers(out, keys, specs)
    pts, edges, tstop = pulse_pwl(vdd, WIDTHS_PS, offs)
    lines = ["* vupe_txdrv pulse deck (P)"] + hdr + includes() + [
        "vdd vddb 0 {vdd}", "vmid vmid 0 {vdd/2}", pwl_text(pts)]
    save = ["v(src)"]
    for k in keys:
        for kind in ("channel", "p50"):
            tag = f"_{k}_{kind}"
            if SOURCE["pwgen"]:
                # the pulse-width generator's output pair (vupe_pwgen xmpo2 / xmno2, 8u / 4u) and vupe_tx's 5 fF on out
                lines += [f"xa{tag} a{tag} src vddb 0 sg13g2_inv_2",
                          f"xbp{tag} in{tag} a{tag} vddb vddb sg13_lv_pmos w=8u l=0.13u",
                          f"xbn{tag} in{tag} a{tag} 0 0 sg13_lv_nmos w=4u l=0.13u",
                          f"xcwin{tag} in{tag} 0 cparasitic c=5f"]
            else:
                lines += [f"xa{tag} a{tag} src vddb 0 sg13g2_inv_2", f"xb{tag} in{tag} a{tag} vddb 0 sg13g2_inv_2"]
            lines += [f"xd{tag} in{tag} pad{tag} vddb 0 drv_{k}"] + load_lines(tag, f"pad{tag}", kind)
            save += [f"v(in{tag})", f"v(pad{tag})", f"v(xd{tag}.{gates[k]})"]
            if kind == "channel":
                save.append(f"v(far{tag})")
    lines += [".options klu", f".tran 1p {tstop:.6e} 0 2p",
              ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata pulse.txt " + " ".join(save), ".endc", ".end"]
    run_ngspice(out, "\n".join(lines) + "\n")
    d = measure.read_wrdata(out / "pulse.txt", save)
    t = d["time"]
    res = {"vdd": vdd, "edges": edges, "variants": {}}
    for k in keys:
        for kind in ("channel", "p50"):
            tag = f"_{k}_{kind}"
            res["variants"][f"{k}/{kind}"] = analyse_pulse(t, d[f"v(in{tag})"], d[f"v(pad{tag})"],
                                                           d[f"v(xd{tag}.{gates[k]})"], vdd, kind)
    (out / "result.json").write_text(json.dumps(res, indent=1))
    return res


def analyse_pulse(t, vin, vpad, vgate, vdd, kind):
    """Per pulse: width at in (vdd/2 crossings), the pad's excursion from the level before the pulse,
    as a fraction of the settled swing (raw) and against the superposition of the same deck's two step
    records placed at the pulse's two input crossings (lin: the pad's pulse if the driver passed both
    edges whole; pass = excursion / lin's excursion); the last-stage gate's excursion / vdd; delays."""
    up = crossings(t, vin, vdd / 2, True)
    dn = crossings(t, vin, vdd / 2, False)
    allc = np.sort(np.concatenate([up, dn]))
    n = len(WIDTHS_PS)
    if len(allc) != 4 * n + 2:
        raise RuntimeError(f"{len(allc)} input crossings, expected {4 * n + 2}")
    hi = [(allc[2 * i], allc[2 * i + 1]) for i in range(n)]
    t_up = allc[2 * n]
    lo = [(allc[2 * n + 1 + 2 * i], allc[2 * n + 2 + 2 * i]) for i in range(n)]
    t_dn = allc[4 * n + 1]
    win = 1.5e-9
    grid = np.arange(0, win, 0.5e-12)

    def level_before(t0):
        m = (t > t0 - 300e-12) & (t < t0 - 100e-12)
        return float(np.mean(vpad[m]))

    v_lo_up, v_hi_dn = level_before(t_up), level_before(t_dn)
    U = np.interp(t_up + grid, t, vpad)
    out = {"pulses": [], "v_lo": v_lo_up, "v_hi": v_hi_dn}
    # delays of the steps: in vdd/2 -> pad crossing (p50: vdd/2; channel: mid-way between the settled levels)
    mid = vdd / 2 if kind == "p50" else (v_lo_up + v_hi_dn) / 2
    out["delay_rise_ps"] = (first_after(crossings(t, vpad, mid, True), t_up) - t_up) * 1e12
    out["delay_fall_ps"] = (first_after(crossings(t, vpad, mid, False), t_dn) - t_dn) * 1e12
    gmid = vdd / 2
    # the last-stage gate falls when in rises (an odd count of pre-driver inversions)
    out["gate_delay_rise_ps"] = (first_after(crossings(t, vgate, gmid, False), t_up) - t_up) * 1e12
    out["gate_delay_fall_ps"] = (first_after(crossings(t, vgate, gmid, True), t_dn) - t_dn) * 1e12
    # pad 20-80 % edges of the steps
    for name, t0, rising in (("rise", t_up, True), ("fall", t_dn, False)):
        lo_l, hi_l = v_lo_up, v_hi_dn
        a = lo_l + 0.2 * (hi_l - lo_l)
        b = lo_l + 0.8 * (hi_l - lo_l)
        if rising:
            ta, tb = first_after(crossings(t, vpad, a, True), t0), first_after(crossings(t, vpad, b, True), t0)
        else:
            tb, ta = first_after(crossings(t, vpad, a, False), t0), first_after(crossings(t, vpad, b, False), t0)
        out[f"edge_{name}_2080_ps"] = (tb - ta) * 1e12
    D = np.interp(t_dn + grid, t, vpad)
    for sense, pulses in (("hi", hi), ("lo", lo)):
        for w, (ta, tb) in zip(WIDTHS_PS, pulses):
            w_in = tb - ta
            base = level_before(ta)
            seg = np.interp(ta + grid, t, vpad)
            gseg = np.interp(ta + grid, t, vgate)
            gbase = float(np.interp(ta - 100e-12, t, vgate))
            shift = grid - w_in
            if sense == "hi":
                lin = U + np.where(shift < 0, v_hi_dn, np.interp(t_dn + np.clip(shift, 0, None), t, vpad)) - v_hi_dn
                exc, exc_lin = seg.max() - base, lin.max() - v_lo_up
                swing = v_hi_dn - v_lo_up
                gexc = gbase - gseg.min()
            else:
                lin = D + np.where(shift < 0, v_lo_up, np.interp(t_up + np.clip(shift, 0, None), t, vpad)) - v_lo_up
                exc, exc_lin = base - seg.min(), v_hi_dn - lin.min()
                swing = v_hi_dn - v_lo_up
                gexc = gseg.max() - gbase
            out["pulses"].append({"sense": sense, "w_ps": w, "w_in_ps": round(w_in * 1e12, 1),
                                  "pass": round(exc / exc_lin, 3), "raw": round(exc / swing, 3),
                                  "lin_raw": round(exc_lin / swing, 3), "gate": round(gexc / vdd, 3)})
    return out


def cmd_cal(args):
    """The two kit inverters alone into a driver: the PWL widths that give the nominal width at in."""
    res = cmd_pulse(args, ["cur"], {}, {"hi": 0.0, "lo": 0.0})
    p = res["variants"]["cur/p50"]["pulses"]
    offs = {s: float(np.mean([q["w_ps"] - q["w_in_ps"] for q in p if q["sense"] == s])) for s in ("hi", "lo")}
    pathlib.Path(args.out, "offsets.json").write_text(json.dumps(offs))
    print(offs)


def cmd_z(args, keys, specs):
    hdr, vdd = header_lines(args.header)
    out = pathlib.Path(args.out)
    gates = write_drivers(out, keys, specs)
    lines = ["* vupe_txdrv impedance deck (Z)"] + hdr + [".include drivers.spice"]
    lines += ["vdd vdd 0 {vdd}", "vhi inhi 0 {vdd}", "vlo inlo 0 0"]
    for k in keys:
        for st, inn in (("up", "inhi"), ("dn", "inlo")):
            tag = f"_{k}_{st}"
            lines += [f"xd{tag} {inn} pad{tag} vdd 0 drv_{k}", f"vp{tag} pad{tag} 0 dc {{vdd/2}} ac 1"]
    lines += [".control", "set num_threads=1", "op"]
    for k in keys:
        for st in ("up", "dn"):
            tag = f"_{k}_{st}"
            node = "dp" if st == "up" else "dn"
            lines += [f"let i{tag} = abs(i(vp{tag}))",
                      f"let r{tag} = {vdd / 2} / i{tag}",
                      f"let rm{tag} = abs(v(xd{tag}.{node}) - {vdd if st == 'up' else 0}) / i{tag}",
                      f"echo \"Z {k} {st} large $&r{tag} mos $&rm{tag}\""]
    lines += ["ac lin 1 1e6 1e6"]
    for k in keys:
        for st in ("up", "dn"):
            tag = f"_{k}_{st}"
            node = "dp" if st == "up" else "dn"
            lines += [f"let zs{tag} = 1 / mag(i(vp{tag}))", f"let zm{tag} = mag(v(xd{tag}.{node})) / mag(i(vp{tag}))",
                      f"echo \"Z {k} {st} small $&zs{tag} mos $&zm{tag}\""]
    lines += [".endc", ".end"]
    so = run_ngspice(out, "\n".join(lines) + "\n")
    res = {}
    for m in re.finditer(r"^Z (\S+) (up|dn) (large|small) (\S+) mos (\S+)", so, re.M):
        res.setdefault(m.group(1), {})[f"{m.group(2)}_{m.group(3)}"] = [round(float(m.group(4)), 2),
                                                                       round(float(m.group(5)), 2)]
    (out / "result.json").write_text(json.dumps(res, indent=1))
    print(json.dumps(res))
    return res


def cmd_energy(args, keys, specs, nbits=270, skip=8, shape_ps=375.0):
    """T375 (shape_ps 375) or T (shape_ps 0: NRZ): the driver's supply energy per bit over the last 262 UI and
    the eye at the far pad against vdd/2 over the last 259 UI (vupe/measure.py's eye), with the mean phase of
    its rising crossings after its falling ones."""
    hdr, vdd = header_lines(args.header)
    out = pathlib.Path(args.out)
    write_drivers(out, keys, specs)
    ui = 500e-12
    e = 30e-12
    bits = prbs.prbs7(nbits, seed=0x7F)
    t0 = 1e-9
    pts = [(0.0, 0.0)]
    level = 0.0
    for i, b in enumerate(bits):
        marks = [(t0 + i * ui, vdd * b)]
        if shape_ps:
            marks.append((t0 + i * ui + shape_ps * 1e-12, vdd * (1 - b)))
        for tt, v in marks:
            if v != level:
                pts += [(tt, level), (tt + e, v)]
                level = v
    tstop = t0 + nbits * ui + 0.5e-9
    pts.append((tstop, level))
    lines = [f"* vupe_txdrv energy deck (T{int(shape_ps) if shape_ps else ''}: PRBS7, bit for {shape_ps} ps of each UI)"] + hdr + includes() + ["vdd vddb 0 {vdd}", pwl_text(pts)]
    save = []
    for k in keys:
        tag = f"_{k}"
        lines += [f"vs{tag} vd{tag} 0 {{vdd}}", f"xb{tag} in{tag} src vddb 0 sg13g2_buf_4",
                  f"xd{tag} in{tag} pad{tag} vd{tag} 0 drv_{k}"] + load_lines(tag, f"pad{tag}", "channel")
        save += [f"i(vs{tag})", f"v(far{tag})"]
    lines += [".options klu", f".tran 2p {tstop:.6e} 0 5p", ".control", "set num_threads=1", "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata energy.txt " + " ".join(save), ".endc", ".end"]
    run_ngspice(out, "\n".join(lines) + "\n")
    d = measure.read_wrdata(out / "energy.txt", save)
    ta, tb = t0 + skip * ui, t0 + nbits * ui
    res = {k: round(measure.energy_pj_per_bit(d["time"], d[f"i(vs_{k})"], vdd, ta, tb, nbits - skip), 4)
           for k in keys}
    t = d["time"]
    te0, te1 = t0 + 11 * ui, t0 + nbits * ui
    for k in keys:
        far = d[f"v(far_{k})"] - vdd / 2
        e = measure.eye(t, far, ui, te0, te1)
        m = (t >= te0) & (t <= te1)
        ph = {}
        for name, rising in (("rise", True), ("fall", False)):
            c = crossings(t[m], far[m], 0.0, rising)
            z = np.mean(np.exp(2j * np.pi * (c - te0) / ui))
            ph[name] = float(np.angle(z) / (2 * np.pi) * ui)
        off = (ph["rise"] - ph["fall"] + ui / 2) % ui - ui / 2
        res[f"eye_{k}"] = {"width_ui": round(e["width_ui"], 4), "height_mv": round(e["height_mv"], 1),
                           "rise_minus_fall_ps": round(off * 1e12, 1)}
    (out / "result.json").write_text(json.dumps(res, indent=1))
    print(json.dumps(res))
    return res


def cmd_cin(args, keys, specs):
    """C: in driven by a 40 ps ramp from an ideal source, charge over the swing / vdd (rising and falling), and
    the small-signal capacitance at 1 MHz at in = 0; each driver's pad into 50 ohm to vdd/2."""
    hdr, vdd = header_lines(args.header)
    out = pathlib.Path(args.out)
    write_drivers(out, keys, specs)
    lines = ["* vupe_txdrv input capacitance deck (C)"] + hdr + [".include drivers.spice", "vdd vdd 0 {vdd}",
                                                               "vmid vmid 0 {vdd/2}"]
    for k in keys:
        lines += [f"vin_{k} in_{k} 0 dc 0 ac 1 pwl(0 0 1n 0 1.04n {{vdd}} 3n {{vdd}} 3.04n 0 5n 0)",
                  f"xd_{k} in_{k} pad_{k} vdd 0 drv_{k}", f"rl_{k} pad_{k} vmid 50"]
    lines += [".control", "op", "ac lin 1 1e6 1e6"]
    for k in keys:
        lines += [f"let c_{k} = imag(-i(vin_{k})) / (2 * pi * 1e6) * 1e15", f"echo \"CSS {k} $&c_{k}\""]
    lines += ["tran 0.5p 5n"]
    for k in keys:
        lines += [f"meas tran qr_{k} integ i(vin_{k}) from=0.99n to=2.9n",
                  f"meas tran qf_{k} integ i(vin_{k}) from=2.99n to=4.9n",
                  f"echo \"CQ {k} $&qr_{k} $&qf_{k}\""]
    lines += [".endc", ".end"]
    so = run_ngspice(out, "\n".join(lines) + "\n")
    res = {}
    for m in re.finditer(r"^CSS (\S+) (\S+)", so, re.M):
        res.setdefault(m.group(1), {})["small_signal_ff"] = round(float(m.group(2)), 2)
    for m in re.finditer(r"^CQ (\S+) (\S+) (\S+)", so, re.M):
        res.setdefault(m.group(1), {})["rise_ff"] = round(-float(m.group(2)) / vdd * 1e15, 2)
        res.setdefault(m.group(1), {})["fall_ff"] = round(float(m.group(3)) / vdd * 1e15, 2)
    (out / "result.json").write_text(json.dumps(res, indent=1))
    print(json.dumps(res))
    return res


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cmd", choices=["pulse", "z", "energy", "cal", "cin"])
    ap.add_argument("--header", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--variants", default="cur,t9")
    ap.add_argument("--specs", default=None, help="JSON file of extra variants {key: {stages: [[wp, wn], ...]}}")
    ap.add_argument("--offsets", default=None, help="offsets.json of a cal run")
    ap.add_argument("--shape", type=float, default=375.0, help="energy deck: ps of the bit in each UI, 0 for NRZ")
    ap.add_argument("--source", default="inv2", choices=["inv2", "pwgen"],
                    help="in from two kit inv_2 (default) or from inv_2 and vupe_pwgen's output pair")
    args = ap.parse_args()
    SOURCE["pwgen"] = args.source == "pwgen"
    keys = args.variants.split(",")
    specs = json.loads(pathlib.Path(args.specs).read_text()) if args.specs else {}
    if args.cmd == "cal":
        cmd_cal(args)
    elif args.cmd == "pulse":
        offs = json.loads(pathlib.Path(args.offsets).read_text()) if args.offsets else {"hi": 0.0, "lo": 0.0}
        res = cmd_pulse(args, keys, specs, offs)
        for name, v in res["variants"].items():
            print(name, "delay r/f %.1f/%.1f gate %.1f/%.1f" % (v["delay_rise_ps"], v["delay_fall_ps"],
                                                               v["gate_delay_rise_ps"], v["gate_delay_fall_ps"]))
            for p in v["pulses"]:
                print("  ", p)
    elif args.cmd == "cin":
        cmd_cin(args, keys, specs)
    elif args.cmd == "z":
        cmd_z(args, keys, specs)
    else:
        cmd_energy(args, keys, specs, shape_ps=args.shape)


if __name__ == "__main__":
    main()


def diag(header, out, keys, specs, offs, widths=(120, 125, 200)):
    """Node by node (p50 load): each pulse's width (vdd/2 crossings) and excursion / vdd at every pre-driver
    node, dp and dn: where a short pulse is lost."""
    global WIDTHS_PS
    WIDTHS_PS = list(widths)
    hdr, vdd = header_lines(header)
    out = pathlib.Path(out)
    gates = write_drivers(out, keys, specs)
    pts, edges, tstop = pulse_pwl(vdd, WIDTHS_PS, offs)
    lines = ["* vupe_txdrv node deck"] + hdr + includes() + ["vdd vddb 0 {vdd}", "vmid vmid 0 {vdd/2}", pwl_text(pts)]
    save, nodes = [], {}
    for k in keys:
        tag = f"_{k}"
        lines += [f"xa{tag} a{tag} src vddb 0 sg13g2_inv_2", f"xb{tag} in{tag} a{tag} vddb 0 sg13g2_inv_2",
                  f"xd{tag} in{tag} pad{tag} vddb 0 drv_{k}"] + load_lines(tag, f"pad{tag}", "p50")
        n = int(gates[k][1:])
        nodes[k] = [f"v(in{tag})"] + [f"v(xd{tag}.n{i})" for i in range(1, n + 1)] + \
            [f"v(xd{tag}.dp)", f"v(xd{tag}.dn)", f"v(pad{tag})"]
        save += nodes[k]
    lines += [".options klu", f".tran 1p {tstop:.6e} 0 2p", ".control", "run", "set wr_singlescale",
              "set wr_vecnames", "wrdata node.txt " + " ".join(save), ".endc", ".end"]
    run_ngspice(out, "\n".join(lines) + "\n")
    d = measure.read_wrdata(out / "node.txt", save)
    t = d["time"]
    for k in keys:
        vin = d[nodes[k][0]]
        allc = np.sort(np.concatenate([crossings(t, vin, vdd / 2, True), crossings(t, vin, vdd / 2, False)]))
        nw = len(WIDTHS_PS)
        starts = [allc[2 * i] for i in range(nw)] + [allc[2 * nw + 1 + 2 * i] for i in range(nw)]
        print(k)
        for j, t0 in enumerate(starts):
            row = []
            for name in nodes[k]:
                v = d[name]
                m = (t > t0 - 50e-12) & (t < t0 + 900e-12)
                base = float(np.interp(t0 - 20e-12, t, v))
                lvl = vdd / 2 if "pad" not in name else (base + (vdd / 2 if base < vdd / 2 else vdd / 2)) / 2 * 0 + vdd / 2
                c = np.sort(np.concatenate([crossings(t[m], v[m], lvl, True), crossings(t[m], v[m], lvl, False)]))
                w = (c[1] - c[0]) * 1e12 if len(c) >= 2 else 0.0
                exc = float(np.max(np.abs(v[m] - base))) / vdd
                row.append(f"{name.split('.')[-1].strip(')')}:{w:.0f}/{exc:.2f}")
            print(" ", ("hi" if j < nw else "lo") + str(WIDTHS_PS[j % nw]), " ".join(row))
