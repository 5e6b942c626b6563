noise figure at the band centre
.include ../cells/phase_shifter.spice

xdut rfin rfout p0 p1 p2 p3 p4 p5 gc0 gc1 gc2 gc3 gc4 vdd 0 phase_shifter
vdd vdd 0 {vdd}
* noiseless 50 ohm source and load, because the post-script adds the
* source's noise at 290 K whatever the corner temperature
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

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
noise v(rfout) vsrc lin 1 2.45g 2.45g
setplot noise1
wrdata noise.data inoise_spectrum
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
noise v(rfout) vsrc lin 1 2.45g 2.45g
setplot noise1
wrdata noise.data inoise_spectrum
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
noise v(rfout) vsrc lin 1 2.45g 2.45g
setplot noise1
wrdata noise.data inoise_spectrum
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
noise v(rfout) vsrc lin 1 2.45g 2.45g
setplot noise1
wrdata noise.data inoise_spectrum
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
noise v(rfout) vsrc lin 1 2.45g 2.45g
setplot noise1
wrdata noise.data inoise_spectrum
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
noise v(rfout) vsrc lin 1 2.45g 2.45g
setplot noise1
wrdata noise.data inoise_spectrum
destroy all
.endc
.end
