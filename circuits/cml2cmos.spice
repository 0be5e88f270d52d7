* ==============================================================================
* cml2cmos.spice       CML to rail-to-rail clock converter
* ==============================================================================

.subckt cml2cmos inp inn out vdd vss

* ------------------------------------------------------------------------------
* Input pair and mirror
* ------------------------------------------------------------------------------
* The pair sees the tap buffer common mode (1.3 to 1.6 V), and lvt devices
* keep the tail node low enough for the mirror headroom.
xn1  x    inn  t    vss  sky130_fd_pr__nfet_01v8_lvt w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ gm for 0.2 V per side
xn2  y    inp  t    vss  sky130_fd_pr__nfet_01v8_lvt w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ matches xn1
xr1  t    vss  vss       sky130_fd_pr__res_high_po   w=0.35 l=1.8                                    $ tail, 0.18 to 0.25 mA over the common mode
xp1  x    x    vdd  vdd  sky130_fd_pr__pfet_01v8     w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ wide for low Vsg, keeps xn1 saturated
xp2  y    x    vdd  vdd  sky130_fd_pr__pfet_01v8     w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ matches xp1

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------
* The first inverter uses a regular nfet and a strong pfet, so its threshold
* sits near the mirror level (about 1 V) instead of the usual 0.8 V.
xp3  z    y    vdd  vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ threshold near 1 V
xn3  z    y    vss  vss  sky130_fd_pr__nfet_01v8     w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ regular Vt, threshold near 1 V
xp4  zb   z    vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ fanout about 2
xn4  zb   z    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ fanout about 2
xp5  out  zb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ drives one TSPC clock (15 fF)
xn5  out  zb   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ drives one TSPC clock (15 fF)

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
