# pwgen r9: banked cells at the replica's load make code 0 about 62 % of the UI

Tried (2026-12-22, the two-line generator of runs/pwgen-r9-20261222, scratch copies of its pwgen bench
through signoff sim with codes 0 and 15 only, schematic): every delay cell with the replica's cap_cmim
2.6u x 2.6u, bank unit 1.60u behind NMOS 0.5u/1.5u switches, AOI33 PMOS 3u.

Seen: PW at code 0 62.3 to 63.2 % at tt, 64.0 to 69.0 % at slow, 59.3 to 62.6 % at fast (runs q1-tt,
q1-slow, q1-fast); code 15 lost at tt and slow (complement windows under 70 ps). Node times at tt,
code 0 (run q2-tt): the side cell and the tap-2 cell 119 ps each, the two banked cells 150 ps each,
so the taps were 300 ps apart at the cells instead of about 250.

Cause: a banked cell carries the next cell's gates and the bank's off-state load (the switches' and the
plate-shorting gates' junctions), about 20 % more than a replica cell, and PW is the two banked cells'
delay.

Fix taken: the banked cells' own cap_cmim 2.0u x 2.0u (the side cell and tap-2 cell keep 2.6u): at the
cells the taps are 265 / 268 / 266.5 ps apart at tt / slow / fast (run q7), PW at code 0 54.4 to 55.3 %
at tt (run q6).
