* split varactor channel
* Three 0.15 um devices in series with tied gates stand for one 0.45 um channel,
* because the kit's cards are quasi-static and show no channel loss in .ac.
* The inner channel nodes have no diffusion, so their junction areas are zero.
.subckt ladder_channel gate end1 end2 well fingers=40
xm1 end1 gate channel1 well sky130_fd_pr__pfet_01v8 l=0.15 w={2*fingers} nf={fingers}
+ ad={0.29*(fingers+1)} as=0 pd={2.29*(fingers+1)} ps=0
xm2 channel1 gate channel2 well sky130_fd_pr__pfet_01v8 l=0.15 w={2*fingers} nf={fingers}
+ ad=0 as=0 pd=0 ps=0
xm3 channel2 gate end2 well sky130_fd_pr__pfet_01v8 l=0.15 w={2*fingers} nf={fingers}
+ ad=0 as={0.29*(fingers+1)} pd=0 ps={2.29*(fingers+1)}

* Model element, not drawn: the simulator's gmin ties each inner node to the
* well, and at -40 C it outweighs the off channel, so these hold the inner
* nodes at the channel ends' potential, as the continuous channel would.
rhold1 channel1 end1 100meg
rhold2 channel2 end2 100meg
.ends ladder_channel

* inversion-mode varactor bank
.subckt ladder_varactor line vtune vdd vss fingers=40
xgate line gate sky130_fd_pr__res_generic_po w={1.35*fingers} l=2  $ 2 um fingers contacted at one end
xchannel gate source source vdd ladder_channel fingers={fingers}
xisolation vtune source vss sky130_fd_pr__res_high_po w=0.35 l=20  $ 20 kohm, far above the decap's 16 ohm
xdecap source vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(32.5*fingers)} l={sqrt(32.5*fingers)}  $ 8 times the bank's largest C
.ends ladder_varactor

* series-L, shunt-varactor cell
.subckt ladder_cell in out vtune vdd vss fingers=40
xind in out ind_q10 l=1n
xvar out vtune vdd vss ladder_varactor fingers={fingers}
cw1 out vss 4f  $ wire load estimate
.ends ladder_cell

* 50 to 100 ohm ladder
* Bank widths put each section's impedance at the geometric mean of the bank's
* capacitance range, wire load included.
.subckt ladder lo hi vtune vdd vss
xblock lo n0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF, 3 ohm at 2.45 GHz
cw0 n0 vss 4f  $ wire load estimate

* 57.4 ohm section
x1 n0 n1 vtune vdd vss ladder_cell fingers=62
x2 n1 n2 vtune vdd vss ladder_cell fingers=62
x3 n2 n3 vtune vdd vss ladder_cell fingers=62
x4 n3 n4 vtune vdd vss ladder_cell fingers=62

* 70.7 ohm section
x5 n4 n5 vtune vdd vss ladder_cell fingers=41
x6 n5 n6 vtune vdd vss ladder_cell fingers=41
x7 n6 n7 vtune vdd vss ladder_cell fingers=41
x8 n7 n8 vtune vdd vss ladder_cell fingers=41

* 87.1 ohm section
x9 n8 n9 vtune vdd vss ladder_cell fingers=26
x10 n9 n10 vtune vdd vss ladder_cell fingers=26
x11 n10 n11 vtune vdd vss ladder_cell fingers=26
x12 n11 hi vtune vdd vss ladder_cell fingers=26

* line bleed and well decap
xbleed n6 vss vss sky130_fd_pr__res_high_po w=0.35 l=60  $ 60 kohm holds the gates at 0 V
xwell vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends ladder
