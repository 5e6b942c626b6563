bias dac stage current against gain code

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

rport1 in 0 100
rport2 out 0 100

xdut in out gc0 gc1 gc2 gc3 gc4 s1gi s1g s1gt s1dt s1d s1do s2gi s2g s2gt s2dt s2d s2do s3gi s3g s3gt s3dt s3d s3do vdd 0 da_core

* lines, with ammeters at the drain pins
xl1a s1gi s1gm ind_q10 l={lgate}
xl1b s1gm s1gt ind_q10 l={lgate}
xl1c s1dt m1d ind_q10 l={ldrain}
xl1d m1d s1do ind_q10 l={ldrain}
vmeter1 m1d s1d dc 0
xl2a s2gi s2gm ind_q10 l={lgate}
xl2b s2gm s2gt ind_q10 l={lgate}
xl2c s2dt m2d ind_q10 l={ldrain}
xl2d m2d s2do ind_q10 l={ldrain}
vmeter2 m2d s2d dc 0
xl3a s3gi s3gm ind_q10 l={lgate}
xl3b s3gm s3gt ind_q10 l={lgate}
xl3c s3dt m3d ind_q10 l={ldrain}
xl3d m3d s3do ind_q10 l={ldrain}
vmeter3 m3d s3d dc 0

* gate-poly resistance, as in the top level
xrg1 s1gm s1g sky130_fd_pr__res_generic_po w=10 l=0.42
xrg2 s2gm s2g sky130_fd_pr__res_generic_po w=10 l=0.42
xrg3 s3gm s3g sky130_fd_pr__res_generic_po w=10 l=0.42

.control
save vdd vmeter1#branch vmeter2#branch vmeter3#branch vsupply#branch
op
let vddv = v(vdd)
set store = $curplot
let current = vector(32)
let supply = vector(32)
let largest31 = 0

let code = 0
while code < 32
  let level = {$store}.vddv
  alter vcode0 dc = level*(code % 2)
  alter vcode1 dc = level*(floor(code/2) % 2)
  alter vcode2 dc = level*(floor(code/4) % 2)
  alter vcode3 dc = level*(floor(code/8) % 2)
  alter vcode4 dc = level*(floor(code/16) % 2)
  op
  set point = $curplot
  setplot $store
  let current[code] = {$point}.i(vmeter1) + {$point}.i(vmeter2) + {$point}.i(vmeter3)
  let supply[code] = -{$point}.i(vsupply)
  if code = 31
    let largest31 = max(max({$point}.i(vmeter1), {$point}.i(vmeter2)), {$point}.i(vmeter3))
  end
  destroy $point
  let code = code + 1
end

* table for the post-script, gain code against total stage current
setplot new
set table = $curplot
let gaincode = vector(32)
let itotal = {$store}.current
setscale gaincode
wrdata stage_current.txt itotal

setplot $store
let istage_code31_ma = 1e3*current[31]/3
let istage_code0_ma = 1e3*current[0]/3
let stage_power_mw = 1e3*vddv*current[31]
let core_power_mw = 1e3*vddv*supply[31]

* drain termination current density against the kit's 100 uA/um, over the
* drawn width of nine 5.73 um strips (xrdt in da_core)
let termination_ua_per_um = 1e6*largest31/(9*5.73)
print istage_code0_ma istage_code31_ma stage_power_mw core_power_mw termination_ua_per_um
.endc
.end
