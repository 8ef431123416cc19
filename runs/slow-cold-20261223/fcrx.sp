scratch: vupe_fcrx at the far end of channel_15mm, driven by vupe_txdrv and vupe_pad from kit inverters on a 1 GHz clock
* the neighbour lines quiet through 50 ohm at both ends; ck loaded by a 2u / 4u inverter; 30 ns
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/vupe_fcrx.spice
.include bench/channel.spice
vdd vdd 0 {vdd}
vsa sa 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
xi1 sb sa vdd 0 sg13g2_inv_2
xi2 ckt sb vdd 0 sg13g2_inv_8
xdrv ckt padtx vdd 0 vupe_txdrv
xptx padtx vdd 0 vupe_pad
xch padtx padrx n1a n1b n2a n2b 0 channel_15mm
rn1a n1a 0 50
rn1b n1b 0 50
rn2a n2a 0 50
rn2b n2b 0 50
xrx padrx ck ckb vdd 0 vupe_fcrx
xln ckl ck 0 0 sg13_lv_nmos w=2u l=0.13u
xlp ckl ck vdd vdd sg13_lv_pmos w=4u l=0.13u
.control
tran 5p 30n 0 10p
let vh = v(vdd)[0]/2
let oamax = -1
let oamin = -1
let padmax = -1
let padmin = -1
let ckmax = -1
meas tran oamax max v(xrx.xck.oa) from=15n to=30n
meas tran oamin min v(xrx.xck.oa) from=15n to=30n
meas tran padmax max v(padrx) from=15n to=30n
meas tran padmin min v(padrx) from=15n to=30n
meas tran ckmax max v(ck) from=15n to=30n
echo "fcrx: pad $&padmin .. $&padmax V, oa $&oamin .. $&oamax V, ck max $&ckmax V from 15 to 30 ns"
quit
.endc
.end
