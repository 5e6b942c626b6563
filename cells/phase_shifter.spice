* amplifier core and its line inductors
.subckt da_amplifier ain aout gc0 gc1 gc2 gc3 gc4 vdd vss
* Z^2 C / 2 each for 100 ohm lines on the extracted core at gain code 31 (stage
* bench, tt) is 1.91 nH on the gate line (326 fF at the gate pin, 55 fF at its
* end pins) and 1.07 nH on the drain line (191 fF and 24 fF). They are rounded
* up to 2.0 and 1.3 nH, which also tunes out part of the 12 ohm reactance of
* the coupling caps and gave the best S22 of the da bench at tt (-22.2 dB
* against -19.6 dB at 1.1 nH).
* Start the bias reference near its level. From the default guess, Newton
* iteration fails on the extraction's finger-split reference devices at
* fast_hot and every operating point fell back to gmin stepping. The first
* name is the schematic's node, the second the extraction's, and ngspice
* warns of whichever one the netlist lacks.
.nodeset v(xda.xdac.x)=0.68 v(xda.xdac_x)=0.68
xda ain aout gc0 gc1 gc2 gc3 gc4
+ s1gi s1g s1gt s1dt s1d s1do
+ s2gi s2g s2gt s2dt s2d s2do
+ s3gi s3g s3gt s3dt s3d s3do vdd vss da_core
xl1a s1gi s1gm ind_q10 l=2.0n
xl1b s1gm s1gt ind_q10 l=2.0n
xl1c s1dt s1d ind_q10 l=1.3n
xl1d s1d s1do ind_q10 l=1.3n
xl2a s2gi s2gm ind_q10 l=2.0n
xl2b s2gm s2gt ind_q10 l=2.0n
xl2c s2dt s2d ind_q10 l=1.3n
xl2d s2d s2do ind_q10 l=1.3n
xl3a s3gi s3gm ind_q10 l=2.0n
xl3b s3gm s3gt ind_q10 l=2.0n
xl3c s3dt s3d ind_q10 l=1.3n
xl3d s3d s3do ind_q10 l=1.3n

* Gate-poly resistance, a model element with no drawn device, because the
* kit's cards have rgatemod = 0. Each 2 um finger is contacted at one end, so
* it has 48 * 2 / (3 * 0.25) = 128 ohm, and 64 fingers in parallel give
* 2.0 ohm, here 0.042 squares of the kit's 48 ohm/sq poly.
xrg1 s1gm s1g sky130_fd_pr__res_generic_po w=10 l=0.42
xrg2 s2gm s2g sky130_fd_pr__res_generic_po w=10 l=0.42
xrg3 s3gm s3g sky130_fd_pr__res_generic_po w=10 l=0.42
.ends da_amplifier

* phase shifter of one 2.4 GHz array element
.subckt phase_shifter rfin rfout p0 p1 p2 p3 p4 p5 gc0 gc1 gc2 gc3 gc4 vdd vss

* phase control
xdac p0 p1 p2 p3 p4 p5 vtune vwell vdd vss phase_dac

* input ladder, 50 to 100 ohm
xlin rfin ain vtune vwell vss ladder

* amplifier core with its lines
xamp ain aout gc0 gc1 gc2 gc3 gc4 vdd vss da_amplifier

* supply damping
xsupply vdd vss supply_decap

* output ladder, 100 to 50 ohm
xlout rfout aout vtune vwell vss ladder
.ends phase_shifter
