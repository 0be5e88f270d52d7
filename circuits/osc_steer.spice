* ==============================================================================
* osc_steer.spice      start-up rotation steering into an idle core
* ==============================================================================

.subckt osc_steer ip in op on en lead vbp vdd vss

* ------------------------------------------------------------------------------
* Tail, on while the leading core runs and the driven core is off
* ------------------------------------------------------------------------------

xinv_p leadb lead  vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ smallest, drives two gates at DC
xinv_n leadb lead  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw_en ps1   en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ opens once the driven core is enabled
xsw_ld ps2   leadb ps1   vdd   sky130_fd_pr__pfet_01v8      w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ opens while the leading core is off
xsrc   nd    vbp   ps2   vdd   sky130_fd_pr__pfet_01v8      w=32  l=1   nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32  $ 100 uA, a copy of the vbp diode
xdio   nd    nd    vss   vss   sky130_fd_pr__nfet_01v8      w=4   l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58    $ one 4 um finger, a quarter of the tail
xoff_en nd   en    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ empty the mirror gate fast
xoff_ld nd   leadb vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtail  sink  nd    vss   vss   sky130_fd_pr__nfet_01v8      w=16  l=1   nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ 400 uA
xcas   tail  vdd   sink  vss   sky130_fd_pr__nfet_01v8      w=8   l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ holds the sink under 1.95 V while the tail floats near the tank's peak

* ------------------------------------------------------------------------------
* Pair, leading core to idle core, crossed
* ------------------------------------------------------------------------------
* The idle tank resonates well below the running cores, because both of its
* coupling capacitors face driven tanks. At their frequency it is capacitive,
* so a current in phase with the leading core builds a voltage that lags it,
* as the +45 degree mode wants.

xpp    on    ip    tail  vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58    $ small, since it loads the tanks while idle; a running core's swing switches it fully
xpn    op    in    tail  vss   sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* estimated wiring to the two tanks
cw_ip  ip    vss   2f
cw_in  in    vss   2f
cw_op  op    vss   2f
cw_on  on    vss   2f
cw_tail tail vss   1f

.ends osc_steer
