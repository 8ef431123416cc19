# pwgen r9: restarting the loop at each code run moved vbn 3 to 7 mV over the run

Tried (2026-12-22, scratch copies of the pwgen bench of runs/pwgen-r9-20261222, codes 0 / 5 / 10 / 15,
schematic): the code runs started from the lock run's vbn (its average over the last 10 ns, then its
value at the last instant, which has the clock phase of t = 0), with vbp, and then with every node of
vupe_pwdll, at the lock run's last instant (.ic); the lock run with both lanes on the bias.

Seen (vbn's change from 1 ns to 11 ns of a code run, the bench's drift, mV):

| start state | tt | slow | fast |
|---|---|---|---|
| vbn average, loop's detector at power-up (runs q5-*, q6-*) | 3.4 to 4.4 | 1.9 to 2.1 | 5.6 to 7.8 |
| every loop node at the lock run's end (runs q7-*) | 3.2 to 3.7 | 2.0 to 2.2 | 5.3 to 6.0 |
| also every node of both generators (runs q11-*) | 0.22 to 0.59 | 1.2 to 1.3 | 0.04 to 0.68 |

With the drift of the first two rows fast's history_pct was 2.4 to 2.5 % and evenodd 1.7 to 2.3 %
(the cases late in the run read about 6 ps longer); with the third 0.42 and 0.53 %.

Cause: the generators' 20 current-starved cells start from their operating point, not mid-cycle, and
their first edges couple a charge into vbn/vbp that the steady state cancels cycle by cycle; the loop
takes tens of ns to take it back out.

Fix taken: the code runs start from the lock run's last instant at every node of the loop and of both
generators (bench/pwgen.sp of runs/pwgen-r9-20261222, 55 + 192 nodes by .ic).
