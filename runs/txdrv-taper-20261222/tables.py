"""Markdown tables of this folder's runs from their result files: a folder of run folders P-<corner>, Z-<corner>,
E-tt as txdrv.py wrote them (each with result.json), or this folder's results/ (P-<corner>.json, ...).

Usage: python3 tables.py results
"""
import json
import pathlib
import sys

CORNERS = ("slow", "tt", "fast")
WIDTHS = (110, 120, 125, 130, 140, 200)


def load(d, name):
    for p in (pathlib.Path(d) / name / "result.json", pathlib.Path(d) / f"{name}.json"):
        if p.exists():
            return json.loads(p.read_text())
    return None


def shortest(pulses, sense, key, bar=0.95):
    """The shortest input width (ps, linear between the widths run) at which `key` reaches bar."""
    pts = sorted((p["w_in_ps"], p[key]) for p in pulses if p["sense"] == sense)
    if pts[0][1] >= bar:
        return f"<= {pts[0][0]:.1f} ps"
    for (w0, r0), (w1, r1) in zip(pts, pts[1:]):
        if r1 >= bar:
            return f"{w0 + (bar - r0) * (w1 - w0) / (r1 - r0):.1f} ps"
    return "not within 200 ps"


def main(d):
    out = []
    rs = {c: load(d, f"P-{c}") for c in CORNERS}
    for r in rs.values():
        if not r:
            continue
        for name, v in r["variants"].items():
            if name.endswith("/channel"):
                ref = {q["sense"]: q["pass"] for q in v["pulses"] if q["w_ps"] == 200}
                for q in v["pulses"]:
                    q["norm"] = round(q["pass"] / ref[q["sense"]], 3)
    for load_kind, key, title in (("channel", "pass", "into the channel: pad excursion / the excursion of the two step records "
                                   "superposed at the pulse's input crossings"),
                                  ("channel", "norm", "into the channel: the ratio above / its value at 200 ps (the same "
                                   "driver's long pulse)"),
                                  ("p50", "raw", "into 50 ohm to vdd/2 || 1 pF: pad excursion / the settled swing")):
        out.append(f"\n### Pass ratio at the pad, {title}\n")
        out.append("| corner | driver | sense | " + " | ".join(f"{w} ps" for w in WIDTHS) + " | 0.95 reached at |")
        out.append("|---|---|---|" + "---|" * (len(WIDTHS) + 1))
        for c in CORNERS:
            r = rs[c]
            if not r:
                continue
            for drv in ("cur", "new"):
                v = r["variants"][f"{drv}/{load_kind}"]
                for sense in ("hi", "lo"):
                    ps = [p for p in v["pulses"] if p["sense"] == sense]
                    cells = " | ".join(f"{p[key]:.3f}" for p in ps)
                    s = shortest(v["pulses"], sense, key) if key != "pass" else "-"
                    out.append(f"| {c} | {drv} | {'high' if sense == 'hi' else 'low'} | {cells} | {s} |")
    out.append("\n### Gate of the last stage (n7 cur, n9 new): excursion / vdd, into the channel\n")
    out.append("| corner | driver | sense | " + " | ".join(f"{w} ps" for w in WIDTHS) + " |")
    out.append("|---|---|---|" + "---|" * len(WIDTHS))
    for c in CORNERS:
        r = load(d, f"P-{c}")
        if not r:
            continue
        for drv in ("cur", "new"):
            v = r["variants"][f"{drv}/channel"]
            for sense in ("hi", "lo"):
                cells = " | ".join(f"{p['gate']:.2f}" for p in v["pulses"] if p["sense"] == sense)
                out.append(f"| {c} | {drv} | {'high' if sense == 'hi' else 'low'} | {cells} |")
    out.append("\n### Delay in -> pad (step edges), ps\n")
    out.append("| corner | driver | load | rise | fall | rise - fall | in -> gate rise / fall | pad 20-80 % rise / fall |")
    out.append("|---|---|---|---|---|---|---|---|")
    for c in CORNERS:
        r = load(d, f"P-{c}")
        if not r:
            continue
        for drv in ("cur", "new"):
            for lk in ("p50", "channel"):
                v = r["variants"][f"{drv}/{lk}"]
                out.append(f"| {c} | {drv} | {lk} | {v['delay_rise_ps']:.1f} | {v['delay_fall_ps']:.1f} | "
                           f"{v['delay_rise_ps'] - v['delay_fall_ps']:+.1f} | {v['gate_delay_rise_ps']:.1f} / "
                           f"{v['gate_delay_fall_ps']:.1f} | {v['edge_rise_2080_ps']:.1f} / {v['edge_fall_2080_ps']:.1f} |")
    out.append("\n### Output impedance, ohm (total, MOS part), pull-up / pull-down\n")
    out.append("| corner | driver | large-signal up | large-signal down | small-signal up | small-signal down |")
    out.append("|---|---|---|---|---|---|")
    for c in CORNERS:
        r = load(d, f"Z-{c}")
        if not r:
            continue
        for drv in ("cur", "new"):
            z = r[drv]
            out.append(f"| {c} | {drv} | " + " | ".join(f"{z[k][0]:.1f} ({z[k][1]:.1f})" for k in
                                                      ("up_large", "dn_large", "up_small", "dn_small")) + " |")
    e = load(d, "E-tt")
    if e:
        out.append("\n### Driver energy, T375 at tt, pJ/bit\n")
        out.append(f"| cur | new | new - cur |\n|---|---|---|\n| {e['cur']:.3f} | {e['new']:.3f} | {e['new'] - e['cur']:+.3f} |")
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1])
