"""Scratch: read_lock's figures of a long lock deck's record as if the deck ended at each of a few lengths."""
import sys, os, pathlib
sys.path.insert(0, os.getcwd())
import numpy as np
from vupe import lane


def cut(f):
    """Print read_lock's figures of the record f as if the deck had ended at 60, 80, ... ns."""
    names = open(f).readline().split()
    a = np.loadtxt(f, skiprows=1)
    t, vbn = a[:, 0], a[:, names.index("v(vbn)")]
    for L in np.arange(60e-9, t[-1] + 1e-12, 20e-9):
        m = t < L
        tt_ = np.append(t[m], L); vv = np.append(vbn[m], np.interp(L, t, vbn))
        mean = lane.window_mean(tt_, vv, L - lane.LOCK_AVG_S, L)
        creep = mean - lane.window_mean(tt_, vv, L - 2 * lane.LOCK_AVG_S, L - lane.LOCK_AVG_S)
        n = int(round(L / lane.T_CK))
        per = np.array([lane.window_mean(tt_, vv, k * lane.T_CK, (k + 1) * lane.T_CK) for k in range(n)])
        out = np.nonzero(np.abs(per - mean) > lane.LOCK_BAND_V)[0]
        relock = (out[-1] + 1) * lane.T_CK if out.size else 0
        last = tt_ >= L - lane.LOCK_AVG_S
        print(f"L {L*1e9:.0f} ns: mean {mean*1e3:.2f} mV creep {creep*1e3:+.3f} mV relock {relock*1e9:.0f} ns ripple {np.ptp(vv[last])*1e3:.2f} "
              f"{'LOCKED' if relock <= L - lane.LOCK_AVG_S and abs(creep) <= lane.LOCK_CREEP_V else 'not locked'}")


if __name__ == "__main__":
    cut(sys.argv[1])
