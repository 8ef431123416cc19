# pwdll: the locked line runs 2.5 to 8 % long (the detector's reset pulse times a pump mismatch)

Tried (scratch decks of vupe_pwdll alone, 200 ns from the fast end, then the pwgen bench's lock run):
nine replica cells, the detector comparing r1 with r9, a pump of about 30 to 40 uA a side from one
rppd reference, current steering into vdum held at vbn by a five-transistor follower, 1.5 pF loop
capacitor (cap_cmim 31.6u x 31.6u) from vbn to vdd.

Seen: locked at all three corners from the fast end (never to two periods), ripple 1.6 to 2.2 mV, but
with up pulses longer than dn pulses in lock: 340 / 220 ps at slow with the first detector (1u
devices), 270 / 168 ps after the detector's devices were doubled and the PMOS mirror widened (8u to
24u); the locked line r1 -> r9 measured 1024.6 / 1040.6 / 1083.0 ps at fast / tt / slow (bench lock
run) against the 1000 ps period. The follower's output sat 40 mV below vbn at slow on average
(-104 mV at the switching instants).

Cause: in lock each side's pulse lasts the reset time (80 to 170 ps), and any difference between the
currents steered to vbn (the sources' mismatch, the follower's offset moving the charge of the
sources' drains at each switching) is paid back by a longer up pulse: that phase error is the line's
excess delay. It grows at slow, where the reset path is slowest and vbn (0.87 V) is nearest the
follower's input limit.

Effect on the generator: delta spans a quarter of the line's delay, so the excess moves delta by
about 6 / 10 / 21 ps (fast / tt / slow) at code 0; the pulse-width bench runs on the loop as it is.

What is left: a faster reset (a dedicated reset NOR with fewer stacked devices), a follower with more
gain and range at 0.9 V (PMOS input or a folded stage), or a detector output stage that matches the
two sides' pulses.
