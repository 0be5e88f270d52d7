* series: port a, 10 + 20 + 30 Ohm to the MIM plate
.subckt series a
R0 a a.n1 10
R1 a.n1 a.n2 20
R2 a.n2 a.t1 30
X0 a.t1 b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
