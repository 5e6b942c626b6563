ladder s-parameters over the 64 phase codes, 2.40 to 2.50 GHz
.include ../cells/ind_q10.spice
.include ../cells/ladder.spice
.include ../cells/phase_dac.spice

vsupply vdd 0 {vdd}
vcontrol control 0 0
rcontrol control vtune 10k

* n-well bias only, vtune swept here
xdac 0 0 0 0 0 0 dac_out vwell vdd 0 phase_dac

* forward, driven from the 50 ohm side
vforward drive1 0 dc 0 ac 1
rsource1 drive1 lo1 50
xforward lo1 hi1 vtune vwell 0 ladder
rload1 hi1 0 100

* reverse, driven from the 100 ohm side
vreverse drive2 0 dc 0 ac 1
rsource2 drive2 hi2 100
xreverse lo2 hi2 vtune vwell 0 ladder
rload2 lo2 0 50

* replica bank for the window
vreplica replica 0 0
vline line 0 dc 0 ac 1
xreplica line replica vwell 0 ladder_shunt fingers=10

.control
save vdd lo1 hi1 hi2 vline#branch
op
let omega = 2*pi*2.45e9
let vsup = v(vdd)
let sweep_cap = vector(91)
let s11_code = vector(64)
let s22_code = vector(64)
let loss_code = vector(64)
let s21_real = vector(64)
let s21_imag = vector(64)

* window from the replica's C-V midpoint, until the phase DAC sets it
let k = 0
while k < 91
  alter vreplica dc = k/90*op1.vsup
  ac lin 1 2.45e9 2.45e9
  let y = -i(vline)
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
let midpoint_v = vsup/90*(k - 1 + (half - sweep_cap[k - 1])/(sweep_cap[k] - sweep_cap[k - 1]))
let window_bottom_v = midpoint_v - 0.50
let window_top_v = midpoint_v + 0.45

* every code, results copied into the first plot
let code = 0
while code < 64
  alter vcontrol dc = op1.window_bottom_v + code/63*(op1.window_top_v - op1.window_bottom_v)
  ac lin 5 2.40e9 2.50e9
  let s11 = 2*v(lo1) - 1
  let s21 = 2*v(hi1)*sqrt(50/100)
  let s22 = 2*v(hi2) - 1
  set here = $curplot
  setplot op1
  let s11_code[code] = vecmax(db({$here}.s11))
  let s22_code[code] = vecmax(db({$here}.s22))
  let loss_code[code] = -db({$here}.s21[2])
  let s21_real[code] = real({$here}.s21[2])
  let s21_imag[code] = imag({$here}.s21[2])
  destroy $here
  let code = code + 1
end

* phase at 2.45 GHz against code 0, under 180 degrees a ladder
let s21_centre = s21_real + j(s21_imag)
let phase_code = -180/pi*ph(s21_centre/s21_centre[0])
let phase_ladder_deg = phase_code[63]
let phase_code32_deg = phase_code[32]
let phase_pair_deg = 2*phase_ladder_deg
let s11_worst_db = vecmax(s11_code)
let s22_worst_db = vecmax(s22_code)
let loss_db_code0 = loss_code[0]
let loss_db_code32 = loss_code[32]
let loss_db_code63 = loss_code[63]
let loss_db_worst = vecmax(loss_code)
let loss_worst_code = 0
let code = 0
while code < 64
  if loss_code[code] = loss_db_worst
    let loss_worst_code = code
  end
  let code = code + 1
end

* the input and output ladders are the same network, so the pair loses twice
let pair_loss_db_code0 = 2*loss_db_code0
let pair_loss_db_code32 = 2*loss_db_code32
let pair_loss_db_code63 = 2*loss_db_code63
let pair_loss_db_worst = 2*loss_db_worst
let pair_loss_spread_db = 2*(loss_db_worst - vecmin(loss_code))

print midpoint_v window_bottom_v window_top_v
print phase_ladder_deg phase_code32_deg phase_pair_deg s11_worst_db s22_worst_db
print loss_db_code0 loss_db_code32 loss_db_code63 loss_db_worst loss_worst_code
print pair_loss_db_code0 pair_loss_db_code32 pair_loss_db_code63 pair_loss_db_worst pair_loss_spread_db
.endc
.end
