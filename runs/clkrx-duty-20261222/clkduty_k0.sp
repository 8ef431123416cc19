vupe clkduty bench: duty of the forwarded clock node by node, exact 50 % clock at the clock lane's driver input
* Usage: copy to bench/clkduty_k0.sp, add a [[bench]] clkduty_k0 (README), then
*   taskset -c 3 signoff sim signoff/vupe.toml clkduty_k0 --corner tt --out build/NAME   (also slow, fast)
* Purpose: the forwarded-clock path of the lane, vupe_txdrv -> vupe_pad -> channel_15mm -> vupe_fcrx ->
*   vupe_rx's deskew line and slicers, driven by an exact 50 % 1 GHz clock, one chain per deskew code
*   (0), the lane's clock path alone, so that ckin carries one vupe_rx as in the lane. One deck a
*   code (clkduty_k0, _k32, _k63): with three chains in one deck the operating point did not converge at fast.
* Stimulus: a pulse source of 40 ps edges, period 1 ns, its high time trimmed in a first 4 ns run so that the
*   driver's input crosses vdd/2 500 ps apart (the kit buffer's rise/fall skew taken out, src_skew_ps), through a kit sg13g2_buf_4 (the source impedance) and 5 fF of wire (vupe_tx's estimate on
*   the driver's input) into vupe_txdrv; the pad network as vupe_tx has it (vupe_pad, 15 fF); the two
*   neighbour lines held low by vupe_txdrv with vupe_pad at both ends (as vupe/lane.py); the receiving
*   lane's pad held low by a vupe_txdrv (as the block runs' fclane deck); codes and trims from kit tie
*   cells, one a pin; qe/qo into kit flip-flops clocked by cke/cko (the deserialiser's first flops).
* Measured after 11 periods over 4 periods (slow's forwarded clock is steady from 7.5 ns, the deskew
*   line adds at most 2.2 ns): duty = mean(fall - rise) / mean(period) at each node's level; cke-cko spacing
*   the mean of cko's rising crossing after each of cke's; supply current the mean of vupe_fcrx's own supply.
*   Figures: dut_<node>_pct, ckeko_ps, i_fcrx_ua; nodes: drv (driver input, vdd/2), padv (pad at vref), padm
*   (pad at its own mean), oav / oam (the receiver's amplifier output oa at vdd/2 / at its own mean), ckin
*   (vdd/2), cke<code>, cko<code> (vdd/2); dut_cke<code>_e5_pct / _e75_pct: cke over 4 periods from its first
*   rising crossing after 5 ns / 7.5 ns (the lane's settling times at tt and fast / slow).

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/vupe_fcrx.spice
.include spice/vupe_rx.spice
.include bench/channel.spice
.param tper=1n tedge=40p tck0=200p

* ---- Sources ----
vddb vddb 0 {vdd}
vsrc sraw 0 pulse(0 {vdd} {tck0} {tedge} {tedge} {tper/2-tedge} {tper})
xtlo tlo vddb 0 sg13g2_tielo

* ---- Chain at deskew code 0 ----
vddc0 vddc0 0 {vdd}
vddl0 vddl0 0 {vdd}
xb0 drv0 sraw vddb 0 sg13g2_buf_4
xcwd0 drv0 0 cparasitic c=5f
xdrv0 drv0 padtx0 vddb 0 vupe_txdrv
xptx0 padtx0 vddb 0 vupe_pad
xcwp0 padtx0 0 cparasitic c=15f
xch0 padtx0 padrx0 a0tx a0rx b0tx b0rx 0 channel_15mm
xtna0 tna0 vddb 0 sg13g2_tielo
xnadrv0 tna0 a0tx vddb 0 vupe_txdrv
xnaptx0 a0tx vddb 0 vupe_pad
xnaprx0 a0rx vddb 0 vupe_pad
xtnb0 tnb0 vddb 0 sg13g2_tielo
xnbdrv0 tnb0 b0tx vddb 0 vupe_txdrv
xnbptx0 b0tx vddb 0 vupe_pad
xnbprx0 b0rx vddb 0 vupe_pad
xfc0 padrx0 ckin0 ckinb0 vddc0 0 vupe_fcrx
xtdq0 tdq0 vddb 0 sg13g2_tielo
xdq0 tdq0 dpad0 vddb 0 vupe_txdrv
xtcal0 cal0 vddl0 0 sg13g2_tielo
xtk00 k00 vddl0 0 sg13g2_tielo
xtk10 k10 vddl0 0 sg13g2_tielo
xtk20 k20 vddl0 0 sg13g2_tielo
xtk30 k30 vddl0 0 sg13g2_tielo
xtk40 k40 vddl0 0 sg13g2_tielo
xtk50 k50 vddl0 0 sg13g2_tielo
xtte00 te00 vddl0 0 sg13g2_tielo
xtte10 te10 vddl0 0 sg13g2_tielo
xtte20 te20 vddl0 0 sg13g2_tielo
xtte30 te30 vddl0 0 sg13g2_tielo
xtte40 te40 vddl0 0 sg13g2_tiehi
xtto00 to00 vddl0 0 sg13g2_tielo
xtto10 to10 vddl0 0 sg13g2_tielo
xtto20 to20 vddl0 0 sg13g2_tielo
xtto30 to30 vddl0 0 sg13g2_tielo
xtto40 to40 vddl0 0 sg13g2_tiehi
xrx0 dpad0 ckin0 cal0 k00 k10 k20 k30 k40 k50 te00 te10 te20 te30 te40 to00 to10 to20 to30 to40 qe0 qo0 cke0 cko0 vddl0 0 vupe_rx
xthr0 thr0 vddb 0 sg13g2_tiehi
xqe0 qef0 cke0 qe0 thr0 vddb 0 sg13g2_dfrbpq_1
xqo0 qof0 cko0 qo0 thr0 vddb 0 sg13g2_dfrbpq_1

* ---- Analysis ----
.options method=gear
.save v(vddb) v(drv0) v(padrx0) v(xfc0.vref) v(xfc0.xck.oa) v(ckin0) v(cke0) v(cko0) i(vddc0)
.control
* the source's high time trimmed so that the driver's input is at 50.0 %: a 4 ns run measures the kit buffer's
* rise/fall skew at drv (three periods), the source's high time is shortened by it, then the measured run
tran 2p 4.2n 0 5p
meas tran cvs avg v(vddb) from=1n to=4n
let cvh = 0.5 * cvs
meas tran cr1 when v(drv0)=$&cvh rise=1 td=1.1n
meas tran cf1 when v(drv0)=$&cvh fall=1 td=$&cr1
meas tran cr2 when v(drv0)=$&cvh rise=2 td=1.1n
meas tran cf2 when v(drv0)=$&cvh fall=2 td=$&cr1
meas tran cr3 when v(drv0)=$&cvh rise=3 td=1.1n
meas tran cf3 when v(drv0)=$&cvh fall=3 td=$&cr1
let skew = ((cf1 - cr1) + (cf2 - cr2) + (cf3 - cr3)) / 3 - 500p
let hnew = 460p - skew
let skew_ps = 1e12 * skew
echo "src_skew_ps = $&skew_ps"
alter @vsrc[pulse] = [ 0 $&cvs 200p 40p 40p $&hnew 1n ]
tran 2p 16.3n 0 5p
let t0 = 11n
meas tran vsup avg v(vddb) from=1n to=11n
let vh = 0.5 * vsup
meas tran drv_r1 when v(drv0)=$&vh rise=1 td=$&t0
meas tran drv_r2 when v(drv0)=$&vh rise=2 td=$&t0
meas tran drv_r3 when v(drv0)=$&vh rise=3 td=$&t0
meas tran drv_r4 when v(drv0)=$&vh rise=4 td=$&t0
meas tran drv_r5 when v(drv0)=$&vh rise=5 td=$&t0
let drv_t1 = drv_r1
meas tran drv_f1 when v(drv0)=$&vh fall=1 td=$&drv_t1
meas tran drv_f2 when v(drv0)=$&vh fall=2 td=$&drv_t1
meas tran drv_f3 when v(drv0)=$&vh fall=3 td=$&drv_t1
meas tran drv_f4 when v(drv0)=$&vh fall=4 td=$&drv_t1
let dut_drv_pct = 100 * ((drv_f1 - drv_r1) + (drv_f2 - drv_r2) + (drv_f3 - drv_r3) + (drv_f4 - drv_r4)) / (drv_r5 - drv_r1)
echo "dut_drv_pct = $&dut_drv_pct"
meas tran padv_r1 when v(padrx0)=v(xfc0.vref) rise=1 td=$&t0
meas tran padv_r2 when v(padrx0)=v(xfc0.vref) rise=2 td=$&t0
meas tran padv_r3 when v(padrx0)=v(xfc0.vref) rise=3 td=$&t0
meas tran padv_r4 when v(padrx0)=v(xfc0.vref) rise=4 td=$&t0
meas tran padv_r5 when v(padrx0)=v(xfc0.vref) rise=5 td=$&t0
let padv_t1 = padv_r1
meas tran padv_f1 when v(padrx0)=v(xfc0.vref) fall=1 td=$&padv_t1
meas tran padv_f2 when v(padrx0)=v(xfc0.vref) fall=2 td=$&padv_t1
meas tran padv_f3 when v(padrx0)=v(xfc0.vref) fall=3 td=$&padv_t1
meas tran padv_f4 when v(padrx0)=v(xfc0.vref) fall=4 td=$&padv_t1
let dut_padv_pct = 100 * ((padv_f1 - padv_r1) + (padv_f2 - padv_r2) + (padv_f3 - padv_r3) + (padv_f4 - padv_r4)) / (padv_r5 - padv_r1)
echo "dut_padv_pct = $&dut_padv_pct"
meas tran padavg avg v(padrx0) from=$&t0 to=15n
meas tran vrefavg avg v(xfc0.vref) from=$&t0 to=15n
meas tran padmax max v(padrx0) from=$&t0 to=15n
meas tran padmin min v(padrx0) from=$&t0 to=15n
let padmean_mv = 1000 * padavg
let vref_mv = 1000 * vrefavg
let padpp_mv = 1000 * (padmax - padmin)
echo "padmean_mv = $&padmean_mv"
echo "vref_mv = $&vref_mv"
echo "padpp_mv = $&padpp_mv"
meas tran padm_r1 when v(padrx0)=$&padavg rise=1 td=$&t0
meas tran padm_r2 when v(padrx0)=$&padavg rise=2 td=$&t0
meas tran padm_r3 when v(padrx0)=$&padavg rise=3 td=$&t0
meas tran padm_r4 when v(padrx0)=$&padavg rise=4 td=$&t0
meas tran padm_r5 when v(padrx0)=$&padavg rise=5 td=$&t0
let padm_t1 = padm_r1
meas tran padm_f1 when v(padrx0)=$&padavg fall=1 td=$&padm_t1
meas tran padm_f2 when v(padrx0)=$&padavg fall=2 td=$&padm_t1
meas tran padm_f3 when v(padrx0)=$&padavg fall=3 td=$&padm_t1
meas tran padm_f4 when v(padrx0)=$&padavg fall=4 td=$&padm_t1
let dut_padm_pct = 100 * ((padm_f1 - padm_r1) + (padm_f2 - padm_r2) + (padm_f3 - padm_r3) + (padm_f4 - padm_r4)) / (padm_r5 - padm_r1)
echo "dut_padm_pct = $&dut_padm_pct"
meas tran oav_r1 when v(xfc0.xck.oa)=$&vh rise=1 td=$&t0
meas tran oav_r2 when v(xfc0.xck.oa)=$&vh rise=2 td=$&t0
meas tran oav_r3 when v(xfc0.xck.oa)=$&vh rise=3 td=$&t0
meas tran oav_r4 when v(xfc0.xck.oa)=$&vh rise=4 td=$&t0
meas tran oav_r5 when v(xfc0.xck.oa)=$&vh rise=5 td=$&t0
let oav_t1 = oav_r1
meas tran oav_f1 when v(xfc0.xck.oa)=$&vh fall=1 td=$&oav_t1
meas tran oav_f2 when v(xfc0.xck.oa)=$&vh fall=2 td=$&oav_t1
meas tran oav_f3 when v(xfc0.xck.oa)=$&vh fall=3 td=$&oav_t1
meas tran oav_f4 when v(xfc0.xck.oa)=$&vh fall=4 td=$&oav_t1
let dut_oav_pct = 100 * ((oav_f1 - oav_r1) + (oav_f2 - oav_r2) + (oav_f3 - oav_r3) + (oav_f4 - oav_r4)) / (oav_r5 - oav_r1)
echo "dut_oav_pct = $&dut_oav_pct"
meas tran oaavg avg v(xfc0.xck.oa) from=$&t0 to=15n
meas tran oamax max v(xfc0.xck.oa) from=$&t0 to=15n
meas tran oamin min v(xfc0.xck.oa) from=$&t0 to=15n
let oamean_mv = 1000 * oaavg
let oapp_mv = 1000 * (oamax - oamin)
echo "oamean_mv = $&oamean_mv"
echo "oapp_mv = $&oapp_mv"
meas tran oam_r1 when v(xfc0.xck.oa)=$&oaavg rise=1 td=$&t0
meas tran oam_r2 when v(xfc0.xck.oa)=$&oaavg rise=2 td=$&t0
meas tran oam_r3 when v(xfc0.xck.oa)=$&oaavg rise=3 td=$&t0
meas tran oam_r4 when v(xfc0.xck.oa)=$&oaavg rise=4 td=$&t0
meas tran oam_r5 when v(xfc0.xck.oa)=$&oaavg rise=5 td=$&t0
let oam_t1 = oam_r1
meas tran oam_f1 when v(xfc0.xck.oa)=$&oaavg fall=1 td=$&oam_t1
meas tran oam_f2 when v(xfc0.xck.oa)=$&oaavg fall=2 td=$&oam_t1
meas tran oam_f3 when v(xfc0.xck.oa)=$&oaavg fall=3 td=$&oam_t1
meas tran oam_f4 when v(xfc0.xck.oa)=$&oaavg fall=4 td=$&oam_t1
let dut_oam_pct = 100 * ((oam_f1 - oam_r1) + (oam_f2 - oam_r2) + (oam_f3 - oam_r3) + (oam_f4 - oam_r4)) / (oam_r5 - oam_r1)
echo "dut_oam_pct = $&dut_oam_pct"
meas tran ckin_r1 when v(ckin0)=$&vh rise=1 td=$&t0
meas tran ckin_r2 when v(ckin0)=$&vh rise=2 td=$&t0
meas tran ckin_r3 when v(ckin0)=$&vh rise=3 td=$&t0
meas tran ckin_r4 when v(ckin0)=$&vh rise=4 td=$&t0
meas tran ckin_r5 when v(ckin0)=$&vh rise=5 td=$&t0
let ckin_t1 = ckin_r1
meas tran ckin_f1 when v(ckin0)=$&vh fall=1 td=$&ckin_t1
meas tran ckin_f2 when v(ckin0)=$&vh fall=2 td=$&ckin_t1
meas tran ckin_f3 when v(ckin0)=$&vh fall=3 td=$&ckin_t1
meas tran ckin_f4 when v(ckin0)=$&vh fall=4 td=$&ckin_t1
let dut_ckin_pct = 100 * ((ckin_f1 - ckin_r1) + (ckin_f2 - ckin_r2) + (ckin_f3 - ckin_r3) + (ckin_f4 - ckin_r4)) / (ckin_r5 - ckin_r1)
echo "dut_ckin_pct = $&dut_ckin_pct"
meas tran cke0_r1 when v(cke0)=$&vh rise=1 td=$&t0
meas tran cke0_r2 when v(cke0)=$&vh rise=2 td=$&t0
meas tran cke0_r3 when v(cke0)=$&vh rise=3 td=$&t0
meas tran cke0_r4 when v(cke0)=$&vh rise=4 td=$&t0
meas tran cke0_r5 when v(cke0)=$&vh rise=5 td=$&t0
let cke0_t1 = cke0_r1
meas tran cke0_f1 when v(cke0)=$&vh fall=1 td=$&cke0_t1
meas tran cke0_f2 when v(cke0)=$&vh fall=2 td=$&cke0_t1
meas tran cke0_f3 when v(cke0)=$&vh fall=3 td=$&cke0_t1
meas tran cke0_f4 when v(cke0)=$&vh fall=4 td=$&cke0_t1
let dut_cke0_pct = 100 * ((cke0_f1 - cke0_r1) + (cke0_f2 - cke0_r2) + (cke0_f3 - cke0_r3) + (cke0_f4 - cke0_r4)) / (cke0_r5 - cke0_r1)
echo "dut_cke0_pct = $&dut_cke0_pct"
meas tran cko0_r1 when v(cko0)=$&vh rise=1 td=$&t0
meas tran cko0_r2 when v(cko0)=$&vh rise=2 td=$&t0
meas tran cko0_r3 when v(cko0)=$&vh rise=3 td=$&t0
meas tran cko0_r4 when v(cko0)=$&vh rise=4 td=$&t0
meas tran cko0_r5 when v(cko0)=$&vh rise=5 td=$&t0
let cko0_t1 = cko0_r1
meas tran cko0_f1 when v(cko0)=$&vh fall=1 td=$&cko0_t1
meas tran cko0_f2 when v(cko0)=$&vh fall=2 td=$&cko0_t1
meas tran cko0_f3 when v(cko0)=$&vh fall=3 td=$&cko0_t1
meas tran cko0_f4 when v(cko0)=$&vh fall=4 td=$&cko0_t1
let dut_cko0_pct = 100 * ((cko0_f1 - cko0_r1) + (cko0_f2 - cko0_r2) + (cko0_f3 - cko0_r3) + (cko0_f4 - cko0_r4)) / (cko0_r5 - cko0_r1)
echo "dut_cko0_pct = $&dut_cko0_pct"
meas tran sp0_o1 when v(cko0)=$&vh rise=1 td=$&cke0_r1
meas tran sp0_o2 when v(cko0)=$&vh rise=1 td=$&cke0_r2
meas tran sp0_o3 when v(cko0)=$&vh rise=1 td=$&cke0_r3
meas tran sp0_o4 when v(cko0)=$&vh rise=1 td=$&cke0_r4
let ckeko0_ps = 1e12 * ((sp0_o1 - cke0_r1) + (sp0_o2 - cke0_r2) + (sp0_o3 - cke0_r3) + (sp0_o4 - cke0_r4)) / 4
echo "ckeko0_ps = $&ckeko0_ps"
meas tran iavg0 avg i(vddc0) from=$&t0 to=15n
let i_fcrx0_ua = -1e6 * iavg0
echo "i_fcrx0_ua = $&i_fcrx0_ua"
meas tran e50_r1 when v(cke0)=$&vh rise=1 td=5n
meas tran e50_r2 when v(cke0)=$&vh rise=2 td=5n
meas tran e50_r3 when v(cke0)=$&vh rise=3 td=5n
meas tran e50_r4 when v(cke0)=$&vh rise=4 td=5n
meas tran e50_r5 when v(cke0)=$&vh rise=5 td=5n
meas tran e50_f1 when v(cke0)=$&vh fall=1 td=$&e50_r1
meas tran e50_f2 when v(cke0)=$&vh fall=2 td=$&e50_r1
meas tran e50_f3 when v(cke0)=$&vh fall=3 td=$&e50_r1
meas tran e50_f4 when v(cke0)=$&vh fall=4 td=$&e50_r1
let dut_cke0_e5_pct = 100 * ((e50_f1 - e50_r1) + (e50_f2 - e50_r2) + (e50_f3 - e50_r3) + (e50_f4 - e50_r4)) / (e50_r5 - e50_r1)
echo "dut_cke0_e5_pct = $&dut_cke0_e5_pct"
meas tran e750_r1 when v(cke0)=$&vh rise=1 td=7.5n
meas tran e750_r2 when v(cke0)=$&vh rise=2 td=7.5n
meas tran e750_r3 when v(cke0)=$&vh rise=3 td=7.5n
meas tran e750_r4 when v(cke0)=$&vh rise=4 td=7.5n
meas tran e750_r5 when v(cke0)=$&vh rise=5 td=7.5n
meas tran e750_f1 when v(cke0)=$&vh fall=1 td=$&e750_r1
meas tran e750_f2 when v(cke0)=$&vh fall=2 td=$&e750_r1
meas tran e750_f3 when v(cke0)=$&vh fall=3 td=$&e750_r1
meas tran e750_f4 when v(cke0)=$&vh fall=4 td=$&e750_r1
let dut_cke0_e75_pct = 100 * ((e750_f1 - e750_r1) + (e750_f2 - e750_r2) + (e750_f3 - e750_r3) + (e750_f4 - e750_r4)) / (e750_r5 - e750_r1)
echo "dut_cke0_e75_pct = $&dut_cke0_e75_pct"
rusage totiter traniter tranpoints
.endc
.end
