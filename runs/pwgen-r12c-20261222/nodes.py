#!/usr/bin/env python3
"""The generator of the pwgen bench's node lists (runs/pwgen-r12c-20261222). Rewrites the two `lane state` / `lane record` blocks of a pwgen bench from a vupe_pwgen netlist:
every internal node of the generator (not a port, not vdd/vss), in the order of first appearance, for
both instances xdat.xpw and xfc.xpw.
usage: nodes.py NETLIST BENCH_IN BENCH_OUT"""
import re
import sys

net, bin_, bout = sys.argv[1:4]
ports = None
nodes = []
for line in open(net):
    t = line.split()
    if not t or t[0].startswith("*") or t[0].startswith("+"):
        continue
    if t[0] == ".subckt":
        ports = set(t[2:])
        continue
    if ports is None or t[0].startswith("."):
        continue
    name = t[0].lower()
    if name.startswith("xm"):
        terms = t[1:5]
    elif name.startswith("xc"):
        terms = t[1:3]
    elif name.startswith("c"):
        terms = t[1:3]
    else:
        raise SystemExit("unknown element " + line)
    for n in terms:
        if n in ports or n in ("vdd", "vss") or n in nodes:
            continue
        nodes.append(n)
full = [f"xdat.xpw.{n}" for n in nodes] + [f"xfc.xpw.{n}" for n in nodes]
N = len(full)

st = ["* ---- lane state: begin (every node of both generators, from the lock run's last instant)"]
pl = [f"icg{k} = 0" for k in range(1, N + 1)]
for i in range(0, N, 9):
    st.append(".param " + " ".join(pl[i:i + 9]))
st.append(".if (vbpstart > 0)")
ic = [f"v({n})={{icg{k}}}" for k, n in enumerate(full, 1)]
cur = ".ic"
lines = []
for x in ic:
    if len(cur) + 1 + len(x) > 100:
        lines.append(cur)
        cur = "+"
    cur += " " + x
lines.append(cur)
st += lines
st.append(".endif")
st.append("* ---- lane state: end")

rc = ["* ---- lane record: begin (every node of both generators at the lock run's last instant)", "let kn = 1"]
for i in range(0, N, 40):
    rc.append("foreach nd " + " ".join(full[i:i + 40]))
    rc += ["  let icv = -10", "  meas tran icv find v($nd) at=$&tlock_v", "  if icv < -1",
           "    let nbadlock = nbadlock + 1", "  end", '  set kns = "$&kn"', "  alterparam icg$kns = $&icv",
           "  let kn = kn + 1", "end"]
rc.append("* ---- lane record: end")

txt = open(bin_).read()
txt = re.sub(r"\* ---- lane state: begin.*?\* ---- lane state: end", lambda m: "\n".join(st), txt, flags=re.S)
txt = re.sub(r"\* ---- lane record: begin.*?\* ---- lane record: end", lambda m: "\n".join(rc), txt, flags=re.S)
open(bout, "w").write(txt)
print(f"{len(nodes)} nodes per generator, {N} in all")
