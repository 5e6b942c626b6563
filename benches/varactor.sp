varactor bank capacitance and q at 2.45 GHz against phase code
.include ../cells/ladder.spice

vsupply vdd 0 {vdd}
vcontrol control 0 0
rcontrol control vtune 10k

* first-section bank with its gate resistance, driven on its line pin
vline line 0 dc 0 ac 1
xbank line vtune vdd 0 ladder_shunt fingers=76

* channel probe, the same stacked fingers with their two ends apart by 1 mV
vend1 end1 0 0
vstep end1 end2 1m
xprobe 0 end1 end2 vdd ladder_stack fingers=76

.control
op
let omega = 2*pi*2.45e9
let vsup = v(vdd)
let cap = vector(6)
let quality = vector(6)
let conductance = vector(6)

* codes 0, 16, 32, 48, 56 and 63
let k = 0
foreach code 0 16 32 48 56 63
  alter vcontrol dc = $code/64*op1.vsup
  alter vend1 dc = $code/64*op1.vsup
  op
  let g = abs(i(vstep))/1m
  set here = $curplot
  setplot op1
  let conductance[k] = {$here}.g
  ac lin 1 2.45e9 2.45e9
  let y = -i(vline)
  set here = $curplot
  setplot op1
  let cap[k] = imag({$here}.y)/omega
  let quality[k] = imag({$here}.y)/real({$here}.y)
  let k = k + 1
end

let c0_ff = 1e15*cap[0]
let c16_ff = 1e15*cap[1]
let c32_ff = 1e15*cap[2]
let c48_ff = 1e15*cap[3]
let c63_ff = 1e15*cap[5]
let c_ratio = cap[5]/cap[0]
let q_at_0 = quality[0]
let q_at_16 = quality[1]
let q_at_32 = quality[2]
let q_at_48 = quality[3]
let q_at_63 = quality[5]
* every code, for q_min and monotonic capacitance
let cap_code = vector(64)
let quality_code = vector(64)
let code = 0
while code < 64
  alter vcontrol dc = code/64*vsup
  ac lin 1 2.45e9 2.45e9
  let y = -i(vline)
  set here = $curplot
  setplot op1
  let cap_code[code] = imag({$here}.y)/omega
  let quality_code[code] = imag({$here}.y)/real({$here}.y)
  destroy $here
  let code = code + 1
end
let q_min = vecmin(quality_code)
let c_monotonic = 1
let code = 1
while code < 64
  if cap_code[code] < cap_code[code - 1]
    let c_monotonic = 0
  end
  let code = code + 1
end

* channel q from R_sheet L/(12 W), the end-to-end resistance R_sheet L/W being 1/conductance
let q_channel48 = 12*conductance[3]/(omega*cap[3])
let q_channel56 = 12*conductance[4]/(omega*cap[4])
let q_channel63 = 12*conductance[5]/(omega*cap[5])
let q_over_channel48 = quality[3]/q_channel48
let q_over_channel56 = quality[4]/q_channel56
let q_over_channel63 = quality[5]/q_channel63

print c0_ff c16_ff c32_ff c48_ff c63_ff c_ratio
print q_at_0 q_at_16 q_at_32 q_at_48 q_at_63 q_min c_monotonic
print q_channel48 q_channel56 q_channel63
print q_over_channel48 q_over_channel56 q_over_channel63
.endc
.end
