* ==============================================================================
* lpf.spice            second-order loop filter with preset
* ==============================================================================

* r, c1 and c2 are parameters because they are fixed from the measured
* oscillator gain and load. The defaults are the pll's own values, and the
* figures beside the devices hold for them.

.subckt lpf vctl zero preset vmid vss r=10.5k c1=52p c2=0.1p

* ------------------------------------------------------------------------------
* Kit figures
* ------------------------------------------------------------------------------

* res_high_po w=0.69     324.8 ohm/sq body, 529 ohm for both heads
* cap_mim_m3_1           2.0 fF/um^2 area, 0.15 fF/um perimeter

.param rlen  = {(r - 529) / 324.8 * 0.69}
.param c1len = {(-0.6 + sqrt(0.36 + 8e15 * c1)) / 4}
.param c2len = {(-0.6 + sqrt(0.36 + 8e15 * c2)) / 4}

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------

xr     vctl  zero  vss         sky130_fd_pr__res_high_po    w=0.69 l={rlen}         $ 21 um long, zero at 0.29 MHz with c1
xc1    zero  vss               sky130_fd_pr__cap_mim_m3_1   w={c1len} l={c1len}   $ 161 um square, 0.026 mm2
xc2    vctl  vss               sky130_fd_pr__cap_mim_m3_1   w={c2len} l={c2len}   $ third pole 5.6 to 8.5 MHz at the lock points, with the oscillator's load

* ------------------------------------------------------------------------------
* Preset to vmid
* ------------------------------------------------------------------------------

* both capacitors are preset so that no charge is shared on release
* low-threshold switches, because the body effect at vmid leaves a standard
* device almost without drive at ss and -40 C
xsv    vctl  preset vmid vss   sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2.0 to 3.0 pF on vctl, small against the 5.2 kohm ladder
xsz    zero  preset vmid vss   sky130_fd_pr__nfet_01v8_lvt  w=24  l=0.15 ad=6.96  as=6.96  pd=48.58  ps=48.58  $ 52 pF of C1, 9 kohm with the ladder at ss -40 C, 0.47 us

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------

cw_zero zero  vss  2f

.ends lpf
