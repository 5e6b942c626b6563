* a loop and a copy of its driver elsewhere
.subckt other a b vdd
xsource a drive vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8
.ends other

.subckt reference top drive vdd
xsource lift drive vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=80 nf=16
+ ad=11.6 as=13.05
xload lift top vss sky130_fd_pr__res_high_po w=5.73 l=1.70
xloop drive vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=30
.ends reference
