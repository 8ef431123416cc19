* vupe_pad: pad and ESD at one end of the die-to-die trace
* Function: the load that the pad, its ESD clamps and its landing add to the lane's pad net, built
*   from kit elements only (the kit's bondpad model is empty), 150 fF in all at the typical corner.
* Operation: passive. In normal operation both diodes are reverse biased (pad between vss and vdd)
*   and act as junction capacitance; an ESD strike above vdd or below vss is clamped by them
*   into the supply rails (the rail clamp is outside this slice).
* Topology:
*   xdp diodevdd_2kv: pad-to-vdd ESD diode (conducts when pad rises above vdd).
*   xdn diodevss_2kv: vss-to-pad ESD diode (conducts when pad falls below vss).
*   xcp cap_cmim pad to vss: stands for the bond pad's plate and landing capacitance, which the
*     kit's empty bondpad model does not give.
* Sizes:
*   xdp, xdn: the kit's 2 kV HBM diodes, one each; together 51.8 fF at tt, 1 GHz, pad at vdd/2
*     (54.3 fF slow, 49.8 fF fast; ac run of the pair alone in the tt/slow/fast models).
*   xcp w=8.3u l=8.35u: 69.3 um^2 of MIM, about 105 fF at tt, so the total is about 157 fF at tt
*     (target 150..165 fF, the bench `pad`: Im(Y)/omega at 1 GHz, pad at vdd/2).
*     The MIM moves about +-10 % with the cap corners (wcs/bcs), the diodes about +-4 %: the bench
*     gave 157.1 fF tt, 170.1 fF slow, 144.7 fF fast (the locked row holds tt only).
* Ports: pad (the pad net: driver output on the TX die, receiver input on the RX die), vdd, vss.
.subckt vupe_pad pad vdd vss
xdp vdd pad vss diodevdd_2kv
xdn vdd pad vss diodevss_2kv
xcp pad vss cap_cmim w=8.3u l=8.35u
.ends vupe_pad
