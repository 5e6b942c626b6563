.subckt reference top drive vdd
xsource lift drive vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=80
xsource lift drive vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=80
.ends reference
