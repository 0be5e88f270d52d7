* ==============================================================================
* cml_buf.spice        CML buffer for the spine and taps
* ==============================================================================

.subckt cml_buf inp inn outp outn vbn vdd vss units=2

* ------------------------------------------------------------------------------
* Sizes a unit of 0.5 mA
* ------------------------------------------------------------------------------

.param pair_w  = {3*units}            $ tank load against line-end swing
.param tail_w  = {40*units}           $ 10 references a unit on each side
.param load_w  = {2*units}            $ 1745 ohm over units at l=9.5
.param degen_w = {0.5*units}          $ 3700 ohm over units at l=4.5
.param degen_c = {sqrt(100*units)}    $ 0.2 pF a unit

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* A larger load gives less swing at the line end, because the output falls
* further below the gates at vdd and the pair enters triode. The loads are
* long so that the poly heads, whose mismatch offsets the outputs, stay near
* a tenth of the resistance.
xrp    vdd    outp   vss   sky130_fd_pr__res_high_po    w={load_w} l=9.5
xrn    vdd    outn   vss   sky130_fd_pr__res_high_po    w={load_w} l=9.5

* ------------------------------------------------------------------------------
* Pair and tails
* ------------------------------------------------------------------------------

xm1    outn   inp    tailp vss   sky130_fd_pr__nfet_01v8_lvt  w={pair_w} l=0.15 nf={units}
+ ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+units*0.29)} ps={2*(pair_w+units*0.29)}
xm2    outp   inn    tailn vss   sky130_fd_pr__nfet_01v8_lvt  w={pair_w} l=0.15 nf={units}
+ ad={pair_w*0.29} as={pair_w*0.29} pd={2*(pair_w+units*0.29)} ps={2*(pair_w+units*0.29)}

xm3p   tailp  vbn    vss   vss   sky130_fd_pr__nfet_01v8      w={tail_w} l=1 nf={4*units}
+ ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+4*units*0.29)} ps={2*(tail_w+4*units*0.29)}
xm3n   tailn  vbn    vss   vss   sky130_fd_pr__nfet_01v8      w={tail_w} l=1 nf={4*units}
+ ad={tail_w*0.29} as={tail_w*0.29} pd={2*(tail_w+4*units*0.29)} ps={2*(tail_w+4*units*0.29)}

* The pair is degenerated below about 200 MHz only. The resistor cuts the DC
* gain to a third, so the pair's static offset moves the line end far less,
* and the capacitor shorts it at the clock to keep the swing.
xrdeg  tailp  tailn  vss   sky130_fd_pr__res_high_po    w={degen_w} l=4.5
xcdeg  tailp  tailn        sky130_fd_pr__cap_mim_m3_1   w={degen_c} l={degen_c}

* estimated wiring and bottom plate
cw_outp   outp   vss  2f
cw_outn   outn   vss  2f
cw_tailp  tailp  vss  {(2+0.4*units)*1e-15}
cw_tailn  tailn  vss  {(2+0.4*units)*1e-15}

.ends cml_buf
