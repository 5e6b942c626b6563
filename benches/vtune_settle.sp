vtune settling after phase code steps 0 to 63, 63 to 0, 0 to 32, 32 to 63 and 63 to 32
.include ../cells/ind_q10.spice
.include ../cells/ladder.spice
.include ../cells/phase_dac.spice

vsupply vdd 0 {vdd}

* code steps at 1, 21, 41, 61 and 81 us with 1 ns edges
vlow low 0 pwl(0 0 1u 0 1.001u {vdd} 21u {vdd} 21.001u 0 61u 0 61.001u {vdd} 81u {vdd} 81.001u 0)
vtop top 0 pwl(0 0 1u 0 1.001u {vdd} 21u {vdd} 21.001u 0 41u 0 41.001u {vdd})
rbit0 low p0 100
rbit1 low p1 100
rbit2 low p2 100
rbit3 low p3 100
rbit4 low p4 100
rbit5 top p5 100

xdac p0 p1 p2 p3 p4 p5 vtune vwell vdd 0 phase_dac

* input and output ladders with their ports terminated
xinput lo1 hi1 vtune vwell 0 ladder
rlo1 lo1 0 50
rhi1 hi1 0 100
xoutput lo2 hi2 vtune vwell 0 ladder
rlo2 lo2 0 50
rhi2 hi2 0 100

.control
save v(vtune) v(vwell)
tran 10n 101u 0 20n
meas tran vtune_start find v(vtune) at=0.9u
meas tran vtune_code63 find v(vtune) at=20.9u
meas tran vtune_code0 find v(vtune) at=40.9u
meas tran vtune_code32 find v(vtune) at=60.9u
meas tran vtune_code63_again find v(vtune) at=80.9u
meas tran vtune_code32_again find v(vtune) at=100.9u

* 63 % points of the two full steps
let up63 = vtune_start + 0.632*(vtune_code63 - vtune_start)
let down63 = vtune_code63 - 0.632*(vtune_code63 - vtune_code0)
meas tran t_up63 when v(vtune)=$&up63 rise=1 from=1u to=21u
meas tran t_down63 when v(vtune)=$&down63 fall=1 from=21u to=41u
let tau_up_us = 1e6*(t_up63 - 1u)
let tau_down_us = 1e6*(t_down63 - 21u)

* last exit from a 10 mV band on either side of each settled level
let band = 0.01
let dev_up = abs(v(vtune) - vtune_code63)
let dev_down = abs(v(vtune) - vtune_code0)
let dev_mid = abs(v(vtune) - vtune_code32)
let dev_up_again = abs(v(vtune) - vtune_code63_again)
let dev_mid_again = abs(v(vtune) - vtune_code32_again)
meas tran t_up when dev_up=$&band cross=last from=1u to=21u
meas tran t_down when dev_down=$&band cross=last from=21u to=41u
meas tran t_mid when dev_mid=$&band cross=last from=41u to=61u
meas tran t_up_again when dev_up_again=$&band cross=last from=61u to=81u
meas tran t_mid_down when dev_mid_again=$&band cross=last from=81u to=101u
let settle_code63_us = 1e6*(t_up - 1u)
let settle_code0_us = 1e6*(t_down - 21u)
let settle_code32_us = 1e6*(t_mid - 41u)
let settle_32to63_us = 1e6*(t_up_again - 61u)
let settle_63to32_us = 1e6*(t_mid_down - 81u)

* worst upward and worst downward step
let settle_up_us = settle_code63_us
if settle_code32_us > settle_up_us
  let settle_up_us = settle_code32_us
end
if settle_32to63_us > settle_up_us
  let settle_up_us = settle_32to63_us
end
let settle_down_us = settle_code0_us
if settle_63to32_us > settle_down_us
  let settle_down_us = settle_63to32_us
end
let settle_us = settle_up_us
if settle_down_us > settle_us
  let settle_us = settle_down_us
end
let tau_us = tau_up_us
if tau_down_us > tau_us
  let tau_us = tau_down_us
end
* n-well bias one dwell of the tran bench after each step
meas tran well_start find v(vwell) at=0.9u
meas tran well_code63 find v(vwell) at=6.4u
meas tran well_code0 find v(vwell) at=26.4u
meas tran well_code32 find v(vwell) at=46.4u
meas tran well_code63_again find v(vwell) at=66.4u
meas tran well_code32_again find v(vwell) at=86.4u
let well_shift_mv = 1e3*abs(well_code63 - well_start)
if 1e3*abs(well_code0 - well_start) > well_shift_mv
  let well_shift_mv = 1e3*abs(well_code0 - well_start)
end
if 1e3*abs(well_code32 - well_start) > well_shift_mv
  let well_shift_mv = 1e3*abs(well_code32 - well_start)
end
if 1e3*abs(well_code63_again - well_start) > well_shift_mv
  let well_shift_mv = 1e3*abs(well_code63_again - well_start)
end
if 1e3*abs(well_code32_again - well_start) > well_shift_mv
  let well_shift_mv = 1e3*abs(well_code32_again - well_start)
end

let window_bottom = vtune_code0
let window_top = vtune_code63
let window_code32 = vtune_code32
print window_bottom window_code32 window_top
print settle_code63_us settle_code32_us settle_32to63_us settle_code0_us settle_63to32_us
print tau_us settle_up_us settle_down_us settle_us well_shift_mv
.endc
.end
