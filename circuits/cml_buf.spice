* ==============================================================================
* cml_buf.spice        CML buffer for the spine and taps
* ==============================================================================

.subckt cml_buf inp inn outp outn vbn vdd vss units=2

* ------------------------------------------------------------------------------
* Sizes a unit of 0.5 mA
* ------------------------------------------------------------------------------

.param pair_w = {3*units}
.param tail_w = {80*units}
.param load_w = {0.5*units}

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* 867 ohm at units=2 and 357 ohm at units=5. A larger load gives less swing at
* the line end, because the output falls further below the gates at vdd and
* the pair enters triode.
xrp    vdd   outp  vss   sky130_fd_pr__res_high_po    w={load_w} l=1.5
xrn    vdd   outn  vss   sky130_fd_pr__res_high_po    w={load_w} l=1.5

* ------------------------------------------------------------------------------
* Pair and tail
* ------------------------------------------------------------------------------

* 3 um a unit trades tank load against line-end swing
xm1    outn  inp   tail  vss   sky130_fd_pr__nfet_01v8_lvt  w={pair_w} l=0.15 nf={units}
+ ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+units*0.29)} ps={2*(pair_w+units*0.29)}
xm2    outp  inn   tail  vss   sky130_fd_pr__nfet_01v8_lvt  w={pair_w} l=0.15 nf={units}
+ ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+units*0.29)} ps={2*(pair_w+units*0.29)}

* 20 references a unit
xm3    tail  vbn   vss   vss   sky130_fd_pr__nfet_01v8      w={tail_w} l=1 nf={8*units}
+ ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+8*units*0.29)} ps={2*(tail_w+8*units*0.29)}

* estimated wiring
cw_outp  outp  vss 2f
cw_outn  outn  vss 2f
cw_tail  tail  vss 2f

.ends cml_buf
