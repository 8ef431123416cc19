* vupe_clkrx: forwarded-clock receiver, 1 GHz near-sinusoid at the pad to full-swing ck and ckb
* Function: ck = (in > vref), ckb = not ck, both full swing; in is the unterminated pad at the end
*   of the package trace (1 GHz; in the forwarded-clock lane 0.48-0.54 V amplitude around
*   0.56-0.65 V, below; this cell's own runs down to 0.1 V), vref a mid-supply reference (high
*   impedance, decoupled).
* Operation: a self-biased complementary differential amplifier (Bazes, "Two Novel Fully
*   Complementary Self-Biased CMOS Differential Amplifiers", IEEE J. Solid-State Circuits, 1991)
*   compares in with vref; its tail devices take their gate bias from the amplifier's own bias node
*   nba, so the bias current follows the process without a reference current, and the NMOS and
*   PMOS pairs together keep it working over the lane's input common mode at the corners its runs
*   below cover (tt at 25 C, ss at 1.14 V and 105 C, ff at 1.26 V and -20 C). At ss, 1.14 V, -20 C it
*   gives no clock: with the pad swinging 0.10 to 1.06 V, oa swings only 0.20 to 0.60 V and ck stays
*   at 0 V (the lane's path from kit inverters through vupe_txdrv, vupe_pad and channel_15mm into
*   vupe_fcrx, 15 to 30 ns of a scratch deck of runs/slow-cold-20261223, run fcrx-cold, 2026-12-23; the
*   same deck at slow and at tt, -20 C: oa 0.04 to 1.09 V and 0.01 to 1.19 V, ck up to 1.16 and 1.22
*   V). A CMOS inverter restores the output oa to full swing, a splitter makes two complementary
*   phases with aligned crossings, and two inverters drive ck and ckb.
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
*   - cw*: estimated wiring, written as the kit's parasitic-capacitance model is (a capacitor times
*     the corner's cap_cpara), since signoff's cell reader does not take the kit's cparasitic
*     subcircuit inside a cell. Floorplan (no layout exists): the amplifier's PMOS row (xpta,
*     xp1a, xp2a) over its NMOS row (xn1a, xn2a, xnta), about 20 um wide, then the inverter,
*     splitter and drivers to its right, about 25 x 20 um in all. Lengths at the kit's OpenROAD
*     platform's Metal2 figure (setRC.tcl, 0.169 fF/um): nba 4.2 fF (25 um: both pair drains
*     between the rows and both tail gates), oa 3.4 fF (20 um: both pair drains and xi0's gates),
*     spa and sna 2.0 fF each (12 um), x, pa, pb 1.4 fF each (8 um). The ports' nets (in, vref,
*     ck, ckb) are the level above's (vupe_fcrx, vupe_rx).
* Run (scratch ngspice deck of this netlist, 2026-12-20, corners as signoff's headers): a 1 GHz sine
*   through 50 ohm into vupe_pad at in, vref from vupe_refdiv, ck into a vupe_deskew at code 0, ckb
*   into a second vupe_deskew as the equal dummy, 10 fF of wire each; 12 ns, figures from the cycle
*   after 8 ns; and an ac run of the same circuit with in at vdd/2 (gain in -> oa).
* Sizes:
*   - amplifier pairs NMOS 8u (2 fingers of 4 um), PMOS 16u (2 of 8 um), tails NMOS 16u (2 of
*     8 um), PMOS 32u (4 of 8 um), all L 0.13u. Gain in -> oa (ac run): DC 15.3 at tt and 14.5 at
*     slow, at 1 GHz 7.0 at tt and 4.5 at slow (5.0 at slow with the wiring left out: the wiring on
*     oa costs most of the drop). An earlier draft at half these widths did not toggle ck
*     at slow with +-100 mV at the pad and 15 mV between the pad's mean and vref (scratch run, before
*     the wiring); at these widths it toggles (below). P:N = 2 in pairs and tails puts the balanced
*     output near vdd/2 (0.59 V at tt, 0.56 V at slow, in and vref at vdd/2).
*   - xi0 2u/4u: P:N = 2 as in the amplifier, so its threshold sits near the amplifier's balanced
*     output (a DC run of the same ratio at 1u/2u, before the wiring: +9, +11, +5 mV at tt, slow,
*     fast); 2u/4u rather than 1u/2u so that it flips the splitter's latch on the narrow pulses of
*     an offset input at slow.
*   - splitter inverter and transmission gate 1u/2u, cross-coupled pair 0.3u/0.6u: weak enough for
*     x to overturn at slow; ckb's falling crossing comes 4.0 .. 8.5 ps after ck's rising one with
*     the input centred on vref (run; 13.2 ps before it at slow with the pad's mean 15 mV below vref).
*   - output drivers 2u/4u (ng=2): each drives one deskew input (one 2u/4u inverter)
*     plus wire; ck and ckb swing rail to rail.
* Measured in the run (input centred on vref, 0.1 / 0.2 / 0.35 V amplitude):
*   pad -> ck delay at vdd/2, rising edge: tt 385 / 354 / 356 ps, slow 578 / 551 / 548 ps,
*   fast 267 / 233 / 225 ps; ck duty tt 50.5 / 50.0 / 49.3 %, slow 47.4 / 47.3 / 46.6 %,
*   fast 50.3 / 50.5 / 50.0 %; supply current 0.28 / 0.24 / 0.23 mA tt, 0.22 / 0.21 / 0.21 mA slow,
*   0.42 / 0.32 / 0.27 mA fast (the receiver's own supply).
*   The duty follows any offset between the pad's mean and vref: -15 / +15 mV at 0.1 V amplitude
*   gives 43.7 / 57.1 % at tt, 24.6 / 64.6 % at slow, 44.5 / 56.2 % at fast. Before the wiring the
*   same bench (2026-12-19) gave at 0.2 V pad -> ck 327 / 501 / 220 ps and ck duty 50.0 / 47.9 /
*   50.5 % at tt / slow / fast, and with xpta at 2 fingers the offset's duty 43.7-56.6 % at tt,
*   34.6-60.2 % at slow, 44.3-55.8 % at fast: the wiring costs 27 / 50 / 13 ps and, at slow, a
*   third more duty per mV of offset (docs/failures/clkrx-wire-load-gain.md).
* In the forwarded-clock lane (scratch deck of the lane's path, 2026-12-20: vupe_tx sending 1010 on the
*   kit-driven 1 GHz clock at pulse-width codes 0, 5, 8, 10, 15, channel_15mm with its neighbours held
*   low, this cell inside vupe_fcrx, ck into vupe_rx's deskew line at code 32 and its two slicers;
*   figures over four periods after 5 ns at tt and fast, 7.5 ns at slow):
*   - the pad, half its peak-to-peak around its time average: tt 509-511 mV around 559-613 mV, slow
*     476-477 mV around 567-603 mV, fast 542-544 mV around 590-645 mV; vref 601 / 571 / 629 mV;
*   - pad (rising through its own mean) -> ck (rising through vdd/2): tt 353-371 ps, slow 535-550 ps,
*     fast 224-240 ps;
*   - supply current of vupe_fcrx (this cell, vupe_refdiv and the ckb dummy): 0.274-0.275 mA tt,
*     0.252-0.253 mA slow, 0.314-0.315 mA fast;
*   - ck duty 45.4-50.9 % tt, 46.4-50.7 % slow, 46.4-51.6 % fast; cke's 46.4-52.0 / 47.3-51.8 /
*     46.8-52.0 %, not within 50 +- 1.5 %: the pad's mean moves against vref with the code and the
*     pad crosses its own mean at 48.7-51.4 % of the period (the failure notes "clkrx: slicing the
*     amplifier's output about its own mean" and "clkrx: vref taken from the pad's own mean made the
*     duty worse").
*   Gain in -> oa at 1 GHz (ac run of this cell, in at vdd/2 through 50 ohm and vupe_pad, vref from
*   vupe_refdiv, ck and ckb each on a 2u/4u inverter and 10 fF, 2026-12-20): 7.0 tt, 4.5 slow,
*   9.7 fast (15.2 / 14.4 / 15.9 at 1 MHz).
* Loads presented: in 24 um of gate (NMOS 8u + PMOS 16u), vref the same; both gates only.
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
* estimated wiring (floorplan in the header): the kit's cparasitic equation (c * cap_cpara) as plain
* capacitors, since signoff's cell reader does not take the cparasitic subcircuit inside a cell
cwnba nba vss c={4.2f*cap_cpara}
cwoa oa vss c={3.4f*cap_cpara}
cwspa spa vss c={2.0f*cap_cpara}
cwsna sna vss c={2.0f*cap_cpara}
cwx x vss c={1.4f*cap_cpara}
cwpa pa vss c={1.4f*cap_cpara}
cwpb pb vss c={1.4f*cap_cpara}
.ends vupe_clkrx
