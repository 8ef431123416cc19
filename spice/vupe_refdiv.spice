* vupe_refdiv: mid-supply reference for the receiver's slicers (and the clock receiver)
* Function: vref = vdd/2 from two equal kit resistors, held against slicer kickback by kit MIM decoupling.
* Operation: static divider; the two rhigh resistors in series from vdd to vss set vref = vdd/2 at DC
*   (their absolute value moves with the corner, their ratio does not). Above about 3 MHz (the pole of
*   8 kohm and 7.8 pF is at 2.6 MHz) vref is held by the MIM capacitors: each StrongARM slicer on
*   vref couples a charge packet through its input pair's gate capacitance when it resets and when
*   it evaluates; the capacitors absorb it, and the divider's 8 kohm returns vref with a time
*   constant of about 60 ns.
* Topology:
*   xrt (vdd to vref), xrb (vref to vss): rhigh pair, the divider.
*   xc1 .. xc4 (vref to vss): cap_cmim decoupling, four 36u x 36u plates.
*   cwvref: estimated wiring of vref inside the cell, written as the kit's parasitic-capacitance
*     model is (a capacitor times the corner's cap_cpara), since signoff's cell reader does not take
*     the kit's cparasitic subcircuit inside a cell: the four plates in a 2 x 2 block about 75 um on
*     a side, the two resistors beside it, and vref's strap over the plates and to the divider's
*     middle, about 80 um of Metal3 at 0.183 fF/um (the kit's OpenROAD platform's setRC.tcl): 15 fF.
* Runs (scratch ngspice decks of this netlist, 2026-12-20, corners as signoff's headers): an
*   operating point and a 1 kHz ac run (a lone rhigh w=2u l=22.5u with vdd/2 across it, a lone
*   plate at 0.6 V), and a 200 ns transient with capacitive kickers on vref from ideal 1 GHz
*   full-swing pulse sources (not slicers), ripple peak to peak over its last 10 ns.
* Sizes:
*   xrt, xrb rhigh w=2u l=22.5u: 16.1 kohm each at tt, 16.7 kohm slow, 13.4 kohm fast (1.26 V, bcs:
*     17 % below tt), so the static current is 37.3 uA at tt, 34.2 uA slow, 47.1 uA fast; output
*     resistance R/2: 8.0 kohm tt, 8.3 kohm slow, 6.7 kohm fast (1 kHz). w=2u (not the 0.5u
*     minimum) for matching: the ratio error, not the absolute value, moves vref, and the slicer trim
*     takes the rest.
*   xc1 .. xc4 cap_cmim 36u x 36u: 1.95 pF each at tt, 2.14 slow, 1.76 fast (+10 / -10 %), 7.8 pF
*     in all at tt. Reason: a slicer whose input pair couples Cc to ref (an estimate: xminn's
*     16u x 0.13u gate, 10..20 fF) and whose internal nodes swing by up to vdd injects up to
*     Cc * vdd = 24 fC a clock edge; 24 fC / 7.8 pF = 3 mV, and the kicks of reset and evaluate
*     are of opposite sign, so vref holds within a few mV. Kicker run: 40 fF on one phase gave
*     6.2 mV pp at tt (5.4 slow, 7.2 fast); 20 fF on ck plus 20 fF on ckb cancelled to under
*     0.1 mV. The even and odd slicers kick at alternate clock edges (cke, cko), 500 ps apart,
*     which the divider's time constant (8 kohm x 7.8 pF = 62 ns) does not follow: the
*     decoupling, not the divider, sets the ripple.
* Ports: vref (out, vdd/2, 8 kohm source, 7.8 pF to vss; loads: ref inputs of two slicers and the
*   forwarded-clock receiver's vref input, gates only), vdd, vss.
.subckt vupe_refdiv vref vdd vss
xrt vdd vref vss rhigh w=2u l=22.5u
xrb vref vss vss rhigh w=2u l=22.5u
xc1 vref vss cap_cmim w=36u l=36u
xc2 vref vss cap_cmim w=36u l=36u
xc3 vref vss cap_cmim w=36u l=36u
xc4 vref vss cap_cmim w=36u l=36u
* estimated wiring (the header's floorplan): the kit's cparasitic equation (c * cap_cpara) as a plain
* capacitor, since signoff's cell reader does not take the cparasitic subcircuit inside a cell
cwvref vref vss c={15f*cap_cpara}
.ends vupe_refdiv
