* ==============================================================================
* osc_core.spice       four capacitively coupled LC cores without coils
* ==============================================================================

* ------------------------------------------------------------------------------
* One core: pair, tail DAC, varactors, band bank
* ------------------------------------------------------------------------------
* Tail current is (2 + amp code) times the reference current, 112.5 uA, so
* code 15 (the start code) gives 1.9 mA and code 0 gives 0.23 mA. en low
* opens the tail and the core stops.

.subckt osc_core_cell xp xn vctl vgb var1 var2 var4 var5 band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 amp0 amp1 amp2 amp3 en vbn vss

* cross-coupled pair
xpair_p xp xn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28  $ wide, so 0.3 V a side steers most of the tail at ss and 125 C; 2.5 um fingers contacted at both ends keep gate resistance off the swing
xpair_n xn xp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28

* enable and code switches
* The switches sit above the current sources. At the foot even 20 mV would
* cut the mirror current by a third, because vbn gives only about 0.1 V of
* overdrive.
xenable  tail en   dac  vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96  $ lvt, its source sits near 0.9 V
xamp_0   dac  amp0 bit0 vss sky130_fd_pr__nfet_01v8_lvt w=3  l=0.15 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
xamp_1   dac  amp1 bit1 vss sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 nf=2  ad=1.74  as=1.74  pd=13.16  ps=13.16
xamp_2   dac  amp2 bit2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4  ad=3.48  as=3.48  pd=26.32  ps=26.32
xamp_3   dac  amp3 bit3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8  ad=6.96  as=6.96  pd=52.64  ps=52.64

* tail reference
* The bias arrives as a current and each core mirrors it from its own
* reference, whose sources sit on the tails' source bars. A vbn taken from the
* bias block's diode on ground lost 9 % of the tail current at tt and 13 % at
* ss to the IR drop of the core's vss. Two halves in two tail rows, because
* the drop differs from row to row.
xref_a   vbn  vbn vss vss sky130_fd_pr__nfet_01v8 w=8   l=1 nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16    $ 16 um in all, as the bias block's vbn diode
xref_b   vbn  vbn vss vss sky130_fd_pr__nfet_01v8 w=8   l=1 nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16

* tail DAC, 16 um at L=1 per reference current in 4 um fingers like the reference
xtail_u  dac  vbn vss vss sky130_fd_pr__nfet_01v8 w=32  l=1 nf=8  ad=9.28  as=9.28  pd=68.64  ps=68.64    $ always on, two units so code 15 clears the trip at ss and 125 C
xtail_0  bit0 vbn vss vss sky130_fd_pr__nfet_01v8 w=16  l=1 nf=4  ad=4.64  as=4.64  pd=34.32  ps=34.32
xtail_1  bit1 vbn vss vss sky130_fd_pr__nfet_01v8 w=32  l=1 nf=8  ad=9.28  as=9.28  pd=68.64  ps=68.64
xtail_2  bit2 vbn vss vss sky130_fd_pr__nfet_01v8 w=64  l=1 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xtail_3  bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=32 ad=37.12 as=37.12 pd=274.56 ps=274.56

* AC-coupled varactors in five sections
* Gate biases step from 0.32 to 0.88 of VDD, so the depletion edges of the
* sections tile the vctl window and still cover it when the kit's C-V curve
* moves by 0.2 V towards low vctl at ss and 125 C, or 0.1 V up at ff and -40 C.
* The three lower sections have source and drain on vss instead of vctl. With
* them on vctl their channels invert above about vctl = Vg + 0.25 V at 125 C,
* which turned the tuning curve down inside the window. On vss the channel
* cannot invert, and the oxide still sees less than 1.5 V.
* Every section is drawn as two stacked devices of short fingers with poly
* contacts at both ends, so its gate poly stays small against its reactance
* at 4 GHz.
xc1_p    xp g1p sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38                                                  $ 2.4 times the section's largest C
xc1_n    xn g1n sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38
xr1_p    g1p var1 vss sky130_fd_pr__res_high_po w=0.35 l=60                                               $ about 60 kOhm, 1 % of tank loss for all five
xr1_n    g1n var1 vss sky130_fd_pr__res_high_po w=0.35 l=60
xv1_p    vss g1p vss vctl sky130_fd_pr__pfet_01v8 w=7  l=1   nf=4  ad=2.03 as=2.03 pd=16.32 ps=16.32      $ gate at 0.32 VDD, long so less source and drain junction sits on vctl; 7 um for reach below vmid at ff
xv1_n    vss g1n vss vctl sky130_fd_pr__pfet_01v8 w=7  l=1   nf=4  ad=2.03 as=2.03 pd=16.32 ps=16.32

xc2_p    xp g2p sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38
xc2_n    xn g2n sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38
xr2_p    g2p var2 vss sky130_fd_pr__res_high_po w=0.35 l=60
xr2_n    g2n var2 vss sky130_fd_pr__res_high_po w=0.35 l=60
xv2_p    vss g2p vss vctl sky130_fd_pr__pfet_01v8 w=7  l=1   nf=4  ad=2.03 as=2.03 pd=16.32 ps=16.32      $ gate at 0.44 VDD
xv2_n    vss g2n vss vctl sky130_fd_pr__pfet_01v8 w=7  l=1   nf=4  ad=2.03 as=2.03 pd=16.32 ps=16.32

xc3_p    xp g3p sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38
xc3_n    xn g3n sky130_fd_pr__cap_mim_m3_1 w=7.38 l=7.38
xr3_p    g3p vgb vss sky130_fd_pr__res_high_po w=0.35 l=60
xr3_n    g3n vgb vss sky130_fd_pr__res_high_po w=0.35 l=60
xv3_p    vss g3p vss vctl sky130_fd_pr__pfet_01v8 w=6  l=1   nf=4  ad=1.74 as=1.74 pd=14.32 ps=14.32      $ gate at vgb, 0.56 VDD
xv3_n    vss g3n vss vctl sky130_fd_pr__pfet_01v8 w=6  l=1   nf=4  ad=1.74 as=1.74 pd=14.32 ps=14.32

xc4_p    xp g4p sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52
xc4_n    xn g4n sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52
xr4_p    g4p var4 vss sky130_fd_pr__res_high_po w=0.35 l=60
xr4_n    g4n var4 vss sky130_fd_pr__res_high_po w=0.35 l=60
xv4_p    vctl g4p vctl vctl sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8  ad=4.64 as=4.64 pd=36.64 ps=36.64   $ gate at 0.72 VDD, wider for reach above vmid at ss
xv4_n    vctl g4n vctl vctl sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8  ad=4.64 as=4.64 pd=36.64 ps=36.64

xc5_p    xp g5p sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52
xc5_n    xn g5n sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52
xr5_p    g5p var5 vss sky130_fd_pr__res_high_po w=0.35 l=60
xr5_n    g5n var5 vss sky130_fd_pr__res_high_po w=0.35 l=60
xv5_p    vctl g5p vctl vctl sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8  ad=4.64 as=4.64 pd=36.64 ps=36.64   $ gate at 0.88 VDD
xv5_n    vctl g5n vctl vctl sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8  ad=4.64 as=4.64 pd=36.64 ps=36.64

* band bank, about 24 fF a step on each side
* The resistors take the switch nodes to the bit's complement, 0 V for an on
* switch, which keeps its full gate drive, and about 0.56 VDD for an off one,
* so its nodes swing about that level, clear of its threshold and of the
* 1.95 V within which the kit's models hold.
* Each resistor loads its tank node by at most 1/R, since an off switch's
* node follows the tank by less than 1. A coil half (1.7 nH, 4.27 Ohm) is
* 427 Ohm in parallel at 4 GHz, so four resistors a side stay under 1 % of
* its loss above 171 kOhm. Each resistor is three res_high_po segments in
* series, because res_xhigh_po computes its body from the terminal voltages
* at every iteration and made every deck with the core about 45 % slower.
xcb0_p   xp  b0p sky130_fd_pr__cap_mim_m3_1 w=3.55  l=3.55                                                $ 1 unit, 27 fF, sized so half a band step leaves the drift reach
xcb0_n   xn  b0n sky130_fd_pr__cap_mim_m3_1 w=3.55  l=3.55
xsw_0    b0p band0 b0n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3  ad=3.48  as=3.48  pd=25.74  ps=25.74   $ 12 um a unit, bank Q near 35 at ss by estimate
xrb0_p1  b0p    rb0p_1 vss sky130_fd_pr__res_high_po w=0.35 l=63                                          $ 63.6 kOhm at 27 C, 191 kOhm in all, at most 0.92 % of the coil's loss
xrb0_p2  rb0p_1 rb0p_2 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb0_p3  rb0p_2 bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb0_n1  b0n    rb0n_1 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb0_n2  rb0n_1 rb0n_2 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb0_n3  rb0n_2 bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=63

xcb1_p   xp  b1p sky130_fd_pr__cap_mim_m3_1 w=5.08  l=5.08                                                $ 2 units
xcb1_n   xn  b1n sky130_fd_pr__cap_mim_m3_1 w=5.08  l=5.08
xsw_1    b1p band1 b1n vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6  ad=6.96  as=6.96  pd=51.48  ps=51.48
xrb1_p1  b1p    rb1p_1 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb1_p2  rb1p_1 rb1p_2 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb1_p3  rb1p_2 bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb1_n1  b1n    rb1n_1 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb1_n2  rb1n_1 rb1n_2 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb1_n3  rb1n_2 bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=63

xcb2_p   xp  b2p sky130_fd_pr__cap_mim_m3_1 w=7.25  l=7.25                                                $ 4 units
xcb2_n   xn  b2n sky130_fd_pr__cap_mim_m3_1 w=7.25  l=7.25
xsw_2    b2p band2 b2n vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96
xrb2_p1  b2p    rb2p_1 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb2_p2  rb2p_1 rb2p_2 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb2_p3  rb2p_2 bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb2_n1  b2n    rb2n_1 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb2_n2  rb2n_1 rb2n_2 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb2_n3  rb2n_2 bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=63

xcb3_p   xp  b3p sky130_fd_pr__cap_mim_m3_1 w=10.30 l=10.30                                               $ 8 units
xcb3_n   xn  b3n sky130_fd_pr__cap_mim_m3_1 w=10.30 l=10.30
xsw_3    b3p band3 b3n vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
xrb3_p1  b3p    rb3p_1 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb3_p2  rb3p_1 rb3p_2 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb3_p3  rb3p_2 bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb3_n1  b3n    rb3n_1 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb3_n2  rb3n_1 rb3n_2 vss sky130_fd_pr__res_high_po w=0.35 l=63
xrb3_n3  rb3n_2 bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=63

* No centring capacitor: the drawn core's own wiring, about 160 fF a node more
* than the schematic's estimate, took its place and more.

.ends osc_core_cell

* ------------------------------------------------------------------------------
* Four cores and the coupling ring
* ------------------------------------------------------------------------------

.subckt osc_core xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3
+ bandb0 bandb1 bandb2 bandb3 amp0 amp1 amp2 amp3 en0 en1 en2 en3 ibn0 ibn1 ibn2 ibn3 vss

* cores
xcore0 xp0 xn0 vctl vgb var1 var2 var4 var5 band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 amp0 amp1 amp2 amp3 en0 ibn0 vss osc_core_cell
xcore1 xp1 xn1 vctl vgb var1 var2 var4 var5 band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 amp0 amp1 amp2 amp3 en1 ibn1 vss osc_core_cell
xcore2 xp2 xn2 vctl vgb var1 var2 var4 var5 band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 amp0 amp1 amp2 amp3 en2 ibn2 vss osc_core_cell
xcore3 xp3 xn3 vctl vgb var1 var2 var4 var5 band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 amp0 amp1 amp2 amp3 en3 ibn3 vss osc_core_cell

* varactor gate bias
* The ladder hangs from the tank common mode, taken from all eight tank nodes
* so that the fundamental and second harmonic cancel there and every core
* sees the same load. The tank nodes sit at VDD, and osc_core has no vdd pin.
xrt_p0   xp0 tankcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=15                                           $ about 100 kOhm, 0.5 % of tank loss
xrt_p1   xp1 tankcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=15
xrt_p2   xp2 tankcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=15
xrt_p3   xp3 tankcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=15
xrt_n0   xn0 tankcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=15
xrt_n1   xn1 tankcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=15
xrt_n2   xn2 tankcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=15
xrt_n3   xn3 tankcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=15
xrl_5    tankcm var5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=19.73                                        $ 180 um in all with the tank resistors
xrl_4    var5 var4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.8                                           $ 0.88 to 0.72 VDD
xrl_2    var4 var2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=50.4                                           $ 0.72 to 0.44 VDD
xrl_1    var2 var1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.6                                           $ 0.44 to 0.32 VDD
xrl_0    var1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=57.6                                            $ 1.5 uA in all
xcd_5    var5 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcd_4    var4 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcd_2    var2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcd_1    var1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* coupling, in phase from core to core
xccp_p01 xp0 xp1 sky130_fd_pr__cap_mim_m3_1 w=12.71 l=12.71                                               $ 330 fF, Ccp/C near 0.35 at 4 GHz
xccp_n01 xn0 xn1 sky130_fd_pr__cap_mim_m3_1 w=12.71 l=12.71
xccp_p12 xp1 xp2 sky130_fd_pr__cap_mim_m3_1 w=12.71 l=12.71
xccp_n12 xn1 xn2 sky130_fd_pr__cap_mim_m3_1 w=12.71 l=12.71
xccp_p23 xp2 xp3 sky130_fd_pr__cap_mim_m3_1 w=12.71 l=12.71
xccp_n23 xn2 xn3 sky130_fd_pr__cap_mim_m3_1 w=12.71 l=12.71

* coupling, anti-phase back to core 0
xccp_p30 xp3 xn0 sky130_fd_pr__cap_mim_m3_1 w=12.71 l=12.71
xccp_n30 xn3 xp0 sky130_fd_pr__cap_mim_m3_1 w=12.71 l=12.71

.ends osc_core
