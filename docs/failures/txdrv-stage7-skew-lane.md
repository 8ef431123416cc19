# txdrv: a stage-7 skew that lined up the driver bench's edges cost the lane's eye

Tried: vupe_txdrv (last stage 240u / 86u, seven pre-driver stages, one rppd w=5u a side) with its
stage 7 skewed by 1.25 towards the pad's rising edge (xn7 70.28u, xp7 104.95u), which brought the far
pad's rising and falling crossings within 2 ps of each other in the driver's run T (PRBS7 NRZ from a
kit buffer, vupe_txdrv's header) and its slow eye from 0.923 to 0.957 UI. Scratch ngspice runs of the
schematic of 2026-12-21, corners as signoff's headers give them.

Seen: the lane deck of vupe/lane.py (write_deck, every vupe_txdrv in it resized, the CI run's codes in README.md:
pulse width 6, deskew 49, trims 22 / 23 at tt; 4, 28, 18 / 21 at slow; neighbours NRZ; 130 bits sent,
123 compared, 0 errors in each), eye at the slicer input:

| stage 7 | tt | slow |
|---|---|---|
| the wide build (last stage 400u / 144u, nine stages) | 0.664 UI / 623 mV | 0.713 UI / 487 mV |
| unskewed (P/N 2.33) | 0.675 UI / 642 mV | 0.717 UI / 501 mV |
| skewed by 1.25 | 0.649 UI / 638 mV | 0.683 UI / 497 mV |
| skewed by 1.08 | 0.666 UI / 640 mV | 0.705 UI / 501 mV |

Cause: in the lane the rising crossings at the slicer input come before the falling ones (46 ps at
tt, 54 ps at slow with the wide build, mean phase in the folded eye), the opposite sign to the driver
bench's far pad, where a kit buffer's symmetric edges feed the driver: 15 ps of it is already at the
lane's far pad (the serialiser and the pulse-width generator feed the driver), the rest arises between
the far pad and the slicer input. The skew moves the driver's rising edge earlier against its falling
one, which the driver bench wants and the lane does not: 55 / 68 ps at tt / slow with the skew of 1.25.

Fix: the skew cut to 1.08, the smallest that keeps the driver bench's slow eye at or above the wide
build's (0.935 UI against 0.930; 0.923 unskewed): in the lane 0.666 UI at tt (0.664 the wide build)
and 0.705 at slow (0.713), 0.012 UI below the unskewed stage at slow. The lane's own offset belongs
to the blocks that make it and is not corrected in the driver. Figures in the header of runs/txdrv-energy-20261221/vupe_txdrv.spice (not yet the slice's driver).
