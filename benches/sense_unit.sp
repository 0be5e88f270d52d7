kotep sense unit testbench
* ==============================================================================
* sense_unit.sp        peak detector and comparators unit testbench
* ==============================================================================

* corner.inc holds the model header, the leaf netlist, the kit's cells, the
* supply and the temperature, and is written into the run folder by
* 'pump.py --unit'.
.include "corner.inc"

.option method=trap

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* Each block has its own supply source so that its current can be read.
vdd     vdd    0  {supply}
vddpd   vddpd  0  {supply}
vddamp  vddamp 0  {supply}
vddlo   vddlo  0  {supply}
vddhi   vddhi  0  {supply}

xbias   vbn bias_vbp bias_vmid bias_vgb bias_vthr bias_vlo bias_vhi vdd 0 bias

* ------------------------------------------------------------------------------
* Logic clock
* ------------------------------------------------------------------------------
* 62.5 MHz, rising edges at 4 ns + k x 16 ns
vck     ckin 0 pulse({supply} 0 4n 100p 100p 7.9n 16n)
xckbuf  ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------
* Amplitude per side: steps 0.20, 0.28, 0.32, 0.40 V of 128 ns each, then a
* ramp from 0.28 to 0.32 V at 1 mV per clock cycle for the trip point. The
* 0.26 V step before the ramp clears amp_ok through the 40 ns input filter.
vamp    amp 0 pwl(0 0 1n 0.20 128n 0.20 129n 0.28 256n 0.28 257n 0.32
+                 384n 0.32 385n 0.40 512n 0.40 513n 0.26 640n 0.26 641n 0.28 1280n 0.32 1360n 0.32)
btankp  srcp 0 v = {supply} + v(amp)*sin(2*pi*4e9*time)
btankn  srcn 0 v = {supply} - v(amp)*sin(2*pi*4e9*time)
rtankp  srcp tankp 50
rtankn  srcn tankn 50

* ------------------------------------------------------------------------------
* Amplitude detector
* ------------------------------------------------------------------------------
xpeak   tankp pk   rpk   vbn vddpd 0 peak_det
xdummy  tankn pkd  rpkd  vbn vdd   0 peak_det
xampcmp pk    rpk  clk amp_ok vddamp 0 amp_cmp
xampff  clk amp_ok 0 0 vdd vdd amp_q sky130_fd_sc_hd__dfxtp_1

* ------------------------------------------------------------------------------
* Control voltage limits
* ------------------------------------------------------------------------------
* vctl moves at 0.5 mV per clock cycle across each limit and quickly between them.
xlad1   vdd  vhi  0 sky130_fd_pr__res_high_po w=0.35 l=8.5
xlad2   vhi  vlo  0 sky130_fd_pr__res_high_po w=0.35 l=20
xlad3   vlo  0    0 sky130_fd_pr__res_high_po w=0.35 l=6.5
xclo    vlo  0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xchi    vhi  0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

vramp   ramp 0 pwl(0 0.34 640n 0.36 700n 1.34 704n 1.34 1344n 1.36 1360n 1.36)
rvctl   ramp vctl 1k
cvctl   vctl 0    2p

xlocmp  vctl vlo clk vctl_ok vddlo 0 amp_cmp
xhicmp  vctl vhi clk vctl_hi vddhi 0 shift_cmp
xloff   clk vctl_ok 0 0 vdd vdd lo_q sky130_fd_sc_hd__dfxtp_1
xhiff   clk vctl_hi 0 0 vdd vdd hi_q sky130_fd_sc_hd__dfxtp_1

* ------------------------------------------------------------------------------
* Input capacitance probe
* ------------------------------------------------------------------------------
vprobe  probe 0 dc {supply} ac 1
xprobe  probe pkc rpkc vbn vdd 0 peak_det

.tran 5p 1360n

.control
run

* amp_ok at the end of each step
meas tran ok_020 find v(amp_ok) at=115n
meas tran ok_028 find v(amp_ok) at=243n
meas tran ok_032 find v(amp_ok) at=371n
meas tran ok_040 find v(amp_ok) at=499n

* detector levels and static trip
meas tran tank_pp   pp  v(tankp) from=360n to=380n
meas tran pk_028    avg v(pk)    from=216n to=248n
meas tran rpk_028   avg v(rpk)   from=216n to=248n
meas tran pk_032    avg v(pk)    from=344n to=376n
meas tran rpk_032   avg v(rpk)   from=344n to=376n
let diff_028 = pk_028 - rpk_028
let diff_032 = pk_032 - rpk_032
let a_static = 0.28 - diff_028*0.04/(diff_032 - diff_028)
print diff_028 diff_032 a_static

* trip on the slow ramp
meas tran ok_026    find v(amp_ok) at=627n
meas tran t_amp     when v(amp_ok)=0.9 rise=1 from=640n
let t_edge = t_amp - 1.5n
meas tran a_trip    find v(amp) at=$&t_edge

* vctl limits and kick
meas tran vlo_dc    avg v(vlo) from=300n to=340n
meas tran vhi_dc    avg v(vhi) from=1000n to=1040n
meas tran t_lo      when v(vctl_ok)=0.9 rise=1
let t_edge = t_lo - 1.5n
meas tran vctl_lo   find v(ramp) at=$&t_edge
let gate_diff = v(xlocmp.ia) - v(xlocmp.ib)
meas tran gate_lo   find gate_diff at=$&t_edge
meas tran t_hi      when v(vctl_hi)=0.9 rise=1
let t_edge = t_hi - 1.5n
meas tran vctl_hi   find v(ramp) at=$&t_edge
let gate_diff = v(xhicmp.xcmp.ia) - v(xhicmp.xcmp.ib)
meas tran gate_hi   find gate_diff at=$&t_edge
meas tran vctl_kick pp  v(vctl) from=1000n to=1016n
let offset_lo = vctl_lo - vlo_dc
let offset_hi = vctl_hi - vhi_dc
print offset_lo offset_hi

* supply currents
meas tran i_peak    avg i(vddpd)  from=360n to=380n
meas tran i_amp     avg i(vddamp) from=100n to=500n
meas tran i_lo      avg i(vddlo)  from=100n to=500n

* input capacitance at rest
ac lin 1 4e9 4e9
let cin = -imag(i(vprobe))/(2*pi*4e9)
print cin
.endc

.end
