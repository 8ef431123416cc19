* vupe_rx: one receive data lane of the Vupe slice (a level, .included by benches, never a listed cell)
* Function: pad -> input switch -> two StrongARM slicers against a mid-supply reference; the even slicer
*   samples on cke's rising edge, the odd one on cko's rising edge (cko = not cke); the forwarded clock
*   ckin reaches them through this lane's deskew line (code k0..k5). cal = 1 puts both slicers' inputs
*   on vref (pad open) for the offset calibration; cal = 0 in mission mode.
* Topology: xpad vupe_pad, xref vupe_refdiv (vref), xsw vupe_rxsw (pad -> rxin), xswr vupe_rxsw (vref ->
*   refs, cal tied low: the slicers' reference path), xdsk vupe_deskew, xse/xso vupe_slicer (in on rxin,
*   ref on refs).
* The reference path: each slicer's evaluation kicks its input pair's gates (the tail's edge through Cgs,
*   the falling drains through Cgd); where in sits behind vupe_rxsw and ref straight on the divider's 7.8 pF,
*   the kick stays on in alone and moves the threshold (+35 and +22 mV at trim code 16 under cal = 1 and 0
*   with the 24u input pair at tt, -20 C, the front end's deck; more than the trim's range). xswr, the same cell
*   as xsw, puts ref behind an equal switch (its gate A on, from vref; under cal = 1 xsw's gate B, of the
*   same size, puts rxin on vref), so that the kick meets equal impedances on both inputs: within
*   -1.6 .. +1.3 mV at code 16 in both modes at tt, slow, fast and ss, 1.14 V, -20 C (the front end's deck,
*   scratch runs of 2026-12-23; the failure note "Receive side at ss, 1.14 V, -20 C"). refs carries no DC
*   current, so it sits at vref.
* Wire loads (estimated, cparasitic, at the kit's OpenROAD platform's layer capacitance, setRC.tcl:
*   Metal2 0.17 fF/um, Metal3 0.18): pad 7 fF (pad to the switch, about 40 um of Metal3), rxin 9 fF
*   (switch to both slicers' inputs, about 50 um of Metal3), vref 8 fF (divider to both switches,
*   about 45 um of Metal3), refs 9 fF (the reference switch to both slicers' ref, run beside rxin),
*   cke/cko 7 fF each (deskew to each slicer's clock pin, about 40 um of Metal2), ckin 10 fF (from the
*   forwarded-clock receiver across the lane, about 55 um of Metal3).
* Next stage: qe and qo are taken by the deserialiser's first flops on the next rising edge of cke and
*   cko (the slicer holds q for one clock period; its header gives the window at each corner), so cke
*   and cko leave the level as ports too.
* Ports: pad (from the package trace), ckin (restored forwarded clock), cal (1 = calibrate), k0..k5
*   (deskew code, k5 MSB), te0..te4 / to0..to4 (trim codes of the even and odd slicers, t4 MSB), qe qo
*   (decisions), cke cko (the slicers' clocks, for the deserialiser), vdd vss
.subckt vupe_rx pad ckin cal k0 k1 k2 k3 k4 k5 te0 te1 te2 te3 te4 to0 to1 to2 to3 to4 qe qo cke cko vdd vss
xpad pad vdd vss vupe_pad
xref vref vdd vss vupe_refdiv
xsw pad vref cal rxin vdd vss vupe_rxsw
xswr vref vref vss refs vdd vss vupe_rxsw
xdsk ckin k0 k1 k2 k3 k4 k5 cke cko vdd vss vupe_deskew
xse rxin refs cke te0 te1 te2 te3 te4 qe qeb vdd vss vupe_slicer
xso rxin refs cko to0 to1 to2 to3 to4 qo qob vdd vss vupe_slicer
xcwpad pad vss cparasitic c=7f
xcwrx rxin vss cparasitic c=9f
xcwref vref vss cparasitic c=8f
xcwrefs refs vss cparasitic c=9f
xcwcke cke vss cparasitic c=7f
xcwcko cko vss cparasitic c=7f
xcwck ckin vss cparasitic c=10f
.ends vupe_rx
