scratch: vupe_pwdll alone, clock held (case) then running; waveforms of the start
.param tper = 1n
.param case = 0
.param clkpol = {case == 1 ? 1 : 0}
.param tfirst = {case == 2 ? 0.2n : 5n}
.param vramp = {case == 2 ? 1 : 0}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vdd vdd 0 pwl(0 {vdd*(1-vramp)} 1n {vdd})
vsa sa 0 pulse({vdd*(1-clkpol)} {vdd*clkpol} {tfirst} 40p 40p {tper/2-40p} {tper})
vsb sb 0 pulse({vdd*clkpol} {vdd*(1-clkpol)} {tfirst} 40p 40p {tper/2-40p} {tper})
xick ck sa vdd 0 sg13g2_inv_8
xickb ckb sb vdd 0 sg13g2_inv_8
xdll ck ckb vbn vbp vdd 0 vupe_pwdll
.save v(vbn) v(xdll.s) v(xdll.st) v(xdll.enb) v(xdll.ar) v(xdll.af) v(xdll.qr) v(xdll.qf) v(xdll.r1) v(xdll.r9) v(ck)
.control
let kc = 0
while kc < 1
  alterparam case = $&kc
  reset
  if kc = 2
    tran 5p 200n 0 10p uic
  else
    tran 5p 300n 0 10p
  end
  set wr_singlescale
  set wr_vecnames
  set kcs = "$&kc"
  wrdata alone_$kcs v(vbn) v(xdll.s) v(xdll.st) v(xdll.enb) v(xdll.ar) v(xdll.af) v(xdll.qr) v(xdll.qf) v(xdll.r1) v(xdll.r9) v(ck)
  let kc = kc + 1
end
quit
.endc
.end
