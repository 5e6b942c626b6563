* lumped spiral inductor with a Q of 10 at 2.45 GHz
.subckt ind_q10 p n l=1n
l1 p mid {l}
r1 mid n {2*3.14159265*2.45e9*l/10}  $ series loss for Q = 10 at the band centre
.ends ind_q10
