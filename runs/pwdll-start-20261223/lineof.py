import sys, numpy as np
# lineof.py WRFILE T0: line r1 -> r9 (edge-matched by count from T0) and vbn at a few times
f = sys.argv[1]; t0 = float(sys.argv[2]) if len(sys.argv) > 2 else 5e-9
a = np.loadtxt(f, skiprows=1); names = open(f).readline().split()
col = {n: a[:, i] for i, n in enumerate(names)}; t = a[:, 0]
vh = col["v(xdll.r1)"].max() / 2
def rises(v):
    s = v > vh; i = np.nonzero(~s[:-1] & s[1:])[0]
    return t[i] + (vh - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
r1 = rises(col["v(xdll.r1)"]); r9 = rises(col["v(xdll.r9)"]); r1 = r1[r1 > t0]; r9 = r9[r9 > t0]
n = min(len(r1), len(r9)); D = r9[:n] - r1[:n]
out = []
for tm in (30e-9, 60e-9, 90e-9, 120e-9, 150e-9, 180e-9, t[-1] - 3e-9):
    i = np.searchsorted(r1[:n], tm)
    if i < n: out.append(f"{tm*1e9:.0f}:{D[i]*1e12:.1f}/{np.interp(tm, t, col['v(vbn)'])*1e3:.1f}")
print(" ".join(out))
