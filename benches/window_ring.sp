window reference after a current pulse into vtune at code 0, both ladders attached
.include ../cells/ind_q10.spice
.include ../cells/ladder.spice
.include ../cells/phase_dac.spice

vsupply vdd 0 {vdd}
vcode code 0 0
xdac code code code code code code vtune vwell vdd 0 phase_dac
xinput lo1 hi1 vtune vwell 0 ladder
rlo1 lo1 0 50
rhi1 hi1 0 100
xoutput lo2 hi2 vtune vwell 0 ladder
rlo2 lo2 0 50
rhi2 hi2 0 100

* 20 uA for 1 us with 10 ns edges
ipulse 0 vtune pwl(0 0 2u 0 2.01u 20u 3u 20u 3.01u 0)

.control
save v(xdac.tap33) v(xdac.xreference.drive) v(xdac.xreference.kick)
tran 5n 8u 0 10n
meas tran center_start find v(xdac.tap33) at=1.9u
meas tran center_high max v(xdac.tap33) from=2u to=3u
meas tran center_low min v(xdac.tap33) from=3u to=4u
meas tran drive_high max v(xdac.xreference.drive) from=2u to=8u
meas tran drive_low min v(xdac.xreference.drive) from=2u to=8u
meas tran kick_high max v(xdac.xreference.kick) from=2u to=8u
let overshoot_mv = 1e3*(center_high - center_start)
let undershoot_mv = 1e3*(center_start - center_low)
let drive_swing_mv = 1e3*(drive_high - drive_low)
let kick_mv = 1e3*kick_high
print overshoot_mv undershoot_mv drive_swing_mv kick_mv
wrdata window_ring.data v(xdac.tap33)
.endc
.end
