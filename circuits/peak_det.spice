* ==============================================================================
* peak_det.spice       tank peak detector with replica reference
* ==============================================================================

.subckt peak_det in pk rpk vbn vdd vss

* ------------------------------------------------------------------------------
* Peak follower
* ------------------------------------------------------------------------------
* The gate swings up to VDD + 0.6 V, above the drain on vdd. An nfet takes
* this, and the follower stays in saturation until the hold node nears vdd.
xfol   vdd   in    hold  vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 fF on the tank, subthreshold at 11 uA
xchd   hold  vss               sky130_fd_pr__cap_mim_m3_1  w=15   l=15                                    $ 0.47 pF
xrof   hold  pk    vss         sky130_fd_pr__res_high_po   w=0.69 l=40.5                                  $ 19.5 kOhm at tt

* The discharge is two 4 um fingers of the bias reference in series, so it
* follows the tail DAC across the corners. A single 1.6 um device matched the
* tail at ff and 125 C but ran 7 % short of it at ss and 125 C.
xspka  pk    vbn   spkm  vss   sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xspkb  spkm  vbn   vss   vss   sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Replica follower
* ------------------------------------------------------------------------------
* Half the follower width at the same current. The doubled density stands in
* for the crest current of the follower and cancels about half of its droop,
* which grows with temperature.
xrep   vdd   vdd   rpk   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate at the tank DC
xsrpa  rpk   vbn   srpm  vss   sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xspka
xsrpb  srpm  vbn   vss   vss   sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
cw_hold hold vss 2f
cw_spkm spkm vss 1f
cw_srpm srpm vss 1f

.ends peak_det
