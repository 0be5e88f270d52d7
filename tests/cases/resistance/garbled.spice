* garbled: a resistor with no value
.subckt garbled a
R0 a a.n1 ten
X0 a.n1 b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
