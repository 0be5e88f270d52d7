* links: xp0 to its plate 3 Ohm, xp1 from its plate 4 Ohm; xp3 to xn0 is
* 5 and 6 Ohm
.subckt links xp0 xp1 xp3 xn0
R0 xp0 xp0.n1 1
R1 xp0.n1 xp0.t1 2
R2 xp1 xp1.t1 4
R3 xp3 xp3.t1 5
R4 xn0 xn0.n1 3
R5 xn0.n1 xn0.t1 3
X0 xp0.t1 xp1.t1 sky130_fd_pr__cap_mim_m3_1 l=12.71 w=12.71
X1 xp3.t1 xn0.t1 sky130_fd_pr__cap_mim_m3_1 l=12.71 w=12.71
.ends
