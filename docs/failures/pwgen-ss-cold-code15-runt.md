# pwgen: code 15's runt at ss, 1.14 V, -20 C

Seen (schematic, ss devices with the slow corner's passives at 1.14 V and -20 C, round 12c's generator on the
eight-cell replica line; vupe_tx on the locked vupe_pwdll, out into vupe_txdrv, vupe_pad and channel_15mm):
the step from code 14 to 15 4.91 % of the UI (bit 1 in UI1), 4.54 % (bit 1 in UI0); code 15's complement at
out turning at 0.17 to 0.24 V in runs of ones and at 1.00 to 1.04 V in runs of zeros, 82 ps wide at vdd / 2
against 106 ps at code 14. No bench ran the generator with ss devices at -20 C: bench pwgen ran tt, slow
(ss at 105 C) and fast (ff at -20 C). The lane at that crossing stops on the same complement
(txdrv-cold-code15-complement.md).

Cause, in two parts:
- code 15 at about 83 % there (against 76.5 % at the three corners): the lock did not hold the bank's
  share of the period (pwgen-ff-hot-code15.md), so at ss and -20 C the complement was about 85 ps;
- the output path at ss devices: xn carries the drains of the XOR's four transmission gates, and a 100 ps
  complement does not reach the far rail there. On round 13's first build (run r13h, the lock holding code
  15 at 78 to 80 % at slow), code 15's smallest swing at out was 88.9 % of vdd at slow and 90.9 % at ss,
  -20 C, the top step 4.48 / 4.48 % (pw_step missed), and in DC-biased scratch decks of the same netlist
  code 15's complement came out of the output path 8 to 12 ps narrower than between the taps at slow, within
  3 ps at tt and ff.

Fix (round 13, runs/pwgen-r13-20261224): the banked replica line (pwgen-ff-hot-code15.md) holds code 15 near
77 % at every corner run; the bank's unit areas give binary steps (r13h's bank, round 12c's areas behind short
switches, made bit 0 about 3 % and bit 1 4.3 % at slow); the XOR's gates, the buffers' output stage and the
out inverter in two fingers with xn and out on the shared diffusion, the out inverter N 2.5u / P 4.25u. In
the DC-biased decks this took the narrowing at slow to about 2 ps and code 15's swing at slow and at ss,
-20 C to 100 % and over. Round 13b (the loop's vbp mirror and capacitor, Xn0 without its cap, Xn4 3.42u;
pwgen-ff-hot-code15.md): at ss, 1.14 V, -20 C code 15 76.56 %, largest step 2.52 %, code 15's smallest
complement swing 102.8 % of vdd and its shortest complement 114.0 ps (run f-sscold).

Rows: pw_shortest_slow_cold, pw_longest_slow_cold, pw_step_slow_cold, pw_monotonic_slow_cold and
pw_complement_swing_slow_cold in signoff/vupe.toml (slow corner at -20 C); pw_complement_swing at tt, slow
and fast; bench pwgen's figure comp15_swing_pct (its known answer: the full-swing source vkr reads 100 %).
