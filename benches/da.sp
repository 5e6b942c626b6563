distributed amplifier s-parameters against gain code

.include ../cells/ind_q10.spice
.include ../cells/da_core.spice

* half-section inductors, as in the top level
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

* lines
xl1a s1gi s1gm ind_q10 l={lgate}
xl1b s1gm s1gt ind_q10 l={lgate}
xl1c s1dt s1d ind_q10 l={ldrain}
xl1d s1d s1do ind_q10 l={ldrain}
xl2a s2gi s2gm ind_q10 l={lgate}
xl2b s2gm s2gt ind_q10 l={lgate}
xl2c s2dt s2d ind_q10 l={ldrain}
xl2d s2d s2do ind_q10 l={ldrain}
xl3a s3gi s3gm ind_q10 l={lgate}
xl3b s3gm s3gt ind_q10 l={lgate}
xl3c s3dt s3d ind_q10 l={ldrain}
xl3d s3d s3do ind_q10 l={ldrain}

* gate-poly resistance, as in the top level
xrg1 s1gm s1g sky130_fd_pr__res_generic_po w=10 l=0.42
xrg2 s2gm s2g sky130_fd_pr__res_generic_po w=10 l=0.42
xrg3 s3gm s3g sky130_fd_pr__res_generic_po w=10 l=0.42

.control
save in out vdd
op
let vddv = v(vdd)
set store = $curplot
let s21db = vector(32)
let s21re = vector(32)
let s21im = vector(32)
let s11worst = vector(32)
let s22worst = vector(32)

let code = 0
while code < 32
  let level = {$store}.vddv
  alter vcode0 dc = level*(code % 2)
  alter vcode1 dc = level*(floor(code/2) % 2)
  alter vcode2 dc = level*(floor(code/4) % 2)
  alter vcode3 dc = level*(floor(code/8) % 2)
  alter vcode4 dc = level*(floor(code/16) % 2)

  alter vport1 ac = 1
  alter vport2 ac = 0
  ac lin 3 2.40e9 2.50e9
  set forward = $curplot
  alter vport1 ac = 0
  alter vport2 ac = 1
  ac lin 3 2.40e9 2.50e9
  set reverse = $curplot

  setplot $store
  let s21 = 2*{$forward}.v(out)
  let s11 = 2*{$forward}.v(in) - 1
  let s22 = 2*{$reverse}.v(out) - 1
  let s21db[code] = db(s21[1])
  let s21re[code] = real(s21[1])
  let s21im[code] = imag(s21[1])
  let s11worst[code] = vecmax(db(s11))
  let s22worst[code] = vecmax(db(s22))
  destroy $forward $reverse
  let code = code + 1
end

* phase taken against code 31 to stay clear of the wrap
let s21c = s21re + j(s21im)
let phase = 180/pi*ph(s21c/s21c[31])
let steps = abs(s21db[1,31] - s21db[0,30])
let s21_db_code0 = s21db[0]
let s21_db_code31 = s21db[31]
let gain_range_db = s21db[31] - s21db[0]
let largest_step_db = vecmax(steps)
let phase_change_deg = vecmax(phase) - vecmin(phase)
let s11_worst_db = vecmax(s11worst)
let s22_worst_db = vecmax(s22worst)
print s21_db_code0 s21_db_code31 gain_range_db largest_step_db phase_change_deg s11_worst_db s22_worst_db
.endc
.end
