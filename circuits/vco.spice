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
+ amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbp vdd vss

xcore xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3
+ bandb0 bandb1 bandb2 bandb3 amp0 amp1 amp2 amp3 en0 en1 en2 en3 ibn0 ibn1 ibn2 ibn3 vss osc_core

* tail reference currents
* One source a core feeds the reference inside it, so each core's tails
* follow their own vss. Fingers are 9 um against the 8 um of the bias
* block's vbp diode, which puts 12.5 % more current into every tail code than
* a copy would, for start-up margin and swing at ss with the drawn core's
* wiring loss.
xiref0    ibn0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32    $ 112.5 uA
xiref1    ibn1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
xiref2    ibn2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
xiref3    ibn3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32

* band code complement
* The inverters run from voff, about 0.56 VDD, so an off switch's nodes sit
* there and swing about it. Held at VDD they followed the tank up to 2.37 V
* at ff against the switch's 0 V gate. They carry only leakage, so the
* smallest devices serve, and the pfet's well on voff keeps it free of body
* effect.
xbandb0_p bandb0 band0 voff voff sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbandb0_n bandb0 band0 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cbandb0   bandb0 vss 2f
xbandb1_p bandb1 band1 voff voff sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbandb1_n bandb1 band1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cbandb1   bandb1 vss 2f
xbandb2_p bandb2 band2 voff voff sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbandb2_n bandb2 band2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cbandb2   bandb2 vss 2f
xbandb3_p bandb3 band3 voff voff sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbandb3_n bandb3 band3 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cbandb3   bandb3 vss 2f

* off-switch bias tap
* A bit that turns off charges its nodes from voff through the bank
* resistors, so voff sags by about 0.12 V and the nodes take a few tenths
* of a microsecond to settle. The band counted 16 cycles after such a step
* reads 0.17 % low at first and 0.01 % low over the whole count, a fortieth
* of one count (0.39 %).
xroff_h   vdd  voff vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.4                                         $ 40 kOhm, 0.44 of the ladder
xroff_l   voff vss  vss sky130_fd_pr__res_xhigh_po w=0.35 l=6.8                                         $ 50 kOhm, voff at 0.56 VDD with 20 uA
xcoff_0   voff vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                 $ 1.8 pF each, 7.3 pF in all keeps the sag near 0.12 V
xcoff_1   voff vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcoff_2   voff vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcoff_3   voff vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* coils
xcoil0 xp0 xn0 vdd vss osc_coil
xcoil1 xp1 xn1 vdd vss osc_coil
xcoil2 xp2 xn2 vdd vss osc_coil
xcoil3 xp3 xn3 vdd vss osc_coil

* start-up steering, into each core from the core that leads it
* A pair runs only while its leading core runs and its own core is off. Core
* 0 follows core 3 inverted, as in the coupling ring.
xsteer1 xp0 xn0 xp1 xn1 en1 en0 vbp vdd vss osc_steer
xsteer2 xp1 xn1 xp2 xn2 en2 en1 vbp vdd vss osc_steer
xsteer3 xp2 xn2 xp3 xn3 en3 en2 vbp vdd vss osc_steer
xsteer0 xn3 xp3 xp0 xn0 en0 en3 vbp vdd vss osc_steer

.ends vco
