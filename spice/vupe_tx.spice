* vupe_tx: one transmit lane of the Vupe slice (a level, .included by benches, never a listed cell)
* Function: d0/d1 (1 Gb/s each) -> 2:1 serialiser -> pulse-width pre-emphasis -> source-terminated
*   driver -> pad. The forwarded-clock transmitter is this level with d0 tied high and d1 low (1010).
* Topology: xmux vupe_txmux (retimed on ck/ckb), xpw vupe_pwgen (code pw0..pw3, its delay cells biased
*   by vbn/vbp), xdrv vupe_txdrv, xpad vupe_pad at the driver's output. vbn/vbp come from the slice's one
*   vupe_pwdll (on the transmit clock ck/ckb), which biases the vupe_tx of every lane and of the
*   forwarded clock; the level only passes them to its generator.
* Wire loads (estimated, cparasitic, at the kit's OpenROAD platform's layer capacitance, setRC.tcl:
*   Metal2 0.17 fF/um, Metal3 0.18, Metal5 0.086 at its minimum width): q/qb 5 fF each (about 30 um
*   of Metal2 between the mux and the pulse-width generator); out 5 fF (the same length to the
*   driver's pre-driver); pad 15 fF (the driver's output strap and the pad's redistribution, about
*   100 um of wide Metal5).
* Ports: d0 d1 (data in, even and odd bit), ck ckb (1 GHz half-rate clock), pw0..pw3 (code, pw3 MSB),
*   vbn vbp (delay-cell bias from vupe_pwdll), pad (to the package trace), vdd vss
.subckt vupe_tx d0 d1 ck ckb pw0 pw1 pw2 pw3 vbn vbp pad vdd vss
xmux d0 d1 ck ckb q qb vdd vss vupe_txmux
xpw q qb ck ckb pw0 pw1 pw2 pw3 vbn vbp out vdd vss vupe_pwgen
xdrv out pad vdd vss vupe_txdrv
xpad pad vdd vss vupe_pad
xcwq q vss cparasitic c=5f
xcwqb qb vss cparasitic c=5f
xcwout out vss cparasitic c=5f
xcwpad pad vss cparasitic c=15f
.ends vupe_tx
