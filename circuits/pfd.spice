* ==============================================================================
* pfd.spice            tri-state phase-frequency detector
* ==============================================================================

.subckt pfd ref fb up upb dn dnb vdd vss

* ------------------------------------------------------------------------------
* Flip-flops
* ------------------------------------------------------------------------------

xtie   vss   vss   vdd   vdd   high  low   sky130_fd_sc_hd__conb_1
xfu    ref   high  rstb  vss   vss   vdd   vdd   qu    sky130_fd_sc_hd__dfrtp_1
xfd    fb    high  rstb  vss   vss   vdd   vdd   qd    sky130_fd_sc_hd__dfrtp_1

* ------------------------------------------------------------------------------
* Reset path
* ------------------------------------------------------------------------------

* Two clock delay buffers (about 270 ps) stretch the reset so that both pump
* switches turn fully on at zero phase error, to avoid a dead zone.
xand   qu    qd    vss   vss   vdd   vdd   both  sky130_fd_sc_hd__and2_1
xdl1   both  vss   vss   vdd   vdd   dly1  sky130_fd_sc_hd__clkdlybuf4s15_1
xdl2   dly1  vss   vss   vdd   vdd   dly2  sky130_fd_sc_hd__clkdlybuf4s15_1
xrinv  dly2  vss   vss   vdd   vdd   rstb  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* Each pump output switch sits two gates behind its flop (up and a NAND for
* the up switch, dnb and a NOR for the down switch), so that both switch
* windows follow their flop pulses. upb and dnb are inv_1, whose weaker pfet
* delays the end of the down window to match the up switch's.
xbu    qu    vss   vss   vdd   vdd   up    sky130_fd_sc_hd__buf_2
xiu    qu    vss   vss   vdd   vdd   upb   sky130_fd_sc_hd__inv_1      $ same load on both flops
xbd    qd    vss   vss   vdd   vdd   dn    sky130_fd_sc_hd__buf_2
xid    qd    vss   vss   vdd   vdd   dnb   sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------

cw_qu   qu    vss  2f
cw_qd   qd    vss  2f
cw_both both  vss  2f
cw_dly1 dly1  vss  2f
cw_dly2 dly2  vss  2f
cw_rstb rstb  vss  2f
cw_high high  vss  2f

.ends pfd
