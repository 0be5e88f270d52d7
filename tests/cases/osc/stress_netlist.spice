* stress_netlist.spice  two-level oscillator for the stress reader
.subckt osc_core xp0 xn0 band0 bandb0 vss
X0 xp0 xn0 xcore0_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15
X1 xcore0_b0n band0
+ xcore0_b0p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3
X2 xcore0_b0p bandb0 vss sky130_fd_pr__res_xhigh_po_0p35 l=50.12
X3 xp0 xcore0_b0p sky130_fd_pr__cap_mim_m3_1 l=3.55 w=3.55
C0 xcore0_tail vss 2.1f
.ends osc_core

.subckt vco xp0 xn0 band0 vdd vss
xcore xp0 xn0 band0 bandb0 vss osc_core
* the inverter's supply is a node of vco's own
xbandb0_p bandb0 band0 voff voff sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  $ comment
xbandb0_n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w = 0.42 l = 0.15
xcoil0 xp0 xn0 vdd vss osc_coil
.ends vco

.subckt osc_coil endp endn tap vss
lhalf_p endp tap 1.7n
lhalf_n endn tap 1.7n
.ends osc_coil
