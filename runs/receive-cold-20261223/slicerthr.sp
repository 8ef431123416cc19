scratch: vupe_slicer's threshold at a trim code, from staircases of in - ref, no mismatch
* The circuit of slicerdec.sp; code (0..31) and dir (+1 ascending from -60 mV, -1 descending from +60 mV) from
* --at; in - ref steps by 1 mV a clock, 0.7 ns after each rising edge of clk, 121 steps. q is read 50 ps
* before each next rising edge (decision k). Prints thr_mv: for dir = +1, in - ref of the first step from
* which every decision is 1, less half a step; for dir = -1, of the first from which every decision is 0,
* plus half a step (no figure when the staircase never settles). The two directions differ by the
* decision's memory: each step follows decisions of the other sign.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code = 16
.param dir = 1
.param vstep = 1m
.param nstep = 121
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
bin vin_s 0 v = {vdd/2} - {dir}*60m + {dir}*{vstep}*floor(max(time - 0.8n, 0) / 1n)
xrin vin_s in 0 rppd w=5u l=0.7u
xcin in 0 cap_cmim w=10u l=10u
vref vref_s 0 {vdd/2}
xrref vref_s ref 0 rppd w=5u l=0.7u
xcref ref 0 cap_cmim w=10u l=10u
vck ck_s 0 pulse(0 {vdd} 0.1n 40p 40p 460p 1n)
xck1 ck_b ck_s vdd 0 sg13g2_inv_2
xck2 clk ck_b vdd 0 sg13g2_inv_4
vt0 t0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
xdut in ref clk t0 t1 t2 t3 t4 q qb vdds 0 vupe_slicer
xff qf clk q rstn vdd 0 sg13g2_dfrbpq_1
xtie rstn vdd 0 sg13g2_tiehi
xiqb qbl qb vdd 0 sg13g2_inv_1
.csparam dir = {dir}
.csparam vstep = {vstep}
.csparam nstep = {nstep}
.control
let tstop = (nstep + 1.2) * 1n
tran 5p $&tstop 0 20p
let vh = v(vdd)[0] / 2
set svh = "$&vh"
set sdir = "$&dir"
set sst = "$&vstep"
set sn = "$&nstep"
linearize v(q)
* decision k: q at 0.1 + (k + 1) - 0.05 ns; the grid step is 5 ps
let last = -1
let k = 0
while k lt $sn
  let idx = floor(((k + 1.05) * 1n) / 5p + 0.5)
  let d = v(q)[idx] gt $svh
  if $sdir gt 0
    if d eq 0
      let last = k
    end
  else
    if d eq 1
      let last = k
    end
  end
  let k = k + 1
end
if last lt ($sn - 1)
  let thr_mv = (-$sdir * 60m + $sdir * $sst * (last + 1) - $sdir * $sst / 2) * 1000
  echo "thr_mv = $&thr_mv"
end
.endc
.end
