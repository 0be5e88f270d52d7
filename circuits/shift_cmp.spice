* ==============================================================================
* shift_cmp.spice      clocked comparator behind level-shifting followers
* ==============================================================================

.subckt shift_cmp inp inn clk out vdd vss

* ------------------------------------------------------------------------------
* Followers
* ------------------------------------------------------------------------------
* Both inputs come down by one nfet Vgs, about 0.6 to 0.8 V, so that amp_cmp's
* pfet pair keeps its drive at a 27/36 tap on a 1.71 V supply when slow and
* cold. The gates draw no current from the filter node.
xfa    vdd   inp   sa    vss   sky130_fd_pr__nfet_01v8      w=8    l=1  nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ large, since its Vgs mismatch is input offset
xfb    vdd   inn   sb    vss   sky130_fd_pr__nfet_01v8      w=8    l=1  nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xra    sa    vss   vss         sky130_fd_pr__res_high_po    w=0.35 l=28                                           $ 30 kOhm, about 20 uA
xrb    sb    vss   vss         sky130_fd_pr__res_high_po    w=0.35 l=28

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
xcmp   sa    sb    clk   out   vdd   vss   amp_cmp

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
cw_sa  sa    vss   2f
cw_sb  sb    vss   2f

.ends shift_cmp
