# pwdll: a start flag cleared by the line's first output races when the loop starts locked

Tried (the pwgen bench: a lock run from the fast end, then one run a code from the lock run's vbn by
.ic, the detector's start flag set again): the flag that blocks the reference side's precharge was
cleared by the line's first output edge (qf), as in the scratch detector that locked from the fast end.

Seen: each code run's vbn moved 8.5 / 12.7 / 14.2 mV (fast / tt / slow) over its 11 ns, about one
400 to 900 ps dn pulse at the start; the pulse widths the bench read were those of a line off its
locked bias (at tt code 0 read 49 to 50 % in those runs and 52.6 to 54.6 % once the start was fixed).

Cause: started at the locked bias, the line's first output edge (r9, eight cells after the first
reference edge r1) arrives at the same time as the second reference edge, and clearing the flag with
it races that edge: the second reference edge was lost and the next one paired with the output a
whole period late.

Fix taken: the flag is cleared by the first reference edge itself (xmnset on rin), the edge it blocks.
From the fast end this pairs the edges as before; from the locked bias the restart moved vbn by
about 2 mV at tt in a scratch deck, and the bench's drift fell to 0.7 mV a run at tt.
