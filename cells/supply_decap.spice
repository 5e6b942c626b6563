* damped supply decoupling
* The bond wire's 1 nH and about 45 pF of on-chip decap resonate near
* 700 MHz with a Q of about 45. A 15 pF branch with 6 ohm in series, near
* sqrt(L/C) of that tank, damps it so that the stages' shared supply closes
* no loop through the drain terminations.
.subckt supply_decap vdd vss
xcap vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=3
xdamp damp vss sky130_fd_pr__res_generic_po w=16 l=2  $ 8 squares of 48 ohm/sq in parallel
.ends supply_decap
