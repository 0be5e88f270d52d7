Spine testbench: oscillator, taps and clock spine into the sampler loads
* ==============================================================================
* spine.sp             oscillator, taps and clock spine testbench
* ==============================================================================

* Corner, levels and run values, written by spine.py for each run
.include "spine_run.spice"

.csparam tstep = {step}
.csparam tstop = {stop}
.csparam tsave = {save_from}

* ------------------------------------------------------------------------------
* Supplies and codes
* ------------------------------------------------------------------------------

vdd      vdd        0  {vdd}
vspine   vdd_spine  0  {vdd}
vctl     vctl       0  {vctl_run}

vband0   band0      0  {vdd*band_bit0}
vband1   band1      0  {vdd*band_bit1}
vband2   band2      0  {vdd*band_bit2}
vband3   band3      0  {vdd*band_bit3}
vamp0    amp0       0  {vdd*amp_bit0}
vamp1    amp1       0  {vdd*amp_bit1}
vamp2    amp2       0  {vdd*amp_bit2}
vamp3    amp3       0  {vdd*amp_bit3}
ven0     en0        0  {vdd}
ven1     en1        0  {vdd}
ven2     en2        0  {vdd}
ven3     en3        0  {vdd}

* ------------------------------------------------------------------------------
* Bias and oscillator
* ------------------------------------------------------------------------------

xbias    vbn vbp vmid vgb vthr vlo vhi vdd 0                   bias

xvco     xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3
+        amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbp vdd 0         vco

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------

xtap0    xp0 xn0 tp0 tn0 vbn vdd 0     cml_buf units=2
xtap1    xp1 xn1 tp1 tn1 vbn vdd 0     cml_buf units=2
xtap2    xp2 xn2 tp2 tn2 vbn vdd 0     cml_buf units=2
xtap3    xp3 xn3 tp3 tn3 vbn vdd 0     cml_buf units=2

* Every mode buffer carries the MIM that stands in for four latch clock
* gates and one data gate on mode buffer 3 of the top level, so the latches
* stay out of this deck.
xmode0   tp0 tn0 mp0 mn0 vbn vdd 0     cml_buf units=1
xmode1   tp1 tn1 mp1 mn1 vbn vdd 0     cml_buf units=1
xmode2   tp2 tn2 mp2 mn2 vbn vdd 0     cml_buf units=1
xmode3   tp3 tn3 mp3 mn3 vbn vdd 0     cml_buf units=1

xcgate0p mp0 0  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcgate0n mn0 0  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcgate1p mp1 0  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcgate1n mn1 0  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcgate2p mp2 0  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcgate2n mn2 0  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcgate3p mp3 0  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcgate3n mn3 0  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* converters, the divider's on tap 0 with its first TSPC clock gate
xconv0   tp0 tn0 cv0 vdd 0             cml2cmos
xconv1   tp1 tn1 cv1 vdd 0             cml2cmos
xconv2   tp2 tn2 cv2 vdd 0             cml2cmos
xconv3   tp3 tn3 cv3 vdd 0             cml2cmos
cdiv     cv0 0  2f

* ------------------------------------------------------------------------------
* Peak detectors
* ------------------------------------------------------------------------------

xpeak    xp0 pk rpk vbn vdd 0          peak_det
xpeakd1  xn0 pkd1 rpkd1 vbn vdd 0      peak_det
xpeakd2  xp1 pkd2 rpkd2 vbn vdd 0      peak_det
xpeakd3  xn1 pkd3 rpkd3 vbn vdd 0      peak_det
xpeakd4  xp2 pkd4 rpkd4 vbn vdd 0      peak_det
xpeakd5  xn2 pkd5 rpkd5 vbn vdd 0      peak_det
xpeakd6  xp3 pkd6 rpkd6 vbn vdd 0      peak_det
xpeakd7  xn3 pkd7 rpkd7 vbn vdd 0      peak_det

* ------------------------------------------------------------------------------
* Clock spine
* ------------------------------------------------------------------------------

xspine   xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3
+        php0 php1 php2 php3 php4 php5 php6 php7
+        phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7
+        vbn vdd_spine 0                                       spine

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------

* Kicks 45 degrees apart start the ring in the +45 degree mode, core k+1
* after core k.
ikick0   xn0 xp0  pulse(0 {kick} 100p    20p 20p 40p 1)
ikick1   xn1 xp1  pulse(0 {kick} 131.25p 20p 20p 40p 1)
ikick2   xn2 xp2  pulse(0 {kick} 162.5p  20p 20p 40p 1)
ikick3   xn3 xp3  pulse(0 {kick} 193.75p 20p 20p 40p 1)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(xp0) v(xn0) v(xp1) v(xn1) v(xp2) v(xn2) v(xp3) v(xn3)
+ v(php0) v(phn0) v(php1) v(phn1) v(php2) v(phn2) v(php3) v(phn3)
+ v(php4) v(phn4) v(php5) v(phn5) v(php6) v(phn6) v(php7) v(phn7)

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 100p 10n 0
tran $&tstep $&tstop $&tsave $&tstep
rusage everything
wrdata spine.txt v(xp0) v(xn0) v(xp1) v(xn1) v(xp2) v(xn2) v(xp3) v(xn3)
+ v(php0) v(phn0) v(php1) v(phn1) v(php2) v(phn2) v(php3) v(phn3)
+ v(php4) v(phn4) v(php5) v(phn5) v(php6) v(phn6) v(php7) v(phn7)
.endc

.end
