* ==============================================================================
* pll.spice            analog top level of the kotep clock generator
* ==============================================================================
* The leaf blocks and the kit's standard cells are included by the bench, so
* this file holds connections only.

.include "spine.spice"

.subckt pll ref_in clk_logic fb_half amp_ok vctl_lo vctl_hi mode_rot mode_odd
+ band0 band1 band2 band3 amp0 amp1 amp2 amp3 en0 en1 en2 en3 cp_en vctl_preset
+ php0 php1 php2 php3 php4 php5 php6 php7 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7
+ vctl vdd vdd_spine vss

* ------------------------------------------------------------------------------
* Bias and reference
* ------------------------------------------------------------------------------

xbias     vbn vbp vmid vgb vthr vlo vhi vdd vss                bias
xrefbuf   ref_in vss vss vdd vdd ref          sky130_fd_sc_hd__clkbuf_2
xrefhalf  ref clk_logic_n vss vss vdd vdd clk_logic clk_logic_n sky130_fd_sc_hd__dfxbp_1

* ------------------------------------------------------------------------------
* Oscillator and taps
* ------------------------------------------------------------------------------

xvco      xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3
+         amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbp vdd vss      vco

xtap0     xp0 xn0 tp0 tn0 vbn vdd vss   cml_buf units=2
xtap1     xp1 xn1 tp1 tn1 vbn vdd vss   cml_buf units=2
xtap2     xp2 xn2 tp2 tn2 vbn vdd vss   cml_buf units=2
xtap3     xp3 xn3 tp3 tn3 vbn vdd vss   cml_buf units=2

* ------------------------------------------------------------------------------
* Amplitude sensing
* ------------------------------------------------------------------------------

* A detector gate sits on every tank node so that each node sees the same load.
xpeak     xp0 pk rpk vbn vdd vss                               peak_det
xpeakd1   xn0 pkd1 rpkd1 vbn vdd vss                           peak_det
xpeakd2   xp1 pkd2 rpkd2 vbn vdd vss                           peak_det
xpeakd3   xn1 pkd3 rpkd3 vbn vdd vss                           peak_det
xpeakd4   xp2 pkd4 rpkd4 vbn vdd vss                           peak_det
xpeakd5   xn2 pkd5 rpkd5 vbn vdd vss                           peak_det
xpeakd6   xp3 pkd6 rpkd6 vbn vdd vss                           peak_det
xpeakd7   xn3 pkd7 rpkd7 vbn vdd vss                           peak_det

xampcmp   pk rpk clk_logic amp_ok vdd vss                      amp_cmp
xlocmp    vlo vint clk_logic vctl_lo vdd vss                   amp_cmp
xhicmp    vint vhi clk_logic vctl_hi vdd vss                   shift_cmp

* ------------------------------------------------------------------------------
* Mode latches
* ------------------------------------------------------------------------------

* Every tap drives one mode buffer and one converter, so that each core sees
* the same load. Mode buffer 0 clocks the four latches. MIM on the other mode
* buffers stands in for those clock pairs (about 4.7 fF a side each), and on
* buffers 0 and 3 for a latch data input (about 2 fF a side). One unit of
* 0.5 mA is enough, because the four paths are alike and only their match
* sets the sampling phase.
xmode0    tp0 tn0 mp0 mn0 vbn vdd vss   cml_buf units=1
xmode1    tp1 tn1 mp1 mn1 vbn vdd vss   cml_buf units=1
xmode2    tp2 tn2 mp2 mn2 vbn vdd vss   cml_buf units=1
xmode3    tp3 tn3 mp3 mn3 vbn vdd vss   cml_buf units=1

xcdat0p   mp0 vss   sky130_fd_pr__cap_mim_m3_1 w=1    l=1      $ one data gate
xcdat0n   mn0 vss   sky130_fd_pr__cap_mim_m3_1 w=1    l=1
xcclk1p   mp1 vss   sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93   $ four clock gates
xcclk1n   mn1 vss   sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
xcclk2p   mp2 vss   sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
xcclk2n   mn2 vss   sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
xcclk3p   mp3 vss   sky130_fd_pr__cap_mim_m3_1 w=3.1  l=3.1    $ four clock gates and one data gate
xcclk3n   mn3 vss   sky130_fd_pr__cap_mim_m3_1 w=3.1  l=3.1

* Master latches are open while phase 0 is low, so both flops sample on its
* rising edge.
xrotm     mp2 mn2 mn0 mp0 rmp rmn vbn vdd vss                  cml_latch
xrots     rmp rmn mp0 mn0 rsp rsn vbn vdd vss                  cml_latch
xoddm     mp1 mn1 mn0 mp0 omp omn vbn vdd vss                  cml_latch
xodds     omp omn mp0 mn0 osp osn vbn vdd vss                  cml_latch
xrotc     rsp rsn mode_rot vdd vss                             cml2cmos
xoddc     osp osn mode_odd vdd vss                             cml2cmos

* dummy converters, like the divider's on tap 0
xdum1     tp1 tn1 dum1 vdd vss                                 cml2cmos
xdum2     tp2 tn2 dum2 vdd vss                                 cml2cmos
xdum3     tp3 tn3 dum3 vdd vss                                 cml2cmos

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------

xconv     tp0 tn0 c4g vdd vss                                  cml2cmos
xdiv2a    c4g c2g c2gb vdd vss                                 tspc_div2
xdiv2b    c2g c1g c1gb vdd vss                                 tspc_div2
xdiv8     c1g fb vdd vss                                       div8
xfbhalf   fb fb_half_n vss vss vdd vdd fb_half fb_half_n sky130_fd_sc_hd__dfxbp_1

* ------------------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------------------

xpfd      ref fb up upb dn dnb vdd vss                         pfd
xpump     up upb dn dnb cp_en vctl vbn vdd vss                 cpump

* The oscillator's varactors and wells put 1.8 to 2.7 pF on vctl over the
* window and serve as C2 beside the drawn 0.1 pF. All the load on vctl comes
* to 2.2 to 2.6 pF at the lock points. The limit comparators sense vint,
* inside C1.
*   r    10.5 kOhm   zero at 0.29 MHz, crossover near the mean of zero and third pole at ss
*   c1   52 pF       at least 16 times all the load on vctl, MIM 161 um square (0.026 mm2)
*   c2   0.1 pF      drawn, third pole 5.6 to 8.5 MHz at the lock points with the oscillator
xfilter   vctl vint vctl_preset vmid vss  lpf r=10.5k c1=52p c2=0.1p

* ------------------------------------------------------------------------------
* Clock spine
* ------------------------------------------------------------------------------

xspine    xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3
+         php0 php1 php2 php3 php4 php5 php6 php7
+         phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7
+         vbn vdd_spine vss                                    spine

.ends pll
