# clkrx: with the restore, cke's duty at slow is still 48.4 %

Aim: cke's duty within 50 +- 0.75 % and cko's rise 500 +- 8 ps after cke's at tt, slow and fast, with
an exact 50 % clock at the clock lane's driver input (runs/clkrx-duty-20261222).

Seen (benches clkduty_k0 / _k32 / _k63, signoff sim, schematic, 2026-12-22; spice/vupe_clkrx.spice
with the restore network, xcc 4.5u x 4.5u, xrb 0.5u x 4u, xo1p 3u): cke 49.87..49.96 % at tt and
49.86..49.89 % at fast, but 48.35..48.54 % at slow, and cko 476.9..478.8 ps after cke at slow.

Where it goes at slow (code 32): pad 50.07 % about vref and 50.14 % about its mean; oa about its
own mean 49.03 % (tt 49.38, fast 49.88); ckin 48.05 % (tt 49.35, fast 49.77); the deskew line +0.3 %.
The restore takes the DC part away (oa's mean 520 mV against vdd/2 = 570 mV cost 2.5 % before),
and two parts remain: the amplifier's own asymmetry at slow (-1.1 % against the pad) and about -1 %
from xi0, the splitter and ck's skewed driver, which take 0.0 to 0.1 % at tt and fast. The skew of
xo1p (3u against 4u) was set on the first restore network, whose slow figure was read before it had
settled (docs/failures/clkrx-restore-slow-start.md): set on settled runs it would have traded slow
against tt and fast, which is the sign to change topology rather than size it.

Next: a slicing stage whose rise and fall do not slow apart at slow in place of the skewed driver
(ck's skew taken from the deskew line's own stage type, or a restore after the splitter), and the
amplifier's slow asymmetry measured alone. Not run for want of time in this round.
