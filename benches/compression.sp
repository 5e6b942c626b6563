compression of a calibrated point at -40 and -20 dBm
.include ../cells/phase_shifter.spice

.param phase=0 gain=0

xdut rfin rfout p0 p1 p2 p3 p4 p5 gc0 gc1 gc2 gc3 gc4 vdd 0 phase_shifter
vdd vdd 0 {vdd}

* 2.45 GHz carrier from a 50 ohm source into a 50 ohm load, its level set below
vsrc src 0 dc 0 sin(0 6.32m 2.45g)
rsrc src rfin 50
rload rfout 0 50

* codes through the pins' driver resistance
vp0 dp0 0 {vdd*(phase - 2*floor(phase/2))}
vp1 dp1 0 {vdd*(floor(phase/2) - 2*floor(phase/4))}
vp2 dp2 0 {vdd*(floor(phase/4) - 2*floor(phase/8))}
vp3 dp3 0 {vdd*(floor(phase/8) - 2*floor(phase/16))}
vp4 dp4 0 {vdd*(floor(phase/16) - 2*floor(phase/32))}
vp5 dp5 0 {vdd*(floor(phase/32) - 2*floor(phase/64))}
rp0 dp0 p0 100
rp1 dp1 p1 100
rp2 dp2 p2 100
rp3 dp3 p3 100
rp4 dp4 p4 100
rp5 dp5 p5 100
vg0 dg0 0 {vdd*(gain - 2*floor(gain/2))}
vg1 dg1 0 {vdd*(floor(gain/2) - 2*floor(gain/4))}
vg2 dg2 0 {vdd*(floor(gain/4) - 2*floor(gain/8))}
vg3 dg3 0 {vdd*(floor(gain/8) - 2*floor(gain/16))}
vg4 dg4 0 {vdd*(floor(gain/16) - 2*floor(gain/32))}
rg0 dg0 gc0 100
rg1 dg1 gc1 100
rg2 dg2 gc2 100
rg3 dg3 gc3 100
rg4 dg4 gc4 100

.control
save rfout
op
set store = $curplot
let s21 = vector(2)
let phase_deg = vector(2)
let hd2 = vector(2)
let index = 0

* -40 and -20 dBm available, 6.32 and 63.2 mV peak from the 50 ohm source.
* Each level is demodulated over the last 16 whole cycles of 12 ns, which
* leaves the first 5.5 ns for the coupling and bias capacitors to settle.
foreach level 6.32e-3 63.2e-3
  alter @vsrc[sin] = [ 0 $level 2.45e9 ]
  tran 1p 12n 0 2p
  linearize rfout
  let last = length(time) - 1
  let first = last - floor(16/2.45e9/1p + 0.5) + 1
  let t = time[first,last]
  let v = rfout[first,last]
  let i1 = mean(v*cos(2*pi*2.45e9*t))
  let q1 = mean(v*sin(2*pi*2.45e9*t))
  let i2 = mean(v*cos(4*pi*2.45e9*t))
  let q2 = mean(v*sin(4*pi*2.45e9*t))
  set wave = $curplot
  setplot $store
  let s21[index] = 4*sqrt({$wave}.i1^2 + {$wave}.q1^2)/$level
  let phase_deg[index] = 180/pi*ph({$wave}.i1 - j({$wave}.q1))
  let hd2[index] = sqrt({$wave}.i2^2 + {$wave}.q2^2)/sqrt({$wave}.i1^2 + {$wave}.q1^2)
  destroy $wave
  let index = index + 1
end

let gain_m40_db = db(s21[0])
let gain_m20_db = db(s21[1])
let compression_db = gain_m40_db - gain_m20_db
let output_m20_dbm = gain_m20_db - 20
let hd2_m20_dbc = db(hd2[1])
let am_pm_deg = phase_deg[1] - phase_deg[0]
print gain_m40_db gain_m20_db compression_db output_m20_dbm hd2_m20_dbc am_pm_deg
.endc
.end
