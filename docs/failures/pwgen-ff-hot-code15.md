# pwgen: code 15's pulse width under 75 % of the UI with ff devices at 105 C

Seen (bench pwgen as committed on 2026-12-23, schematic, both generators on one vupe_pwdll, ff devices
with the fast corner's passives (res, cap, hbt bcs) at 105 C; run pwgen-ff105, signoff sim, 2026-12-23):

| supply | code 0 (at most 55 %) | code 15 (at least 75 %) | largest / smallest step | loop |
|---|---|---|---|---|
| 1.14 V | 53.21 % | 72.83 % | 2.67 / 0.68 % | locked: line 989.7 ps (-1.03 %), creep -0.0005 mV |
| 1.26 V | no figure | no figure | no figure | the lock run of 80 ns had not settled (creep -1.81 mV) |

The same bench at fast (ff, 1.26 V, -20 C) gives code 15 at 76.70 % (run pwgen-fast of
runs/pwdll-start-20261223). At 1.14 V and 105 C the loop holds the replica line within 1.03 % of the
period, as at fast: the shortfall does not come from the loop's lock.

Cause: not analysed here. Fix: none yet; the four pulse-width rows are held at tt, slow and fast only
(signoff/pending: ff-hot-pw15).

Bench note: bench pwgen picks its lock run's length by the supply (80 ns at 1.26 V, sized on the fast
corner at -20 C); at 105 C the loop takes longer to settle, so a run at ff, 1.26 V, 105 C needs a longer
lock run before it prints any figure.
