.include bias_dac.spice

* one common-source stage with its line terminations and bias feed
.subckt da_stage g gt dt d vbias vdd vss
* 64 fingers of 2/0.25 um. A lower g_m per mA than 80 fingers of 0.18 um puts
* the trimmed gain codes at more current, so they compress less at -20 dBm,
* and the longer channel keeps more g_m at fast_hot for the top of the range.
xamp d g vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.25 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14

* gate line termination
xrgt1 gt bias vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrgt2 gt bias vss sky130_fd_pr__res_high_po w=5.73 l=2.24

* bias feed
xriso vbias bias vss sky130_fd_pr__res_high_po w=0.69 l=20
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=6

* drain line termination, 100 ohm. Nine 5.73 um strips keep 4.4 mA at fast_hot
* under 100 uA/um, and the length is scaled to hold the resistance.
xrdt dt vdd vss sky130_fd_pr__res_high_po w=5.73 l=14.57 m=9
xcvdd vdd vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=6
.ends da_stage

.subckt da_core in out gc0 gc1 gc2 gc3 gc4 s1gi s1g s1gt s1dt s1d s1do s2gi s2g s2gt s2dt s2d s2do s3gi s3g s3gt s3dt s3d s3do vdd vss
xdac gc0 gc1 gc2 gc3 gc4 vbias vdd vss bias_dac

xstage1 s1g s1gt s1dt s1d vbias vdd vss da_stage
xstage2 s2g s2gt s2dt s2d vbias vdd vss da_stage
xstage3 s3g s3gt s3dt s3d vbias vdd vss da_stage

* coupling
xcin in s1gi sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
xc12 s1do s2gi sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
xc23 s2do s3gi sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
xcout s3do out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
.ends da_core
