varactor bank capacitance with 1 uV on either diffusion
.include ../cells/ladder.spice
.include ../cells/phase_dac.spice

vsupply vdd 0 {vdd}
vcontrol control 0 0
rcontrol control vtune 10k

* n-well bias only
xdac 0 0 0 0 0 0 dac_out vwell vdd 0 phase_dac

* first-section bank with its drain and source apart by vshift
vline gate 0 dc 0 ac 1
xfingers gate drain source vwell ladder_fingers fingers=300
vshift drain source 0
xisolation vtune source 0 sky130_fd_pr__res_high_po w=0.35 l=20
xdecap source 0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(48*0.15*300)} l={sqrt(48*0.15*300)}

.control
save vdd vline#branch
op
let omega = 2*pi*2.45e9
let vsup = v(vdd)
let sweep_cap = vector(91)
let cap_even = vector(64)
let cap_drain = vector(64)
let cap_source = vector(64)

* window from the bank's own C-V midpoint
let k = 0
while k < 91
  alter vcontrol dc = k/90*op1.vsup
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

* each code with the drain level, 1 uV above and 1 uV below the source
let code = 0
while code < 64
  alter vcontrol dc = op1.window_bottom_v + code/63*(op1.window_top_v - op1.window_bottom_v)
  alter vshift dc = 0
  ac lin 1 2.45e9 2.45e9
  let y = -i(vline)
  set here = $curplot
  setplot op1
  let cap_even[code] = imag({$here}.y)/omega
  destroy $here
  alter vshift dc = 1u
  ac lin 1 2.45e9 2.45e9
  let y = -i(vline)
  set here = $curplot
  setplot op1
  let cap_drain[code] = imag({$here}.y)/omega
  destroy $here
  alter vshift dc = -1u
  ac lin 1 2.45e9 2.45e9
  let y = -i(vline)
  set here = $curplot
  setplot op1
  let cap_source[code] = imag({$here}.y)/omega
  destroy $here
  let code = code + 1
end

let drain_shift_ff = 1e15*vecmax(abs(cap_drain - cap_even))
let source_shift_ff = 1e15*vecmax(abs(cap_source - cap_even))
let c_shift_ff = max(drain_shift_ff, source_shift_ff)
let c0_ff = 1e15*cap_even[0]
let c63_ff = 1e15*cap_even[63]
print window_bottom_v window_top_v c0_ff c63_ff
print drain_shift_ff source_shift_ff c_shift_ff
.endc
.end
