* vupe_fcrx: the forwarded-clock receiver lane (a level, .included by benches, never a listed cell)
* Function: pad -> clock receiver against a mid-supply reference -> full-swing ck, ckb.
* Topology: xpad vupe_pad, xref vupe_refdiv (its own vref, so clock kickback stays off the data lanes'),
*   xck vupe_clkrx.
* Wire loads (estimated, cparasitic): pad 10 fF, vref 5 fF.
* Ports: pad (from the package trace), ck ckb (restored 1 GHz clock), vdd vss
.subckt vupe_fcrx pad ck ckb vdd vss
xpad pad vdd vss vupe_pad
xref vref vdd vss vupe_refdiv
xck pad vref ck ckb vdd vss vupe_clkrx
xcwpad pad vss cparasitic c=10f
xcwref vref vss cparasitic c=5f
.ends vupe_fcrx
