* parallel: 10 and 40 Ohm side by side, then 2 Ohm to the plate
.subckt parallel a
R0 a a.n1 10
R1 a a.n1 40
R2 a.n1 a.t1 2
X0 a.t1 b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
