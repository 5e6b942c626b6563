bias reference start-up from a supply ramp

.include ../cells/ind_q10.spice
.include ../cells/da_core.spice

.param lgate=2.0n ldrain=1.3n

* supply from 0 V in 10 us
vsupply vdd 0 pwl 0 0 10u {vdd}

* gain code 0
rcode0 gc0 0 1k
rcode1 gc1 0 1k
rcode2 gc2 0 1k
rcode3 gc3 0 1k
rcode4 gc4 0 1k

rport1 in 0 100
rport2 out 0 100

xdut in out gc0 gc1 gc2 gc3 gc4 s1gi s1g s1gt s1dt s1d s1do s2gi s2g s2gt s2dt s2d s2do s3gi s3g s3gt s3dt s3d s3do vdd 0 da_core

* lines, with ammeters at the drain pins
xl1a s1gi s1gm ind_q10 l={lgate}
xl1b s1gm s1gt ind_q10 l={lgate}
xl1c s1dt m1d ind_q10 l={ldrain}
xl1d m1d s1do ind_q10 l={ldrain}
vmeter1 m1d s1d dc 0
xl2a s2gi s2gm ind_q10 l={lgate}
xl2b s2gm s2gt ind_q10 l={lgate}
xl2c s2dt m2d ind_q10 l={ldrain}
xl2d m2d s2do ind_q10 l={ldrain}
vmeter2 m2d s2d dc 0
xl3a s3gi s3gm ind_q10 l={lgate}
xl3b s3gm s3gt ind_q10 l={lgate}
xl3c s3dt m3d ind_q10 l={ldrain}
xl3d m3d s3do ind_q10 l={ldrain}
vmeter3 m3d s3d dc 0

* gate-poly resistance, as in the top level
xrg1 s1gm s1g sky130_fd_pr__res_generic_po w=10 l=0.42
xrg2 s2gm s2g sky130_fd_pr__res_generic_po w=10 l=0.42
xrg3 s3gm s3g sky130_fd_pr__res_generic_po w=10 l=0.42

.control
save vmeter1#branch vmeter2#branch vmeter3#branch
* start from 0 V everywhere, as at power-on
tran 20n 60u uic
let istage = (i(vmeter1) + i(vmeter2) + i(vmeter3))/3
meas tran ifinal avg istage from=55u to=60u
meas tran ipeak max istage
let istage_final_ma = 1e3*ifinal
let overshoot_pct = 100*(ipeak - ifinal)/ifinal
let started = 0
if ifinal > 0.5m
  let started = 1
end

* last time outside 1 % of the final stage current
let error = abs(istage - ifinal)/ifinal
meas tran settled when error=0.01 cross=last
let startup_us = 1e6*settled
print istage_final_ma overshoot_pct started startup_us
.endc
.end
