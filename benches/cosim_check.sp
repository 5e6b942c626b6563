gain_lut in d_cosim, write three entries and step the phase code

.param vdd=1.8
vsup vdd 0 {vdd}

* write clock, 50 MHz, rising edges at 10 ns + k 20 ns
vclk clk 0 pwl(0 0 0.1n 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0) r=0.1n

* reset, then entries 0, 32 and 63 written with 7, 25 and 10 at 50, 70 and 90 ns
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
vwe we 0 pwl(0 0 40n 0 40.1n {vdd} 100n {vdd} 100.1n 0)
vaddr5 addr5 0 pwl(0 0 60n 0 60.1n {vdd})
vaddrl addrl 0 pwl(0 0 80n 0 80.1n {vdd})
vdata4 data4 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
vdata3 data3 0 pwl(0 0 60n 0 60.1n {vdd})
vdata2 data2 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
vdata1 data1 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd})
vdata0 data0 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0)

* phase code 0, 32, 63 from 90, 120 and 160 ns, then trim mode at 200 ns
vphase5 phase5 0 pwl(0 0 120n 0 120.1n {vdd})
vphasel phasel 0 pwl(0 0 160n 0 160.1n {vdd})
vtrim trim_en 0 pwl(0 0 200n 0 200.1n {vdd})

* analog to digital, trim_gain held at 21
aadc [clk rst_n phase5 phasel phasel phasel phasel phasel we addr5 addrl addrl addrl addrl addrl
+ data4 data3 data2 data1 data0 trim_en vdd 0 vdd 0 vdd]
+ [d_clk d_rst_n d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_we d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+ d_w4 d_w3 d_w2 d_w1 d_w0 d_trim d_t4 d_t3 d_t2 d_t1 d_t0] adc_in
.model adc_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p)

* the lookup table, ports in declaration order and every vector MSB first
alut [d_clk d_rst_n d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_we d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+ d_w4 d_w3 d_w2 d_w1 d_w0 d_trim d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_g4 d_g3 d_g2 d_g1 d_g0 d_r4 d_r3 d_r2 d_r1 d_r0] lut
.model lut d_cosim simulation="ivlng" sim_args=["$ROOT/build/gain_lut.vvp"]

* digital to analog
adac [d_g4 d_g3 d_g2 d_g1 d_g0 d_r4 d_r3 d_r2 d_r1 d_r0] [g4 g3 g2 g1 g0 r4 r3 r2 r1 r0] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* gain code into kit inverters through 1 kohm
rg4 g4 i4 1k
rg3 g3 i3 1k
rg2 g2 i2 1k
rg1 g1 i1 1k
rg0 g0 i0 1k
xn4 y4 i4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 y4 i4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3 y3 i3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 y3 i3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 y2 i2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 y2 i2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 y1 i1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 y1 i1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn0 y0 i0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0 y0 i0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
save v(vdd) v(y4) v(y3) v(y2) v(y1) v(y0) v(r4) v(r3) v(r2) v(r1) v(r0)
tran 20p 240n

* decode at the inverter outputs, which invert every bit
let half = v(vdd)/2
let gain = 16*(v(y4) lt half) + 8*(v(y3) lt half) + 4*(v(y2) lt half) + 2*(v(y1) lt half) + (v(y0) lt half)
let rdata = 16*(v(r4) gt half) + 8*(v(r3) gt half) + 4*(v(r2) gt half) + 2*(v(r1) gt half) + (v(r0) gt half)
meas tran gain_reset find gain at=35n
meas tran gain_p0 find gain at=115n
meas tran gain_p32 find gain at=155n
meas tran gain_p63 find gain at=195n
meas tran gain_trim find gain at=235n
meas tran rdata_a63 find rdata at=115n
let cosim_errors = (gain_reset ne 16) + (gain_p0 ne 7) + (gain_p32 ne 25) + (gain_p63 ne 10) + (gain_trim ne 21) + (rdata_a63 ne 10)
print cosim_errors
.endc

.end
