* ==============================================================================
* vco.spice            coupled-core oscillator with its four coils
* ==============================================================================

* ------------------------------------------------------------------------------
* Centre-tapped coil, pi model
* ------------------------------------------------------------------------------

.subckt osc_coil endp endn tap vss
lhalf_p endp midp 1.7n                    $ centres the bands on the extracted core
rhalf_p midp tap  4.27                    $ Q = 10 at 4 GHz
lhalf_n endn midn 1.7n
rhalf_n midn tap  4.27
cend_p  endp vss  30f
cend_n  endn vss  30f
.ends osc_coil

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

.subckt vco xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3
+ amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbn vdd vss

xcore xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3
+ bandb0 bandb1 bandb2 bandb3 amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbn vss osc_core

* band code complement
* It only biases the bank's switch nodes through 285 kOhm, so the smallest
* devices serve.
xbandb0_p bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbandb0_n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cbandb0   bandb0 vss 2f
xbandb1_p bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbandb1_n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cbandb1   bandb1 vss 2f
xbandb2_p bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbandb2_n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cbandb2   bandb2 vss 2f
xbandb3_p bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbandb3_n bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cbandb3   bandb3 vss 2f

* coils
xcoil0 xp0 xn0 vdd vss osc_coil
xcoil1 xp1 xn1 vdd vss osc_coil
xcoil2 xp2 xn2 vdd vss osc_coil
xcoil3 xp3 xn3 vdd vss osc_coil

.ends vco
