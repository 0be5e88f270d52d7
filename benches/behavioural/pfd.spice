* ==============================================================================
* pfd.spice            gate-level tri-state detector for bring-up
* ==============================================================================
* Bench use only. Kit flops with an ideal 300 ps reset delay stand in for the
* detector until its own netlist exists.

.subckt pfd_behav ref fb up upb dn dnb vdd vss
xup    ref vdd rstb vss vss vdd vdd up   sky130_fd_sc_hd__dfrtp_1
xdn    fb  vdd rstb vss vss vdd vdd dn   sky130_fd_sc_hd__dfrtp_1
bdelay rsti vss v = v(vdd)*(1 - u(v(up) - 0.9)*u(v(dn) - 0.9))
rdelay rsti rstb 3k
cdelay rstb vss 100f
bupb   upb vss v = v(vdd) - v(up)
bdnb   dnb vss v = v(vdd) - v(dn)
.ends pfd_behav
