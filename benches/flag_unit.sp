kotep vctl flag unit testbench
* ==============================================================================
* flag_unit.sp         vctl flags swept slowly through their thresholds
* ==============================================================================

* corner.inc holds the model header, the leaf netlist, the kit's cells, the
* supply and the temperature, and is written into the run folder by flag.py.
.include "corner.inc"

.option method=trap rshunt=1e12

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
.param span  = 0.03
.param ramp  = 6u
.param hold  = 1u
.param low   = {supply*7/36}
.param high  = {supply*27/36}

* vint is swept at 10 mV/us, 0.16 mV a clock cycle, into and back out of each flag.
vctl    vctl 0 pwl(0 {low+span} {hold} {low+span} {hold+ramp} {low-span} {hold+2*ramp} {low+span}
+                  {hold+2*ramp+10n} {high-span} {2*hold+2*ramp} {high-span} {2*hold+3*ramp} {high+span}
+                  {2*hold+4*ramp} {high-span})

* ------------------------------------------------------------------------------
* Blocks as in the top level
* ------------------------------------------------------------------------------
vdd      vdd    0 {supply}
vref     refsrc 0 pulse(0 {supply} 1n 100p 100p 3.9n 8n)
rref     refsrc ref_in 50

xbias    vbn vbp vmid vgb vthr vlo vhi vdd 0 bias
xrefbuf  ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
xrefhalf ref clk_logic_n 0 0 vdd vdd clk_logic clk_logic_n sky130_fd_sc_hd__dfxbp_1
xpump    0 vdd 0 vdd 0 vctl vbn vdd 0 cpump
xfilter  vctl vint 0 vmid 0 lpf r=13.5k c1=36p c2=0.1p
xlocmp   vlo vint clk_logic vctl_lo vdd 0 amp_cmp
xhicmp   vint vhi clk_logic vctl_hi vdd 0 shift_cmp

* The step is held to 100 ps through the quiet half of each clock cycle. With
* steps of 0.5 to 1 ns the flags toggle over 10 to 12 mV of vint, because the
* integration error of the kick differs from one decision to the next.
.tran 100p {2*hold+4*ramp} 0 100p

.control
run
rusage everything
set wr_singlescale
set wr_vecnames
wrdata flag.txt v(vint) v(vctl_lo) v(vctl_hi) v(vlo) v(vhi) v(clk_logic)
+ v(xlocmp.ia) v(xlocmp.ib) v(xhicmp.xcmp.ia) v(xhicmp.xcmp.ib)
.endc

.end
