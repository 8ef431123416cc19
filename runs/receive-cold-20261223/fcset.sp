scratch: the forwarded clock's start, ck's rising edge phase after the clock lane starts (bench fcrx's circuit)
* ck's rising crossings of vdd / 2 at the periods that start at 4, 5, 6, 8 and 25 ns, each less the last one:
* ph4_ps .. ph8_ps (how far the edge still has to move).
.param tper = 1n tedge = 40p tck0 = 200p
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/vupe_fcrx.spice
.include spice/vupe_rx.spice
.include bench/channel.spice
vdd vdd 0 {vdd}
vck cks 0 pulse(0 {vdd} {tck0} {tedge} {tedge} {tper/2 - tedge} {tper})
vmid mid 0 {vdd/2}
xck1 ckb1 cks vdd 0 sg13g2_inv_2
xck2 cktx ckb1 vdd 0 sg13g2_inv_8
xdrv cktx padtx vdd 0 vupe_txdrv
xptx padtx vdd 0 vupe_pad
xch padtx padrx n1tx n1rx n2tx n2rx 0 channel_15mm
xtlo lo vdd 0 sg13g2_tielo
xn1d lo n1tx vdd 0 vupe_txdrv
xn1p n1tx vdd 0 vupe_pad
xn1r n1rx vdd 0 vupe_pad
xn2d lo n2tx vdd 0 vupe_txdrv
xn2p n2tx vdd 0 vupe_pad
xn2r n2rx vdd 0 vupe_pad
xfc padrx ck ckb vdd 0 vupe_fcrx
xthi hi vdd 0 sg13g2_tiehi
xrp mid padd 0 rppd w=5u l=0.7u
xrx padd ck lo lo lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi qe qo cke cko vdd 0 vupe_rx
.control
tran 2p 26.2n 0 10p
let vh = v(vdd)[0] / 2
meas tran e4 when v(ck)=$&vh rise=1 td=4n
meas tran e5 when v(ck)=$&vh rise=1 td=5n
meas tran e6 when v(ck)=$&vh rise=1 td=6n
meas tran e8 when v(ck)=$&vh rise=1 td=8n
meas tran e25 when v(ck)=$&vh rise=1 td=25n
let ph4_ps = (e4 - 4n - (e25 - 25n)) * 1e12
let ph5_ps = (e5 - 5n - (e25 - 25n)) * 1e12
let ph6_ps = (e6 - 6n - (e25 - 25n)) * 1e12
let ph8_ps = (e8 - 8n - (e25 - 25n)) * 1e12
echo "ph4_ps = $&ph4_ps"
echo "ph5_ps = $&ph5_ps"
echo "ph6_ps = $&ph6_ps"
echo "ph8_ps = $&ph8_ps"
.endc
.end
