* ==============================================================================
* cpump.spice          current-steering charge pump, 170 uA
* ==============================================================================

.subckt cpump up upb dn dnb en out vbn vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

xie    enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1   l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ minimum inverter
xien   enb   en    vss   vss   sky130_fd_pr__nfet_01v8      w=0.5 l=0.15 ad=0.15  as=0.15  pd=1.58   ps=1.58

* switch drive
* en steers both currents into rep instead of turning the sources off. The
* up source takes about 30 ns to recover from off, which left only the down
* current for the first cycles after loop close. Each dummy gate also takes
* its output switch's gate, so that a dummy switch opens only after its
* output switch has closed and the source never floats.
xgu1   up    en    vss   vss   vdd   vdd   su1   sky130_fd_sc_hd__nand2_1    $ up to out, with en
xgu2   upb   su1   vss   vss   vdd   vdd   su2   sky130_fd_sc_hd__nor2_1     $ up to rep, until su1 has fallen
xgd1   dnb   enb   vss   vss   vdd   vdd   sd1   sky130_fd_sc_hd__nor2_4     $ down from out, with en; fast rise, the switch turns on near 1.3 V
xgd2   dn    sd1   vss   vss   vdd   vdd   sd2   sky130_fd_sc_hd__nand2_1    $ down from rep, until sd1 has risen

* filtered copy of the shared vbn
xgp    gn    vdd   vbn   vss   sky130_fd_pr__nfet_01v8      w=1   l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ carries no DC current
xcgn   gn    vss               sky130_fd_pr__cap_mim_m3_1   w=16  l=16   $ 0.5 pF, filters the pass device

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------

* 50 uA reference, pfet 2.5 times wider than the bias convention for low vdsat
xnr    gp    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=8   l=1   nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16
xpr    gp    gp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=40  l=1   nf=5  ad=11.6  as=11.6  pd=82.9   ps=82.9
xcgp   vdd   gp                sky130_fd_pr__cap_mim_m3_1   w=16  l=16   $ 0.5 pF, to vdd so vsg holds

* ------------------------------------------------------------------------------
* Sources and steering
* ------------------------------------------------------------------------------

* Up source at 170 uA. It has 18 fingers against 5 in the reference, not 17,
* because it runs about 0.5 V less source-drain voltage than the diode.
xpu    pu    gp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=144 l=1   nf=18 ad=41.8  as=41.8  pd=298.4  ps=298.4
xsu1   out   su1   pu    vdd   sky130_fd_pr__pfet_01v8      w=8   l=0.15 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 0.1 V drop at out = 1.4 V
xsu2   rep   su2   pu    vdd   sky130_fd_pr__pfet_01v8      w=8   l=0.15 ad=2.32  as=2.32  pd=16.58  ps=16.58

* down sink 170 uA, seven fingers near the 4 um reference width
xnd    pd    gn    vss   vss   sky130_fd_pr__nfet_01v8      w=27.7 l=1  nf=7  ad=8.03  as=8.03  pd=59.5   ps=59.5
xsd1   out   sd1   pd    vss   sky130_fd_pr__nfet_01v8      w=4   l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 42 mV drop at out = 0.3 V
xsd2   rep   sd2   pd    vss   sky130_fd_pr__nfet_01v8      w=4   l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Dummy buffer
* ------------------------------------------------------------------------------

* five-transistor OTA in unity gain, holds rep at out
xbt    tail  gn    vss   vss   sky130_fd_pr__nfet_01v8      w=27.2 l=1  nf=7  ad=7.89  as=7.89  pd=58.5   ps=58.5   $ 170 uA, can source or sink the idle pump current
xbi1   bm    out   tail  vss   sky130_fd_pr__nfet_01v8_lvt  w=20  l=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58  $ lvt for input range down to 0.4 V
xbi2   rep   rep   tail  vss   sky130_fd_pr__nfet_01v8_lvt  w=20  l=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58
xbl1   bm    bm    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=40  l=0.5 ad=11.6  as=11.6  pd=80.58  ps=80.58  $ lvt load for headroom at out = 1.4 V
xbl2   rep   bm    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=40  l=0.5 ad=11.6  as=11.6  pd=80.58  ps=80.58
* load and compensation of the buffer
xcrep  rep   vss               sky130_fd_pr__cap_mim_m3_1   w=32  l=32   $ 2 pF, 25 mV dip for a 300 ps pulse

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------

cw_enb  enb   vss  2f
cw_su1  su1   vss  2f
cw_su2  su2   vss  2f
cw_sd1  sd1   vss  2f
cw_sd2  sd2   vss  2f
cw_gn   gn    vss  2f
cw_gp   gp    vss  2f
cw_pu   pu    vss  2f
cw_pd   pd    vss  2f
cw_rep  rep   vss  2f
cw_tail tail  vss  2f
cw_bm   bm    vss  2f

.ends cpump
