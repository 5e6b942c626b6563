* bias dac unit, steered into out (on_n low) or into dump (off_n low)
.subckt bias_dac_unit vbp on_n off_n out dump vdd
* 4/4 um keeps the unit current sigma near 1 % for the pfet_01v8 vth matching
xsource x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon out on_n x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff dump off_n x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_dac_unit

* code buffer, two inverters. A lone on nfet of 0.15 um, in the kit's
* shortest length bin, needs gmin stepping at fast_cold, so the buffer uses
* 0.18 um like the phase DAC's.
.subckt bias_dac_buffer g b_n b vdd vss
xn1 b_n g vss vss sky130_fd_pr__nfet_01v8 l=0.18 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 b_n g vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 b b_n vss vss sky130_fd_pr__nfet_01v8 l=0.18 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 b b_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.18 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_dac_buffer

.subckt bias_dac g0 g1 g2 g3 g4 vbias vdd vss

* reference, V_GS of xnref over xrref, held by the loop through xnloop. The
* loop pfets and xnloop are low-threshold because a regular pfet's V_SG of
* 1.35 V and the 0.74 V of xnref leave no headroom at slow_cold and 1.71 V.
* 92 um sets 4.1 mA a stage at code 31 at tt, 23 mW for the whole circuit.
xrref x vss vss sky130_fd_pr__res_high_po w=0.69 l=92
xnref y x vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=37.16 ps=51.74
xnloop z y x vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=37.16 ps=51.74
xpdiode z z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=9.28 as=13.92 pd=74.32 ps=103.48
xpcopy y z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=9.28 as=13.92 pd=74.32 ps=103.48
xnmirror vbp x vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=9.28 as=13.92 pd=74.32 ps=103.48

* start-up, pulls z down while x is low
xpstart s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsense s x vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnstart z s x vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* base segment, on switches held closed to match the steered units. 22 units
* put code 0 at 42 % of the code-31 DAC current, so that the gain at code 0
* stays below the trim target at slow_cold.
xbase0 vbp vss vdd rd vss vdd bias_dac_unit
xbase1 vbp vss vdd rd vss vdd bias_dac_unit
xbase2 vbp vss vdd rd vss vdd bias_dac_unit
xbase3 vbp vss vdd rd vss vdd bias_dac_unit
xbase4 vbp vss vdd rd vss vdd bias_dac_unit
xbase5 vbp vss vdd rd vss vdd bias_dac_unit
xbase6 vbp vss vdd rd vss vdd bias_dac_unit
xbase7 vbp vss vdd rd vss vdd bias_dac_unit
xbase8 vbp vss vdd rd vss vdd bias_dac_unit
xbase9 vbp vss vdd rd vss vdd bias_dac_unit
xbase10 vbp vss vdd rd vss vdd bias_dac_unit
xbase11 vbp vss vdd rd vss vdd bias_dac_unit
xbase12 vbp vss vdd rd vss vdd bias_dac_unit
xbase13 vbp vss vdd rd vss vdd bias_dac_unit
xbase14 vbp vss vdd rd vss vdd bias_dac_unit
xbase15 vbp vss vdd rd vss vdd bias_dac_unit
xbase16 vbp vss vdd rd vss vdd bias_dac_unit
xbase17 vbp vss vdd rd vss vdd bias_dac_unit
xbase18 vbp vss vdd rd vss vdd bias_dac_unit
xbase19 vbp vss vdd rd vss vdd bias_dac_unit
xbase20 vbp vss vdd rd vss vdd bias_dac_unit
xbase21 vbp vss vdd rd vss vdd bias_dac_unit

* bit 0
xbit0_0 vbp b0_n b0 rd vss vdd bias_dac_unit

* bit 1
xbit1_0 vbp b1_n b1 rd vss vdd bias_dac_unit
xbit1_1 vbp b1_n b1 rd vss vdd bias_dac_unit

* bit 2
xbit2_0 vbp b2_n b2 rd vss vdd bias_dac_unit
xbit2_1 vbp b2_n b2 rd vss vdd bias_dac_unit
xbit2_2 vbp b2_n b2 rd vss vdd bias_dac_unit
xbit2_3 vbp b2_n b2 rd vss vdd bias_dac_unit

* bit 3
xbit3_0 vbp b3_n b3 rd vss vdd bias_dac_unit
xbit3_1 vbp b3_n b3 rd vss vdd bias_dac_unit
xbit3_2 vbp b3_n b3 rd vss vdd bias_dac_unit
xbit3_3 vbp b3_n b3 rd vss vdd bias_dac_unit
xbit3_4 vbp b3_n b3 rd vss vdd bias_dac_unit
xbit3_5 vbp b3_n b3 rd vss vdd bias_dac_unit
xbit3_6 vbp b3_n b3 rd vss vdd bias_dac_unit
xbit3_7 vbp b3_n b3 rd vss vdd bias_dac_unit

* bit 4
xbit4_0 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_1 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_2 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_3 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_4 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_5 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_6 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_7 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_8 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_9 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_10 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_11 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_12 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_13 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_14 vbp b4_n b4 rd vss vdd bias_dac_unit
xbit4_15 vbp b4_n b4 rd vss vdd bias_dac_unit

* output mirror. xpcascode holds the drain of xrep, a 20th of a stage's
* width at the same length, a fixed drop below vdd, so that it moves with the
* stage drains and their channel-length modulation cancels in the ratio. The
* one part in 16 that xpcascode passes sets vbias in xnload.
xrep rd vbias vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 nf=4 ad=0.928 as=1.392 pd=7.56 ps=11.34
xpcascode vbias vcg rd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnload vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode gate
xpgen vcg vcg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngen vcg x vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bias_dac
