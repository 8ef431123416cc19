# slicer: the trim DAC's unit cells as one instance with m = 2^K would widen its mismatch

Aim: fewer devices for the simulator, so less CPU time in every deck that holds vupe_slicer. Each
bit K of the trim DAC has 2^K separate unit cells a side (0.15 um / 0.25 um MOS capacitors, one
instance a cell); one instance with m = 2^K for each bit and side would take the slicer from 115 to
about 63 MOS.

Tried: a scratch ngspice deck, section mos_tt_mismatch of the kit's models, 60 groups of each kind,
the capacitance of each group from an AC run at 1 GHz with its code line low (unit on) and high (unit
off), 2026-12-21. Relative sigma of the capacitance, line low / high:

| group | sigma, line low | sigma, line high |
|---|---|---|
| one unit cell | 2.63 % | 2.69 % |
| 16 separate unit cells | 0.64 % | 0.68 % |
| one instance, m = 16 | 2.99 % | 3.01 % |

Seen: one instance with m = 16 is about 4.5 times as wide as the 16 separate cells it stands for
(about as wide as a single cell), where 16 independent cells give the expected 1/sqrt(16) of one.

Cause: the kit's mismatch model (sg13g2_moslv_mod_mismatch.lib, subckt sg13_lv_nmos; parameters in
sg13g2_moslv_mismatch.lib). delvto and factuo have sigmas of mm/sqrt(m*l*w), which do shrink with m
as separate cells would; but w = agauss(w, sg13g2_lv_nmos_dw_mm = 4e-9) and l = agauss(l,
sg13g2_lv_nmos_dl_mm = 2e-9) are absolute deviations drawn once per instance and shared by all m
copies. For the 0.15 um wide cell the width term alone is 4 nm / 0.15 um = 2.7 % of the capacitance and
dominates; with m it does not average out. The MSB group would then carry a unit cell's spread, and the
slicer bench's mismatch samples would no longer draw what a layout of 2^K unit cells has.

Fix: none needed; the cells stay one instance each, as vupe_slicer's header says ("one cell a line so
each draws its own mismatch, as unit cells of a layout do").
