* ==============================================================================
* small_pll.spice      cut-down top level for the blocks bench tests
* ==============================================================================

.subckt osc_core xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3
+ amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbn vss
.ends osc_core
.subckt osc_coil endp endn tap vss
.ends osc_coil
.subckt cml_buf inp inn outp outn vbn vdd vss units=2
.ends cml_buf
.subckt cml2cmos inp inn out vdd vss
.ends cml2cmos
.subckt tspc_div2 clk q qb vdd vss
.ends tspc_div2
.subckt div8 clk q vdd vss
.ends div8
.subckt pfd ref fb up upb dn dnb vdd vss
.ends pfd
.subckt cpump up upb dn dnb en out vbn vdd vss
.ends cpump
.subckt lpf vctl zero preset vmid vss r=25k c1=11p c2=0.55p
.ends lpf
.subckt bias vbn vbp vmid vgb vthr vlo vhi vdd vss
.ends bias
.subckt amp_cmp inp inn clk out vdd vss
.ends amp_cmp
.subckt peak_det in pk rpk vbn vdd vss
.ends peak_det

.subckt vco xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3
+ amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbn vdd vss
xcore xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3
+ amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbn vss osc_core
xcoil0 xp0 xn0 vdd vss osc_coil
xcoil1 xp1 xn1 vdd vss osc_coil
.ends vco

.subckt pll ref_in clk_logic band0 band1 band2 band3 amp0 amp1 amp2 amp3
+ en0 en1 en2 en3 cp_en vctl_preset vctl vdd vss
xbias     vbn vbp vmid vgb vthr vlo vhi vdd vss     bias
xrefbuf   ref_in vss vss vdd vdd ref      sky130_fd_sc_hd__clkbuf_2
xvco      xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3
+         amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbn vdd vss      vco
xtap0     xp0 xn0 tp0 tn0 vbn vdd vss   cml_buf units=2    $ tap of core 0
xpeak     xp0 pk rpk vbn vdd vss        peak_det
xlocmp    vlo vint clk_logic vctl_lo vdd vss   amp_cmp
xhicmp    vint vhi clk_logic vctl_hi vdd vss   amp_cmp
xconv     tp0 tn0 c4g vdd vss                  cml2cmos
xdiv2a    c4g c2g c2gb vdd vss                 tspc_div2
xdiv2b    c2g c1g c1gb vdd vss                 tspc_div2
xdiv8     c1g fb vdd vss   div8
xpfd      ref fb up upb dn dnb vdd vss         pfd
xpump     up upb dn dnb cp_en vctl vbn vdd vss cpump
xfilter   vctl vint vctl_preset vmid vss  lpf r=16k c1=24p c2=0.1p
.ends pll
