* gates: finger X0 contacted at one end through 100 Ohm, finger X1 at both
* ends through 100 Ohm each; the wiring has no resistance
.subckt gates xp0 xn0
R0 xn0 xn0.n1 0
R1 xn0.n1 xn0.t1 100
R2 xn0 xn0.t2 100
R3 xn0.n1 xn0.t2 100
X0 xp0.t1 xn0.t1 tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.15
X1 xp0.t2 xn0.t2 tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.15
.ends
