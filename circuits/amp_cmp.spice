* ==============================================================================
* amp_cmp.spice        clocked PMOS-input comparator with SR latch
* ==============================================================================

.subckt amp_cmp inp inn clk out vdd vss

* ------------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------------
xckp  clkb clk  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94 ps=3.94  $ drives tail and four resets
xckn  clkb clk  vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26  $ edge near 100 ps

* ------------------------------------------------------------------------------
* Input filters
* ------------------------------------------------------------------------------
* Each clock edge kicks about 40 fC through the pair. The RC holds that charge
* locally, so vctl and the peak detector see a few mV instead of tens of mV,
* and both inputs see the same kick whatever drives them.
xria  inp   ia   vss  sky130_fd_pr__res_high_po   w=0.35 l=38                                         $ 40 kOhm, 40 ns with xcia
xrib  inn   ib   vss  sky130_fd_pr__res_high_po   w=0.35 l=38                                         $ matches xria
xcia  ia    vss       sky130_fd_pr__cap_mim_m3_1  w=22 l=22                                           $ 1 pF, 40 mV kick at the gate
xcib  ib    vss       sky130_fd_pr__cap_mim_m3_1  w=22 l=22                                           $ matches xcia

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
* The pair sits in its own well tied to the tail, so that a common mode of
* 1.45 V still leaves some source-gate drive without body effect.
xtail tail  clkb vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ low drop keeps pair headroom
xina  xa    ia   tail tail sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide, resolves in 2.3 ns at 1.45 V CM
xinb  xb    ib   tail tail sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches xina

* ------------------------------------------------------------------------------
* Regenerative pairs
* ------------------------------------------------------------------------------
xlpa  ya    yb   xa   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ small, input pair sets offset
xlpb  yb    ya   xb   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xlna  ya    yb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26  $ fast pull-down of losing side
xlnb  yb    ya   vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Reset to vss while clk is low
* ------------------------------------------------------------------------------
xrxa  xa    clkb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42  $ minimum, 8 ns to reset
xrxb  xb    clkb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xrya  ya    clkb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xryb  yb    clkb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* NOR latch
* ------------------------------------------------------------------------------
* yb rises when inp > inn and sets out, and ya resets it. Both sit low during
* reset, so the latch holds the last decision until the next rising edge.
xq1p  q1    ya   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94 ps=3.94  $ series pair, twice the nfet
xq2p  out   outb q1   vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94 ps=3.94
xq1n  out   ya   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42  $ minimum
xq2n  out   outb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xb1p  b1    yb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94 ps=3.94
xb2p  outb  out  b1   vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49  as=0.49  pd=3.94 ps=3.94
xb1n  outb  yb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
xb2n  outb  out  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
cw_clkb clkb vss 2f
cw_tail tail vss 2f
cw_xa   xa   vss 2f
cw_xb   xb   vss 2f
cw_ya   ya   vss 2f
cw_yb   yb   vss 2f
cw_q1   q1   vss 2f
cw_b1   b1   vss 2f
cw_outb outb vss 2f

.ends amp_cmp
