phase dac window levels and supply current
.include ../cells/ladder.spice
.include ../cells/phase_dac.spice

vsupply vdd 0 {vdd}
vcode code 0 0
xdac code code code code code code vtune vwell vdd 0 phase_dac

* ten-finger bank for the C-V midpoint
vreplica replica 0 0
vline line 0 dc 0 ac 1
xreplica line replica vwell 0 ladder_shunt fingers=10

.control
save v(vdd) v(vwell) v(xdac.tap0) v(xdac.tap33) v(xdac.tap63) i(vsupply) v(vtune) vline#branch
op
let window_bottom = v(xdac.tap0)
let window_center = v(xdac.tap33)
let window_top = v(xdac.tap63)
let window_span = window_top - window_bottom
let headroom = v(vdd) - v(vwell)
let well = v(vwell)
let well_margin = v(vwell) - window_top
let supply_ua = -i(vsupply)*1e6

* midpoint of the bank's capacitance swing, by bisection
* Each ac point solves the DAC again, so a full C-V sweep would cost 30 times
* the rest of the bench.
let omega = 2*pi*2.45e9
let ends = vector(2)
let k = 0
while k < 2
  alter vreplica dc = 1.7*k
  ac lin 1 2.45e9 2.45e9
  let y = -i(vline)
  set here = $curplot
  setplot op1
  let ends[k] = imag({$here}.y)/omega
  destroy $here
  let k = k + 1
end
let half = (ends[0] + ends[1])/2
let low = 0
let high = 1.7
let k = 0
while k < 11
  let trial = (low + high)/2
  alter vreplica dc = trial
  ac lin 1 2.45e9 2.45e9
  let y = -i(vline)
  set here = $curplot
  setplot op1
  let trial_cap = imag({$here}.y)/omega
  if trial_cap < half
    let low = trial
  else
    let high = trial
  end
  destroy $here
  let k = k + 1
end
let midpoint = (low + high)/2
let center_offset_mv = 1000*(window_center - midpoint)
let bottom_offset = window_bottom - midpoint
let top_offset = window_top - midpoint
print window_bottom window_center window_top window_span well well_margin headroom supply_ua
print midpoint center_offset_mv bottom_offset top_offset

* well and top against the supply, 1.71 to 1.89 V
alter vsupply dc = 1.71
op
let well_end = v(vwell)
let top_end = v(xdac.tap63)
set low_plot = $curplot
alter vsupply dc = 1.89
op
let well_end = v(vwell)
let top_end = v(xdac.tap63)
set high_plot = $curplot
setplot op1
let well_supply_mv = 1000*({$high_plot}.well_end - {$low_plot}.well_end)
let top_supply_mv = 1000*({$high_plot}.top_end - {$low_plot}.top_end)
print well_supply_mv top_supply_mv
.endc
.end
