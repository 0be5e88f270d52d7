* a netlist with a line that is no element
.subckt cell
X0 d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
R0 g g.n0 290
this is no element
.ends
