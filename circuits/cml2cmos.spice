* ==============================================================================
* cml2cmos.spice       CML to rail-to-rail clock converter
* ==============================================================================

.subckt cml2cmos inp inn out vdd vss

* ------------------------------------------------------------------------------
* Input pair and mirror
* ------------------------------------------------------------------------------
* The pair sees the tap buffer common mode (1.3 to 1.6 V), and lvt devices
* keep the tail node low enough for the mirror headroom.
xn1  x    inn  t    vss  sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ full switching at the doubled tail
xn2  y    inp  t    vss  sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ matches xn1
xr1  t    vss  vss       sky130_fd_pr__res_high_po   w=0.35 l=0.8                                    $ tail, 0.4 to 0.55 mA over the common mode
xp1  x    x    vdd  vdd  sky130_fd_pr__pfet_01v8     w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ wide for low Vsg, keeps xn1 saturated
xp2  y    x    vdd  vdd  sky130_fd_pr__pfet_01v8     w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ matches xp1

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------
* The first inverter has a strong pfet, so its threshold sits near the mirror
* level instead of the usual 0.8 V. The duty feedback takes up the rest.
xp3  z    y    vdd  vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ strong pull-up, threshold near the mirror level
xn3  z    y    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ lvt, a regular nfet is too slow at ss and 125 C
xp4  zb   z    vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ fanout about 2
xn4  zb   z    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ fanout about 2
xp5  out  zb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ drives one TSPC clock (15 fF)
xn5  out  zb   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58  $ drives one TSPC clock (15 fF)

* ------------------------------------------------------------------------------
* Duty-cycle feedback
* ------------------------------------------------------------------------------
* The low-passed output pulls y and its complement pulls the diode node x, so
* the crossing stays near 50 % duty for 0.2 to 0.4 V per side. The y side alone
* could not correct the late rise of y through the mirror pole near 5 GHz.
* Each path gives under 30 uA, and a static input (mode outputs) still wins
* against it and gives full levels.
xrfa out  m    vss       sky130_fd_pr__res_high_po   w=0.35 l=15                                     $ about 16 kOhm
xrfb m    y    vss       sky130_fd_pr__res_high_po   w=0.35 l=15                                     $ about 16 kOhm
xcf  m    vss            sky130_fd_pr__cap_mim_m3_1  w=5    l=5                                      $ 50 fF, settles within 5 ns
xrfc zb   mx   vss       sky130_fd_pr__res_high_po   w=0.35 l=15                                     $ matches xrfa
xrfd mx   x    vss       sky130_fd_pr__res_high_po   w=0.35 l=15                                     $ matches xrfb
xcfx mx   vss            sky130_fd_pr__cap_mim_m3_1  w=5    l=5                                      $ matches xcf

* estimated wiring
cw_x    x    vss 2f
cw_y    y    vss 2f
cw_t    t    vss 2f
cw_z    z    vss 2f
cw_zb   zb   vss 2f
cw_out  out  vss 2f
cw_m    m    vss 2f
cw_mx   mx   vss 2f

.ends cml2cmos
