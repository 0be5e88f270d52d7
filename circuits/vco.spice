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
+ amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbn vss osc_core

* coils
xcoil0 xp0 xn0 vdd vss osc_coil
xcoil1 xp1 xn1 vdd vss osc_coil
xcoil2 xp2 xn2 vdd vss osc_coil
xcoil3 xp3 xn3 vdd vss osc_coil

.ends vco
