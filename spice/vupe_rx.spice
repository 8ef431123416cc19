* vupe_rx: one receive data lane of the Vupe slice (a level, .included by benches, never a listed cell)
* Function: pad -> two StrongARM slicers against a mid-supply reference; the even slicer samples on
*   cke's rising edge, the odd one on cko's rising edge (cko = not cke); the forwarded clock ckin
*   reaches them through this lane's deskew line (code k0..k5).
* Topology: xpad vupe_pad, xref vupe_refdiv (vref), xdsk vupe_deskew, xse/xso vupe_slicer.
* Wire loads (estimated, cparasitic): rxin 10 fF (pad to both slicers' inputs, about 80 um of Metal3),
*   vref 8 fF (divider to both slicers), cke/cko 4 fF each (deskew to each slicer's clock pin, about
*   40 um of Metal2), ckin 10 fF (from the forwarded-clock receiver across the lane).
* Ports: pad (from the package trace), ckin (restored forwarded clock), k0..k5 (deskew code, k5 MSB),
*   te0..te4 / to0..to4 (trim codes of the even and odd slicers, t4 MSB), qe qo (decisions), vdd vss
.subckt vupe_rx pad ckin k0 k1 k2 k3 k4 k5 te0 te1 te2 te3 te4 to0 to1 to2 to3 to4 qe qo vdd vss
xpad pad vdd vss vupe_pad
xref vref vdd vss vupe_refdiv
xdsk ckin k0 k1 k2 k3 k4 k5 cke cko vdd vss vupe_deskew
xse pad vref cke te0 te1 te2 te3 te4 qe qeb vdd vss vupe_slicer
xso pad vref cko to0 to1 to2 to3 to4 qo qob vdd vss vupe_slicer
xcwrx pad vss cparasitic c=10f
xcwref vref vss cparasitic c=8f
xcwcke cke vss cparasitic c=4f
xcwcko cko vss cparasitic c=4f
xcwck ckin vss cparasitic c=10f
.ends vupe_rx
