* stacked-gate varactor fingers, as drawn
* Three 0.15 um gates in series over one active area make each 2 um finger, so
* the channel loss shows in .ac on the kit's quasi-static cards. The inner
* islands are uncontacted and 0.21 um long, the poly spacing of rule poly.2
* (poly.7's 0.25 um applies at the outer ends only). Each island's junction is
* split between the two devices that share it, and perimeters include the gate
* edge (permod = 1).
.subckt ladder_stack gate end1 end2 well fingers=40
xm1 end1 gate island1 well sky130_fd_pr__pfet_01v8 l=0.15 w={2*fingers} nf={fingers}
+ ad={0.29*(fingers+1)} pd={2.29*(fingers+1)} as={0.21*fingers} ps={2.21*fingers}
xm2 island1 gate island2 well sky130_fd_pr__pfet_01v8 l=0.15 w={2*fingers} nf={fingers}
+ ad={0.21*fingers} pd={2.21*fingers} as={0.21*fingers} ps={2.21*fingers}
xm3 island2 gate end2 well sky130_fd_pr__pfet_01v8 l=0.15 w={2*fingers} nf={fingers}
+ ad={0.21*fingers} pd={2.21*fingers} as={0.29*(fingers+1)} ps={2.29*(fingers+1)}
.ends ladder_stack

* inversion-mode varactor bank
.subckt ladder_varactor gate vtune vdd vss fingers=40
xstack gate source source vdd ladder_stack fingers={fingers}
xisolation vtune source vss sky130_fd_pr__res_high_po w=0.35 l=20  $ 20 kohm, far above the decap's reactance
xdecap source vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(24.4*fingers)} l={sqrt(24.4*fingers)}  $ 6 times the bank's largest C
.ends ladder_varactor

* bank with its gate-poly resistance
* Model element, not drawn: each finger's three 0.15 x 2 um gate stripes are
* contacted at one end, so each gives R_sheet (2/0.15)/3 and the three together
* 1.48 R_sheet, as a res_generic_po of l = 2 and w = 1.35 fingers does. The
* kit's resistor keeps the poly's corner and temperature.
.subckt ladder_shunt line vtune vdd vss fingers=40
xgate line gate sky130_fd_pr__res_generic_po w={1.35*fingers} l=2
xbank gate vtune vdd vss ladder_varactor fingers={fingers}
.ends ladder_shunt

* series-L, shunt-varactor cell
.subckt ladder_cell in out vtune vdd vss fingers=40
xind in out ind_q10 l=1n
xshunt out vtune vdd vss ladder_shunt fingers={fingers}
cw1 out vss 4f  $ wire load estimate
.ends ladder_cell

* 50 to 100 ohm ladder
* Banks are 1.22 times the width that would centre each section's impedance on
* the geometric mean of its capacitance range. The sections are electrically
* short (about 30 to 80 degrees a section over the codes), so the 50 to 100
* ohm step is matched worst at code 0, where they are shortest, and the wider
* banks balance the whole circuit's worst S11 and S22 between codes 0 and 63.
.subckt ladder lo hi vtune vdd vss
xblock lo n0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF, 3 ohm at 2.45 GHz
cw0 n0 vss 4f  $ wire load estimate

* 57.4 ohm section
x1 n0 n1 vtune vdd vss ladder_cell fingers=76
x2 n1 n2 vtune vdd vss ladder_cell fingers=76
x3 n2 n3 vtune vdd vss ladder_cell fingers=76
x4 n3 n4 vtune vdd vss ladder_cell fingers=76

* 70.7 ohm section
x5 n4 n5 vtune vdd vss ladder_cell fingers=50
x6 n5 n6 vtune vdd vss ladder_cell fingers=50
x7 n6 n7 vtune vdd vss ladder_cell fingers=50
x8 n7 n8 vtune vdd vss ladder_cell fingers=50

* 87.1 ohm section
x9 n8 n9 vtune vdd vss ladder_cell fingers=32
x10 n9 n10 vtune vdd vss ladder_cell fingers=32
x11 n10 n11 vtune vdd vss ladder_cell fingers=32
x12 n11 hi vtune vdd vss ladder_cell fingers=32

* line bleed and well decap
xbleed n6 vss vss sky130_fd_pr__res_high_po w=0.35 l=60  $ 60 kohm holds the gates at 0 V
xwell vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends ladder
