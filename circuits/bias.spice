* ==============================================================================
* bias.spice           current reference, mirrors and reference ladder
* ==============================================================================

.subckt bias vbn vbp vmid vgb vthr vlo vhi vdd vss

* ------------------------------------------------------------------------------
* Vgs/R reference
* ------------------------------------------------------------------------------

* The sense and follower devices are lvt so that node a stays below
* vdd - 0.4 V at 1.71 V even with the follower's body effect.
xm1    a     s     vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=8   l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58
xm2    p     a     s     vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=1   ad=4.64  as=4.64  pd=32.58  ps=32.58
xrref  s     vss   vss         sky130_fd_pr__res_high_po    w=0.69 l=51.5   $ trimmed for 25 uA in the vbn reference

* lvt mirror for headroom above node a
xmp1   p     p     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16  l=2   ad=4.64  as=4.64  pd=32.58  ps=32.58  $ long for output resistance
xmp2   a     p     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=16  l=2   ad=4.64  as=4.64  pd=32.58  ps=32.58

* loop compensation
xcc    a     vss               sky130_fd_pr__cap_mim_m3_1   w=10  l=10   $ 0.2 pF dominant pole

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* Node z sits low while the reference is off, so xsu pulls node a up and the
* loop starts. Once current flows xk2 lifts z and xsu turns off.
* The pull-down is three L=7 devices in series, because a single L=20 device
* stops ngspice's transient at ss and 125 C with a time step too small.
xk1a   z     vdd   zk1   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=7   ad=0.12  as=0.12  pd=1.42   ps=1.42   $ weak pull-down, 21 um in all
xk1b   zk1   vdd   zk2   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=7   ad=0.12  as=0.12  pd=1.42   ps=1.42
xk1c   zk2   vdd   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=7   ad=0.12  as=0.12  pd=1.42   ps=1.42
xk2    z     p     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=4   l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xsu    a     z     vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=2   ad=0.12  as=0.12  pd=1.42   ps=1.42   $ small start-up kick

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------

* vbn diode at 100 uA. Fingers stay 4 um wide because the kit's width bins
* give a single 16 um finger about 7 % more current than four 4 um fingers.
xmp3   vbn   p     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=64  l=2   ad=18.56 as=18.56 pd=128.58 ps=128.58
xmn1   vbn   vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=16  l=1   nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ four 4 um references

* vbp diode at 100 uA
xmn2   vbp   vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=16.4 l=1  nf=4 ad=4.76 as=4.76 pd=35.12 ps=35.12  $ 2.5 % up for its low drain voltage
xmp4   vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=32  l=1   nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32  $ four 8 um references

* bias decoupling
xcbn   vbn   vss               sky130_fd_pr__cap_mim_m3_1   w=44  l=44   $ 3.9 pF against mirror kickback
xcbp   vdd   vbp               sky130_fd_pr__cap_mim_m3_1   w=32  l=32   $ 2 pF, to vdd so vsg holds

* ------------------------------------------------------------------------------
* Reference ladder
* ------------------------------------------------------------------------------

* 36 equal units of 0.58 kohm (86 uA), taps at 7, 18, 20, 27 and 30 units
* 5.2 kohm at vmid, so the preset settles C1 in five time constants of 192 clocks
xl01   vss   l01   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl02   l01   l02   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl03   l02   l03   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl04   l03   l04   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl05   l04   l05   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl06   l05   l06   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl07   l06   vlo   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl08   vlo   l08   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl09   l08   l09   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl10   l09   l10   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl11   l10   l11   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl12   l11   l12   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl13   l12   l13   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl14   l13   l14   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl15   l14   l15   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl16   l15   l16   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl17   l16   l17   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl18   l17   vmid  vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl19   vmid  l19   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl20   l19   vgb   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl21   vgb   l21   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl22   l21   l22   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl23   l22   l23   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl24   l23   l24   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl25   l24   l25   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl26   l25   l26   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl27   l26   vhi   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl28   vhi   l28   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl29   l28   l29   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl30   l29   vthr  vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl31   vthr  l31   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl32   l31   l32   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl33   l32   l33   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl34   l33   l34   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl35   l34   l35   vss         sky130_fd_pr__res_high_po    w=2.85 l=4
xl36   l35   vdd   vss         sky130_fd_pr__res_high_po    w=2.85 l=4

* tap decoupling, 2 pF each
xclo   vlo   vss               sky130_fd_pr__cap_mim_m3_1   w=32  l=32
xcmid  vmid  vss               sky130_fd_pr__cap_mim_m3_1   w=32  l=32
xcgb   vgb   vss               sky130_fd_pr__cap_mim_m3_1   w=32  l=32
xchi   vhi   vss               sky130_fd_pr__cap_mim_m3_1   w=32  l=32
* vthr follows vdd like the tank it is compared with
xcthr  vdd   vthr              sky130_fd_pr__cap_mim_m3_1   w=32  l=32

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------

cw_a   a     vss   2f
cw_s   s     vss   2f
cw_p   p     vss   2f
cw_zk1 zk1   vss   2f
cw_zk2 zk2   vss   2f
cw_z   z     vss   2f

.ends bias
