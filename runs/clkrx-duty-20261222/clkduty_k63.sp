vupe clkduty bench: duty of the forwarded clock node by node, exact 50 % clock at the clock lane's driver input
* Usage: copy to bench/clkduty_k63.sp, add a [[bench]] clkduty_k63 (README), then
*   taskset -c 3 signoff sim signoff/vupe.toml clkduty_k63 --corner tt --out build/NAME   (also slow, fast)
* Purpose: the forwarded-clock path of the lane, vupe_txdrv -> vupe_pad -> channel_15mm -> vupe_fcrx ->
*   vupe_rx's deskew line and slicers, driven by an exact 50 % 1 GHz clock, one chain per deskew code
*   (63), the lane's clock path alone, so that ckin carries one vupe_rx as in the lane. One deck a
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

* ---- Chain at deskew code 63 ----
vddc63 vddc63 0 {vdd}
vddl63 vddl63 0 {vdd}
xb63 drv63 sraw vddb 0 sg13g2_buf_4
xcwd63 drv63 0 cparasitic c=5f
xdrv63 drv63 padtx63 vddb 0 vupe_txdrv
xptx63 padtx63 vddb 0 vupe_pad
xcwp63 padtx63 0 cparasitic c=15f
xch63 padtx63 padrx63 a63tx a63rx b63tx b63rx 0 channel_15mm
xtna63 tna63 vddb 0 sg13g2_tielo
xnadrv63 tna63 a63tx vddb 0 vupe_txdrv
xnaptx63 a63tx vddb 0 vupe_pad
xnaprx63 a63rx vddb 0 vupe_pad
xtnb63 tnb63 vddb 0 sg13g2_tielo
xnbdrv63 tnb63 b63tx vddb 0 vupe_txdrv
xnbptx63 b63tx vddb 0 vupe_pad
xnbprx63 b63rx vddb 0 vupe_pad
xfc63 padrx63 ckin63 ckinb63 vddc63 0 vupe_fcrx
xtdq63 tdq63 vddb 0 sg13g2_tielo
xdq63 tdq63 dpad63 vddb 0 vupe_txdrv
xtcal63 cal63 vddl63 0 sg13g2_tielo
xtk063 k063 vddl63 0 sg13g2_tiehi
xtk163 k163 vddl63 0 sg13g2_tiehi
xtk263 k263 vddl63 0 sg13g2_tiehi
xtk363 k363 vddl63 0 sg13g2_tiehi
xtk463 k463 vddl63 0 sg13g2_tiehi
xtk563 k563 vddl63 0 sg13g2_tiehi
xtte063 te063 vddl63 0 sg13g2_tielo
xtte163 te163 vddl63 0 sg13g2_tielo
xtte263 te263 vddl63 0 sg13g2_tielo
xtte363 te363 vddl63 0 sg13g2_tielo
xtte463 te463 vddl63 0 sg13g2_tiehi
xtto063 to063 vddl63 0 sg13g2_tielo
xtto163 to163 vddl63 0 sg13g2_tielo
xtto263 to263 vddl63 0 sg13g2_tielo
xtto363 to363 vddl63 0 sg13g2_tielo
xtto463 to463 vddl63 0 sg13g2_tiehi
xrx63 dpad63 ckin63 cal63 k063 k163 k263 k363 k463 k563 te063 te163 te263 te363 te463 to063 to163 to263 to363 to463 qe63 qo63 cke63 cko63 vddl63 0 vupe_rx
xthr63 thr63 vddb 0 sg13g2_tiehi
xqe63 qef63 cke63 qe63 thr63 vddb 0 sg13g2_dfrbpq_1
xqo63 qof63 cko63 qo63 thr63 vddb 0 sg13g2_dfrbpq_1

* ---- Analysis ----
.options method=gear
.save v(vddb) v(drv63) v(padrx63) v(xfc63.vref) v(xfc63.xck.oa) v(ckin63) v(cke63) v(cko63) i(vddc63)
.control
* the source's high time trimmed so that the driver's input is at 50.0 %: a 4 ns run measures the kit buffer's
* rise/fall skew at drv (three periods), the source's high time is shortened by it, then the measured run
tran 2p 4.2n 0 5p
meas tran cvs avg v(vddb) from=1n to=4n
let cvh = 0.5 * cvs
meas tran cr1 when v(drv63)=$&cvh rise=1 td=1.1n
meas tran cf1 when v(drv63)=$&cvh fall=1 td=$&cr1
meas tran cr2 when v(drv63)=$&cvh rise=2 td=1.1n
meas tran cf2 when v(drv63)=$&cvh fall=2 td=$&cr1
meas tran cr3 when v(drv63)=$&cvh rise=3 td=1.1n
meas tran cf3 when v(drv63)=$&cvh fall=3 td=$&cr1
let skew = ((cf1 - cr1) + (cf2 - cr2) + (cf3 - cr3)) / 3 - 500p
let hnew = 460p - skew
let skew_ps = 1e12 * skew
echo "src_skew_ps = $&skew_ps"
alter @vsrc[pulse] = [ 0 $&cvs 200p 40p 40p $&hnew 1n ]
tran 2p 16.3n 0 5p
let t0 = 11n
meas tran vsup avg v(vddb) from=1n to=11n
let vh = 0.5 * vsup
meas tran drv_r1 when v(drv63)=$&vh rise=1 td=$&t0
meas tran drv_r2 when v(drv63)=$&vh rise=2 td=$&t0
meas tran drv_r3 when v(drv63)=$&vh rise=3 td=$&t0
meas tran drv_r4 when v(drv63)=$&vh rise=4 td=$&t0
meas tran drv_r5 when v(drv63)=$&vh rise=5 td=$&t0
let drv_t1 = drv_r1
meas tran drv_f1 when v(drv63)=$&vh fall=1 td=$&drv_t1
meas tran drv_f2 when v(drv63)=$&vh fall=2 td=$&drv_t1
meas tran drv_f3 when v(drv63)=$&vh fall=3 td=$&drv_t1
meas tran drv_f4 when v(drv63)=$&vh fall=4 td=$&drv_t1
let dut_drv_pct = 100 * ((drv_f1 - drv_r1) + (drv_f2 - drv_r2) + (drv_f3 - drv_r3) + (drv_f4 - drv_r4)) / (drv_r5 - drv_r1)
echo "dut_drv_pct = $&dut_drv_pct"
meas tran padv_r1 when v(padrx63)=v(xfc63.vref) rise=1 td=$&t0
meas tran padv_r2 when v(padrx63)=v(xfc63.vref) rise=2 td=$&t0
meas tran padv_r3 when v(padrx63)=v(xfc63.vref) rise=3 td=$&t0
meas tran padv_r4 when v(padrx63)=v(xfc63.vref) rise=4 td=$&t0
meas tran padv_r5 when v(padrx63)=v(xfc63.vref) rise=5 td=$&t0
let padv_t1 = padv_r1
meas tran padv_f1 when v(padrx63)=v(xfc63.vref) fall=1 td=$&padv_t1
meas tran padv_f2 when v(padrx63)=v(xfc63.vref) fall=2 td=$&padv_t1
meas tran padv_f3 when v(padrx63)=v(xfc63.vref) fall=3 td=$&padv_t1
meas tran padv_f4 when v(padrx63)=v(xfc63.vref) fall=4 td=$&padv_t1
let dut_padv_pct = 100 * ((padv_f1 - padv_r1) + (padv_f2 - padv_r2) + (padv_f3 - padv_r3) + (padv_f4 - padv_r4)) / (padv_r5 - padv_r1)
echo "dut_padv_pct = $&dut_padv_pct"
meas tran padavg avg v(padrx63) from=$&t0 to=15n
meas tran vrefavg avg v(xfc63.vref) from=$&t0 to=15n
meas tran padmax max v(padrx63) from=$&t0 to=15n
meas tran padmin min v(padrx63) from=$&t0 to=15n
let padmean_mv = 1000 * padavg
let vref_mv = 1000 * vrefavg
let padpp_mv = 1000 * (padmax - padmin)
echo "padmean_mv = $&padmean_mv"
echo "vref_mv = $&vref_mv"
echo "padpp_mv = $&padpp_mv"
meas tran padm_r1 when v(padrx63)=$&padavg rise=1 td=$&t0
meas tran padm_r2 when v(padrx63)=$&padavg rise=2 td=$&t0
meas tran padm_r3 when v(padrx63)=$&padavg rise=3 td=$&t0
meas tran padm_r4 when v(padrx63)=$&padavg rise=4 td=$&t0
meas tran padm_r5 when v(padrx63)=$&padavg rise=5 td=$&t0
let padm_t1 = padm_r1
meas tran padm_f1 when v(padrx63)=$&padavg fall=1 td=$&padm_t1
meas tran padm_f2 when v(padrx63)=$&padavg fall=2 td=$&padm_t1
meas tran padm_f3 when v(padrx63)=$&padavg fall=3 td=$&padm_t1
meas tran padm_f4 when v(padrx63)=$&padavg fall=4 td=$&padm_t1
let dut_padm_pct = 100 * ((padm_f1 - padm_r1) + (padm_f2 - padm_r2) + (padm_f3 - padm_r3) + (padm_f4 - padm_r4)) / (padm_r5 - padm_r1)
echo "dut_padm_pct = $&dut_padm_pct"
meas tran oav_r1 when v(xfc63.xck.oa)=$&vh rise=1 td=$&t0
meas tran oav_r2 when v(xfc63.xck.oa)=$&vh rise=2 td=$&t0
meas tran oav_r3 when v(xfc63.xck.oa)=$&vh rise=3 td=$&t0
meas tran oav_r4 when v(xfc63.xck.oa)=$&vh rise=4 td=$&t0
meas tran oav_r5 when v(xfc63.xck.oa)=$&vh rise=5 td=$&t0
let oav_t1 = oav_r1
meas tran oav_f1 when v(xfc63.xck.oa)=$&vh fall=1 td=$&oav_t1
meas tran oav_f2 when v(xfc63.xck.oa)=$&vh fall=2 td=$&oav_t1
meas tran oav_f3 when v(xfc63.xck.oa)=$&vh fall=3 td=$&oav_t1
meas tran oav_f4 when v(xfc63.xck.oa)=$&vh fall=4 td=$&oav_t1
let dut_oav_pct = 100 * ((oav_f1 - oav_r1) + (oav_f2 - oav_r2) + (oav_f3 - oav_r3) + (oav_f4 - oav_r4)) / (oav_r5 - oav_r1)
echo "dut_oav_pct = $&dut_oav_pct"
meas tran oaavg avg v(xfc63.xck.oa) from=$&t0 to=15n
meas tran oamax max v(xfc63.xck.oa) from=$&t0 to=15n
meas tran oamin min v(xfc63.xck.oa) from=$&t0 to=15n
let oamean_mv = 1000 * oaavg
let oapp_mv = 1000 * (oamax - oamin)
echo "oamean_mv = $&oamean_mv"
echo "oapp_mv = $&oapp_mv"
meas tran oam_r1 when v(xfc63.xck.oa)=$&oaavg rise=1 td=$&t0
meas tran oam_r2 when v(xfc63.xck.oa)=$&oaavg rise=2 td=$&t0
meas tran oam_r3 when v(xfc63.xck.oa)=$&oaavg rise=3 td=$&t0
meas tran oam_r4 when v(xfc63.xck.oa)=$&oaavg rise=4 td=$&t0
meas tran oam_r5 when v(xfc63.xck.oa)=$&oaavg rise=5 td=$&t0
let oam_t1 = oam_r1
meas tran oam_f1 when v(xfc63.xck.oa)=$&oaavg fall=1 td=$&oam_t1
meas tran oam_f2 when v(xfc63.xck.oa)=$&oaavg fall=2 td=$&oam_t1
meas tran oam_f3 when v(xfc63.xck.oa)=$&oaavg fall=3 td=$&oam_t1
meas tran oam_f4 when v(xfc63.xck.oa)=$&oaavg fall=4 td=$&oam_t1
let dut_oam_pct = 100 * ((oam_f1 - oam_r1) + (oam_f2 - oam_r2) + (oam_f3 - oam_r3) + (oam_f4 - oam_r4)) / (oam_r5 - oam_r1)
echo "dut_oam_pct = $&dut_oam_pct"
meas tran ckin_r1 when v(ckin63)=$&vh rise=1 td=$&t0
meas tran ckin_r2 when v(ckin63)=$&vh rise=2 td=$&t0
meas tran ckin_r3 when v(ckin63)=$&vh rise=3 td=$&t0
meas tran ckin_r4 when v(ckin63)=$&vh rise=4 td=$&t0
meas tran ckin_r5 when v(ckin63)=$&vh rise=5 td=$&t0
let ckin_t1 = ckin_r1
meas tran ckin_f1 when v(ckin63)=$&vh fall=1 td=$&ckin_t1
meas tran ckin_f2 when v(ckin63)=$&vh fall=2 td=$&ckin_t1
meas tran ckin_f3 when v(ckin63)=$&vh fall=3 td=$&ckin_t1
meas tran ckin_f4 when v(ckin63)=$&vh fall=4 td=$&ckin_t1
let dut_ckin_pct = 100 * ((ckin_f1 - ckin_r1) + (ckin_f2 - ckin_r2) + (ckin_f3 - ckin_r3) + (ckin_f4 - ckin_r4)) / (ckin_r5 - ckin_r1)
echo "dut_ckin_pct = $&dut_ckin_pct"
meas tran cke63_r1 when v(cke63)=$&vh rise=1 td=$&t0
meas tran cke63_r2 when v(cke63)=$&vh rise=2 td=$&t0
meas tran cke63_r3 when v(cke63)=$&vh rise=3 td=$&t0
meas tran cke63_r4 when v(cke63)=$&vh rise=4 td=$&t0
meas tran cke63_r5 when v(cke63)=$&vh rise=5 td=$&t0
let cke63_t1 = cke63_r1
meas tran cke63_f1 when v(cke63)=$&vh fall=1 td=$&cke63_t1
meas tran cke63_f2 when v(cke63)=$&vh fall=2 td=$&cke63_t1
meas tran cke63_f3 when v(cke63)=$&vh fall=3 td=$&cke63_t1
meas tran cke63_f4 when v(cke63)=$&vh fall=4 td=$&cke63_t1
let dut_cke63_pct = 100 * ((cke63_f1 - cke63_r1) + (cke63_f2 - cke63_r2) + (cke63_f3 - cke63_r3) + (cke63_f4 - cke63_r4)) / (cke63_r5 - cke63_r1)
echo "dut_cke63_pct = $&dut_cke63_pct"
meas tran cko63_r1 when v(cko63)=$&vh rise=1 td=$&t0
meas tran cko63_r2 when v(cko63)=$&vh rise=2 td=$&t0
meas tran cko63_r3 when v(cko63)=$&vh rise=3 td=$&t0
meas tran cko63_r4 when v(cko63)=$&vh rise=4 td=$&t0
meas tran cko63_r5 when v(cko63)=$&vh rise=5 td=$&t0
let cko63_t1 = cko63_r1
meas tran cko63_f1 when v(cko63)=$&vh fall=1 td=$&cko63_t1
meas tran cko63_f2 when v(cko63)=$&vh fall=2 td=$&cko63_t1
meas tran cko63_f3 when v(cko63)=$&vh fall=3 td=$&cko63_t1
meas tran cko63_f4 when v(cko63)=$&vh fall=4 td=$&cko63_t1
let dut_cko63_pct = 100 * ((cko63_f1 - cko63_r1) + (cko63_f2 - cko63_r2) + (cko63_f3 - cko63_r3) + (cko63_f4 - cko63_r4)) / (cko63_r5 - cko63_r1)
echo "dut_cko63_pct = $&dut_cko63_pct"
meas tran sp63_o1 when v(cko63)=$&vh rise=1 td=$&cke63_r1
meas tran sp63_o2 when v(cko63)=$&vh rise=1 td=$&cke63_r2
meas tran sp63_o3 when v(cko63)=$&vh rise=1 td=$&cke63_r3
meas tran sp63_o4 when v(cko63)=$&vh rise=1 td=$&cke63_r4
let ckeko63_ps = 1e12 * ((sp63_o1 - cke63_r1) + (sp63_o2 - cke63_r2) + (sp63_o3 - cke63_r3) + (sp63_o4 - cke63_r4)) / 4
echo "ckeko63_ps = $&ckeko63_ps"
meas tran iavg63 avg i(vddc63) from=$&t0 to=15n
let i_fcrx63_ua = -1e6 * iavg63
echo "i_fcrx63_ua = $&i_fcrx63_ua"
meas tran e563_r1 when v(cke63)=$&vh rise=1 td=5n
meas tran e563_r2 when v(cke63)=$&vh rise=2 td=5n
meas tran e563_r3 when v(cke63)=$&vh rise=3 td=5n
meas tran e563_r4 when v(cke63)=$&vh rise=4 td=5n
meas tran e563_r5 when v(cke63)=$&vh rise=5 td=5n
meas tran e563_f1 when v(cke63)=$&vh fall=1 td=$&e563_r1
meas tran e563_f2 when v(cke63)=$&vh fall=2 td=$&e563_r1
meas tran e563_f3 when v(cke63)=$&vh fall=3 td=$&e563_r1
meas tran e563_f4 when v(cke63)=$&vh fall=4 td=$&e563_r1
let dut_cke63_e5_pct = 100 * ((e563_f1 - e563_r1) + (e563_f2 - e563_r2) + (e563_f3 - e563_r3) + (e563_f4 - e563_r4)) / (e563_r5 - e563_r1)
echo "dut_cke63_e5_pct = $&dut_cke63_e5_pct"
meas tran e7563_r1 when v(cke63)=$&vh rise=1 td=7.5n
meas tran e7563_r2 when v(cke63)=$&vh rise=2 td=7.5n
meas tran e7563_r3 when v(cke63)=$&vh rise=3 td=7.5n
meas tran e7563_r4 when v(cke63)=$&vh rise=4 td=7.5n
meas tran e7563_r5 when v(cke63)=$&vh rise=5 td=7.5n
meas tran e7563_f1 when v(cke63)=$&vh fall=1 td=$&e7563_r1
meas tran e7563_f2 when v(cke63)=$&vh fall=2 td=$&e7563_r1
meas tran e7563_f3 when v(cke63)=$&vh fall=3 td=$&e7563_r1
meas tran e7563_f4 when v(cke63)=$&vh fall=4 td=$&e7563_r1
let dut_cke63_e75_pct = 100 * ((e7563_f1 - e7563_r1) + (e7563_f2 - e7563_r2) + (e7563_f3 - e7563_r3) + (e7563_f4 - e7563_r4)) / (e7563_r5 - e7563_r1)
echo "dut_cke63_e75_pct = $&dut_cke63_e75_pct"
rusage totiter traniter tranpoints
.endc
.end
