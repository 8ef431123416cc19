# pwgen r10: window NAND2s with a 3u pull-up make every closing 25 to 45 ps slower than its opening

Tried (2026-12-22, the pwgen bench through signoff sim, schematic, runs r10a-tt / r10a-slow / r10a-fast,
and the history deck at slow / tt / fast, runs h10a-*): round 9's AOI33 select stage replaced by four
window NAND2s, w0 = nand(ta1p, ta2i) .. w3 = nand(tb2p, ta1i) (NMOS 2.5u in two legs, one PMOS 3u per
input), x0 = d0 ? w0 : w1 and x1 = d1 ? w2 : w3 by transmission gates (N 2.5u / P 3.5u), out =
nand(x0, x1) as in round 9; bank unit 2.04u / 2.18u; side cell 3.0u. 212 MOS.

Seen:
- bit 1 against bit 0 at code 0: fast 55.0 / 44.8 % (asym_10 11.79 %), tt 57.8 / 40.9 % (UI1's bit-0
  cases not measured), slow 63.0 % for bit 1 and no bit-0 case measured at any code; slow loses codes
  11 to 15 (20 edges at code 11, none counted from code 12), tt and fast keep every code (edge_errors 0);
- fast otherwise: pw_min 55.33, pw_max 69.23 (both set by the skew), largest / smallest step 2.51 / 0.59,
  evenodd 1.19, UIs 503.1 .. 505.0 and 495.0 .. 496.2 ps, complement error 7.27 %; each case's range
  over the codes 24 to 26 % of the UI (round 9: about 22.7 %);
- history at code 8: slow 2.17 / 2.36 / 2.35 ps (drift / step / after; round 9 0.45 / 0.18 / 0.24),
  tt 0.51 / 0.39 / 0.37: at slow the zero two UIs before an isolated one and the first zero after it
  read 2.1 and 2.3 ps short.

Cause: PW(bit 1) - PW(bit 0) is twice (closing delay - opening delay); a closing is a window NAND2's
rise through one 3u PMOS, the transmission gate passing a rising edge on its PMOS, and out's fall
through two NMOS in series; an opening the NAND2's fall through 2.5u legs, the gate's NMOS and out's
PMOS. At tt that left closings 42 ps slower (85 ps between the bits), about 25 ps at fast. The history
step: the held bit d0 changes shortly after tb1 (its latch opens on tb1p; q's new bit arrives then),
while w1 is still rising at W1's closing, so the switch-over from w1 to w0 (or back) moves that edge.

Fix taken (runs r10b-*): window NAND2 PMOS 7u, the transmission gates' PMOS 5u; side cell 2.8u (code
0 about 9 ps up, for fast's code 15). The latch timing is unchanged.
