* gates: the xn0 device has one finger contacted at one end through 100 Ohm,
* the xn1 device two fingers contacted at both ends through 100 Ohm each; each
* finger's 5 um of channel is 1600 Ohm at 48 Ohm/sq, and Magic's terminal sits
* mid-channel, 800 Ohm in; the wiring has no resistance
.subckt gates xp0 xn0 xp1 xn1
R0 xn0 xn0.n1 100
R1 xn0.n1 xn0.t1 800
X0 xp0.t1 xn0.t1 tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.15
R2 xn1 xn1.n1 100
R3 xn1.n1 xn1.t2 800
R4 xn1 xn1.n2 100
R5 xn1.n2 xn1.t2 800
X1 xp1.t2 xn1.t2 tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.15
R6 xn1 xn1.n3 100
R7 xn1.n3 xn1.t3 800
R8 xn1 xn1.n4 100
R9 xn1.n4 xn1.t3 800
X2 xp1.t3 xn1.t3 tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.15
.ends
