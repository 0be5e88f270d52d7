* ==============================================================================
* cml_latch.spice      CML D latch for the mode samplers
* ==============================================================================

.subckt cml_latch dp dn cp cn qp qn vbn vdd vss

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* about 1.2 kOhm, 0.6 V full swing at 0.5 mA
xrp    vdd   qp    vss   sky130_fd_pr__res_high_po    w=0.5 l=0.8
xrn    vdd   qn    vss   sky130_fd_pr__res_high_po    w=0.5 l=0.8

* ------------------------------------------------------------------------------
* Sense and hold pairs
* ------------------------------------------------------------------------------

xm1    qn    dp    sense vss   sky130_fd_pr__nfet_01v8_lvt  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58     $ small load on the tap buffer
xm2    qp    dn    sense vss   sky130_fd_pr__nfet_01v8_lvt  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58

* The hold pair is twice the sense pair. Its gates sit near vdd, and a
* narrower pair conducts on both sides, so the loop gain falls below one
* and the latch loses its state while holding.
xm3    qn    qp    hold  vss   sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58
xm4    qp    qn    hold  vss   sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58

* ------------------------------------------------------------------------------
* Clock pair and tail
* ------------------------------------------------------------------------------

xm5    sense cp    tail  vss   sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58    $ full steering on the tap swing
xm6    hold  cn    tail  vss   sky130_fd_pr__nfet_01v8_lvt  w=6  l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58
xm7    tail  vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=80 l=1     nf=8  ad=23.2  as=23.2  pd=164.64 ps=164.64  $ 0.5 mA, 20 references

* estimated wiring
cw_qp    qp    vss 2f
cw_qn    qn    vss 2f
cw_sense sense vss 2f
cw_hold  hold  vss 2f
cw_tail  tail  vss 2f

.ends cml_latch
