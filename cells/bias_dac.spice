* bias dac unit, steered into out (on_n low) or into dump (off_n low)
.subckt bias_dac_unit vbp on_n off_n out dump vdd
* 4/4 um keeps the unit current sigma near 1 % for the pfet_01v8 vth matching
xsource x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon out on_n x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff dump off_n x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_dac_unit

* code buffer, two inverters
.subckt bias_dac_buffer g b_n b vdd vss
xn1 b_n g vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 b_n g vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 b b_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 b b_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_dac_buffer

.subckt bias_dac g0 g1 g2 g3 g4 vbias vdd vss

* reference, about 2.1 uA a unit
xrref vdd nref vss sky130_fd_pr__res_high_po w=0.69 l=104
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmirror vbp nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref0 vbp vss vdd vbp vss vdd bias_dac_unit
xref1 vbp vss vdd vbp vss vdd bias_dac_unit
xref2 vbp vss vdd vbp vss vdd bias_dac_unit
xref3 vbp vss vdd vbp vss vdd bias_dac_unit
xref4 vbp vss vdd vbp vss vdd bias_dac_unit
xref5 vbp vss vdd vbp vss vdd bias_dac_unit
xref6 vbp vss vdd vbp vss vdd bias_dac_unit
xref7 vbp vss vdd vbp vss vdd bias_dac_unit

* code buffers
xbuf0 g0 b0_n b0 vdd vss bias_dac_buffer
xbuf1 g1 b1_n b1 vdd vss bias_dac_buffer
xbuf2 g2 b2_n b2 vdd vss bias_dac_buffer
xbuf3 g3 b3_n b3 vdd vss bias_dac_buffer
xbuf4 g4 b4_n b4 vdd vss bias_dac_buffer

* base segment, on switches held closed to match the steered units. 28 units
* put code 0 at 47 % of the code-31 DAC current, which leaves the gain range
* near 7 dB at fast_hot, where the stages' g_m flattens with current.
xbase0 vbp vss vdd vbias vss vdd bias_dac_unit
xbase1 vbp vss vdd vbias vss vdd bias_dac_unit
xbase2 vbp vss vdd vbias vss vdd bias_dac_unit
xbase3 vbp vss vdd vbias vss vdd bias_dac_unit
xbase4 vbp vss vdd vbias vss vdd bias_dac_unit
xbase5 vbp vss vdd vbias vss vdd bias_dac_unit
xbase6 vbp vss vdd vbias vss vdd bias_dac_unit
xbase7 vbp vss vdd vbias vss vdd bias_dac_unit
xbase8 vbp vss vdd vbias vss vdd bias_dac_unit
xbase9 vbp vss vdd vbias vss vdd bias_dac_unit
xbase10 vbp vss vdd vbias vss vdd bias_dac_unit
xbase11 vbp vss vdd vbias vss vdd bias_dac_unit
xbase12 vbp vss vdd vbias vss vdd bias_dac_unit
xbase13 vbp vss vdd vbias vss vdd bias_dac_unit
xbase14 vbp vss vdd vbias vss vdd bias_dac_unit
xbase15 vbp vss vdd vbias vss vdd bias_dac_unit
xbase16 vbp vss vdd vbias vss vdd bias_dac_unit
xbase17 vbp vss vdd vbias vss vdd bias_dac_unit
xbase18 vbp vss vdd vbias vss vdd bias_dac_unit
xbase19 vbp vss vdd vbias vss vdd bias_dac_unit
xbase20 vbp vss vdd vbias vss vdd bias_dac_unit
xbase21 vbp vss vdd vbias vss vdd bias_dac_unit
xbase22 vbp vss vdd vbias vss vdd bias_dac_unit
xbase23 vbp vss vdd vbias vss vdd bias_dac_unit
xbase24 vbp vss vdd vbias vss vdd bias_dac_unit
xbase25 vbp vss vdd vbias vss vdd bias_dac_unit
xbase26 vbp vss vdd vbias vss vdd bias_dac_unit
xbase27 vbp vss vdd vbias vss vdd bias_dac_unit

* bit 0
xbit0_0 vbp b0_n b0 vbias vss vdd bias_dac_unit

* bit 1
xbit1_0 vbp b1_n b1 vbias vss vdd bias_dac_unit
xbit1_1 vbp b1_n b1 vbias vss vdd bias_dac_unit

* bit 2
xbit2_0 vbp b2_n b2 vbias vss vdd bias_dac_unit
xbit2_1 vbp b2_n b2 vbias vss vdd bias_dac_unit
xbit2_2 vbp b2_n b2 vbias vss vdd bias_dac_unit
xbit2_3 vbp b2_n b2 vbias vss vdd bias_dac_unit

* bit 3
xbit3_0 vbp b3_n b3 vbias vss vdd bias_dac_unit
xbit3_1 vbp b3_n b3 vbias vss vdd bias_dac_unit
xbit3_2 vbp b3_n b3 vbias vss vdd bias_dac_unit
xbit3_3 vbp b3_n b3 vbias vss vdd bias_dac_unit
xbit3_4 vbp b3_n b3 vbias vss vdd bias_dac_unit
xbit3_5 vbp b3_n b3 vbias vss vdd bias_dac_unit
xbit3_6 vbp b3_n b3 vbias vss vdd bias_dac_unit
xbit3_7 vbp b3_n b3 vbias vss vdd bias_dac_unit

* bit 4
xbit4_0 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_1 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_2 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_3 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_4 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_5 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_6 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_7 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_8 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_9 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_10 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_11 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_12 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_13 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_14 vbp b4_n b4 vbias vss vdd bias_dac_unit
xbit4_15 vbp b4_n b4 vbias vss vdd bias_dac_unit

* diode with the stage's 2 um fingers. The 20:1 finger ratio gives about 26:1 in
* current because the stage drains sit near 1.5 V.
xdiode vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
.ends bias_dac
