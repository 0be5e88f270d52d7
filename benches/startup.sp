Start-up testbench: staggered core enable into the coupling mode
* ==============================================================================
* startup.sp           staggered core enable and mode latches
* ==============================================================================

* Corner, enable times and run values, written by startup.py for each run
.include "startup_run.spice"

.csparam tstep = {step}
.csparam tstop = {stop}
.csparam tsave = {save_from}

* ------------------------------------------------------------------------------
* Supplies, codes and enables
* ------------------------------------------------------------------------------

vdd      vdd        0  {vdd}
vctl     vctl       0  {vctl_run}

vband0   band0      0  {vdd*band_bit0}
vband1   band1      0  {vdd*band_bit1}
vband2   band2      0  {vdd*band_bit2}
vband3   band3      0  {vdd*band_bit3}
vamp0    amp0       0  {vdd*amp_bit0}
vamp1    amp1       0  {vdd*amp_bit1}
vamp2    amp2       0  {vdd*amp_bit2}
vamp3    amp3       0  {vdd*amp_bit3}

* enables with the logic's 200 ps edges
ven0     en0        0  pulse(0 {vdd} {on0} 200p 200p 1 2)
ven1     en1        0  pulse(0 {vdd} {on1} 200p 200p 1 2)
ven2     en2        0  pulse(0 {vdd} {on2} 200p 200p 1 2)
ven3     en3        0  pulse(0 {vdd} {on3} 200p 200p 1 2)

* A 40 ps current pulse across the first core stands in for noise.
ikick0   xn0 xp0       pulse(0 {kick0} {kick_at} 10p 10p 30p 1 2)
ikick3   xn3 xp3       pulse(0 {kick3} {kick_at} 10p 10p 30p 1 2)

* ------------------------------------------------------------------------------
* Bias and oscillator
* ------------------------------------------------------------------------------

xbias    vbn vbp vmid vgb vthr vlo vhi vdd 0                   bias

xvco     xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3
+        amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbp vdd 0         vco

* ------------------------------------------------------------------------------
* Tank loads
* ------------------------------------------------------------------------------

xspine   xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7
+        ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 vbn vdd 0             spine

* peak detector, real on xp0 and dummies elsewhere
xpeak_p0 xp0 pk_p0 rpk_p0 vbn vdd 0    peak_det
xpeak_p1 xp1 pk_p1 rpk_p1 vbn vdd 0    peak_det
xpeak_p2 xp2 pk_p2 rpk_p2 vbn vdd 0    peak_det
xpeak_p3 xp3 pk_p3 rpk_p3 vbn vdd 0    peak_det
xpeak_n0 xn0 pk_n0 rpk_n0 vbn vdd 0    peak_det
xpeak_n1 xn1 pk_n1 rpk_n1 vbn vdd 0    peak_det
xpeak_n2 xn2 pk_n2 rpk_n2 vbn vdd 0    peak_det
xpeak_n3 xn3 pk_n3 rpk_n3 vbn vdd 0    peak_det

* ------------------------------------------------------------------------------
* Taps and mode latches
* ------------------------------------------------------------------------------

xtap0    xp0 xn0 tp0 tn0 vbn vdd 0     cml_buf units=2
xtap1    xp1 xn1 tp1 tn1 vbn vdd 0     cml_buf units=2
xtap2    xp2 xn2 tp2 tn2 vbn vdd 0     cml_buf units=2
xtap3    xp3 xn3 tp3 tn3 vbn vdd 0     cml_buf units=2

xmode0   tp0 tn0 mp0 mn0 vbn vdd 0     cml_buf units=1
xmode1   tp1 tn1 mp1 mn1 vbn vdd 0     cml_buf units=1
xmode2   tp2 tn2 mp2 mn2 vbn vdd 0     cml_buf units=1
xmode3   tp3 tn3 mp3 mn3 vbn vdd 0     cml_buf units=1

* MIM for the clock and data gates that a mode buffer lacks
xcdat0p  mp0 0  sky130_fd_pr__cap_mim_m3_1 w=1    l=1
xcdat0n  mn0 0  sky130_fd_pr__cap_mim_m3_1 w=1    l=1
xcclk1p  mp1 0  sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
xcclk1n  mn1 0  sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
xcclk2p  mp2 0  sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
xcclk2n  mn2 0  sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
xcclk3p  mp3 0  sky130_fd_pr__cap_mim_m3_1 w=3.1  l=3.1
xcclk3n  mn3 0  sky130_fd_pr__cap_mim_m3_1 w=3.1  l=3.1

* flops, master open while phase 0 is low
xmaster_rot mp2 mn2 mn0 mp0 mrp mrn vbn vdd 0 cml_latch
xslave_rot  mrp mrn mp0 mn0 qrp qrn vbn vdd 0 cml_latch
xmaster_odd mp1 mn1 mn0 mp0 mop mon vbn vdd 0 cml_latch
xslave_odd  mop mon mp0 mn0 qop qon vbn vdd 0 cml_latch

* converters, the divider input on tap 0 and dummies on the others
xconv_rot   qrp qrn mode_rot vdd 0 cml2cmos
xconv_odd   qop qon mode_odd vdd 0 cml2cmos
xconv_div   tp0 tn0 div_in   vdd 0 cml2cmos
xconv_dum1  tp1 tn1 dum1     vdd 0 cml2cmos
xconv_dum2  tp2 tn2 dum2     vdd 0 cml2cmos
xconv_dum3  tp3 tn3 dum3     vdd 0 cml2cmos
cflop_rot   mode_rot 0 2f
cflop_odd   mode_odd 0 2f
cdiv        div_in   0 2f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(xp0) v(xn0) v(xp1) v(xn1) v(xp2) v(xn2) v(xp3) v(xn3) v(mp0) v(mn0) v(mode_rot) v(mode_odd)

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 100p 10n 0
tran $&tstep $&tstop $&tsave $&tstep
wrdata startup.txt v(xp0) v(xn0) v(xp1) v(xn1) v(xp2) v(xn2) v(xp3) v(xn3) v(mp0) v(mn0) v(mode_rot) v(mode_odd)
.endc

.end
