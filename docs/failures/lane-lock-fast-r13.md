# Lane at fast: the lock deck does not lock on round 13's replica line

Seen (bench lane at fast, schematic, round 13: vupe_pwdll's six banked replica cells, 2026-12-24):
- lock deck 80 ns (LOCK_T_S as before): "the loop has not locked: vbn last 2.5 mV off its final mean 445.83 mV
  at 80.00 ns" (the CI run of 595345d, clean clone, eight cores);
- lock deck 120 ns: "vbn last 2.5 mV off its final mean 449.60 mV at 120.00 ns (at most 110), creep -7.045 mV
  (at most 1.0)" (run g4-lane-fast of runs/pwgen-r13-20261224, Xn4 at 3.3u, signoff sim).

Bench pwgen's lock run at the same corner, both generators on the bias with each out into vupe_txdrv, vupe_pad
and 1 pF, relocks at 59 ns with a creep of -0.01 mV at 120 ns (run g3b-fast), and bench pwdll at fast met its
row (0.79 % at 120 ns, run g2-pwdll-fast, with the pump at 1.5 times). So the lane's lock deck (the data lane
sending PRBS7 on code 8, each pad into its channel, the loop on the clock lane's supply) moves vbn far more
slowly, or away: a creep of 7 mV in 10 ns is no settling tail.

Cause: not analysed (the deck's vbn and line against time were not looked at). Candidates: the line's delay
not monotonic in vbn near the lock at ff devices (seen with 12u sources at ff, 105 C, bench pwdll 9.7 %),
reached here through the lane deck's own loads or supply.

Fix: none yet. LOCK_T_S at fast is 120 ns; the lane at fast stops in its block runs.
