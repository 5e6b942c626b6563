code steps of the tran bench
venv env 0 pwl(0 0 5.588e-06 0 5.5881e-06 1 5.6e-06 1 5.6001e-06 0 1.0988e-05 0 1.09881e-05 1 1.1e-05 1 1.10001e-05 0 1.6388e-05 0 1.63881e-05 1 1.64e-05 1 1.64001e-05 0)
bsrc src 0 v = v(env) * 63.2m * sin(6.283185307 * 2.45e+09 * time)
vp0 dp0 0 pwl(0 0 1.1e-05 0 1.10001e-05 1.8)
rp0 dp0 p0 100
vp1 dp1 0 pwl(0 0 1.1e-05 0 1.10001e-05 1.8)
rp1 dp1 p1 100
vp2 dp2 0 pwl(0 0 1.1e-05 0 1.10001e-05 1.8)
rp2 dp2 p2 100
vp3 dp3 0 pwl(0 0 1.1e-05 0 1.10001e-05 1.8)
rp3 dp3 p3 100
vp4 dp4 0 pwl(0 0 1.1e-05 0 1.10001e-05 1.8)
rp4 dp4 p4 100
vp5 dp5 0 pwl(0 0 5.6e-06 0 5.6001e-06 1.8)
rp5 dp5 p5 100
.end
