* transmission gate
* Low-threshold devices keep six gates in series conducting at mid-rail at
* slow_cold, where standard ones nearly turn off and vtune took 14 us to settle.
.subckt phase_dac_gate a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt l=0.18 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends phase_dac_gate

* out follows in1 when sel is high, in0 when low
.subckt phase_dac_mux in0 in1 out sel selb vdd vss
x0 in0 out selb sel vdd vss phase_dac_gate
x1 in1 out sel selb vdd vss phase_dac_gate
.ends phase_dac_mux

* buffered bit and its complement
.subckt phase_dac_bit p sel selb vdd vss
xn1 selb p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 selb p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 sel selb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 sel selb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends phase_dac_bit

.subckt phase_dac p0 p1 p2 p3 p4 p5 vtune vdd vss

* bit buffers
xbit0 p0 sel0 selb0 vdd vss phase_dac_bit
xbit1 p1 sel1 selb1 vdd vss phase_dac_bit
xbit2 p2 sel2 selb2 vdd vss phase_dac_bit
xbit3 p3 sel3 selb3 vdd vss phase_dac_bit
xbit4 p4 sel4 selb4 vdd vss phase_dac_bit
xbit5 p5 sel5 selb5 vdd vss phase_dac_bit

* string, 500 ohm units, tap k at k/64 of vdd
xr1 vss tap1 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr4 tap3 tap4 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr5 tap4 tap5 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr6 tap5 tap6 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr7 tap6 tap7 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr8 tap7 tap8 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr9 tap8 tap9 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr10 tap9 tap10 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr11 tap10 tap11 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr12 tap11 tap12 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr13 tap12 tap13 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr14 tap13 tap14 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr15 tap14 tap15 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr16 tap15 tap16 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr17 tap16 tap17 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr18 tap17 tap18 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr19 tap18 tap19 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr20 tap19 tap20 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr21 tap20 tap21 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr22 tap21 tap22 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr23 tap22 tap23 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr24 tap23 tap24 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr25 tap24 tap25 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr26 tap25 tap26 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr27 tap26 tap27 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr28 tap27 tap28 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr29 tap28 tap29 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr30 tap29 tap30 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr31 tap30 tap31 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr32 tap31 tap32 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr33 tap32 tap33 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr34 tap33 tap34 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr35 tap34 tap35 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr36 tap35 tap36 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr37 tap36 tap37 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr38 tap37 tap38 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr39 tap38 tap39 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr40 tap39 tap40 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr41 tap40 tap41 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr42 tap41 tap42 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr43 tap42 tap43 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr44 tap43 tap44 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr45 tap44 tap45 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr46 tap45 tap46 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr47 tap46 tap47 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr48 tap47 tap48 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr49 tap48 tap49 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr50 tap49 tap50 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr51 tap50 tap51 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr52 tap51 tap52 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr53 tap52 tap53 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr54 tap53 tap54 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr55 tap54 tap55 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr56 tap55 tap56 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr57 tap56 tap57 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr58 tap57 tap58 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr59 tap58 tap59 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr60 tap59 tap60 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr61 tap60 tap61 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr62 tap61 tap62 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr63 tap62 tap63 vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xr64 tap63 vdd vss sky130_fd_pr__res_high_po w=2.85 l=3.13

* switch tree, lsb next to the string
xm1_0 vss tap1 level1_0 sel0 selb0 vdd vss phase_dac_mux
xm1_1 tap2 tap3 level1_1 sel0 selb0 vdd vss phase_dac_mux
xm1_2 tap4 tap5 level1_2 sel0 selb0 vdd vss phase_dac_mux
xm1_3 tap6 tap7 level1_3 sel0 selb0 vdd vss phase_dac_mux
xm1_4 tap8 tap9 level1_4 sel0 selb0 vdd vss phase_dac_mux
xm1_5 tap10 tap11 level1_5 sel0 selb0 vdd vss phase_dac_mux
xm1_6 tap12 tap13 level1_6 sel0 selb0 vdd vss phase_dac_mux
xm1_7 tap14 tap15 level1_7 sel0 selb0 vdd vss phase_dac_mux
xm1_8 tap16 tap17 level1_8 sel0 selb0 vdd vss phase_dac_mux
xm1_9 tap18 tap19 level1_9 sel0 selb0 vdd vss phase_dac_mux
xm1_10 tap20 tap21 level1_10 sel0 selb0 vdd vss phase_dac_mux
xm1_11 tap22 tap23 level1_11 sel0 selb0 vdd vss phase_dac_mux
xm1_12 tap24 tap25 level1_12 sel0 selb0 vdd vss phase_dac_mux
xm1_13 tap26 tap27 level1_13 sel0 selb0 vdd vss phase_dac_mux
xm1_14 tap28 tap29 level1_14 sel0 selb0 vdd vss phase_dac_mux
xm1_15 tap30 tap31 level1_15 sel0 selb0 vdd vss phase_dac_mux
xm1_16 tap32 tap33 level1_16 sel0 selb0 vdd vss phase_dac_mux
xm1_17 tap34 tap35 level1_17 sel0 selb0 vdd vss phase_dac_mux
xm1_18 tap36 tap37 level1_18 sel0 selb0 vdd vss phase_dac_mux
xm1_19 tap38 tap39 level1_19 sel0 selb0 vdd vss phase_dac_mux
xm1_20 tap40 tap41 level1_20 sel0 selb0 vdd vss phase_dac_mux
xm1_21 tap42 tap43 level1_21 sel0 selb0 vdd vss phase_dac_mux
xm1_22 tap44 tap45 level1_22 sel0 selb0 vdd vss phase_dac_mux
xm1_23 tap46 tap47 level1_23 sel0 selb0 vdd vss phase_dac_mux
xm1_24 tap48 tap49 level1_24 sel0 selb0 vdd vss phase_dac_mux
xm1_25 tap50 tap51 level1_25 sel0 selb0 vdd vss phase_dac_mux
xm1_26 tap52 tap53 level1_26 sel0 selb0 vdd vss phase_dac_mux
xm1_27 tap54 tap55 level1_27 sel0 selb0 vdd vss phase_dac_mux
xm1_28 tap56 tap57 level1_28 sel0 selb0 vdd vss phase_dac_mux
xm1_29 tap58 tap59 level1_29 sel0 selb0 vdd vss phase_dac_mux
xm1_30 tap60 tap61 level1_30 sel0 selb0 vdd vss phase_dac_mux
xm1_31 tap62 tap63 level1_31 sel0 selb0 vdd vss phase_dac_mux

xm2_0 level1_0 level1_1 level2_0 sel1 selb1 vdd vss phase_dac_mux
xm2_1 level1_2 level1_3 level2_1 sel1 selb1 vdd vss phase_dac_mux
xm2_2 level1_4 level1_5 level2_2 sel1 selb1 vdd vss phase_dac_mux
xm2_3 level1_6 level1_7 level2_3 sel1 selb1 vdd vss phase_dac_mux
xm2_4 level1_8 level1_9 level2_4 sel1 selb1 vdd vss phase_dac_mux
xm2_5 level1_10 level1_11 level2_5 sel1 selb1 vdd vss phase_dac_mux
xm2_6 level1_12 level1_13 level2_6 sel1 selb1 vdd vss phase_dac_mux
xm2_7 level1_14 level1_15 level2_7 sel1 selb1 vdd vss phase_dac_mux
xm2_8 level1_16 level1_17 level2_8 sel1 selb1 vdd vss phase_dac_mux
xm2_9 level1_18 level1_19 level2_9 sel1 selb1 vdd vss phase_dac_mux
xm2_10 level1_20 level1_21 level2_10 sel1 selb1 vdd vss phase_dac_mux
xm2_11 level1_22 level1_23 level2_11 sel1 selb1 vdd vss phase_dac_mux
xm2_12 level1_24 level1_25 level2_12 sel1 selb1 vdd vss phase_dac_mux
xm2_13 level1_26 level1_27 level2_13 sel1 selb1 vdd vss phase_dac_mux
xm2_14 level1_28 level1_29 level2_14 sel1 selb1 vdd vss phase_dac_mux
xm2_15 level1_30 level1_31 level2_15 sel1 selb1 vdd vss phase_dac_mux

xm3_0 level2_0 level2_1 level3_0 sel2 selb2 vdd vss phase_dac_mux
xm3_1 level2_2 level2_3 level3_1 sel2 selb2 vdd vss phase_dac_mux
xm3_2 level2_4 level2_5 level3_2 sel2 selb2 vdd vss phase_dac_mux
xm3_3 level2_6 level2_7 level3_3 sel2 selb2 vdd vss phase_dac_mux
xm3_4 level2_8 level2_9 level3_4 sel2 selb2 vdd vss phase_dac_mux
xm3_5 level2_10 level2_11 level3_5 sel2 selb2 vdd vss phase_dac_mux
xm3_6 level2_12 level2_13 level3_6 sel2 selb2 vdd vss phase_dac_mux
xm3_7 level2_14 level2_15 level3_7 sel2 selb2 vdd vss phase_dac_mux

xm4_0 level3_0 level3_1 level4_0 sel3 selb3 vdd vss phase_dac_mux
xm4_1 level3_2 level3_3 level4_1 sel3 selb3 vdd vss phase_dac_mux
xm4_2 level3_4 level3_5 level4_2 sel3 selb3 vdd vss phase_dac_mux
xm4_3 level3_6 level3_7 level4_3 sel3 selb3 vdd vss phase_dac_mux

xm5_0 level4_0 level4_1 level5_0 sel4 selb4 vdd vss phase_dac_mux
xm5_1 level4_2 level4_3 level5_1 sel4 selb4 vdd vss phase_dac_mux

xm6_0 level5_0 level5_1 vtune sel5 selb5 vdd vss phase_dac_mux
.ends phase_dac
