supply power at the largest gain code
.include ../cells/phase_shifter.spice

xdut rfin rfout p0 p1 p2 p3 p4 p5 gc0 gc1 gc2 gc3 gc4 vdd 0 phase_shifter
vdd vdd 0 {vdd}

* -20 dBm carrier from a 50 ohm source, 50 ohm load
vsrc src 0 dc 0 sin(0 63.2m 2.45g)
rsrc src rfin 50
rload rfout 0 50

* phase code 32, gain code 31, through the pins' driver resistance
vp0 dp0 0 0
vp1 dp1 0 0
vp2 dp2 0 0
vp3 dp3 0 0
vp4 dp4 0 0
vp5 dp5 0 {vdd}
rp0 dp0 p0 100
rp1 dp1 p1 100
rp2 dp2 p2 100
rp3 dp3 p3 100
rp4 dp4 p4 100
rp5 dp5 p5 100
vg0 dg0 0 {vdd}
vg1 dg1 0 {vdd}
vg2 dg2 0 {vdd}
vg3 dg3 0 {vdd}
vg4 dg4 0 {vdd}
rg0 dg0 gc0 100
rg1 dg1 gc1 100
rg2 dg2 gc2 100
rg3 dg3 gc3 100
rg4 dg4 gc4 100

.tran 10p 20n
.meas tran power_mw avg par('-1000*v(vdd)*i(vdd)') from=10n to=20n
.meas tran supply_ma avg par('-1000*i(vdd)') from=10n to=20n
.end
