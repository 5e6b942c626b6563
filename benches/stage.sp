stage node capacitance and current against gain code

.include ../cells/ind_q10.spice
.include ../cells/da_core.spice

.param lgate=2.0n ldrain=1.3n

vsupply vdd 0 {vdd}

* gain code inputs
vcode0 c0 0 dc 0
vcode1 c1 0 dc 0
vcode2 c2 0 dc 0
vcode3 c3 0 dc 0
vcode4 c4 0 dc 0
rcode0 c0 gc0 1k
rcode1 c1 gc1 1k
rcode2 c2 gc2 1k
rcode3 c3 gc3 1k
rcode4 c4 gc4 1k

* 100 ohm ports
vport1 p1 0 dc 0 ac 1
rport1 p1 in 100
vport2 p2 0 dc 0 ac 0
rport2 p2 out 100

xdut in out gc0 gc1 gc2 gc3 gc4 s1gi s1g s1gt s1dt s1d s1do s2gi s2g s2gt s2dt s2d s2do s3gi s3g s3gt s3dt s3d s3do vdd 0 da_core

* lines, with ammeters at the drain pins and at the line side of stage 2's gate resistance
xl1a s1gi s1gm ind_q10 l={lgate}
xl1b s1gm s1gt ind_q10 l={lgate}
xl1c s1dt m1d ind_q10 l={ldrain}
xl1d m1d s1do ind_q10 l={ldrain}
vmeter1d m1d s1d dc 0
xl2a s2gi m2g ind_q10 l={lgate}
xl2b m2g s2gt ind_q10 l={lgate}
vmeter2g m2g s2gm dc 0
xl2c s2dt m2d ind_q10 l={ldrain}
xl2d m2d s2do ind_q10 l={ldrain}
vmeter2d m2d s2d dc 0
xl3a s3gi s3gm ind_q10 l={lgate}
xl3b s3gm s3gt ind_q10 l={lgate}
xl3c s3dt m3d ind_q10 l={ldrain}
xl3d m3d s3do ind_q10 l={ldrain}
vmeter3d m3d s3d dc 0

* gate-poly resistance, as in the top level; the stage is seen from the line through it
xrg1 s1gm s1g sky130_fd_pr__res_generic_po w=10 l=0.42
xrg2 s2gm s2g sky130_fd_pr__res_generic_po w=10 l=0.42
xrg3 s3gm s3g sky130_fd_pr__res_generic_po w=10 l=0.42

.control
save vdd s2gm s2d xdut.vbias vmeter1d#branch vmeter2g#branch vmeter2d#branch vmeter3d#branch
op
let vddv = v(vdd)
set store = $curplot
let omega = 2*pi*2.45e9
let cg = vector(2)
let cd = vector(2)

* codes 0 and 31
let index = 0
while index < 2
  let level = {$store}.vddv*index
  alter vcode0 dc = level
  alter vcode1 dc = level
  alter vcode2 dc = level
  alter vcode3 dc = level
  alter vcode4 dc = level

  op
  set dcplot = $curplot
  alter vport1 ac = 1
  alter vport2 ac = 0
  ac lin 1 2.45e9 2.45e9
  set forward = $curplot
  alter vport1 ac = 0
  alter vport2 ac = 1
  ac lin 1 2.45e9 2.45e9
  set reverse = $curplot

* stage 2 admittance from the two drives
  setplot $store
  let vgf = {$forward}.v(s2gm)
  let vdf = {$forward}.v(s2d)
  let igf = {$forward}.i(vmeter2g)
  let idf = {$forward}.i(vmeter2d)
  let vgr = {$reverse}.v(s2gm)
  let vdr = {$reverse}.v(s2d)
  let igr = {$reverse}.i(vmeter2g)
  let idr = {$reverse}.i(vmeter2d)
  let det = vgf*vdr - vdf*vgr
  let y11 = (igf*vdr - igr*vdf)/det
  let y12 = (igr*vgf - igf*vgr)/det
  let y21 = (idf*vdr - idr*vdf)/det
  let y22 = (idr*vgf - idf*vgr)/det

* Miller terms at the forward operating gain
  let cg[index] = imag(y11 + y12*vdf/vgf)/omega
  let cd[index] = (imag(y22) + imag(y21)*real(vgf/vdf))/omega
  if index = 1
    let istage1_code31_ma = 1e3*{$dcplot}.i(vmeter1d)
    let istage2_code31_ma = 1e3*{$dcplot}.i(vmeter2d)
    let istage3_code31_ma = 1e3*{$dcplot}.i(vmeter3d)
    let vdrain_code31 = {$dcplot}.v(s2d)
    let vbias_code31 = {$dcplot}.v(xdut.vbias)
  end
  destroy $forward $reverse $dcplot
  let index = index + 1
end

let cg_code0_ff = 1e15*cg[0]
let cg_code31_ff = 1e15*cg[1]
let cd_code0_ff = 1e15*cd[0]
let cd_code31_ff = 1e15*cd[1]
let istage_code31_ma = (istage1_code31_ma + istage2_code31_ma + istage3_code31_ma)/3
let lgate_nh = 1e9*0.5*100^2*cg[1]
let ldrain_nh = 1e9*0.5*100^2*cd[1]
print cg_code0_ff cg_code31_ff cd_code0_ff cd_code31_ff
print istage1_code31_ma istage2_code31_ma istage3_code31_ma istage_code31_ma
print vdrain_code31 vbias_code31 lgate_nh ldrain_nh
.endc
.end
