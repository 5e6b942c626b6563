two-port stability from 10 MHz to 20 GHz
.include ../cells/phase_shifter.spice

xdut rfin rfout p0 p1 p2 p3 p4 p5 gc0 gc1 gc2 gc3 gc4 vdd 0 phase_shifter

* supply through a bond wire, so that a loop through the stages' shared
* supply meets the package inductance and only the on-chip decaps
vdd pad 0 {vdd}
lbond pad bond 1n
rbond bond vdd 0.1
vrf1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vrf2 rfout 0 dc 0 ac 0 portnum 2 z0 50

vp0 dp0 0 0
vp1 dp1 0 0
vp2 dp2 0 0
vp3 dp3 0 0
vp4 dp4 0 0
vp5 dp5 0 0
rp0 dp0 p0 100
rp1 dp1 p1 100
rp2 dp2 p2 100
rp3 dp3 p3 100
rp4 dp4 p4 100
rp5 dp5 p5 100
vg0 dg0 0 0
vg1 dg1 0 0
vg2 dg2 0 0
vg3 dg3 0 0
vg4 dg4 0 0
rg0 dg0 gc0 100
rg1 dg1 gc1 100
rg2 dg2 gc2 100
rg3 dg3 gc3 100
rg4 dg4 gc4 100

* phase codes 0, 32 and 63 at gain codes 0 and 31
.control
set appendwrite
let vh = @vdd[dc]
* phase 0, gain 0
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0
alter vp4 dc = 0
alter vp5 dc = 0
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
alter vg3 dc = 0
alter vg4 dc = 0
sp dec 20 10meg 20g
wrdata stability.data s_1_1 s_2_1 s_1_2 s_2_2
destroy all
* phase 0, gain 31
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0
alter vp4 dc = 0
alter vp5 dc = 0
alter vg0 dc = vh
alter vg1 dc = vh
alter vg2 dc = vh
alter vg3 dc = vh
alter vg4 dc = vh
sp dec 20 10meg 20g
wrdata stability.data s_1_1 s_2_1 s_1_2 s_2_2
destroy all
* phase 32, gain 0
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0
alter vp4 dc = 0
alter vp5 dc = vh
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
alter vg3 dc = 0
alter vg4 dc = 0
sp dec 20 10meg 20g
wrdata stability.data s_1_1 s_2_1 s_1_2 s_2_2
destroy all
* phase 32, gain 31
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0
alter vp4 dc = 0
alter vp5 dc = vh
alter vg0 dc = vh
alter vg1 dc = vh
alter vg2 dc = vh
alter vg3 dc = vh
alter vg4 dc = vh
sp dec 20 10meg 20g
wrdata stability.data s_1_1 s_2_1 s_1_2 s_2_2
destroy all
* phase 63, gain 0
alter vp0 dc = vh
alter vp1 dc = vh
alter vp2 dc = vh
alter vp3 dc = vh
alter vp4 dc = vh
alter vp5 dc = vh
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
alter vg3 dc = 0
alter vg4 dc = 0
sp dec 20 10meg 20g
wrdata stability.data s_1_1 s_2_1 s_1_2 s_2_2
destroy all
* phase 63, gain 31
alter vp0 dc = vh
alter vp1 dc = vh
alter vp2 dc = vh
alter vp3 dc = vh
alter vp4 dc = vh
alter vp5 dc = vh
alter vg0 dc = vh
alter vg1 dc = vh
alter vg2 dc = vh
alter vg3 dc = vh
alter vg4 dc = vh
sp dec 20 10meg 20g
wrdata stability.data s_1_1 s_2_1 s_1_2 s_2_2
destroy all
.endc
.end
