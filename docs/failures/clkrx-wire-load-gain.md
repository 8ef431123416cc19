# clkrx: estimated wiring cut the amplifier's gain at 1 GHz at slow

Tried: vupe_clkrx's estimated wire loads inside the cell (nba 4.2 fF, oa 3.4 fF, spa and sna 2.0 fF,
x, pa and pb 1.4 fF; plain capacitors times cap_cpara, from a floorplan stated in the header), in the
receiver's scratch bench (1 GHz sine through 50 ohm into vupe_pad, vref from vupe_refdiv, ck and ckb
each into a vupe_deskew) and its ac run, 2026-12-20.

Seen: the gain from in to oa at 1 GHz at slow fell from 5.0 to 4.5 (tt 7.0; DC 14.5 at slow in both).
pad -> ck at 0.2 V amplitude rose from 327 / 501 / 220 ps to 354 / 551 / 233 ps (tt / slow / fast).
With the pad's mean 15 mV away from vref at 0.1 V amplitude, ck's duty at slow spans 24.6 .. 64.6 %,
against 34.6 .. 60.2 % in the earlier run (that one with xpta at two fingers); tt and fast moved by
under 1 %. ck still toggles at every corner and amplitude tried. Leaving out single wire loads at
slow: without oa's the gain is 4.98, without nba's 4.60, without any of the others 4.49 .. 4.51.

Cause: the amplifier's output oa is a high-impedance node (the self-biased pair's output
resistance, gain 14.5 at DC), so its pole moves with every femtofarad on it; at slow the pole is
already near 1 GHz.

Fix: none yet. No row holds the receiver alone; its duty reaches the lane through cke and cko (the
lane bench has not been run since the wiring). The levers are a smaller load on oa (xi0 is 2u/4u) or
a second gain stage; neither was tried.

Tried since (2026-12-20, forwarded-clock lane deck, code 8): the amplifier at 1.5 times its widths
moved ck's duty by +0.7 % at slow and +0.1 % at tt, supply current 0.28 / 0.31 mA (slow / tt,
vupe_fcrx); at twice its widths, with the output sliced about its own mean, slow moved about -1.8 %
against the same slicing at the present widths. Not adopted: it does not bring cke within 50 +-
1.5 % at every code (the note "clkrx: slicing the amplifier's output about its own mean").
