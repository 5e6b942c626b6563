varactor bank capacitance and q at 2.45 GHz against phase code
.include ../cells/ladder.spice
.include ../cells/phase_dac.spice

vsupply vdd 0 {vdd}

* phase code bits through 100 ohm
vp0 d0 0 0
vp1 d1 0 0
vp2 d2 0 0
vp3 d3 0 0
vp4 d4 0 0
vp5 d5 0 0
rp0 d0 p0 100
rp1 d1 p1 100
rp2 d2 p2 100
rp3 d3 p3 100
rp4 d4 p4 100
rp5 d5 p5 100
xdac p0 p1 p2 p3 p4 p5 vtune vwell vdd 0 phase_dac

* first-section bank with its gate and channel elements, driven on its line pin
vline line 0 dc 0 ac 1
xbank line vtune vwell 0 ladder_shunt fingers=300

.control
save vdd vtune vline#branch v.xbank.vprobe#branch
op
let omega = 2*pi*2.45e9
let vsup = v(vdd)
let vtune_code = vector(64)
let cap_code = vector(64)
let quality_code = vector(64)
let conductance_code = vector(64)

* every code through the phase DAC, with the channel conductance of each
let code = 0
while code < 64
  alter vp0 dc = (code % 2)*vsup
  alter vp1 dc = (floor(code/2) % 2)*vsup
  alter vp2 dc = (floor(code/4) % 2)*vsup
  alter vp3 dc = (floor(code/8) % 2)*vsup
  alter vp4 dc = (floor(code/16) % 2)*vsup
  alter vp5 dc = floor(code/32)*vsup
  op
  let g = abs(v.xbank.vprobe#branch)/1m
  let tune = v(vtune)
  set here = $curplot
  setplot op1
  let conductance_code[code] = {$here}.g
  let vtune_code[code] = {$here}.tune
  destroy $here
  ac lin 1 2.45e9 2.45e9
  let y = -i(vline)
  set here = $curplot
  setplot op1
  let cap_code[code] = imag({$here}.y)/omega
  let quality_code[code] = imag({$here}.y)/real({$here}.y)
  destroy $here
  let code = code + 1
end
let window_bottom_v = vtune_code[0]
let window_top_v = vtune_code[63]

let c0_ff = 1e15*cap_code[0]
let c16_ff = 1e15*cap_code[16]
let c32_ff = 1e15*cap_code[32]
let c48_ff = 1e15*cap_code[48]
let c63_ff = 1e15*cap_code[63]
let c_ratio = cap_code[63]/cap_code[0]
let q_at_0 = quality_code[0]
let q_at_16 = quality_code[16]
let q_at_32 = quality_code[32]
let q_at_48 = quality_code[48]
let q_at_63 = quality_code[63]
let q_min = vecmin(quality_code)
let q_min_code = 0
let c_monotonic = 1
let code = 1
while code < 64
  if cap_code[code] <= cap_code[code - 1]
    let c_monotonic = 0
  end
  if quality_code[code] = q_min
    let q_min_code = code
  end
  let code = code + 1
end

* channel q from R_sheet L/(12 W), the end-to-end resistance R_sheet L/W being 1/g
let q_channel32 = 12*conductance_code[32]/(omega*cap_code[32])
let q_channel48 = 12*conductance_code[48]/(omega*cap_code[48])
let q_channel63 = 12*conductance_code[63]/(omega*cap_code[63])
let q_over_channel32 = quality_code[32]/q_channel32
let q_over_channel48 = quality_code[48]/q_channel48
let q_over_channel63 = quality_code[63]/q_channel63

print window_bottom_v window_top_v
print c0_ff c16_ff c32_ff c48_ff c63_ff c_ratio
print q_at_0 q_at_16 q_at_32 q_at_48 q_at_63 q_min q_min_code c_monotonic
print q_channel32 q_channel48 q_channel63
print q_over_channel32 q_over_channel48 q_over_channel63
.endc
.end
