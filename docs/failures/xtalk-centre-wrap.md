# Block runs at fast: one neighbour alignment split across the lag's wrap

Tried: bench lane at fast with the ninth round's generator in the slice, after the short schedule's tail and
the pulse decks' start (`signoff sim signoff/vupe.toml lane --corner fast`, schematic, 2026-12-22, run
int-lane-r9-fast-c).

Seen: every pulse and crosstalk record passed (code 15's last UI 0.83 %), then the neighbours' alignment
stopped the bench: "code 0: the neighbours' aligned lags ['553.7', '1041.3', '553.7', '1041.3'] ps differ by
more than a quarter UI".

Cause: xtalk_centres wrapped each lag (the victim's edge phase at its driver's last-stage gate minus a
neighbour's delay to its own) into XTALK_LAG_S +- UI/2 = 550 .. 1050 ps and took their plain mean. This
generator's shorter latency at fast (550 ps from ck to its out, runs/pwgen-r9-20261222) puts the alignment at
about 548 ps mod UI, on the wrap's edge: code 0's rising-edge lags wrapped to 553.7 ps and its falling-edge lags
(12 ps earlier) to 1041.3. A lag and the lag a UI later are one alignment of independent bit streams.

Fix taken: the lags' centre on the circle of one UI (circular mean), the quarter-UI check on their offsets
from it, the centre given within half a UI of XTALK_LAG_S as before. On that run's decks: 1047.5 / 1045.9 /
1042.4 / 1041.1 / 1040.2 ps at codes 0 / 5 / 8 / 10 / 15.
