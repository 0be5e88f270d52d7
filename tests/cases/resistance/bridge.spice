* bridge: balanced, 1 + 2 Ohm beside 2 + 4 Ohm, 7 Ohm across
.subckt bridge a
R0 a a.n1 1
R1 a.n1 a.t1 2
R2 a a.n2 2
R3 a.n2 a.t1 4
R4 a.n1 a.n2 7
X0 a.t1 b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
