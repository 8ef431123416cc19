# The transmit driver's pre-driver for the shortest complement pulse: runs of 2026-12-22

spice/vupe_txdrv.spice after these runs: the same last stage (xpo 240u / 48 fingers, xno 86u / 22 fingers) and
the same two rppd w=5u l=0.5u as before, behind a new pre-driver of nine inverters (the seven-stage build,
commit f761675, had seven). The netlist's header gives the sizes and why; this folder holds the decks, the
figures and the script that wrote and ran them. All figures are from the schematic (kit MOS with the kit's
pre_layout junction areas, estimated wire loads, no layout, no mismatch), scratch ngspice decks on the corner
headers that signoff writes (`signoff sim signoff/vupe.toml pad --corner C --out DIR` and the lines of its
run.sp before `.include cells.spice`, with its start-up file), one ngspice thread on core 7.

## The new pre-driver

| stage | PMOS w / fingers | NMOS w / fingers |
|---|---|---|
| 1 (in -> n1) | 3.29u / 2 | 1.71u / 2 |
| 2 | 5.31u / 2 | 2.65u / 2 |
| 3 | 8.44u / 2 | 4.22u / 2 |
| 4 | 13.42u / 2 | 6.71u / 2 |
| 5 | 21.34u / 4 | 10.67u / 2 |
| 6 | 33.95u / 6 | 16.97u / 4 |
| 7 | 54.0u / 10 | 27.0u / 6 |
| 8 | 85.89u / 18 | 42.95u / 10 |
| 9 (n8 -> n9, the last stage's gate) | 136.63u / 28 | 68.31u / 18 |

All L = 0.13u. Stages 2 to 9 at P/N 2.0, total width 1.59 times a stage (5u to the last stage's 326u, 65.2 =
1.59^9); stage 1 at 3.29u / 1.71u (the input's 5u of gate kept) so that the first two stages pass a pulse of
either sense at its width; no skew in stage 9; every MOS in an even number of fingers (the kit's pre_layout drain
area is 0.19u * w for an even count against 0.34u * w for one finger). Estimated wiring: n9 15.6 fF, n8 10.6 fF,
n7 6.8 fF, dp 11.8 fF, dn 6.3 fF (`c={Xf*cap_cpara}`). Ten inversions in to pad, as the seven-stage build's
eight: non-inverting.

## Decks (decks/, as written, the kit's path as $PDK_ROOT and the project's paths from its root)

`txdrv.py` writes and runs them (`python3 runs/txdrv-taper-20261222/txdrv.py {cal,pulse,z,cin,energy} --header
build/NAME/spec/pad/CORNER/run.sp --out build/RUN --variants cur,new`); `tables.py results` prints the tables
below. Driver "cur" is spice/vupe_txdrv.spice of commit f761675 (the seven-stage build), "new" the working
tree's; both are in every deck (decks/drivers.spice).

- P2 (P-slow, P-tt, P-fast): in from two kit sg13g2_inv_2 (40 ps source edges; the cal runs, cal-slow, cal-tt, cal-fast, the same deck
  with the seven-stage build alone at the nominal source widths, set the source widths so that the width at in
  between its vdd/2 crossings is nominal within 0.5 ps; results/cal-*.json), pulses of 110, 120, 125, 130, 140
  and 200 ps, each sense after 4 ns of the other level, then a 4 ns step each way. Each driver twice: pad on
  vupe_pad + 15 fF (vupe_tx's wire, cparasitic) into bench/channel.spice's channel_15mm, far end open on a
  vupe_pad, neighbours 50 ohm at the near end and a vupe_pad at the far end ("channel"); and pad on vupe_pad +
  50 ohm to vdd/2 || 1 pF, the earlier run P's load ("p50").
- D2 (D-slow): P2's p50 deck at slow with 120 and 200 ps, each pulse's width (vdd/2 crossings) and excursion
  at every node from in to pad (results/D-slow.txt).
- Z2 (Z-*): in held at vdd or 0, pad at vdd/2 from a DC source; large-signal R = (vdd/2) / I, small-signal 1/|Y|
  at 1 MHz; the MOS part from the voltage at dp / dn.
- C2 (C-*): in driven by a 40 ps ramp from an ideal source, charge over the swing / vdd; small-signal at 1 MHz,
  in = 0.
- E2 (E-tt): T375 of the header: PRBS7 (seed 0x7F), 270 bits at 2 Gb/s, each UI the bit for 375 ps and then
  its complement, a PWL into sg13g2_buf_4 into in, the channel load above, each driver on its own supply;
  energy vdd * mean current over the last 262 UI.
- T2 (T-*): the same deck in NRZ (run T of the header without its sense sources); energy, and the eye at the
  far pad against vdd/2 over the last 259 UI (vupe/measure.py's eye), with the mean phase of its rising
  crossings after its falling ones.

## Against the aim (slow, 120 ps at in, both senses, 0.95 of the swing)

- Into the channel, over the same driver's 200 ps value: high 0.955, low 0.950 (the seven-stage build 0.003 /
  0.901); 0.95 reached from 120.1 / 119.4 ps. Before that division 0.934 / 0.915 (200 ps: 0.978 / 0.963).
- Into p50 (run P's load): high 0.951, low 0.942 (0.003 / 0.892); 0.95 reached from 120.5 / 121.8 ps; the low
  pulse misses 0.95 at 120 ps by 0.008 (docs/failures/txdrv-nine-stage-120ps.md).
- tt and fast: both builds pass 110 ps at 0.97 or more on either measure.
- The seven-stage build's earlier figure at 125 ps (run P of its header, 0.83 / 0.91 at slow) was at a source
  width of 125 ps: 126.3 / 121.8 ps at in; cal-slow gives 0.839 / 0.910 there, P-slow 0.721 / 0.933 at 125 ps
  at in.
- Impedance unchanged (Z2, to 0.1 ohm); energy at tt on T375 +0.41 pJ/bit (E2), the data lane 5.40 pJ/bit at
  tt in the lane bench (L2, against 5.00); delay in -> pad +35 ps at slow,
  +26 tt, +19 fast (p50, rising), its rise - fall within 0.7 ps of the seven-stage build's at every corner on
  both loads.

Pass ratios. p50: the pad's excursion from the level before the pulse over the settled swing (run P's
measure; a long pulse overshoots to 1.02). Channel: into the open line the pad of a 120 ps pulse cannot reach
the settled swing whatever the driver (the line's own answer, about 0.72 of it at slow), so the figure is the
pad's excursion over the excursion of the same deck's two step records superposed at the pulse's two input
crossings: the pulse the pad would show if the driver passed both edges whole. The driver and the pads' diodes
are not linear, so even a 200 ps pulse gives 0.963 to 0.978 at slow (0.98 to 0.99 tt, 0.99 fast); the second
channel table divides by that 200 ps value.

### (a) Pass ratio at the pad, into the channel: pad excursion / the excursion of the two step records superposed at the pulse's input crossings

| corner | driver | sense | 110 ps | 120 ps | 125 ps | 130 ps | 140 ps | 200 ps | 0.95 reached at |
|---|---|---|---|---|---|---|---|---|---|
| slow | cur | high | 0.000 | 0.003 | 0.683 | 0.898 | 0.941 | 0.975 | - |
| slow | cur | low | 0.021 | 0.867 | 0.900 | 0.917 | 0.934 | 0.962 | - |
| slow | new | high | 0.833 | 0.934 | 0.944 | 0.951 | 0.960 | 0.978 | - |
| slow | new | low | 0.868 | 0.915 | 0.925 | 0.932 | 0.942 | 0.963 | - |
| tt | cur | high | 0.966 | 0.974 | 0.976 | 0.978 | 0.981 | 0.987 | - |
| tt | cur | low | 0.958 | 0.965 | 0.966 | 0.969 | 0.972 | 0.979 | - |
| tt | new | high | 0.976 | 0.980 | 0.982 | 0.983 | 0.984 | 0.988 | - |
| tt | new | low | 0.962 | 0.968 | 0.969 | 0.971 | 0.973 | 0.980 | - |
| fast | cur | high | 0.990 | 0.991 | 0.991 | 0.992 | 0.992 | 0.994 | - |
| fast | cur | low | 0.986 | 0.987 | 0.988 | 0.988 | 0.989 | 0.992 | - |
| fast | new | high | 0.991 | 0.992 | 0.993 | 0.993 | 0.993 | 0.995 | - |
| fast | new | low | 0.988 | 0.989 | 0.989 | 0.990 | 0.990 | 0.992 | - |

### (a) Pass ratio at the pad, into the channel: the ratio above / its value at 200 ps (the same driver's long pulse)

| corner | driver | sense | 110 ps | 120 ps | 125 ps | 130 ps | 140 ps | 200 ps | 0.95 reached at |
|---|---|---|---|---|---|---|---|---|---|
| slow | cur | high | 0.000 | 0.003 | 0.701 | 0.921 | 0.965 | 1.000 | 136.8 ps |
| slow | cur | low | 0.022 | 0.901 | 0.936 | 0.953 | 0.971 | 1.000 | 129.2 ps |
| slow | new | high | 0.852 | 0.955 | 0.965 | 0.972 | 0.982 | 1.000 | 120.1 ps |
| slow | new | low | 0.901 | 0.950 | 0.961 | 0.968 | 0.978 | 1.000 | 119.4 ps |
| tt | cur | high | 0.979 | 0.987 | 0.989 | 0.991 | 0.994 | 1.000 | <= 109.7 ps |
| tt | cur | low | 0.979 | 0.986 | 0.987 | 0.990 | 0.993 | 1.000 | <= 109.8 ps |
| tt | new | high | 0.988 | 0.992 | 0.994 | 0.995 | 0.996 | 1.000 | <= 110.4 ps |
| tt | new | low | 0.982 | 0.988 | 0.989 | 0.991 | 0.993 | 1.000 | <= 109.6 ps |
| fast | cur | high | 0.996 | 0.997 | 0.997 | 0.998 | 0.998 | 1.000 | <= 110.0 ps |
| fast | cur | low | 0.994 | 0.995 | 0.996 | 0.996 | 0.997 | 1.000 | <= 110.0 ps |
| fast | new | high | 0.996 | 0.997 | 0.998 | 0.998 | 0.998 | 1.000 | <= 110.3 ps |
| fast | new | low | 0.996 | 0.997 | 0.997 | 0.998 | 0.998 | 1.000 | <= 109.7 ps |

### (a) Pass ratio at the pad, into 50 ohm to vdd/2 || 1 pF: pad excursion / the settled swing

| corner | driver | sense | 110 ps | 120 ps | 125 ps | 130 ps | 140 ps | 200 ps | 0.95 reached at |
|---|---|---|---|---|---|---|---|---|---|
| slow | cur | high | 0.000 | 0.003 | 0.721 | 0.925 | 0.978 | 1.020 | 134.9 ps |
| slow | cur | low | 0.032 | 0.892 | 0.933 | 0.955 | 0.980 | 1.020 | 129.0 ps |
| slow | new | high | 0.824 | 0.951 | 0.969 | 0.981 | 0.996 | 1.024 | 120.5 ps |
| slow | new | low | 0.875 | 0.942 | 0.959 | 0.971 | 0.988 | 1.022 | 121.8 ps |
| tt | cur | high | 0.970 | 0.990 | 0.997 | 1.002 | 1.010 | 1.026 | <= 109.7 ps |
| tt | cur | low | 0.970 | 0.989 | 0.996 | 1.002 | 1.010 | 1.029 | <= 109.8 ps |
| tt | new | high | 0.984 | 0.999 | 1.004 | 1.009 | 1.015 | 1.029 | <= 110.4 ps |
| tt | new | low | 0.976 | 0.993 | 1.000 | 1.005 | 1.013 | 1.031 | <= 109.6 ps |
| fast | cur | high | 0.995 | 1.005 | 1.009 | 1.012 | 1.017 | 1.027 | <= 110.0 ps |
| fast | cur | low | 0.995 | 1.007 | 1.011 | 1.015 | 1.020 | 1.033 | <= 110.0 ps |
| fast | new | high | 1.000 | 1.009 | 1.012 | 1.015 | 1.019 | 1.029 | <= 110.3 ps |
| fast | new | low | 0.997 | 1.008 | 1.012 | 1.016 | 1.022 | 1.034 | <= 109.7 ps |

### Gate of the last stage (n7 cur, n9 new): excursion / vdd, into the channel

| corner | driver | sense | 110 ps | 120 ps | 125 ps | 130 ps | 140 ps | 200 ps |
|---|---|---|---|---|---|---|---|---|
| slow | cur | high | 0.00 | 0.04 | 0.79 | 0.99 | 1.03 | 1.04 |
| slow | cur | low | 0.28 | 0.99 | 1.02 | 1.03 | 1.05 | 1.06 |
| slow | new | high | 0.91 | 1.03 | 1.04 | 1.04 | 1.04 | 1.04 |
| slow | new | low | 1.00 | 1.04 | 1.05 | 1.05 | 1.06 | 1.06 |
| tt | cur | high | 1.03 | 1.03 | 1.03 | 1.03 | 1.03 | 1.04 |
| tt | cur | low | 1.05 | 1.05 | 1.05 | 1.05 | 1.06 | 1.06 |
| tt | new | high | 1.04 | 1.04 | 1.04 | 1.04 | 1.04 | 1.04 |
| tt | new | low | 1.06 | 1.06 | 1.06 | 1.06 | 1.06 | 1.06 |
| fast | cur | high | 1.03 | 1.03 | 1.03 | 1.03 | 1.03 | 1.03 |
| fast | cur | low | 1.05 | 1.05 | 1.05 | 1.05 | 1.05 | 1.05 |
| fast | new | high | 1.04 | 1.04 | 1.04 | 1.04 | 1.04 | 1.04 |
| fast | new | low | 1.06 | 1.06 | 1.06 | 1.06 | 1.06 | 1.06 |

### (d) Delay in -> pad (step edges), ps

| corner | driver | load | rise | fall | rise - fall | in -> gate rise / fall | pad 20-80 % rise / fall |
|---|---|---|---|---|---|---|---|
| slow | cur | p50 | 357.5 | 356.9 | +0.6 | 317.0 / 314.3 | 48.9 / 52.6 |
| slow | cur | channel | 363.4 | 366.5 | -3.1 | 316.2 / 313.2 | 246.4 / 245.6 |
| slow | new | p50 | 392.7 | 392.8 | -0.1 | 352.9 / 351.0 | 48.3 / 51.9 |
| slow | new | channel | 398.0 | 401.6 | -3.6 | 352.2 / 350.0 | 246.2 / 245.5 |
| tt | cur | p50 | 263.1 | 263.2 | -0.1 | 228.6 / 226.5 | 44.0 / 47.6 |
| tt | cur | channel | 262.0 | 265.0 | -3.0 | 228.1 / 225.8 | 225.6 / 225.1 |
| tt | new | p50 | 289.3 | 290.0 | -0.7 | 255.3 / 253.8 | 43.7 / 47.2 |
| tt | new | channel | 287.8 | 291.3 | -3.5 | 254.8 / 253.2 | 225.5 / 225.1 |
| fast | cur | p50 | 200.0 | 200.9 | -0.9 | 170.2 / 168.2 | 40.6 / 44.6 |
| fast | cur | channel | 194.9 | 198.5 | -3.6 | 169.8 / 167.7 | 203.6 / 209.3 |
| fast | new | p50 | 219.4 | 220.9 | -1.5 | 189.9 / 188.6 | 40.4 / 44.4 |
| fast | new | channel | 214.0 | 218.2 | -4.2 | 189.6 / 188.2 | 203.5 / 209.3 |

### (b) Output impedance, ohm (total, MOS part), pull-up / pull-down

| corner | driver | large-signal up | large-signal down | small-signal up | small-signal down |
|---|---|---|---|---|---|
| slow | cur | 54.5 (12.6) | 53.3 (11.4) | 56.5 (14.6) | 56.5 (14.5) |
| slow | new | 54.5 (12.6) | 53.3 (11.4) | 56.5 (14.6) | 56.5 (14.5) |
| tt | cur | 49.0 (9.1) | 48.1 (8.1) | 49.9 (9.9) | 49.3 (9.3) |
| tt | new | 49.0 (9.1) | 48.1 (8.1) | 49.9 (9.9) | 49.3 (9.3) |
| fast | cur | 44.2 (6.4) | 44.7 (6.9) | 44.6 (6.8) | 45.4 (7.5) |
| fast | new | 44.2 (6.4) | 44.7 (6.9) | 44.6 (6.8) | 45.4 (7.5) |

### (c) Driver energy, T375 at tt, pJ/bit

| cur | new | new - cur |
|---|---|---|
| 3.103 | 3.511 | +0.408 |

"0.95 reached at": the shortest width at in at which the ratio reaches 0.95, linear between the widths run
("<=" when the shortest run already passes). The gate's excursion exceeds 1: the node rings past the rails
after its edges (not examined further). "in -> gate rise / fall": for in rising / falling.

### Input capacitance (C2), fF: charge over a full swing (small-signal at in = 0)

| corner | cur | new |
|---|---|---|
| slow | 9.46 (7.36) | 8.52 (6.60) |
| tt | 9.91 (7.62) | 8.98 (6.86) |
| fast | 10.39 (7.87) | 9.46 (7.10) |

### NRZ (T2): driver energy (pJ/bit) and the far pad's eye, rising crossings after falling ones

| corner | energy cur | energy new | eye cur | eye new | rise - fall cur | rise - fall new |
|---|---|---|---|---|---|---|
| slow | 1.206 | 1.319 | 0.934 UI / 788 mV | 0.936 UI / 789 mV | +12.1 ps | +11.6 ps |
| tt | 1.366 | 1.496 | 0.958 UI / 868 mV | 0.959 UI / 868 mV | +5.9 ps | +5.4 ps |
| fast | 1.537 | 1.687 | 0.968 UI / 944 mV | 0.970 UI / 944 mV | +4.4 ps | +3.8 ps |

## The scratch variants that led to it (slow, p50 load, 120 ps at in)

Each a pulse deck like P-slow (the same script, `--specs variants.json`; netlists in variants.json, finger
counts by txdrv.py's rule), run in groups of four: p1 (cur, t9, t9u, t11: odd single-finger small stages as
the seven-stage build), p2 (c7s, t9s, t9s95, t9sf), p3 (t11s95, t9p2, t9b, t9c), p4 (t9p17, t9p2s1, t11bp2,
t9p2b); results/variants-p*.json. Energy e1 (T375, tt, the same deck as E2): results/variants-e1-tt.json. The
node decks d1 (cur, t9), d2 (c7 even fingers, t9e), d3 (c7a, c7b) and d4 (t9s95) printed their tables only;
their figures below are copied from those prints. t9p2s1 is the new driver.

| variant | stages, taper, P/N | stage 1 | last skew | 120 ps high / low | sum | 125 ps high / low | delay rise / fall | T375 tt |
|---|---|---|---|---|---|---|---|---|
| cur | 7 of 1.83, 2.33 | 3.5 / 1.5 | 1.08 | 0.003 / 0.892 | 0.895 | 0.721 / 0.933 | 357.5 / 356.9 | 3.10 |
| t9 | 9 of 1.59, 2.33, odd fingers | 3.5 / 1.5 | 1.08 | 0.887 / 0.933 | 1.820 | 0.947 / 0.953 | 411.2 / 411.9 | |
| t9u | the same | 3.5 / 1.5 | 1.0 | 0.863 / 0.942 | 1.805 | 0.937 / 0.960 | 414.2 / 410.4 | |
| t11 | 11 of 1.46, 2.33, odd fingers | 3.5 / 1.5 | 1.08 | 0.893 / 0.951 | 1.844 | 0.947 / 0.967 | 475.1 / 472.6 | |
| c7s | 7 of 1.83, 2.33 | 3.29 / 1.71 | 1.08 | 0.934 / 0.866 | 1.800 | 0.962 / 0.915 | 341.8 / 347.7 | |
| t9s | 9 of 1.59, 2.33 | 3.29 / 1.71 | 1.08 | 0.965 / 0.914 | 1.879 | 0.979 / 0.939 | 396.1 / 402.8 | |
| t9s95 | 9 of 1.59, 2.33 | 3.29 / 1.71 | 0.95 | 0.952 / 0.931 | 1.883 | 0.969 / 0.952 | 401.5 / 400.4 | 3.51 |
| t9sf | 9 of 1.59, 2.33 | 3.2 / 1.8 | 1.08 | 0.975 / 0.891 | 1.866 | 0.986 / 0.925 | 394.0 / 403.9 | |
| t11s95 | 11 of 1.46, 2.33 | 3.29 / 1.71 | 0.95 | 0.958 / 0.949 | 1.907 | 0.973 / 0.964 | 458.6 / 455.8 | 3.94 |
| t9p2 | 9 of 1.59, 2.0 | 3.29 / 1.71 | 0.95 | 0.946 / 0.948 | 1.894 | 0.965 / 0.963 | 394.7 / 391.8 | 3.53 |
| t9b | 9, 1.4 rising to 1.75, 2.33 | 3.29 / 1.71 | 0.95 | 0.937 / 0.931 | 1.868 | 0.958 / 0.951 | 404.7 / 401.3 | 3.26 |
| t9c | 9, 1.75 falling to 1.4, 2.33 | 3.29 / 1.71 | 0.95 | 0.949 / 0.927 | 1.876 | 0.967 / 0.949 | 398.7 / 397.7 | |
| t9p17 | 9 of 1.59, 1.7 | 3.29 / 1.71 | 0.95 | 0.932 / 0.958 | 1.890 | 0.956 / 0.971 | 390.8 / 385.7 | |
| **t9p2s1 (new)** | 9 of 1.59, 2.0 | 3.29 / 1.71 | 1.0 | 0.951 / 0.942 | 1.893 | 0.969 / 0.959 | 392.7 / 392.8 | 3.51 (E2) |
| t11bp2 | 11, 4 of 1.25 then 6 of 1.6, 2.0 | 3.29 / 1.71 | 0.95 | 0.948 / 0.949 | 1.897 | 0.966 / 0.964 | 455.3 / 452.4 | |
| t9p2b | 9, 1.4 rising to 1.75, 2.0 | 3.29 / 1.71 | 0.95 | 0.939 / 0.942 | 1.881 | 0.959 / 0.958 | 396.4 / 393.2 | |

Stage 1 is PMOS / NMOS in um; "last skew" k: the last pre-driver stage's NMOS times k, PMOS divided by k; all but
t9, t9u, t11 with even finger counts. Delay: in -> pad at vdd/2 on p50, ps. T375 tt: the driver's energy, pJ/bit.

What the node decks showed (p50, slow): the seven-stage build's first stage shortens a 200 ps high pulse to 192 ps
and lengthens a low one to 209 ps (d1), and the chain keeps those widths to stage 7; a 120 ps high pulse leaves stage 1 at 106 ps and
is gone by n6. Even finger counts alone (d2, c7) did not move that skew (191 / 210 ps at
n1) but raised the 120 ps high pulse at the pad from 0.00 to 0.36 of the swing. The first stage's ratio did:
3.0u / 2.0u (d3, c7a) turned it over (n2 213 / 188 ps for 200 ps) and lost the low pulse; 3.29u / 1.71u with
stage 2 at P/N 2.0 leaves 198 / 203 ps at n2 (D2). With both senses at their width, a 120 ps pulse still loses
about 2 ps a stage along the chain (d4, t9s95: 121 -> 104 ps high, 120 -> 105 ps low at n9) and none at 200 ps:
that is what a lower taper buys, slowly (the sum of the two senses 1.87 to 1.91 for every nine- and eleven-stage taper with the balanced first
stage).

## The lane at tt (L2)

`taskset -c 7 signoff sim signoff/vupe.toml lane --corner tt -j 1 --out build/lane-tt` (48.2 CPU minutes), the
schematic, every block on this netlist, against the CI run of cb8f856 (README.md, the seven-stage build):

| figure | this driver | CI run |
|---|---|---|
| codes: pulse width, deskew, trims even / odd | 6, 48, 22 / 23 | 6, 48, 22 / 23 |
| model opening at 1e-12 (code 6) | 0.447 UI | 0.445 UI |
| PRBS7 errors | 0 of 283 bits | 0 of 283 bits |
| eye at the slicer input | 0.687 UI / 657 mV | 0.685 UI / 658 mV |
| model agreement (eye width) | 3.7 % | 4.3 % |
| energy per bit, data lane | 5.40 pJ/bit | 5.00 pJ/bit |

signoff exited 1 on the row scan_match alone (no scan_error_steps printed: the margin scan is not built,
signoff/pending). Its block runs measured code 6 at 375.0 ps at the driver's input and its complement at 100 %
of vdd, and found every driver's last-stage gate (now n9) the inverse of its input within the UI they search
(the neighbours' gates 321.1 / 313.6 ps after their bits' UI starts, rising / falling).

## Not run

The lane bench at slow and fast; the model bench; T375 at slow and
fast, T275, T-ones and T-hot (the resistors' currents are the seven-stage build's, the pad's edges being the same:
20-80 % 246.2 / 245.5 ps at slow into the channel against 246.4 / 245.6); mismatch; layout and extraction. The
pulse decks drive in from kit inv_2 cells, not from vupe_pwgen's output stage: stage 1's balance depends on in's
edges. A side run with in driven by an inv_2 into an inverter of vupe_pwgen's output size (8u / 4u) did not hold
the widths at in near nominal (the inv_2 is too weak for that load at slow) and is not used in the tables above;
in it the two builds' in -> pad rise - fall moved alike (-3.6 to -7.6 ps new, -3.1 to -7.7 cur, channel load).
