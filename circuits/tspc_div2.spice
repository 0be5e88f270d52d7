* ==============================================================================
* tspc_div2.spice      TSPC divide-by-2 for 1 to 5 GHz
* ==============================================================================

.subckt tspc_div2 clk q qb vdd vss

* ------------------------------------------------------------------------------
* Divider core
* ------------------------------------------------------------------------------
* The stage output d feeds back to the data gates, so every rising clock edge
* inverts d. No state of the dynamic nodes is stuck, so no reset is needed.

* p-latch
xp1  a    d    vdd  vdd  sky130_fd_pr__pfet_01v8     w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ series pair, sets n1 rise time
xp2  n1   clk  a    vdd  sky130_fd_pr__pfet_01v8     w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ series pair, sets n1 rise time
xn1  n1   d    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ single device, small

* precharge and evaluate
xp3  n2   clk  vdd  vdd  sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ precharge within half a period
xn2  n2   n1   b    vss  sky130_fd_pr__nfet_01v8_lvt w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ fast evaluate, see note below
xn3  b    clk  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ clock foot

* n-latch
* xn4 and xn5 are kept weaker than the evaluate path, because d is pulled low
* through them at each rising edge until n2 has discharged. With equal sizes
* that glitch stopped the divider near 6.5 GHz.
* At 5 GHz at ss, -40 C and 1.71 V the discharge of n2 and the rise of d use
* up the whole high phase, and n1 rises only part way in the low phase. Widen
* xn2 and xp4 together with xn4 and xn5, because a strong xp4 alone leaves d
* too high for xp1 to charge n1, and the stage then divides by 3.
xp4  d    n2   vdd  vdd  sky130_fd_pr__pfet_01v8     w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ restores d after the glitch
xn4  d    clk  c    vss  sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ weak, limits the glitch
xn5  c    n2   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ weak, limits the glitch

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
xp6  qb   d    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light load on dynamic d
xn6  qb   d    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ light load on dynamic d
xp7  q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives next TSPC clock
xn7  q    qb   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ drives next TSPC clock

* estimated wiring
cw_a   a   vss 2f
cw_n1  n1  vss 2f
cw_n2  n2  vss 2f
cw_b   b   vss 2f
cw_c   c   vss 2f
cw_d   d   vss 2f
cw_q   q   vss 2f
cw_qb  qb  vss 2f

.ends tspc_div2
