# clkrx: a duty loop on the restore does not settle within the lane decks' windows at every corner

Aim: cke's duty within 50 +- 1 % at tt, slow and fast in the lane's fclane deck through a receiver
whose duty does not rest on each stage's rise/fall balance at the corner: a duty loop on the restore
of runs/clkrx-duty-20261222 (oa AC-coupled by cap_cmim 4.5u x 4.5u into xin, xin held through rhigh
0.5u x 4u at vm, the output of a 0.5u/1u replica of xi0). A trim amplifier (a small self-biased Bazes
amplifier, L 0.13u) drives vm (cap_cmim 5u x 5u); its inputs are a low-pass of the chain (rhigh,
cap_cmim 3.5u x 3.5u) and a fraction of vdd from two matched rhigh strips (0.5u x 80u and 84u), so
the loop moves xi0's slicing point until the low-pass sits at the fraction.

Tried (schematic, signoff sim, 2026-12-22). Bench: scratch copies of clkduty_k32
(runs/clkrx-duty-20261222) with the variant under a scratch subcircuit name, cke's duty over four
periods after 11 ns. Lane: `signoff sim signoff/vupe.toml lane --corner C`, runs lane_vN_C, each
stopped after the fclane deck; the deck stops when the edge phases spread more than 5 ps after
5 ns (tt, fast) or 7.5 ns (slow) at ckin, 2.2 ns later at cke/cko.

| variant | bench cke tt / slow / fast (%) | fclane tt | fclane slow |
|---|---|---|---|
| 1: trim onto a floating vm (no replica), low-pass on ck | rings 44..54 / 13..70 / - | - | - |
| 4: trim (pairs 2u/4u) straight onto xin, no xrb, low-pass on ck | 51.10 / ck every third period / 50.33 | - | - |
| 16: pairs 0.7u/1.4u, low-pass on ck, rhigh 0.5u x 12u, fraction 0.494 | 50.93 / 50.30 / 50.56 | no operating point | 4.7 / 5.6 ps |
| 18: as 16, low-pass on x (xi0's output), fraction 0.512 | (fraction 0.506: 51.28 / 50.56 / -) | 9.4 / 7.4 ps | 13.4 / 9.6 ps |
| 19: as 18, pairs 1.4u/2.8u | not run | cke 50.48 %, cke -> cko 499.4 ps, 0.62 ps | 5.5 / 3.1 ps |
| 20: as 19, low-pass rhigh 0.5u x 8u | not run | 6.0 / 3.4 ps | cke 50.43 %, cke -> cko 497.4 ps, 4.21 ps |
| 21: as 19, low-pass rhigh 0.5u x 10u | not run | 12.3 / 7.7 ps | stopped before its line |

(fclane columns: the deck's line, or its spread at ckin / cke-cko where it stopped.) Once settled,
variant 18's cke was 50.86 % at tt and 50.36 % at slow (10.7 and 12.7 ns). Fast was not run in the
lane for any variant. Supply current of vupe_fcrx, variant 16 on the bench: 314 / 277 / 385 uA at
tt / slow / fast (the receiver of 5110d90: 275 / 253 / 315 uA); variants 16 to 20 have 28 MOS
devices, 4 rhigh and 4 cap_cmim against the committed cell's 20 MOS devices.

Cause: the decks start from an operating point with the pad at its idle level (low), and the loop
has to reach its running state within 5 ns (7.5 ns at slow). With the low-pass on ck the operating
point is ck at its mean: xi0, the splitter, both drivers and vupe_rx's deskew line sit at mid-supply
at t = 0; gmin stepping failed at every corner on the bench and the fclane deck found no operating
point at tt. The coupling capacitor still holds oa's idle rail at the start, so the first periods come
out at 65 to 92 %, which the loop then pays back over its response time. With the low-pass on x the
trim amplifier saturates at the operating point (gmin stepping succeeds, the chain rests at the
rails), and the loop starts from there: a stronger trim amplifier (19) settles tt in time but
overshoots at slow, a faster low-pass (20) damps slow but leaves a 6 ps tail at tt, and the one
between (21) a 12 ps tail: the start from saturation is a large-signal one and does not move
steadily with the sizes, so they give no margin. Without a stiff
vm (1, 4) the loop rang or lost edges at slow.

Not committed: no variant passed the fclane deck at all three corners. A loop of this kind needs
either an .ic of its nodes (vm, xin, the low-pass node, the trim amplifier's bias node) from a
settled run, as the transmitter's loop has from its lock deck, or about 2 ns more settling in
T_SETTLE_FC; or an operating point at its running state, which a linear low-pass cannot give with
the pad held still.
