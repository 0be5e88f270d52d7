* two gate fingers of Magic's resistive extraction, mid-channel terminals
.subckt cell
X0 d.t0 g.t1 s.t0 vss.t0 sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=0.5
X1 d.t1 g.t2 s.t1 vss.t0 sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=0.5
X2 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
R0 g.t1 g.n0 29000
R1 g.t2 g.n1 29000
R2 g.t2 g.n2 29000
R3 g.n0 g 100
R4 g.n1 g 100
R5 g.n2 g 100
R6 d.t0 d 0.01
R7 d.t1 d 10000
.ends
