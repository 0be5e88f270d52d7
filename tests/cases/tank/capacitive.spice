* the capacitance-only view of fingers.spice
.subckt cell gate drain vss
X0 drain gate source vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=0.6 ps=4.3 w=8 l=0.5 nf=2
X2 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
C0 gate vss 4f
C1 drain top 2f
.ends
