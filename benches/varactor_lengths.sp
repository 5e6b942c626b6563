varactor gate length against window ratio, q and ladder match
.include ../cells/ind_q10.spice
.include ../cells/ladder.spice

* 1 nH cells, banks centring each section on the geometric mean of the tt window
.subckt trial_cell in out vtune vdd vss fingers=40 length=0.15
xind in out ind_q10 l=1n
xshunt out vtune vdd vss ladder_shunt fingers={fingers} length={length}
cw1 out vss 4f
.ends trial_cell

.subckt trial_ladder lo hi vtune vdd vss length=0.25 f1=149 f2=98 f3=64
xblock lo n0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
cw0 n0 vss 4f
x1 n0 n1 vtune vdd vss trial_cell fingers={f1} length={length}
x2 n1 n2 vtune vdd vss trial_cell fingers={f1} length={length}
x3 n2 n3 vtune vdd vss trial_cell fingers={f1} length={length}
x4 n3 n4 vtune vdd vss trial_cell fingers={f1} length={length}
x5 n4 n5 vtune vdd vss trial_cell fingers={f2} length={length}
x6 n5 n6 vtune vdd vss trial_cell fingers={f2} length={length}
x7 n6 n7 vtune vdd vss trial_cell fingers={f2} length={length}
x8 n7 n8 vtune vdd vss trial_cell fingers={f2} length={length}
x9 n8 n9 vtune vdd vss trial_cell fingers={f3} length={length}
x10 n9 n10 vtune vdd vss trial_cell fingers={f3} length={length}
x11 n10 n11 vtune vdd vss trial_cell fingers={f3} length={length}
x12 n11 hi vtune vdd vss trial_cell fingers={f3} length={length}
xbleed n6 vss vss sky130_fd_pr__res_high_po w=0.35 l=60
xwell vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends trial_ladder

vsupply vdd 0 {vdd}

* one tuning node, test bank and ladder pair for each length
vc1 vt1 0 0
vl1 line1 0 dc 0 ac 1
xbank1 line1 vt1 vdd 0 ladder_shunt fingers=10 length=0.15
vf1 df1 0 dc 0 ac 1
rs1 df1 lo1 50
xf1 lo1 hi1 vt1 vdd 0 trial_ladder length=0.15 f1=185 f2=121 f3=79
rl1 hi1 0 100
vr1 dr1 0 dc 0 ac 1
rr1 dr1 hr1 100
xr1 lr1 hr1 vt1 vdd 0 trial_ladder length=0.15 f1=185 f2=121 f3=79
rm1 lr1 0 50

vc2 vt2 0 0
vl2 line2 0 dc 0 ac 1
xbank2 line2 vt2 vdd 0 ladder_shunt fingers=10 length=0.25
vf2 df2 0 dc 0 ac 1
rs2 df2 lo2 50
xf2 lo2 hi2 vt2 vdd 0 trial_ladder length=0.25 f1=149 f2=98 f3=64
rl2 hi2 0 100
vr2 dr2 0 dc 0 ac 1
rr2 dr2 hr2 100
xr2 lr2 hr2 vt2 vdd 0 trial_ladder length=0.25 f1=149 f2=98 f3=64
rm2 lr2 0 50

vc3 vt3 0 0
vl3 line3 0 dc 0 ac 1
xbank3 line3 vt3 vdd 0 ladder_shunt fingers=10 length=0.35
vf3 df3 0 dc 0 ac 1
rs3 df3 lo3 50
xf3 lo3 hi3 vt3 vdd 0 trial_ladder length=0.35 f1=123 f2=80 f3=53
rl3 hi3 0 100
vr3 dr3 0 dc 0 ac 1
rr3 dr3 hr3 100
xr3 lr3 hr3 vt3 vdd 0 trial_ladder length=0.35 f1=123 f2=80 f3=53
rm3 lr3 0 50

.control
save vdd line1 line2 line3 lo1 lo2 lo3 hi1 hi2 hi3 hr1 hr2 hr3 vl1#branch vl2#branch vl3#branch
op
let omega = 2*pi*2.45e9
let vsup = v(vdd)
let sweep_cap = vector(91)
let code_cap = vector(64)
let code_quality = vector(64)
let s11_code = vector(64)
let s22_code = vector(64)
let loss_code = vector(64)
let s21_real = vector(64)
let s21_imag = vector(64)
let midpoint = vector(3)
let bottom = vector(3)
let top = vector(3)
let ratio = vector(3)
let q_worst = vector(3)
let s11_worst = vector(3)
let s22_worst = vector(3)
let phase_pair = vector(3)
let pair_loss = vector(3)
let pair_spread = vector(3)

foreach n 1 2 3
  let index = $n - 1

* C-V midpoint, half way between the capacitance at 0 V and at vdd
  let k = 0
  while k < 91
    alter vc$n dc = k/90*op1.vsup
    ac lin 1 2.45e9 2.45e9
    let y = -i(vl$n)
    set here = $curplot
    setplot op1
    let sweep_cap[k] = imag({$here}.y)/omega
    destroy $here
    let k = k + 1
  end
  let half = (sweep_cap[0] + sweep_cap[90])/2
  let k = 1
  while sweep_cap[k] < half
    let k = k + 1
  end
  let step = vsup/90
  let midpoint[index] = step*(k - 1 + (half - sweep_cap[k - 1])/(sweep_cap[k] - sweep_cap[k - 1]))
  let bottom[index] = midpoint[index] - 0.50
  let top[index] = midpoint[index] + 0.45

* 64 equal steps over the window
  let code = 0
  while code < 64
    alter vc$n dc = op1.bottom[op1.index] + code/63*(op1.top[op1.index] - op1.bottom[op1.index])
    ac lin 5 2.40e9 2.50e9
    let y = -i(vl$n)
    let s11 = 2*v(lo$n) - 1
    let s21 = 2*v(hi$n)*sqrt(50/100)
    let s22 = 2*v(hr$n) - 1
    set here = $curplot
    setplot op1
    let code_cap[code] = imag({$here}.y[2])/omega
    let code_quality[code] = imag({$here}.y[2])/real({$here}.y[2])
    let s11_code[code] = vecmax(db({$here}.s11))
    let s22_code[code] = vecmax(db({$here}.s22))
    let loss_code[code] = -db({$here}.s21[2])
    let s21_real[code] = real({$here}.s21[2])
    let s21_imag[code] = imag({$here}.s21[2])
    destroy $here
    let code = code + 1
  end
  let s21_centre = s21_real + j(s21_imag)
  let phase_code = -180/pi*ph(s21_centre/s21_centre[0])
  let ratio[index] = code_cap[63]/code_cap[0]
  let q_worst[index] = vecmin(code_quality)
  let s11_worst[index] = vecmax(s11_code)
  let s22_worst[index] = vecmax(s22_code)
  let phase_pair[index] = 2*phase_code[63]
  let pair_loss[index] = 2*vecmax(loss_code)
  let pair_spread[index] = 2*(vecmax(loss_code) - vecmin(loss_code))
end

let midpoint_l15_v = midpoint[0]
let midpoint_l25_v = midpoint[1]
let midpoint_l35_v = midpoint[2]
let ratio_l15 = ratio[0]
let ratio_l25 = ratio[1]
let ratio_l35 = ratio[2]
let q_worst_l15 = q_worst[0]
let q_worst_l25 = q_worst[1]
let q_worst_l35 = q_worst[2]
let s11_worst_l15_db = s11_worst[0]
let s11_worst_l25_db = s11_worst[1]
let s11_worst_l35_db = s11_worst[2]
let s22_worst_l15_db = s22_worst[0]
let s22_worst_l25_db = s22_worst[1]
let s22_worst_l35_db = s22_worst[2]
let phase_pair_l15_deg = phase_pair[0]
let phase_pair_l25_deg = phase_pair[1]
let phase_pair_l35_deg = phase_pair[2]
let pair_loss_l15_db = pair_loss[0]
let pair_loss_l25_db = pair_loss[1]
let pair_loss_l35_db = pair_loss[2]
let pair_spread_l15_db = pair_spread[0]
let pair_spread_l25_db = pair_spread[1]
let pair_spread_l35_db = pair_spread[2]
print midpoint_l15_v midpoint_l25_v midpoint_l35_v
print ratio_l15 ratio_l25 ratio_l35
print q_worst_l15 q_worst_l25 q_worst_l35
print s11_worst_l15_db s11_worst_l25_db s11_worst_l35_db
print s22_worst_l15_db s22_worst_l25_db s22_worst_l35_db
print phase_pair_l15_deg phase_pair_l25_deg phase_pair_l35_deg
print pair_loss_l15_db pair_loss_l25_db pair_loss_l35_db
print pair_spread_l15_db pair_spread_l25_db pair_spread_l35_db
.endc
.end
