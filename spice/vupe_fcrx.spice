* vupe_fcrx: the forwarded-clock receiver lane (a level, .included by benches, never a listed cell)
* Function: pad -> clock receiver (its swing AC-coupled onto a mid-supply reference) -> full-swing ck, ckb.
* Topology: xpad vupe_pad, xref vupe_refdiv (its own vref, so clock kickback stays off the data lanes'),
*   xck vupe_clkrx; xdbn/xdbp: a dummy inverter on ckb (N 2u / P 4u, ng=2, the size of the deskew line's
*   input inverter that ck drives), the load ckb drives, as ck drives the lanes' deskew inputs.
* Wire loads (estimated, cparasitic, Metal3 at 0.18 fF/um, the kit's OpenROAD platform's setRC.tcl):
*   pad 10 fF (about 55 um), vref 5 fF (about 28 um), ckb 10 fF (the same as ck's run to the lanes'
*   deskew lines, which the lane level carries on its ckin pin).
* Ports: pad (from the package trace), ck ckb (restored 1 GHz clock), vdd vss
.subckt vupe_fcrx pad ck ckb vdd vss
xpad pad vdd vss vupe_pad
xref vref vdd vss vupe_refdiv
xck pad vref ck ckb vdd vss vupe_clkrx
xdbn ckbd ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xdbp ckbd ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xcwpad pad vss cparasitic c=10f
xcwref vref vss cparasitic c=5f
xcwckb ckb vss cparasitic c=10f
.ends vupe_fcrx
