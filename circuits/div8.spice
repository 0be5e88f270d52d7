* ==============================================================================
* div8.spice           static ripple divide-by-8
* ==============================================================================

.subckt div8 clk q vdd vss

* Three transmission-gate master-slave flops, each with its inverted slave
* node fed back as data. Each stage is clocked by the slave node of the one
* before, so the flops toggle on rising edges of the inverted output.

* ------------------------------------------------------------------------------
* Flop 1
* ------------------------------------------------------------------------------
* clock inverter
xpc1   cb1  clk  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xnc1   cb1  clk  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum

* master, open while clock is low
xntm1  m1   cb1  s1   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, 1.25 GHz needs no more
xptm1  m1   clk  s1   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xpmi1  mi1  m1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xnmi1  mi1  m1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xpmk1  mk1  mi1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper, minimum
xnmk1  mk1  mi1  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper, minimum
xntmk1 m1   clk  mk1  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper gate, minimum
xptmk1 m1   cb1  mk1  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper gate, minimum

* slave, open while clock is high
xnts1  s1   clk  mi1  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xpts1  s1   cb1  mi1  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xpsi1  si1  s1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xnsi1  si1  s1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xpsk1  sk1  si1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper, minimum
xnsk1  sk1  si1  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper, minimum
xntsk1 s1   cb1  sk1  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper gate, minimum
xptsk1 s1   clk  sk1  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper gate, minimum

* ------------------------------------------------------------------------------
* Flop 2
* ------------------------------------------------------------------------------
* clock inverter
xpc2   cb2  s1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xnc2   cb2  s1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum

* master, open while clock is low
xntm2  m2   cb2  s2   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, 1.25 GHz needs no more
xptm2  m2   s1   s2   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xpmi2  mi2  m2   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xnmi2  mi2  m2   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xpmk2  mk2  mi2  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper, minimum
xnmk2  mk2  mi2  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper, minimum
xntmk2 m2   s1   mk2  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper gate, minimum
xptmk2 m2   cb2  mk2  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper gate, minimum

* slave, open while clock is high
xnts2  s2   s1   mi2  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xpts2  s2   cb2  mi2  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xpsi2  si2  s2   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xnsi2  si2  s2   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xpsk2  sk2  si2  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper, minimum
xnsk2  sk2  si2  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper, minimum
xntsk2 s2   cb2  sk2  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper gate, minimum
xptsk2 s2   s1   sk2  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper gate, minimum

* ------------------------------------------------------------------------------
* Flop 3
* ------------------------------------------------------------------------------
* clock inverter
xpc3   cb3  s2   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xnc3   cb3  s2   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum

* master, open while clock is low
xntm3  m3   cb3  s3   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, 1.25 GHz needs no more
xptm3  m3   s2   s3   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xpmi3  mi3  m3   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xnmi3  mi3  m3   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xpmk3  mk3  mi3  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper, minimum
xnmk3  mk3  mi3  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper, minimum
xntmk3 m3   s2   mk3  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper gate, minimum
xptmk3 m3   cb3  mk3  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper gate, minimum

* slave, open while clock is high
xnts3  s3   s2   mi3  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xpts3  s3   cb3  mi3  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xpsi3  si3  s3   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ratio 2 to the nfet
xnsi3  si3  s3   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xpsk3  sk3  si3  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper, minimum
xnsk3  sk3  si3  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper, minimum
xntsk3 s3   cb3  sk3  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper gate, minimum
xptsk3 s3   s2   sk3  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ keeper gate, minimum

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
xpq    q    s3   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ PFD and feedback flop clocks
xnq    q    s3   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ PFD and feedback flop clocks

* estimated wiring
cw_cb1  cb1  vss 2f
cw_m1   m1   vss 2f
cw_mi1  mi1  vss 2f
cw_s1   s1   vss 2f
cw_si1  si1  vss 2f
cw_mk1  mk1  vss 2f
cw_sk1  sk1  vss 2f
cw_cb2  cb2  vss 2f
cw_m2   m2   vss 2f
cw_mi2  mi2  vss 2f
cw_s2   s2   vss 2f
cw_si2  si2  vss 2f
cw_mk2  mk2  vss 2f
cw_sk2  sk2  vss 2f
cw_cb3  cb3  vss 2f
cw_m3   m3   vss 2f
cw_mi3  mi3  vss 2f
cw_s3   s3   vss 2f
cw_si3  si3  vss 2f
cw_mk3  mk3  vss 2f
cw_sk3  sk3  vss 2f
cw_q    q    vss 2f

.ends div8
