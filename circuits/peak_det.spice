* ==============================================================================
* peak_det.spice       tank peak detector with replica reference
* ==============================================================================

.subckt peak_det in pk rpk vbn vdd vss

* ------------------------------------------------------------------------------
* Peak follower
* ------------------------------------------------------------------------------
* The gate swings up to VDD + 0.6 V, above the drain on vdd. An nfet takes
* this, and the follower stays in saturation until the hold node nears vdd.
xfol  vdd   in   hold vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 fF on the tank, subthreshold at 10 uA
xchd  hold  vss       sky130_fd_pr__cap_mim_m3_1  w=15 l=15                                         $ 0.47 pF, 5 mV ripple at 10 uA
xrof  hold  pk   vss  sky130_fd_pr__res_high_po   w=0.35 l=16.6                                     $ 10 uA x 18 kOhm puts the trip at 0.30 V
xspk  pk    vbn  vss  vss  sky130_fd_pr__nfet_01v8     w=1.6  l=1    ad=0.46 as=0.46 pd=3.78 ps=3.78  $ 10 uA discharge

* ------------------------------------------------------------------------------
* Replica follower
* ------------------------------------------------------------------------------
xrep  vdd   vdd  rpk  vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xfol, gate at the tank DC
xsrp  rpk   vbn  vss  vss  sky130_fd_pr__nfet_01v8     w=1.6  l=1    ad=0.46 as=0.46 pd=3.78 ps=3.78  $ matches xspk

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
cw_hold hold vss 2f

.ends peak_det
