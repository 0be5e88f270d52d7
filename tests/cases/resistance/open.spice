* open: the plate is on a piece of the net that the port does not reach
.subckt open a
R0 a a.n1 10
R1 a.n2 a.t1 5
X0 a.t1 b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
