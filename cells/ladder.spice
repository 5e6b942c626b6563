* contacted varactor fingers, as drawn
* The bank is drawn in rows of ten 2 um fingers, each row in its own active
* area between n-well taps. Strips are 0.29 um long (licon and its gate
* spacing), and perimeters include the gate edge (permod = 1). Each row is one
* instance, because the card gives every instance a fixed 50 ohm body network,
* about the well resistance under one row. A single instance for the whole
* bank would put all of its depletion charge through 50 ohm.
.subckt ladder_fingers gate drain source well fingers=40 length=0.15
xrow drain gate source well sky130_fd_pr__pfet_01v8 l={length} w=20 nf=10
+ ad=3.19 pd=25.19 as=3.19 ps=25.19 m={fingers/10}
.ends ladder_fingers

* inversion-mode varactor bank
.subckt ladder_varactor gate vtune vdd vss fingers=40 length=0.15
xfingers gate source source vdd ladder_fingers fingers={fingers} length={length}
xisolation vtune source vss sky130_fd_pr__res_high_po w=0.35 l=20  $ 20 kohm, far above the decap's reactance
xdecap source vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(48*length*fingers)} l={sqrt(48*length*fingers)}  $ 6 times the bank's largest C
.ends ladder_varactor

* bank with its gate-poly and channel resistance
* Model elements, not drawn. Each gate stripe is contacted at one end, so it
* gives R_sheet (2/length)/3, as a res_generic_po of l = 2 and w = 3 length
* fingers does, with the poly's own corner and temperature.
*
* The kit's quasi-static cards leave out the channel. A finger contacted at
* both ends is a distributed RC line whose inversion charge sees
* R_sheet length/(12 w), which is 1/(12 g) for a bank of end-to-end
* conductance g. xprobe copies the bank at its DC bias with 1 mV across it to
* measure g. bchannel sits in the decap's return, which carries the channel
* and overlap charge but not the depletion charge, as that returns through
* the well. To leave the overlap unloaded, 1/(12 g) is scaled by the squared
* inversion share of the return, (g/(g + gk))^2. Below threshold the
* inversion charge is g length^2/(mu n V_T), so gk = 1e-7 S um^2/length^2 a
* finger is where it equals the 0.3 fF overlap of a finger (holes at
* 100 cm2/Vs, n V_T of 34 mV). The element tends to 1/(12 g) in strong
* inversion and to zero with the channel off, where 1e-3 gk keeps it finite.
* The probe takes vtune through eprobe so that its own capacitance loads
* neither vtune nor the phase DAC.
*
* The probe follows vtune through a 10 ns low-pass. Under a carrier, vtune
* ripples by about 0.5 mV, and the probe's displacement current then
* outgrew its conduction and flipped the sign of i(vprobe) every cycle, so
* the abs() below cut the transient's step to nothing. The filter is
* noiseless because it stands for no loss of the circuit.
*
* ngspice gives a B-source no noise, and the element's conductance G follows
* the probe, so no resistor of its own value can stand beside it. The
* short-circuit noise current of rthermal, 4kT/R at the circuit's
* temperature, flows through vthermal alone, and bthermal injects it into
* the return scaled by sqrt(G R), which gives the 4kTG of the loss. Neither
* carries DC or signal current, so the operating point, .ac and .tran are
* as before.
.subckt ladder_shunt line vtune vdd vss fingers=40 length=0.15
xgate line gate sky130_fd_pr__res_generic_po w={3*length*fingers} l=2
xbank gate vtune vdd return ladder_varactor fingers={fingers} length={length}
efollow follow vss vtune vss 1
rfollow follow slow 1k noisy=0
cfollow slow vss 10p
eprobe bias vss slow vss 1
xprobe vss probe bias vdd ladder_fingers fingers={fingers} length={length}
vprobe bias probe 1m
bchannel return vss i={v(return,vss)*12*pwr(abs(i(vprobe))/1m + 1e-7*fingers/length/length, 2)/(abs(i(vprobe))/1m + 1e-10*fingers/length/length)}
rthermal thermal vss 1k
vthermal thermal vss 0
bthermal return vss i={i(vthermal)*sqrt(1e3*12*pwr(abs(i(vprobe))/1m + 1e-7*fingers/length/length, 2)/(abs(i(vprobe))/1m + 1e-10*fingers/length/length))}
.ends ladder_shunt

* series-L, shunt-varactor cell
.subckt ladder_cell in out vtune vdd vss fingers=40 length=0.15
xind in out ind_q10 l=1.85n
xshunt out vtune vdd vss ladder_shunt fingers={fingers} length={length}
cw1 out vss 4f  $ wire load estimate
.ends ladder_cell

* 50 to 100 ohm ladder
* At the geometric mean of the window's capacitance each section sits about
* 9 % above its nominal impedance, which balances S11 at the lowest codes
* against S22 at the highest.
.subckt ladder lo hi vtune well vss
xblock lo n0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF, 3 ohm at 2.45 GHz
cw0 n0 vss 4f  $ wire load estimate

* 57.4 ohm section
x1 n0 n1 vtune bank_well vss ladder_cell fingers=300
x2 n1 n2 vtune bank_well vss ladder_cell fingers=300
x3 n2 n3 vtune bank_well vss ladder_cell fingers=300
x4 n3 n4 vtune bank_well vss ladder_cell fingers=300

* 70.7 ohm section
x5 n4 n5 vtune bank_well vss ladder_cell fingers=200
x6 n5 n6 vtune bank_well vss ladder_cell fingers=200
x7 n6 n7 vtune bank_well vss ladder_cell fingers=200
x8 n7 n8 vtune bank_well vss ladder_cell fingers=200

* 87.1 ohm section
x9 n8 n9 vtune bank_well vss ladder_cell fingers=130
x10 n9 n10 vtune bank_well vss ladder_cell fingers=130
x11 n10 n11 vtune bank_well vss ladder_cell fingers=130
x12 n11 hi vtune bank_well vss ladder_cell fingers=130

* line bleed and n-well
* Each ladder takes the well bias through its own resistor, so that the
* output ladder's depletion current never reaches the input ladder's wells.
* The well's RF voltage still reaches the other ladder, likely through the
* p+ junctions and vtune. With a 20 pF well decap the grid's cascade missed
* the whole circuit by 0.019 dB in S11 and S22 at tt, with 80 pF by 0.013 dB
* at slow_cold, so the decap is 157 pF.
xbleed n6 vss vss sky130_fd_pr__res_high_po w=0.35 l=60  $ 60 kohm holds the gates at 0 V
xisolation well bank_well vss sky130_fd_pr__res_high_po w=0.35 l=2  $ 2 kohm
xwell bank_well vss sky130_fd_pr__cap_mim_m3_1 w=280 l=280  $ 0.4 ohm at 2.45 GHz
.nodeset v(bank_well)=1.35
.ends ladder
