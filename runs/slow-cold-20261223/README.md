# Corners outside the configuration's three: ss at 1.14 V and -20 C, ff at 105 C (2026-12-23)

The configuration's corners are tt at 25 C, ss at 1.14 V and 105 C (slow) and ff at 1.26 V and -20 C (fast).
These runs take the receive side to ss, 1.14 V, -20 C and the pulse-width generator to ff at 105 C, with
each corner's devices and passives, on the netlists of commit aefb07e (schematic, signoff sim; run folders
not kept). Failure notes: docs/failures/slow-cold-receive.md, docs/failures/pwgen-ff-hot-code15.md.

| run | what | command |
|---|---|---|
| fcrx-cold | fcrx.sp: vupe_fcrx after channel_15mm, vupe_txdrv and vupe_pad from kit inverters on a 1 GHz clock, the neighbour lines on 50 ohm, ck on a 2u / 4u inverter; pad, oa and ck over 15 to 30 ns | `signoff sim runs/slow-cold-20261223/scratch.toml fcrx --corner slow,tt --at temp=-20,105` |
| slicer-cold | bench slicer, two mismatch samples | `signoff sim signoff/vupe.toml slicer --corner slow,tt --at temp=-20 --samples 2` |
| fe-cold | the receive front end (python3 -m vupe.frontend) | `signoff sim runs/slow-cold-20261223/scratch.toml frontend --corner slow --at temp=-20,105` |
| pwgen-ff105 | bench pwgen | `signoff sim signoff/vupe.toml pwgen --corner fast --at temp=105 --at vdd=1.26,1.14` |

Results:

- fcrx-cold: ss, 1.14 V, -20 C: pad 0.10 .. 1.06 V, oa 0.20 .. 0.60 V, ck at most 0.5 mV (no clock); ss,
  1.14 V, 105 C: pad 0.10 .. 1.06 V, oa 0.04 .. 1.09 V, ck up to 1.16 V; tt, -20 C: pad 0.09 .. 1.12 V, oa
  0.01 .. 1.19 V, ck up to 1.22 V; tt, 105 C: oa 0.00 .. 1.20 V, ck up to 1.22 V.
- slicer-cold: ss, -20 C: trim codes 1 / 25, trimmed 1.76 / 1.99 mV, untrimmed 14.8 / 10.8 mV; the
  clk-to-q measures at +-20 mV find no edge of q in either sample (no figure from the runs); tt, -20 C:
  trim codes 16 / 11, trimmed 0.35 / 0.35 mV, clk-to-q (q rising, 20 mV) 325.8 / 325.5 ps.
- fe-cold: ss, -20 C: the even slicer's threshold under cal = 1 at trim code 16 lies outside the deck's
  +-12.8 mV bisection bracket (the run stops); ss, 105 C: shifts -3.05 / +1.25 mV, residuals -3.50 /
  +0.10 mV (even / odd).
- pwgen-ff105: ff, 1.14 V, 105 C: pw_min 53.21 %, pw_max 72.83 % (at least 75: missed), largest step 2.67
  %, smallest 0.68 %; the loop's line 989.7 ps; ff, 1.26 V, 105 C: the bench's 80 ns lock run ended with a
  creep of -1.81 mV, so it printed no figure.
