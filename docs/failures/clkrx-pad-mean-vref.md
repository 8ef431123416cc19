# clkrx: vref taken from the pad's own mean made the duty worse

Tried: the forwarded-clock lane as the lane has it (vupe_tx sending 1010 on the kit-driven 1 GHz
clock, channel_15mm with its neighbours held low, vupe_fcrx, ckin into vupe_rx at deskew code 32),
scratch decks of 2026-12-20. The clock receiver's
vref taken from the pad itself, in place of the mid-supply divider, in five forms:

| Form (vupe_fcrx) | Corner, code | Seen |
|---|---|---|
| one RC: rppd 1u x 14u, cap_cmim 10u x 10u | slow, 5 and 0 | vref ripple 113 mV at 1 GHz; ck duty 37.8 % at code 5; at code 0 ck's swing shrank to under 0.6 V by 10 ns and ck stopped |
| the pad AC-coupled (cap_cmim 14u x 14u) into in, biased by rppd 1u x 9u to the divider | slow 8, tt 15 | ck duty 40.8 % (slow), 46.9 % (tt); the coupling capacitor's charge at start-up lifted the divider's vref by 18 mV, which its 62 ns time constant holds |
| three RC sections of the first form | tt 10, slow 8, 10 ns of settling | vref still 22 mV below the pad's mean at 10 ns, 44 mV ripple; at slow ck did not toggle until 12 ns |
| the first form into two amplifiers with swapped inputs joined by a latch | slow 8 | ck duty 41.1 % |
| rhigh 1u x 17.5u with two 36u x 36u cap_cmim, started at the pad's mean by .ic | tt 10 | vref within 2 mV of the pad's mean, 3 mV ripple, and ck duty 55.7 % (45.4 % on the divider) |

Cause: the self-biased (Bazes) amplifier's duty does not follow in - vref alone. A fast low-pass
leaves a ripple on vref that the amplifier, whose vref input drives its output side and whose in
input drives its bias side, does not see as a phase shift: (pad - vref) crossed zero at 50.0 to
50.4 % of the period in those runs while oa's duty fell to 38 .. 43 %. The amplifier's output-side
gates also kick the high-impedance vref node. A slow low-pass holds vref at the pad's mean, but
then the common mode of in and vref moves with the pad's mean (559 to 645 mV over the codes and
corners), and the amplifier's duty moves with the common mode: in the runs with an AC-coupled
restoring inverter (the note "clkrx: slicing the amplifier's output about its own mean") ck's duty
at tt, code 10, was 49.0 % with vref from the divider (the pad's mean 42 mV below vref) and 56.6 %
with vref at the pad's mean (vref 43 mV lower, the common mode 21 mV lower, no offset): the
offset and the common mode move the duty in opposite directions, so that with vref fixed they
partly cancel and with vref at the pad's mean the common mode acts alone.

Fix: none adopted; vref stays the mid-supply divider. What was tried on the receiver instead is in
the note "clkrx: slicing the amplifier's output about its own mean".
