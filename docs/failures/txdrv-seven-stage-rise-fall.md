# txdrv: back to seven stages, the slow eye fell below the wide driver's

Tried: vupe_txdrv brought back from the wide build (five rppd w=22u l=0.5u a side, last stage 400u /
144u, nine pre-driver stages) to a last stage of 240u / 86u behind seven stages tapered 1.83 a stage,
P/N 2.33 in every pre-driver stage, one rppd w=5u l=0.5u a side (40.0 ohm at tt), to cut the driver's
energy. Scratch ngspice runs of the schematic of 2026-12-21, corners as signoff's headers give them;
the decks are vupe_txdrv's header's runs T and Z.

Seen: run T (PRBS7 NRZ, 270 bits at 2 Gb/s, eye at the far pad against vdd/2 over 259 UI):

| corner | wide build | 240u / 86u, seven stages | 280u / 100u, seven stages |
|---|---|---|---|
| tt | 0.955 UI / 848 mV | 0.949 UI / 868 mV | |
| slow | 0.930 UI / 775 mV | 0.923 UI / 788 mV | 0.925 UI / 797 mV |
| fast | 0.965 UI / 920 mV | 0.962 UI / 944 mV | 0.963 UI / 950 mV |

The height rose at every corner, the width fell. The 280u / 100u last stage, whose small-signal output
impedance at slow (53.9 ohm, run Z) is below the wide build's (55.4 ohm), did not bring the width
back either.

Cause: the offset between the edges, not the impedance. Over the folded eye the far pad's rising
crossings of vdd/2 came 17.8 ps after its falling ones at slow (10.0 tt, 7.4 fast; 18.3 at slow with
280u / 100u), against 13.2 ps in the wide build, while each polarity's own spread was no larger
(19.5 / 22.5 ps rising / falling at slow, the wide build 20.9 / 22.3). About 5 ps of it is the
driver's own delay (in to pad, run P at slow: 361 ps rising, 356 falling; the wide build 421 / 419);
the rest comes after the driver, in the pads and the trace, and the wide build had it too (13.2 ps
with 2 ps of driver skew), so a symmetric driver leaves the far end's edges apart and the driver
must advance its rising edge to line them up.

Fix: stage 7 skewed towards the pad's rising edge, its NMOS times 1.08 and its PMOS divided by 1.08
(xn7 60.72u, xp7 121.47u, P/N 2.0): the rising crossings now come 11.8 ps after the falling ones at
slow (5.8 tt, 4.4 fast) and the eye is 0.935 UI / 788 mV at slow, 0.958 / 868 at tt and 0.968 / 944
at fast, at or above the wide build's at each. A skew of 1.25 lined the edges up within 2 ps and
gave 0.957 UI at slow, but cost the lane's eye (docs/failures/txdrv-stage7-skew-lane.md); skewing
more of the chain overshot (docs/failures/txdrv-seven-stage-skew.md). Figures in the header of runs/txdrv-energy-20261221/vupe_txdrv.spice (not yet the slice's driver).
