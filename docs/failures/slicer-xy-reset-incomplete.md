# slicer: with wiring on x and y, the 0.45u x/y reset left them short of vdd and undid the trim

Seen (scratch runs, slow, no mismatch; threshold by bisection, code 0 / 16 / 31; decision memory =
threshold after a +50 mV decision minus after a -50 mV one):
- wiring only, reset 0.45u, pair 8u: -26.8 / -0.4 / +13.0 mV, memory -16.8 mV;
- pair 10u, tail 4u, reset 0.45u: -7.7 / +1.8 / +6.2 mV; tail 8u, pair 8u: -7.6 / +1.0 / +6.3 mV;
- pair 12u, tail 6u, reset 0.45u: +0.8 / -4.8 / 0.0 mV (the trim no longer moved the threshold);
- at the next rising edge (code 0, vd = 0) y stood 0.31 V and x 0.11 V below vdd with 0.45u;
  38 mV short with 1.0u, 6 mV with 1.5u.

Cause: the reset PMOS recharges x and y only over the last threshold below vdd (the cross-coupled
NMOS bring them up to vdd - Vt quickly while op and on are high). With the wiring, the pair's
larger drains and the trim cells, 0.45u no longer finishes in the 500 ps low phase, and the
shortfall depends on the side's capacitance (the trim code) and on the last decision. The side
that the trim makes heavier starts lower and so gets a head start that cancels the trim; the
history dependence is decision memory.

Tried: 1.0u (pair 16u, tail 6u): range -15.7..+17.6 mV, still short. 1.5u: x and y within 10 mV
of vdd; range -18.9..+19.6 mV at slow, memory -2.5 mV (pair 16u) and -9.5 mV (pair 10u).

Fix: xmrx/xmry 1.5u with pair 16u and tail 6u. A full reset makes each decision start from vdd,
which costs 65..75 ps at slow (pair 10u); the wider pair pays for it (slicer-wiring-slow-decision.md).
Memory of the kept design: +0.16 mV tt, -2.5 mV slow, +0.39 mV fast.
