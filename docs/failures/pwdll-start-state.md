# pwdll: nothing set the loop's start state, so a settled supply or a clock that starts late left it unlocked

Seen (bench pwdll as committed, on the loop as it stood before the fix: schematic, both generators of the
slice on the bias, no .ic; run pwdll-old-tt, signoff sim at tt, 2026-12-23), 120 ns after the clock starts:

| start | vbn | line |
|---|---|---|
| supply settled, clock held low until 5 ns | 354 mV at the clock's start, 7.5 mV | r9 has no edge: no line, no figure |
| supply settled, clock held high until 5 ns | 1.200 V at the start, 1.143 V | 554 ps: 44.6 % short, parked at the fast end |
| 1 ns supply ramp, clock running | 1.143 V | 44.6 % short |

Cause: the start flag (the weak latch en / enb) and the detector's dynamic nodes took whatever the
operating point left. A settled supply leaves the flag cleared, so the first reference edge was not
blocked and the detector paired each reference edge with the line's own output eight cells later: up
every period, parked at the fast end. With the clock stopped low, the pump's switches sat half on and vbn
leaked to the slow end, where the starved cells stop and the detector gets no edge. The loop capacitor
from vdd lifted vbn only while the supply rose. Every bench started the loop by .ic of the intended
power-up state (enb high, ar and af low, vbn 5 mV above its lock), so none of them showed it.

Fix taken: a start circuit in vupe_pwdll that sets the state itself. A node s, pulled up by a 1/80
mirror of the pump's reference and lifted by 100 fF to vdd as the supply rises, is emptied by a 10 fF
bucket each clock period; s stays high while the clock is stopped (either way) or the supply has just
risen, and falls below the inverter's threshold after about ten periods of clock. While it is high, st holds enb high, ar and af low (so no pump
current) and vbn on a divider preset of 0.70 vdd, on the fast side of the lock at every corner. The loop
then starts as it was meant to: the first reference edge blocked, the line slowed towards one period.

On the way: the first build put the line side's precharge gate (on st) between xmpf1 and af, with both
4u. The loop's settled line moved from 1009.8 to 1019.1 ps at slow and from 995.9 to 1000.6 ps at tt
(loop alone, 300 ns, scratch decks of runs/pwdll-start-20261223): af's extra drain capacitance lengthens qf's pulse, the dn
side's charge. With the gate at the supply side and xmpf1 2u as before (af carries the same drain), the
line settles at 996.3 / 1010.9 / 992.4 ps at tt / slow / fast, within 1.3 ps of the loop before the start
circuit. A divider of 20 kohm left the supply-ramp case about 80 mV above the preset when st fell (the loop
alone at slow), and the line came within 2 % 12 ns later than with 10 kohm (bench pwdll at slow: 97
against 85 ns), which pulls it onto the preset within the start. At ss, 1.14 V, -20 C with the clock
held high ngspice's default solver found no operating point for the bench's deck (run pwdll-x1); the
bench runs on KLU, as the lane's decks do, which found it at every corner and crossing (run pwdll-opqx).

Runs: pwdll-old-tt (the loop before the fix, the bench as committed: no figure with the clock held low,
44.6 % with it held high and from the supply ramp), pwdll-r1 (the fix at tt, slow and fast: the row met,
0.08 to 1.17 %), pwdll-x1 and pwdll-x1b (the crossings), the variant decks and the lane's lock deck run
long, all in runs/pwdll-start-20261223.
