"""Writes variants.json: the pre-driver variants of fast.py, each built by stages() from a first stage, the
taper of each step, the P/N ratio of each stage and the last stage. Finger counts by the rule of the nine-stage
build (runs/txdrv-taper-20261222/txdrv.py, even counts: PMOS 2 * round(w / 10u), NMOS 2 * round(w / 8u), at
least 2); wires: the last stage's gate 15.6 fF scaled with the last stage's width, dp 11.8 / dn 6.3 fF scaled
with its finger counts, and on every other node that drives 20 fingers or more (fingers + 5) * 1.25 um of
Metal2 at 0.169 fF/um, as the nine-stage build's estimate.

Usage: python3 gen.py  (writes variants.json beside it)
"""
import json
import pathlib

HERE = pathlib.Path(__file__).resolve().parent


def ngp(w):
    return max(2, 2 * round(w / 10.0))


def ngn(w):
    return max(2, 2 * round(w / 8.0))


def wire(gp, gn):
    return round((gp + gn) * 1.25 * 0.169 + 5 * 0.169, 1)


def build(first=(3.29, 1.71), ratios=None, pn=2.0, n=9, last=(240.0, 86.0), scale=None, skew=None,
          lastng=None, rw=5.0):
    """Stage 1 at `first`; stage k+1's total width `ratios[k]` times stage k's (default: the even taper from
    5u to the last stage's total over n steps), P/N `pn` (a number or one per stage from stage 2); scale:
    {stage: factor} on a stage's width after the taper; skew: {stage: k}, NMOS times k, PMOS over k."""
    tot_last = last[0] + last[1]
    if ratios is None:
        f = (tot_last / sum(first)) ** (1.0 / n)
        ratios = [f] * (n - 1)
    stages = [list(first)]
    tot = sum(first)
    for k, r in enumerate(ratios):
        tot *= r
        p = pn if isinstance(pn, (int, float)) else pn[k]
        stages.append([tot * p / (1 + p), tot / (1 + p)])
    for s, fct in (scale or {}).items():
        stages[s - 1] = [stages[s - 1][0] * fct, stages[s - 1][1] * fct]
    for s, k in (skew or {}).items():
        stages[s - 1] = [stages[s - 1][0] / k, stages[s - 1][1] * k]
    out = []
    for wp, wn in stages:
        wp, wn = round(wp, 2), round(wn, 2)
        out.append([wp, wn, ngp(wp), ngn(wn)])
    lp, ln = lastng or (48, 22)
    last_full = [last[0], last[1], lp, ln]
    wires = {}
    for k in range(1, len(out)):  # node k drives stage k+1
        gp, gn = out[k][2], out[k][3]
        if gp + gn >= 20:
            wires[f"n{k}"] = wire(gp, gn)
    wires[f"n{len(out)}"] = round(15.6 * tot_last / 326.0, 1)
    wires["dp"] = round(11.8 * lp / 48, 1)
    wires["dn"] = round(6.3 * ln / 22, 1)
    return {"stages": out, "last": last_full, "wires": wires, "rw": rw}


V = {}
V["g0"] = build()  # the nine-stage build, regenerated
V["s1a"] = build(first=(3.45, 1.55))
V["s1b"] = build(first=(3.6, 1.4))
V["b9a"] = build(scale={9: 1.25, 8: 1.1})
V["b9b"] = build(scale={9: 1.5, 8: 1.2, 7: 1.05})

V["s1c"] = build(first=(3.2, 1.8))
V["s1d"] = build(first=(3.12, 1.88))
V["L20"] = build(last=(200.0, 71.67), lastng=(40, 18), rw=5.25, ratios=[1.5895] * 8)  # base pre-driver
V["L20t"] = build(last=(200.0, 71.67), lastng=(40, 18), rw=5.25)  # taper to the smaller last stage
V["t11"] = build(n=11)
V["t11L"] = build(n=11, last=(200.0, 71.67), lastng=(40, 18), rw=5.25)


def lin_ratios(a, b, n, total):
    """n step ratios from a to b (geometric), scaled so that their product is total."""
    import math
    r = [a * (b / a) ** (k / (n - 1)) for k in range(n)]
    c = (total / math.prod(r)) ** (1.0 / n)
    return [x * c for x in r]


L20 = dict(last=(200.0, 71.67), lastng=(40, 18), rw=5.25)
L25 = dict(last=(192.0, 68.8), lastng=(38, 18), rw=5.35)
V["t11Ls"] = build(n=11, first=(3.25, 1.75), **L20)
V["t11L25"] = build(n=11, **L25)
V["t9fall"] = build(ratios=lin_ratios(1.8, 1.4, 8, 326 / 5 / 1.5895), **{})
V["t11fall"] = build(n=11, ratios=lin_ratios(1.65, 1.3, 10, 271.67 / 5 / 1.44), **L20)
S1 = dict(first=(3.25, 1.75))
V["t11p16"] = build(n=11, pn=1.6, **S1, **L20)
V["t11p24"] = build(n=11, pn=2.4, **S1, **L20)
V["t11r"] = build(n=11, ratios=lin_ratios(1.3, 1.55, 10, 271.67 / 5 / 1.5), **S1, **L20)
V["t13r"] = build(n=13, ratios=lin_ratios(1.22, 1.5, 12, 271.67 / 5 / 1.45), **S1, **L20)
V["ceil9"] = build(first=(20.0, 10.0), **L20)  # run p8: the kit inv_2 source does not drive 30u / 60u of input gate
V["ceil9b"] = build(first=(40.0, 20.0), **L20)
# the base's last five steps (1.5895) behind a gentler front: 11 stages (6 front steps) and 13 (8)
F = 1.5895
V["t11f"] = build(n=11, ratios=[(5 * F ** 4 / 5) ** (1 / 6)] * 6 + [F] * 4, **S1)
V["t13f"] = build(n=13, ratios=[(5 * F ** 4 / 5) ** (1 / 8)] * 8 + [F] * 4, **S1)
V["t11g"] = build(n=11, ratios=[(5 * F ** 5 / 5) ** (1 / 7)] * 7 + [F] * 3, **S1)
# a larger first stage (more input gate) for fewer stages
V["t9w7"] = build(first=(4.55, 2.45))
V["t9w10"] = build(first=(6.5, 3.5))
V["t11w7"] = build(n=11, first=(4.55, 2.45))
W7 = dict(first=(4.55, 2.45))
V["t11fw7"] = build(n=11, ratios=[(32.0 / 7.0) ** (1 / 6)] * 6 + [F] * 4, **W7)
V["t13fw7"] = build(n=13, ratios=[(32.0 / 7.0) ** (1 / 8)] * 8 + [F] * 4, **W7)
def back(n, steps, first=(3.25, 1.75), last=326.0):
    """Step ratios for n stages: `steps` (front to back, its last the step from stage n to the last stage of
    total `last`) as given, the steps before them even from the first stage's total."""
    tot = last
    for r in steps:
        tot /= r
    nf = n - len(steps)
    f = (tot / sum(first)) ** (1.0 / nf)
    return [f] * nf + list(steps[:-1])


V["t11h1"] = build(n=11, ratios=back(11, [1.45, 1.5, 1.59, 1.59, 1.59][::-1]), **S1)
V["t11h2"] = build(n=11, ratios=back(11, [1.45, 1.45, 1.5, 1.59][::-1]), **S1)
V["t11h3"] = build(n=11, ratios=back(11, [1.45, 1.59, 1.59, 1.59, 1.59][::-1]), **S1)
W10 = dict(first=(6.5, 3.5))
V["t11fw10"] = build(n=11, ratios=[(32.0 / 10.0) ** (1 / 6)] * 6 + [F] * 4, **W10)

if __name__ == "__main__":
    (HERE / "variants.json").write_text(json.dumps(V, indent=1))
    for k, v in V.items():
        print(k, [(s[0], s[1]) for s in v["stages"]], v["wires"])
