* vupe_clkrx: forwarded-clock receiver, 1 GHz near-sinusoid at the pad to full-swing ck and ckb
* Function: ck in phase with the received clock at in, ckb = not ck, both full swing; in is the
*   unterminated pad at the end of the package trace (1 GHz, in the slice 0.48 V amplitude about
*   0.57-0.65 V), vref the mid-supply divider (high impedance, decoupled).
* Operation: in is AC-coupled (xcc) onto g, which xrb holds at vref: g carries the clock's swing about
*   vref, whatever the pad's mean. An inverter (xi1) on g restores it to nearly full swing at x, and a
*   second inverter drives ck; a third, on ck, drives ckb. No stage stacks more than one device on each
*   rail, so the receiver keeps its gain where a differential amplifier with tails runs out of
*   headroom (ss devices at 1.14 V and -20 C, both thresholds about 0.48 V; the failure note "Receive
*   side at ss, 1.14 V, -20 C").
* Topology:
*   - xcc: cap_cmim, PLUS (top plate) on g, MINUS (bottom plate, whose parasitic the extraction puts to
*     the substrate) on the pad side.
*   - xrb: rhigh from g to vref, the coupling's DC path.
*   - xi1n/xi1p: inverter g -> x; xo1n/xo1p: inverter x -> ck; xo2n/xo2p: inverter ck -> ckb.
*   - cw*: estimated wiring, written as the kit's parasitic-capacitance model is (a capacitor times the
*     corner's cap_cpara), since signoff's cell reader does not take the kit's cparasitic subcircuit
*     inside a cell. Floorplan (no layout exists): the 7 x 7 um plate, the resistor beside it, the three
*     inverters in a row to their right, about 20 x 12 um. Lengths at the kit's OpenROAD platform's Metal2
*     figure (setRC.tcl, 0.169 fF/um): g 2.0 fF (12 um: the plate's strap to xi1's gates and to xrb), x
*     1.4 fF (8 um). The ports' nets (in, vref, ck, ckb) are the level above's (vupe_fcrx).
* Sizes (runs: the scratch deck clkrx.sp of runs/receive-cold-20261223, a 1 GHz sine through a kit 50 ohm
*   rppd into vupe_pad, vref from vupe_refdiv, ck and ckb each on a 2u / 4u inverter and 10 fF; and bench
*   fcrx; signoff sim, schematic, 2026-12-23):
*   - xcc 7u x 7u: 75 fF at tt (67 fast, 82 slow); against xi1's gate and g's wiring (about 15 fF) it
*     passes about 0.83 of the swing to g. xrb rhigh 1u x 3.5u: 5.4 kohm at tt, 7.4 kohm at ss, -20 C,
*     5.5 slow, 4.5 fast; R (Cc + Cg) = 0.5 ns at tt, 0.7 ns at ss, -20 C, a high-pass corner near
*     300 MHz, which passes the 1 GHz clock at 0.95 of its amplitude with a fixed phase lead. Its time
*     constant sets how soon ck's phase settles once the clock starts from rest (the lane's decks read
*     the forwarded clock 5 ns after it starts, 7.5 ns at slow): scratch deck fcset.sp (bench fcrx's
*     circuit), ck's rising edge 4 ns after the clock's start against its edge at 25 ns: 0.7 ps at tt,
*     1.5 ps at slow; with rhigh 1u x 9u (13.5 kohm, 1.2 ns) 7.6 and 25.3 ps, and 12.8 ps at slow 5 ns
*     after the start (the lane bench stopped at its forwarded-clock check at tt).
*   - xi1 2u / 4u, P:N = 2: its threshold lies 3 to 18 mV above vdd / 2 over the crossings of 1.14 / 1.26 V,
*     -20 / 105 C and tt, ss, ff (a DC run of the inverter with input tied to output, scratch); with the
*     driver's own P:N, that puts ck's duty within 1 % of the sine's 50 % at every corner (below). P:N
*     1.75 (2u / 3.5u) gave ck 0.3 to 1.4 % more than the pad in bench fcrx, P:N 1.5 (2u / 3u) 1.6 to 2.8 %.
*   - xo1 2u / 4u (ng=2): drives the lanes' deskew inputs on ckin (the level above's wire); xo2 2u / 4u
*     drives the dummy that vupe_fcrx puts on ckb.
* Measured (clkrx.sp, 0.48 V amplitude): the pad rising through its mean to ck rising through vdd / 2
*   86 / 123 / 49 ps at tt / slow / fast (148 ps at ss, 1.14 V, -20 C); ck's duty 49.6 / 50.3 / 48.9 %
*   (50.2 % at ss, -20 C); the receiver's own supply 105 / 95 / 123 uA (94 uA at ss, -20 C). A DC offset
*   of the sine (+-50 mV) changes nothing (the coupling). At 0.2 V amplitude ck's duty is 48.7 % at ss,
*   -20 C (268 ps); at 0.1 V amplitude (rhigh 1u x 9u) 33 to 44 %: xi1's threshold, above vref, takes a
*   share of a small swing.
* In the slice's path (bench fcrx: vupe_txdrv from kit inverters on an exact 50 % clock, channel_15mm,
*   vupe_fcrx, ck into a vupe_rx; signoff sim, 2026-12-23): ck swings rail to rail in 20 of 20 periods at
*   tt, slow and fast and at every crossing of 1.14 / 1.26 V and -20 / 105 C with tt, ss and ff devices;
*   ck's duty 50.4 to 51.4 % over those 15 runs (the pad crosses its own mean at 50.5 to 51.0 % of the
*   period, scratch), cke's 50.3 to 52.3 % (the deskew line at code 32 adds the rest). Before, with the
*   self-biased amplifier: ck 49.3 / 51.5 / 51.4 % and cke 50.3 / 52.6 / 51.8 % at slow / tt / fast, and no
*   clock at ss, 1.14 V, -20 C (the failure note "Receive side at ss, 1.14 V, -20 C").
* Loads presented: in about 75 fF through xcc onto g; vref only xrb (no DC current).
* Ports: in (clock from the pad), vref (mid-supply reference, the coupling's DC level), ck ckb
*   (full-swing clock out; ckb follows ck by an inverter's delay and drives the dummy that vupe_fcrx gives
*   it), vdd vss.
.subckt vupe_clkrx in vref ck ckb vdd vss
xcc g in cap_cmim w=7u l=7u
xrb g vref vss rhigh w=1u l=3.5u
xi1n x g vss vss sg13_lv_nmos w=2u l=0.13u
xi1p x g vdd vdd sg13_lv_pmos w=4u l=0.13u
xo1n ck x vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xo1p ck x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xo2n ckb ck vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xo2p ckb ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* estimated wiring (floorplan in the header): the kit's cparasitic equation (c * cap_cpara) as plain
* capacitors, since signoff's cell reader does not take the cparasitic subcircuit inside a cell
cwg g vss c={2.0f*cap_cpara}
cwx x vss c={1.4f*cap_cpara}
.ends vupe_clkrx
