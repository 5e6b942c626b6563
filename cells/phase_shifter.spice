* phase shifter of one 2.4 GHz array element
.subckt phase_shifter rfin rfout p0 p1 p2 p3 p4 p5 gc0 gc1 gc2 gc3 gc4 vdd vss

* phase control
xdac p0 p1 p2 p3 p4 p5 vtune vdd vss phase_dac

* input ladder, 50 to 100 ohm
xlin rfin ain vtune vdd vss ladder

* amplifier core and its line inductors, Z^2 C / 2 each for 100 ohm lines
* on 298 fF gate and 155 fF drain nodes at gain code 31
xda ain aout gc0 gc1 gc2 gc3 gc4
+ s1gi s1g s1gt s1dt s1d s1do
+ s2gi s2g s2gt s2dt s2d s2do
+ s3gi s3g s3gt s3dt s3d s3do vdd vss da_core
xl1a s1gi s1g ind_q10 l=1.48n
xl1b s1g s1gt ind_q10 l=1.48n
xl1c s1dt s1d ind_q10 l=0.78n
xl1d s1d s1do ind_q10 l=0.78n
xl2a s2gi s2g ind_q10 l=1.48n
xl2b s2g s2gt ind_q10 l=1.48n
xl2c s2dt s2d ind_q10 l=0.78n
xl2d s2d s2do ind_q10 l=0.78n
xl3a s3gi s3g ind_q10 l=1.48n
xl3b s3g s3gt ind_q10 l=1.48n
xl3c s3dt s3d ind_q10 l=0.78n
xl3d s3d s3do ind_q10 l=0.78n

* output ladder, 100 to 50 ohm
xlout rfout aout vtune vdd vss ladder
.ends phase_shifter
