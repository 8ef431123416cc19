* vupe_refdiv: mid-supply reference for the receiver's slicers (and the clock receiver)
* Function: vref = vdd/2 from two equal kit resistors, held against slicer kickback by kit MIM decoupling.
* Operation: static divider; the two rhigh resistors in series from vdd to vss set vref = vdd/2 at DC
*   (their absolute value moves with the corner, their ratio does not). Above about 1 MHz vref is held
*   by the MIM capacitors: each StrongARM slicer on vref couples a charge packet through its input
*   pair's gate capacitance when it resets and when it evaluates; the capacitors absorb it, and the
*   dividers' 8 kohm return vref with a time constant of about 60 ns.
* Topology:
*   xrt (vdd to vref), xrb (vref to vss): rhigh pair, the divider.
*   xc1 .. xc4 (vref to vss): cap_cmim decoupling, four 36u x 36u plates.
* Sizes:
*   xrt, xrb rhigh w=2u l=22.5u: about 16 kohm each at tt (run: 14.3 kohm at l=20u, scaled), so the
*     static current is 37 uA at tt, 34 uA slow, 47 uA fast (1.26 V, bcs: resistors about 17 % low);
*     output resistance R/2: 8.0 kohm tt, 8.3 kohm slow, 6.7 kohm fast (ac run at 1 kHz). w=2u (not the 0.5u minimum) for matching:
*     the ratio error, not the absolute value, moves vref, and the slicer trim takes the rest.
*   xc1 .. xc4 cap_cmim 36u x 36u: 1.95 pF each at tt, 7.8 pF in all (-10/+10 % bcs/wcs). Reason:
*     a slicer whose input pair couples Cc = 10..20 fF to ref and whose internal nodes swing by up to
*     vdd injects up to Cc * vdd = 24 fC a clock edge; 24 fC / 7.8 pF = 3 mV, and the kicks of reset
*     and evaluate are of opposite sign, so vref holds within a few mV. Run (capacitive kickers from
*     ideal 1 GHz full-swing sources, not slicers): 40 fF on one phase gave 6.3 mV pp at tt
*     (5.5 slow, 7.4 fast); 20 fF on ck plus 20 fF on ckb cancelled to under 0.1 mV. The even and odd slicers
*     kick at alternate clock edges (cke, cko), 500 ps apart, which the 60 ns time constant does not
*     follow: the decoupling, not the divider, sets the ripple.
* Ports: vref (out, vdd/2, 8 kohm source, 7.8 pF to vss; loads: ref inputs of two slicers and the
*   forwarded-clock receiver's vref input, gates only), vdd, vss.
.subckt vupe_refdiv vref vdd vss
xrt vdd vref vss rhigh w=2u l=22.5u
xrb vref vss vss rhigh w=2u l=22.5u
xc1 vref vss cap_cmim w=36u l=36u
xc2 vref vss cap_cmim w=36u l=36u
xc3 vref vss cap_cmim w=36u l=36u
xc4 vref vss cap_cmim w=36u l=36u
.ends vupe_refdiv
