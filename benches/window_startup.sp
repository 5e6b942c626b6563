phase dac window start-up from a supply ramp
.include ../cells/phase_dac.spice

* 10 us supply ramp, code 0
vsupply vdd 0 pwl(0 0 10u {vdd})
vcode code 0 0
xdac code code code code code code vtune vwell vdd 0 phase_dac

.control
save v(xdac.tap0) v(xdac.tap33) v(xdac.tap63) v(vtune) v(vwell)
tran 20n 40u 0 50n uic
meas tran bottom_end find v(xdac.tap0) at=40u
meas tran center_end find v(xdac.tap33) at=40u
meas tran top_end find v(xdac.tap63) at=40u
meas tran well_end find v(vwell) at=40u

* last exit from a 5 mV band around each final level
let bottom_band = bottom_end - 0.005
let center_band = center_end - 0.005
let top_band = top_end - 0.005
let well_band = well_end - 0.005
meas tran t_bottom when v(xdac.tap0)=$&bottom_band cross=last
meas tran t_center when v(xdac.tap33)=$&center_band cross=last
meas tran t_top when v(xdac.tap63)=$&top_band cross=last
meas tran t_well when v(vwell)=$&well_band cross=last
let startup_us = 1e6*t_bottom
if 1e6*t_center > startup_us
  let startup_us = 1e6*t_center
end
if 1e6*t_top > startup_us
  let startup_us = 1e6*t_top
end
if 1e6*t_well > startup_us
  let startup_us = 1e6*t_well
end
let span_end = top_end - bottom_end
let well_margin_end = well_end - top_end
print bottom_end center_end top_end span_end well_end well_margin_end startup_us
.endc
.end
