* vupe_clkrx: forwarded-clock receiver, 1 GHz near-sinusoid at the pad to full-swing ck and ckb
* Function: ck = (in > vref), ckb = not ck, both full swing; in is the unterminated pad at the end
*   of the package trace (1 GHz, about 0.2-0.35 V amplitude around vdd/2, down to 0.1 V), vref a
*   mid-supply reference (high impedance, decoupled).
* Operation: a self-biased complementary differential amplifier (Bazes, "Two Novel Fully
*   Complementary Self-Biased CMOS Differential Amplifiers", IEEE J. Solid-State Circuits, 1991)
*   compares in with vref; its tail devices take their gate bias from the amplifier's own bias node
*   nba, so the bias current follows the process without a reference current, and the NMOS and
*   PMOS pairs together keep it working over the whole input common mode. A CMOS inverter restores
*   the output oa to full swing, a splitter makes two complementary phases with aligned crossings,
*   and two inverters drive ck and ckb.
* Topology:
*   - xpta (PMOS tail, vdd to spa) and xnta (NMOS tail, sna to vss), gates on nba;
*     xp1a/xn1a: PMOS and NMOS devices on in, drains together at nba (the bias side);
*     xp2a/xn2a: PMOS and NMOS devices on vref, drains together at oa (the output side).
*     in rising pulls nba down, which opens the PMOS tail and closes the NMOS tail: oa rises
*     (non-inverting from in).
*   - xi0n/xi0p: inverter oa -> x.
*   - splitter: xisn/xisp invert x to pb; xtgn/xtgp, an always-on transmission gate (about one
*     inverter's delay), pass x to pa; xxn1/xxp1, xxn2/xxp2, a weak cross-coupled pair, hold pa and
*     pb complementary and pull their crossings together.
*   - output drivers xo1n/xo1p (ck = not pa, in phase with in) and xo2n/xo2p (ckb = not pb).
* Sizes (scratch bench: 1 GHz sine through 50 ohm into vupe_pad, vref from vupe_refdiv, ck into a
*   vupe_deskew at code 0, ckb into a second vupe_deskew as the equal dummy, 10 fF of wire each):
*   - amplifier pairs NMOS 8u, PMOS 16u, tails NMOS 16u, PMOS 32u, all L 0.13u (ng=2; xpta ng=4): at half
*     these widths the amplifier's gain at 1 GHz at slow was 5.1 (phase -98 deg, ac run), and with
*     +-100 mV at the pad and a 15 mV offset between the pad's mean and vref ck did not toggle at
*     slow; at these widths the gain at 1 GHz at slow is 7.1 (DC gain 14.5) and it toggles.
*     P:N = 2 in pairs and tails puts the balanced output near vdd/2 (0.61 V at tt). Fingers: every
*     device 8 um a finger (xpta ng=4), inside the kit model's 10 um range for one finger. The
*     figures below were taken with xpta at ng=2 (16 um a finger); with ng=4 the same bench at
*     0.2 V amplitude gives pad -> ck 327 / 501 / 220 ps and ck duty 50.0 / 47.9 / 50.5 % at tt /
*     slow / fast (scratch run of this netlist, 12 ns transient).
*   - xi0 2u/4u: P:N = 2 as in the amplifier, so its threshold sits within about 10 mV of the
*     amplifier's balanced output at tt, slow and fast (DC run of the same ratio at 1u/2u: +9, +11,
*     +5 mV); 2u/4u rather than 1u/2u so that it flips the splitter's latch on the narrow pulses of
*     an offset input at slow.
*   - splitter inverter and transmission gate 1u/2u, cross-coupled pair 0.3u/0.6u: weak enough for
*     x to overturn at slow, strong enough to keep the ck-ckb crossing skew within 8 ps.
*   - output drivers 2u/4u (ng=2): each drives one deskew input (one 2u/4u inverter)
*     plus wire; ck and ckb swing rail to rail.
* Measured in that bench (input centred on vref, 0.1 / 0.2 / 0.35 V amplitude):
*   pad -> ck delay at vdd/2, rising edge: tt 360 / 332 / 336 ps, slow 539 / 511 / 511 ps,
*   fast 253 / 221 / 214 ps; ck duty tt 50.2 / 49.7 / 48.9 %, slow 47.7 / 47.3 / 46.2 %,
*   fast 50.1 / 50.3 / 49.8 %; supply current 0.27 / 0.23 / 0.22 mA tt, 0.21 / 0.20 / 0.20 mA slow,
*   0.41 / 0.31 / 0.26 mA fast (driving the two deskew inputs).
*   The duty follows any offset between the pad's mean and vref: 15 mV at 0.1 V amplitude gives
*   43.7-56.6 % at tt, 34.6-60.2 % at slow, 44.3-55.8 % at fast.
* Loads presented: in about 25 um of gate (NMOS 8u + PMOS 16u), vref the same; both gates only.
* Ports: in (clock from the pad), vref (reference in), ck ckb (full-swing clock out), vdd vss.
*   ckb must see the same load as ck (the level above gives it an equal dummy).
.subckt vupe_clkrx in vref ck ckb vdd vss
xpta spa nba vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
xp1a nba in spa vdd sg13_lv_pmos w=16u l=0.13u ng=2
xp2a oa vref spa vdd sg13_lv_pmos w=16u l=0.13u ng=2
xn1a nba in sna vss sg13_lv_nmos w=8u l=0.13u ng=2
xn2a oa vref sna vss sg13_lv_nmos w=8u l=0.13u ng=2
xnta sna nba vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xi0n x oa vss vss sg13_lv_nmos w=2u l=0.13u
xi0p x oa vdd vdd sg13_lv_pmos w=4u l=0.13u
xisn pb x vss vss sg13_lv_nmos w=1u l=0.13u
xisp pb x vdd vdd sg13_lv_pmos w=2u l=0.13u
xtgn x vdd pa vss sg13_lv_nmos w=1u l=0.13u
xtgp x vss pa vdd sg13_lv_pmos w=2u l=0.13u
xxn1 pa pb vss vss sg13_lv_nmos w=0.3u l=0.13u
xxp1 pa pb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xxn2 pb pa vss vss sg13_lv_nmos w=0.3u l=0.13u
xxp2 pb pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo1n ck pa vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xo1p ck pa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xo2n ckb pb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xo2p ckb pb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends vupe_clkrx
