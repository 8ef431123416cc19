scratch: vupe_pwdll alone, the clock running from 0.2 ns, stopped (held high, ck = 1) from 80 ns to 380 ns, then running again
.param tper = 1n
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vdd vdd 0 {vdd}
* sa = not ck: 80 periods of clock, sa low (ck high) for 300 ns, then the clock again
vsa sa 0 pwl(0 {vdd} 0.2n {vdd} 0.24n 0 0.7n 0 0.74n {vdd} 1.2n {vdd}) r=0.2n
vgate g 0 pwl(0 1 80.2n 1 80.21n 0 380.2n 0 380.21n 1)
bsa sa2 0 v = v(g) > 0.5 ? v(sa) : 0
vsb sb 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
bsb sb2 0 v = v(g) > 0.5 ? v(sb) : {vdd}
xick ck sa2 vdd 0 sg13g2_inv_8
xickb ckb sb2 vdd 0 sg13g2_inv_8
xdll ck ckb vbn vbp vdd 0 vupe_pwdll
.save v(vbn) v(xdll.s) v(xdll.st) v(xdll.enb) v(xdll.ar) v(xdll.af) v(xdll.qr) v(xdll.qf) v(xdll.r1) v(xdll.r9) v(ck)
.control
tran 5p 520n 0 10p
set wr_singlescale
set wr_vecnames
wrdata stop_0 v(vbn) v(xdll.s) v(xdll.st) v(xdll.enb) v(xdll.ar) v(xdll.af) v(xdll.qr) v(xdll.qf) v(xdll.r1) v(xdll.r9) v(ck)
quit
.endc
.end
