scratch: vupe_pwdll's replica line r1 -> r9 rising against a forced vbn
.param tper = 1n
.param vb = 0.6
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vdd vdd 0 {vdd}
vsa sa 0 pulse({vdd} 0 200p 40p 40p {tper/2-40p} {tper})
vsb sb 0 pulse(0 {vdd} 200p 40p 40p {tper/2-40p} {tper})
xick ck sa vdd 0 sg13g2_inv_8
xickb ckb sb vdd 0 sg13g2_inv_8
xdll ck ckb vbn vbp vdd 0 vupe_pwdll
vforce vbn 0 {vb}
.control
foreach v 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90
  alterparam vb = $v
  reset
  tran 5p 8n
  let vh = 0.5*v(vdd)[0]
  meas tran t1 when v(xdll.r1)=vh rise=4
  meas tran t9 when v(xdll.r9)=vh rise=1 td=t1
  let d = (t9 - t1)*1e12
  echo "line vb=$v d_ps=$&d"
end
quit
.endc
.end
