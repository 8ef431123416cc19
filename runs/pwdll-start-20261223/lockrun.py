"""Scratch: the lane's lock deck (vupe/lane.py write_lock_deck, started as the chip starts it) run long,
then read_lock's figures as if the deck ended at each of a few lengths (command bench under signoff sim)."""
import os, pathlib, sys
sys.path.insert(0, os.getcwd())
from vupe import lane
e = os.environ
d = pathlib.Path(e["SIGNOFF_DIR"]); corner = e["SIGNOFF_CORNER"]; vdd = float(e["SIGNOFF_VDD"])
T = float(e.get("SIGNOFF_TLONG", "300e-9"))
lane.LOCK_T_S[corner] = T
nodes, gen = lane.write_lock_deck(d / "lock.sp", e["SIGNOFF_HEADER"], e["SIGNOFF_NETLIST"], vdd, corner, "lock.wr")
cpu = lane.run_ngspice(d / "lock.sp", d / "lock.log")
print(f"cpu {cpu/60:.1f} min for {T*1e9:.0f} ns")
sys.path.insert(0, str(pathlib.Path(__file__).parent))
from lockcut import cut
cut(d / "lock.wr")
