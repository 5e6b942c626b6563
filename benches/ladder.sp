ladder s-parameters at phase codes 0, 32 and 63
.include ../cells/ind_q10.spice
.include ../cells/ladder.spice

vsupply vdd 0 {vdd}
vcontrol control 0 0
rcontrol control vtune 10k

* forward, driven from the 50 ohm side
vforward drive1 0 dc 0 ac 1
rsource1 drive1 lo1 50
xforward lo1 hi1 vtune vdd 0 ladder
rload1 hi1 0 100

* reverse, driven from the 100 ohm side
vreverse drive2 0 dc 0 ac 1
rsource2 drive2 hi2 100
xreverse lo2 hi2 vtune vdd 0 ladder
rload2 lo2 0 50

.control
op
let vsup = v(vdd)
foreach code 0 32 63
  alter vcontrol dc = $code/64*op1.vsup
  ac lin 3 2.40e9 2.50e9
  let s11 = 2*v(lo1) - 1
  let s21 = 2*v(hi1)*sqrt(50/100)
  let s22 = 2*v(hi2) - 1
  let s11_db = vecmax(db(s11))
  let s22_db = vecmax(db(s22))
  let loss = -db(s21[1])
end

* ac1, ac2 and ac3 hold codes 0, 32 and 63
let phase_ladder_deg = -180/pi*ph(ac3.s21[1]/ac1.s21[1])
let phase_code32_deg = -180/pi*ph(ac2.s21[1]/ac1.s21[1])
let phase_range_pair_deg = 2*phase_ladder_deg
let loss_db_code0 = ac1.loss
let loss_db_code32 = ac2.loss
let loss_db_code63 = ac3.loss
let s11_worst_db = ac1.s11_db
let s22_worst_db = ac1.s22_db
if ac2.s11_db > s11_worst_db
  let s11_worst_db = ac2.s11_db
end
if ac3.s11_db > s11_worst_db
  let s11_worst_db = ac3.s11_db
end
if ac2.s22_db > s22_worst_db
  let s22_worst_db = ac2.s22_db
end
if ac3.s22_db > s22_worst_db
  let s22_worst_db = ac3.s22_db
end
print phase_range_pair_deg phase_code32_deg
print loss_db_code0 loss_db_code32 loss_db_code63
print s11_worst_db s22_worst_db
.endc
.end
