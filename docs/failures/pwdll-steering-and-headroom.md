# pwdll: the static error was the pump's steering order; wider NMOS sources give the up source its headroom

Tried (2026-12-21, scratch decks of vupe_pwdll alone, not committed: ck/ckb from kit inv_8, 200 ns from
the fast end as in the pwgen bench's lock run, one ngspice process each; line = r1 rising to r9 rising in
the last cycle, static error = line / 1000 ps - 1):

| step | change | fast | slow |
|---|---|---|---|
| recorded loop (runs/pwgen-dll-20261220) | cells N 3u / P 12u sources | vbn 592.5 mV, +2.7 % | vbn 863.1 mV, up 262 ps / dn 163 ps, +8.7 % |
| w2 | cells and vbp mirror N 6u / P 24u | vbn 484 mV, -0.5 % | vbn 619 mV, up 241 / dn 164 ps, +6.6 % |
| w3 | w2, up switch to vbn driven one inverter after its dump switch (xmnrq2/xmprq2) | -1.7 % | up 183 / dn 213 ps, -3.7 % |
| w4 | w3, sink NMOS 4.6u (from 4u) | +0.4 % | +1.2 %, vdum 26 mV under vbn |
| w5 | w3, NMOS steering switches 2u | -2.2 % | -2.8 % |
| w6 | w3, PMOS steering switches 1u | -1.4 % | -1.5 % |
| w7 / w8 | w6, sink 4.2u / 4.35u | -0.8 / -0.1 % | -0.1 / +0.8 % |
| w10 (taken, with sink 4.3u) | w6, sink 4.3u, PMOS sources back to 12u (note pwgen-wide-pmos-source.md) | vbn 490 mV, -1.05 % | vbn 691 mV, +0.3 %, lock 157 ns |

Seen: with the pump as recorded, at vbn = 0.863 V the up source's DC current was 34.4 uA against the
sink's 36.0 uA (a DC sweep of the pump alone), which explains 4 %, not a 100 ps longer up pulse. The
steering did: the up side's switch to vbn (gate qbr) turned on before and off before its dump switch
(gate qr = not qbr), the down side's (gate qf = not qbf) after its dump switch (gate qbf): make before
break at one end, break before make at the other, opposite on the two sides, so that the up side lost
and the down side gained about one inverter delay of current at each pulse. The five-transistor
follower was not the cause (its DC offset is 1 to 10 mV inside 0.45 to 0.75 V at every corner, the
pump's own imbalance flowing into its output); with the recorded 3u sources vbn at slow (0.86 V) lay
above that range.

Fix taken: both sides switch their dump path one inverter before their vbn path (the up side's vbn
switch on qbr2 = not qr), PMOS steering switches 1u, sink 4.3u; the cells' NMOS sources 6u (vbn at
slow 0.69 V: 0.45 V under vdd for the up source, inside the follower's range). What is left: the
error still moves with the corner by about 1.4 % (fast to slow), set by the residual steering charge.
