* the named extraction of fingers.spice with one device of another width
.subckt cell d g s
X0 d g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=0.5
X1 d g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=0.6 ps=4.3 w=2 l=0.5
X2 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
