# slicer: x/y reset and decision memory

Seen (hand runs at slow, threshold at code 16 after a +50 mV decision minus after a -50 mV one):
- no x/y reset (only op/on reset, a draft with a NOR output latch): decisions 40 % faster
  (sa 209 ps vs 350 ps after clk at 10 mV) but the threshold sat at +30 mV after a 1 and at
  -27 mV after a 0 (+57 mV), i.e. the slicer strongly favours the opposite of its last decision;
- x/y reset W = 0.3 um: +9.8 mV; 0.5 um: -1.6 mV; 1.0 um: -3.0 mV (a positive value favours a
  change of decision); a clocked op-on equaliser changed little (-1.5 mV), an x-y one made it
  worse (-2.3 mV).

Cause: the winner and the loser sides recharge through different paths during reset (x together
with op, y alone until op has risen), so the state at the next clock edge still depends on the
last decision; the trim capacitors on x/y make it larger (0.2 mV without them).

Fix: x/y reset 0.45 um, op/on reset 0.8 um: +0.76 mV tt, +0.12 mV slow, +0.53 mV fast. A balance,
not a cure; it moves with corner.
