Tank testbench: drawn core with its coils in the +45 degree mode
* ==============================================================================
* tank.sp              +45 degree mode admittance of the drawn core
* ==============================================================================

* Corner, view and sweeps, written by tank.py into each run's folder: the
* model header, the core's view, the levels above it, vdd, vmid, the coil's
* series resistance and each analysis's sweep.
.include "tank_setup.inc"
.option method=trap

* ------------------------------------------------------------------------------
* Supply, bias block and controls
* ------------------------------------------------------------------------------

vdd     vdd    0  {vdd}
vctl    vctl   0  {vmid}
xbias   vbn vbp vmid_bias vgb vthr vlo vhi vdd 0 bias

vband0  band0  0  0
vband1  band1  0  0
vband2  band2  0  0
vband3  band3  0  0
vamp0   amp0   0  {vdd}
vamp1   amp1   0  {vdd}
vamp2   amp2   0  {vdd}
vamp3   amp3   0  {vdd}
ven0    en0    0  0
ven1    en1    0  0
ven2    en2    0  0
ven3    en3    0  0

xvco xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3
+ amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbp vdd 0 vco

* ------------------------------------------------------------------------------
* +45 degree drive, 1 mA a port
* ------------------------------------------------------------------------------

ip0 0 xp0 dc 0 ac 1m 0
ip1 0 xp1 dc 0 ac 1m 45
ip2 0 xp2 dc 0 ac 1m 90
ip3 0 xp3 dc 0 ac 1m 135
in0 0 xn0 dc 0 ac 1m 180
in1 0 xn1 dc 0 ac 1m 225
in2 0 xn2 dc 0 ac 1m 270
in3 0 xn3 dc 0 ac 1m 315

.control
set wr_singlescale
set wr_vecnames

* tails on at the start code, band 8
alter vband3 dc = $&vdd_level
alter ven0 dc = $&vdd_level
alter ven1 dc = $&vdd_level
alter ven2 dc = $&vdd_level
alter ven3 dc = $&vdd_level
echo start tails on
op
let tail0 = (2 * v(vdd) - v(xvco.xcoil0.midp) - v(xvco.xcoil0.midn)) / $&rcoil_value
let tail1 = (2 * v(vdd) - v(xvco.xcoil1.midp) - v(xvco.xcoil1.midn)) / $&rcoil_value
let tail2 = (2 * v(vdd) - v(xvco.xcoil2.midp) - v(xvco.xcoil2.midn)) / $&rcoil_value
let tail3 = (2 * v(vdd) - v(xvco.xcoil3.midp) - v(xvco.xcoil3.midn)) / $&rcoil_value
print tail0 tail1 tail2 tail3
destroy all
ac lin $&points_on $&fon_start $&fon_stop
let vr0 = real(v(xp0))
let vi0 = imag(v(xp0))
let vr1 = real(v(xp1))
let vi1 = imag(v(xp1))
let vr2 = real(v(xp2))
let vi2 = imag(v(xp2))
let vr3 = real(v(xp3))
let vi3 = imag(v(xp3))
let vr4 = real(v(xn0))
let vi4 = imag(v(xn0))
let vr5 = real(v(xn1))
let vi5 = imag(v(xn1))
let vr6 = real(v(xn2))
let vi6 = imag(v(xn2))
let vr7 = real(v(xn3))
let vi7 = imag(v(xn3))
wrdata tank_on_8.txt vr0 vi0 vr1 vi1 vr2 vi2 vr3 vi3 vr4 vi4 vr5 vi5 vr6 vi6 vr7 vi7
destroy all
echo end tails on

* tails off at bands 8, 0 and 15
alter ven0 dc = 0
alter ven1 dc = 0
alter ven2 dc = 0
alter ven3 dc = 0
foreach band 8 0 15
  if $band = 8
    let start = fb8_start
    let stop = fb8_stop
  end
  if $band = 0
    alter vband3 dc = 0
    let start = fb0_start
    let stop = fb0_stop
  end
  if $band = 15
    alter vband0 dc = $&vdd_level
    alter vband1 dc = $&vdd_level
    alter vband2 dc = $&vdd_level
    alter vband3 dc = $&vdd_level
    let start = fb15_start
    let stop = fb15_stop
  end
  echo start tails off band $band
  ac lin $&points_off $&start $&stop
  let vr0 = real(v(xp0))
  let vi0 = imag(v(xp0))
  let vr1 = real(v(xp1))
  let vi1 = imag(v(xp1))
  let vr2 = real(v(xp2))
  let vi2 = imag(v(xp2))
  let vr3 = real(v(xp3))
  let vi3 = imag(v(xp3))
  let vr4 = real(v(xn0))
  let vi4 = imag(v(xn0))
  let vr5 = real(v(xn1))
  let vi5 = imag(v(xn1))
  let vr6 = real(v(xn2))
  let vi6 = imag(v(xn2))
  let vr7 = real(v(xn3))
  let vi7 = imag(v(xn3))
  wrdata tank_off_$band vr0 vi0 vr1 vi1 vr2 vi2 vr3 vi3 vr4 vi4 vr5 vi5 vr6 vi6 vr7 vi7
  destroy all
  echo end tails off band $band
end
.endc

.end
