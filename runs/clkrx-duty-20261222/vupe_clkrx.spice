* vupe_clkrx: forwarded-clock receiver, 1 GHz near-sinusoid at the pad to full-swing ck and ckb
* Function: ck high while in is above its own mean (the restore slices the amplifier's output about
*   its mean), ckb = not ck, both full swing; in is the unterminated pad at the end of the package
*   trace (1 GHz; in the forwarded-clock lane about 1 V peak-to-peak around 0.57-0.63 V), vref a
*   mid-supply reference (high impedance, decoupled) that sets the amplifier's operating point.
* Operation: a self-biased complementary differential amplifier (Bazes, "Two Novel Fully
*   Complementary Self-Biased CMOS Differential Amplifiers", IEEE J. Solid-State Circuits, 1991)
*   compares in with vref; its tail devices take their gate bias from the amplifier's own bias node
*   nba. Its output oa reaches the restoring inverter xi0 through a coupling capacitor; xi0's input
*   xin is held at xi0's own switching threshold by a resistor from vm, the output of a replica of
*   xi0 with its input tied to its output. xi0 therefore slices oa about oa's own mean, whatever
*   the amplifier's output level at the corner. A splitter makes two complementary phases with
*   aligned crossings, and two inverters drive ck and ckb.
* Why (runs/clkrx-duty-20261222, bench clkduty_k32, signoff sim, schematic, 2026-12-22: an exact 50 %
*   1 GHz clock at the clock lane's driver input, vupe_txdrv, vupe_pad, channel_15mm, vupe_fcrx,
*   vupe_rx at deskew code 32): with oa straight into xi0 (the receiver of 5110d90) oa's mean sat
*   at 582 / 528 / 624 mV at tt / slow / fast against vdd/2 = 600 / 570 / 630 mV, so xi0 cut oa
*   at 48.7 / 46.4 / 49.7 % of the period while oa about its own mean was 49.3 / 49.0 / 49.8 %;
*   ckin 49.6 / 46.8 / 50.2 % and cke 50.6 / 47.7 / 50.6 % with the pad at 50.1 / 50.1 / 50.2 %
*   about vref. The DC part (2.5 % at slow) is what the restore removes.
* Topology:
*   - xpta (PMOS tail, vdd to spa) and xnta (NMOS tail, sna to vss), gates on nba;
*     xp1a/xn1a: PMOS and NMOS devices on in, drains together at nba (the bias side);
*     xp2a/xn2a: PMOS and NMOS devices on vref, drains together at oa (the output side).
*     in rising pulls nba down, which opens the PMOS tail and closes the NMOS tail: oa rises
*     (non-inverting from in).
*   - restore: xcc (cap_cmim) from oa to xin; xrb (rhigh) from vm to xin; xrpn/xrpp, the replica
*     inverter with gate and drain at vm; xcvm (cap_cmim) decouples vm.
*   - xi0n/xi0p: inverter xin -> x.
*   - splitter: xisn/xisp invert x to pb; xtgn/xtgp, an always-on transmission gate (about one
*     inverter's delay), pass x to pa; xxn1/xxp1, xxn2/xxp2, a weak cross-coupled pair, hold pa and
*     pb complementary and pull their crossings together.
*   - output drivers xo1n/xo1p (ck = not pa, in phase with in) and xo2n/xo2p (ckb = not pb).
*   - cw*: estimated wiring, written as the kit's parasitic-capacitance model is (a capacitor times
*     the corner's cap_cpara), since signoff's cell reader does not take the kit's cparasitic
*     subcircuit inside a cell. Floorplan (no layout exists): the amplifier's PMOS row (xpta,
*     xp1a, xp2a) over its NMOS row (xn1a, xn2a, xnta), about 20 um wide, the two MIM capacitors
*     and the resistor in a column of about 10 x 20 um to its right, then the inverter, splitter
*     and drivers, about 35 x 20 um in all. Lengths at the kit's OpenROAD platform's Metal2 figure
*     (setRC.tcl, 0.169 fF/um): nba 4.2 fF (25 um: both pair drains between the rows and both tail
*     gates), oa 3.4 fF (20 um: both pair drains and the coupling capacitor's plate), spa and sna
*     2.0 fF each (12 um), xin, vm, x, pa, pb 1.4 fF each (8 um). The ports' nets (in, vref, ck,
*     ckb) are the level above's (vupe_fcrx, vupe_rx).
* Sizes:
*   - amplifier pairs NMOS 8u (2 fingers of 4 um), PMOS 16u (2 of 8 um), tails NMOS 16u (2 of
*     8 um), PMOS 32u (4 of 8 um), all L 0.13u, as in 5110d90 (unchanged, so that the input
*     capacitance and the bandwidth at slow stay): an earlier draft at half these widths did not
*     toggle ck at slow with +-100 mV at the pad (docs/failures/clkrx-bandwidth-slow.md); gain in ->
*     oa at 1 GHz 7.0 / 4.5 / 9.7 at tt / slow / fast (ac run of 2026-12-20, before the restore).
*     With the restore, oa's mean and its duty about it are those of 5110d90 within 5 mV and 0.03 %
*     at every corner (bench clkduty_k32, below): the capacitor in series with xi0's gate loads oa
*     about as xi0's gate did.
*   - xcc cap_cmim 4.5u x 4.5u (about 30 fF at the kit's 1.5 fF/um2) against xi0's gate (6 um, about
*     9 fF, and 1.4 fF of wire): about three quarters of oa's swing reaches xin.
*   - xrb rhigh 0.5u x 4u (8 squares, about 11 kohm at the kit's 1360 ohm/sq, plus its heads): with
*     xcc 6u x 6u and rhigh 0.5u x 10u the start took about 3.4 ns a time constant at slow and cke
*     read 54 % at 7.5 ns (docs/failures/clkrx-restore-slow-start.md); at these values cke's duty
*     over four periods from 5 ns is within 0.2 % of that after 11 ns at tt and fast and within
*     1.6 % at slow (code 63; 0.4 % from 7.5 ns), the lane's settling times (below).
*   - xi0 2u/4u in 4 fingers of 0.5u/1u, P:N = 2 as in the amplifier; 2u/4u so that it flips the
*     splitter's latch (docs/failures/clkrx-splitter-latch.md). Replica xrpn/xrpp 0.5u/1u: one
*     finger of xi0's own finger, so that vm is xi0's threshold (a 0.3u/0.6u replica of a
*     2u/4u xi0 set the threshold off by enough to put slow 5 to 6 % high:
*     docs/failures/clkrx-offset-insensitive-restore.md); it draws the restore's only static
*     current. xcvm cap_cmim 8u x 8u (about 100 fF) holds vm against xin's swing through xrb.
*   - splitter inverter and transmission gate 1u/2u, cross-coupled pair 0.3u/0.6u: weak enough for
*     x to overturn at slow (unchanged).
*   - output drivers 2u/4u (ng=2) but xo1p 3u (ng=2): ck's rise is slowed so that ck is high
*     ~0.7 % less of the period, which the deskew line gives back (it adds +1.0 / +0.9 / +0.4 %
*     at tt / slow / fast from ckin to cke at code 32 in the runs of 5110d90). Chosen on scratch
*     variants of bench clkduty_k32 with the first restore network (2026-12-22; cke's duty at tt /
*     slow / fast after 11 ns, slow not yet settled there): xo1p 4u 51.67 / 52.32 / 50.75 %, 3u
*     50.29 / 50.33 / 49.87 %, 2u 47.94 / 46.95 / 48.34 %. ckb's driver stays 2u/4u: ckb drives only
*     vupe_fcrx's dummy, so ck's and ckb's crossings are no longer matched (not measured).
* Measured (runs/clkrx-duty-20261222: benches clkduty_k0 / _k32 / _k63, signoff sim, schematic,
*   2026-12-22; an exact 50.00 % clock at the driver's input; duty over four periods after 11 ns):
*   - cke's duty at deskew codes 0 / 32 / 63: tt 49.96 / 49.87 / 49.90 %, slow 48.54 / 48.35 /
*     48.39 %, fast 49.89 / 49.87 / 49.86 % (the receiver of 5110d90: 50.69 / 50.64 / 50.69, 47.84 /
*     47.68 / 47.70, 50.62 / 50.63 / 50.62 %). Slow misses 50 +- 0.75 % by 0.7 to 0.9 %: ckin is
*     48.05 % at slow against 49.35 % at tt and 49.77 % at fast, with oa about its own mean at
*     49.03 / 49.38 / 49.88 %: the amplifier's own asymmetry at slow (1 % under the pad's
*     50.14 % about its mean) and the stages after the restore (1 % more at slow, 0.0 to 0.1 % at tt
*     and fast) are left (docs/failures/clkrx-restore-slow-corner.md).
*   - cko rising after cke rising, codes 0 / 32 / 63: tt 494.2 / 493.3 / 493.6 ps, slow 478.8 /
*     476.9 / 477.4 ps (outside 500 +- 8), fast 495.8 / 495.6 / 495.4 ps.
*   - cke's duty from 5 ns / 7.5 ns (codes 0 / 32 / 63): tt 50.02 / 50.05 / 50.08 and 49.96 / 49.87 /
*     49.92 %, slow 50.09 / 49.97 / 51.41 and 48.75 / 48.78 / 48.78 %, fast 49.88 / 49.86 / 49.85 and
*     49.89 / 49.86 / 49.85 %.
*   - supply current of vupe_fcrx (this cell, vupe_refdiv, the ckb dummy): 287.5 / 259.1 / 339.9 uA
*     at tt / slow / fast against 275.3 / 253.2 / 314.6 uA for the receiver of 5110d90 (+4.4 /
*     +2.3 / +8.0 %).
*   Not run with this netlist: the lane and model benches, the ac run (gain at 1 GHz), the
*   receiver's sine bench of 2026-12-20 (pad amplitudes 0.1 to 0.35 V, an offset between the pad's
*   mean and vref), mismatch. The pad here swings about 1 V peak-to-peak; below about 0.3 V the
*   restore's coupling ratio and the amplifier's smaller swing at oa are untried.
* Earlier figures of the amplifier and splitter (sine bench of 2026-12-20, the receiver of 5110d90,
*   oa straight into xi0): pad -> ck delay 354 / 551 / 233 ps at 0.2 V amplitude (tt / slow / fast);
*   the duty followed an offset between the pad's mean and vref (43.7 / 57.1 % at tt for -15 / +15 mV
*   at 0.1 V amplitude); with the restore the slicing is about oa's mean, not measured on that bench.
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
xi0n x xin vss vss sg13_lv_nmos w=2u l=0.13u ng=4
xi0p x xin vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xisn pb x vss vss sg13_lv_nmos w=1u l=0.13u
xisp pb x vdd vdd sg13_lv_pmos w=2u l=0.13u
xtgn x vdd pa vss sg13_lv_nmos w=1u l=0.13u
xtgp x vss pa vdd sg13_lv_pmos w=2u l=0.13u
xxn1 pa pb vss vss sg13_lv_nmos w=0.3u l=0.13u
xxp1 pa pb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xxn2 pb pa vss vss sg13_lv_nmos w=0.3u l=0.13u
xxp2 pb pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo1n ck pa vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xo1p ck pa vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xo2n ckb pb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xo2p ckb pb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* estimated wiring (floorplan in the header): the kit's cparasitic equation (c * cap_cpara) as plain
* capacitors, since signoff's cell reader does not take the cparasitic subcircuit inside a cell
cwnba nba vss c={4.2f*cap_cpara}
* the restore network (coupling capacitor, bias resistor, trip-point replica and its decoupling)
xcc oa xin cap_cmim w=4.5u l=4.5u
xrb vm xin vss rhigh w=0.5u l=4u
xrpn vm vm vss vss sg13_lv_nmos w=0.5u l=0.13u
xrpp vm vm vdd vdd sg13_lv_pmos w=1u l=0.13u
xcvm vm vss cap_cmim w=8u l=8u
cwxin xin vss c={1.4f*cap_cpara}
cwvm vm vss c={1.4f*cap_cpara}
cwoa oa vss c={3.4f*cap_cpara}
cwspa spa vss c={2.0f*cap_cpara}
cwsna sna vss c={2.0f*cap_cpara}
cwx x vss c={1.4f*cap_cpara}
cwpa pa vss c={1.4f*cap_cpara}
cwpb pb vss c={1.4f*cap_cpara}
.ends vupe_clkrx