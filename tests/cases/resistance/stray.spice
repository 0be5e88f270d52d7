* stray: a line of a kind that the reader does not know
.subckt stray a
R0 a a.n1 10
C0 a.n1 0 1f
X0 a.n1 b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
