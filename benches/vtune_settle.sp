vtune settling after phase code steps 0 to 63, 63 to 0 and 0 to 32
.include ../cells/ind_q10.spice
.include ../cells/ladder.spice
.include ../cells/phase_dac.spice

vsupply vdd 0 {vdd}

* code steps at 1, 21 and 41 us with 1 ns edges
vlow low 0 pulse(0 {vdd} 1u 1n 1n 20u 100u)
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
save v(vtune)
tran 10n 61u 0 20n
meas tran vtune_start find v(vtune) at=0.9u
meas tran vtune_code63 find v(vtune) at=20.9u
meas tran vtune_code0 find v(vtune) at=40.9u
meas tran vtune_code32 find v(vtune) at=60.9u

* 63 % points and the last exits from the 1 % and 10 mV bands
let up63 = vtune_start + 0.632*(vtune_code63 - vtune_start)
let down63 = vtune_code63 - 0.632*(vtune_code63 - vtune_code0)
let mid63 = vtune_code0 + 0.632*(vtune_code32 - vtune_code0)
let up_1pct = vtune_code63 - 0.01*(vtune_code63 - vtune_start)
let down_1pct = vtune_code0 + 0.01*(vtune_code63 - vtune_code0)
let mid_1pct = vtune_code32 - 0.01*(vtune_code32 - vtune_code0)
let up_10mv = vtune_code63 - 0.01
let down_10mv = vtune_code0 + 0.01
let mid_10mv = vtune_code32 - 0.01
meas tran t_up63 when v(vtune)=$&up63 rise=1 from=1u to=21u
meas tran t_down63 when v(vtune)=$&down63 fall=1 from=21u to=41u
meas tran t_mid63 when v(vtune)=$&mid63 rise=1 from=41u to=61u
meas tran t_up_1pct when v(vtune)=$&up_1pct cross=last from=1u to=21u
meas tran t_down_1pct when v(vtune)=$&down_1pct cross=last from=21u to=41u
meas tran t_mid_1pct when v(vtune)=$&mid_1pct cross=last from=41u to=61u
meas tran t_up_10mv when v(vtune)=$&up_10mv cross=last from=1u to=21u
meas tran t_down_10mv when v(vtune)=$&down_10mv cross=last from=21u to=41u
meas tran t_mid_10mv when v(vtune)=$&mid_10mv cross=last from=41u to=61u

let tau_us = 1e6*(t_up63 - 1u)
if 1e6*(t_down63 - 21u) > tau_us
  let tau_us = 1e6*(t_down63 - 21u)
end
if 1e6*(t_mid63 - 41u) > tau_us
  let tau_us = 1e6*(t_mid63 - 41u)
end
let settle_1pct_us = 1e6*(t_up_1pct - 1u)
if 1e6*(t_down_1pct - 21u) > settle_1pct_us
  let settle_1pct_us = 1e6*(t_down_1pct - 21u)
end
if 1e6*(t_mid_1pct - 41u) > settle_1pct_us
  let settle_1pct_us = 1e6*(t_mid_1pct - 41u)
end
let settle_code63_us = 1e6*(t_up_10mv - 1u)
let settle_code0_us = 1e6*(t_down_10mv - 21u)
let settle_code32_us = 1e6*(t_mid_10mv - 41u)
let settle_us = settle_code63_us
if settle_code0_us > settle_us
  let settle_us = settle_code0_us
end
if settle_code32_us > settle_us
  let settle_us = settle_code32_us
end
let window_bottom = vtune_code0
let window_top = vtune_code63
let window_code32 = vtune_code32
print window_bottom window_code32 window_top
print tau_us settle_1pct_us settle_code63_us settle_code0_us settle_code32_us settle_us
.endc
.end
