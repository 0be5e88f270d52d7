PFD, charge pump and filter unit testbench
* ==============================================================================
* pump_unit.sp         PFD and pump unit testbench
* ==============================================================================

* corner.inc holds the model header, the leaf netlist, the kit's cells, the
* supply and the temperature, and is written into the run folder by
* 'pump.py --unit'.
.include "corner.inc"

.param period = 8n
.param start  = 24n

* ------------------------------------------------------------------------------
* Supply, bias and preset
* ------------------------------------------------------------------------------

vdd    vdd   0     {supply}
xbias  vbn   vbp   vmid  vgb   vthr  vlo   vhi   vdd   0     bias
* filters are held at vmid for the first 16 ns
vpre   preset 0    pwl(0 {supply} 16n {supply} 16.1n 0)

* ------------------------------------------------------------------------------
* One channel per phase offset
* ------------------------------------------------------------------------------

* Each channel has its own clocks, buffered by kit cells for real edges, and
* its own pump and filter. An ammeter in series with the filter gives the
* charge. The offset is fb minus ref, so a positive offset means ref leads.

.subckt channel vbn vmid preset vdd offset=0
vr     rs    0     pulse(0 {supply} {start}          100p 100p {period/2-100p} {period})
vf     fs    0     pulse(0 {supply} {start+offset}   100p 100p {period/2-100p} {period})
xbr    rs    0     0     vdd   vdd   ref   sky130_fd_sc_hd__buf_2
xbf    fs    0     0     vdd   vdd   fb    sky130_fd_sc_hd__buf_2
xpfd   ref   fb    up    upb   dn    dnb   vdd   0     pfd
xcp    up    upb   dn    dnb   vdd   out   vbn   vdd   0     cpump
vam    out   vctl  0
xlpf   vctl  vint  preset vmid 0 lpf
* oscillator control load until the oscillator is measured
xcvco  vctl  0                 sky130_fd_pr__cap_mim_m3_1   w=22.2 l=22.2
.ends channel

xlead  vbn   vmid  preset vdd  channel offset=200p
xnear  vbn   vmid  preset vdd  channel offset=20p
xzero  vbn   vmid  preset vdd  channel offset=0
xlagn  vbn   vmid  preset vdd  channel offset=-20p
xlag   vbn   vmid  preset vdd  channel offset=-200p

* ------------------------------------------------------------------------------
* Window pumps at 1.71 V
* ------------------------------------------------------------------------------

* One pump is held in up and one in down, both with the output on vwin.
vddw   vddw  0     1.71
xbiasw vbnw  vbpw  vmidw vgbw  vthrw vlow  vhiw  vddw  0     bias
xcpu   vddw  0     0     vddw  vddw  outu  vbnw  vddw  0     cpump
xcpd   0     vddw  vddw  0     vddw  outd  vbnw  vddw  0     cpump
vamu   outu  win   0
vamd   outd  win   0
vwin   win   0     0.85

* ------------------------------------------------------------------------------
* Run and checks
* ------------------------------------------------------------------------------

.option method=trap
.control

* up and down currents over the control window at 1.71 V
dc vwin 0.3 1.4 0.1
let i_up_win = i(vamu)*1e6
let i_dn_win = -i(vamd)*1e6
let mismatch_pct = 200*(i_up_win - i_dn_win)/(i_up_win + i_dn_win)
print v(win) i_up_win i_dn_win mismatch_pct
let up_min_ua = vecmin(i_up_win)
let up_max_ua = vecmax(i_up_win)
let dn_min_ua = vecmin(i_dn_win)
let dn_max_ua = vecmax(i_dn_win)
let worst_mismatch_pct = vecmax(abs(mismatch_pct))
print up_min_ua up_max_ua dn_min_ua dn_max_ua worst_mismatch_pct

* vectors stay in their own plot, so the count is carried as a variable
let window_fails = 0
if up_min_ua lt 153 or dn_min_ua lt 153
  let window_fails = window_fails + 1
end
if up_max_ua gt 187 or dn_max_ua gt 187
  let window_fails = window_fails + 1
end
set window_fails = "$&window_fails"

* phase offsets at 1.80 V
tran 5p 120n 0 5p

* charge per cycle over cycles 4 to 12 after the first reference edge
let t0 = 24n + 4*8n
let t1 = 24n + 12*8n
meas tran qlead integ i(v.xlead.vam) from=$&t0 to=$&t1
meas tran qnear integ i(v.xnear.vam) from=$&t0 to=$&t1
meas tran qzero integ i(v.xzero.vam) from=$&t0 to=$&t1
meas tran qlagn integ i(v.xlagn.vam) from=$&t0 to=$&t1
meas tran qlag  integ i(v.xlag.vam)  from=$&t0 to=$&t1

* reset pulse and driver skew at zero offset
meas tran up_width trig v(xzero.up) val=0.9 rise=5 targ v(xzero.up) val=0.9 fall=5
meas tran dn_width trig v(xzero.dn) val=0.9 rise=5 targ v(xzero.dn) val=0.9 fall=5
meas tran up_on    trig v(xzero.upb) val=0.9 fall=5 targ v(xzero.up) val=0.9 rise=5
meas tran up_off   trig v(xzero.upb) val=0.9 rise=5 targ v(xzero.up) val=0.9 fall=5
meas tran dn_on    trig v(xzero.dnb) val=0.9 fall=5 targ v(xzero.dn) val=0.9 rise=5
meas tran dn_off   trig v(xzero.dnb) val=0.9 rise=5 targ v(xzero.dn) val=0.9 fall=5
meas tran vctl_end find v(xzero.vctl) at=$&t1

let cycles    = 8
let q_lead_fc = qlead/cycles*1e15
let q_near_fc = qnear/cycles*1e15
let q_zero_fc = qzero/cycles*1e15
let q_lagn_fc = qlagn/cycles*1e15
let q_lag_fc  = qlag/cycles*1e15
let i_up_ua   = (qlead-qzero)/cycles/200p*1e6
let i_dn_ua   = (qzero-qlag)/cycles/200p*1e6
let g_up_ua   = (qnear-qzero)/cycles/20p*1e6
let g_dn_ua   = (qzero-qlagn)/cycles/20p*1e6
print q_lead_fc q_near_fc q_zero_fc q_lagn_fc q_lag_fc
print i_up_ua i_dn_ua g_up_ua g_dn_ua
print up_width dn_width up_on up_off dn_on dn_off vctl_end

* pass when the charge sign follows the offset, both currents are within
* 10 % of 170 uA here and over the window, and the gain at 20 ps offsets
* is at least 75 % of it
let fails = $window_fails
if q_lead_fc le 0
  let fails = fails + 1
end
if q_lag_fc ge 0
  let fails = fails + 1
end
if abs(i_up_ua - 170) gt 17
  let fails = fails + 1
end
if abs(i_dn_ua - 170) gt 17
  let fails = fails + 1
end
if g_up_ua lt 127.5
  let fails = fails + 1
end
if g_dn_ua lt 127.5
  let fails = fails + 1
end
print fails
.endc

.end
