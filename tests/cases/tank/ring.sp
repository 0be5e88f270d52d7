* ring.sp  eight parallel RLC ports in a coupled ring, +45 degree drive
* Each port has 400 Ohm, 1.7 nH and 0.9 pF to ground, and 0.1 pF couples
* xp0 to xp1 to xp2 to xp3 to xn0 to xn1 to xn2 to xn3 and back to xp0 with
* a sign change, as the core's ring does. The +45 degree mode loads each port
* with 2 x 0.1 pF x (1 - cos 45), so it resonates at 3.943 GHz. With
* tails on, a conductance of -7.5 mS at every port gives a margin of 3.

.param gon = 0
.subckt port a
r a 0 400
l a 0 1.7n
c a 0 0.9p
g a 0 a 0 {-gon}
.ends port

xa xp0 port
xb xp1 port
xc xp2 port
xd xp3 port
xe xn0 port
xf xn1 port
xg xn2 port
xh xn3 port
cc01 xp0 xp1 0.1p
cc12 xp1 xp2 0.1p
cc23 xp2 xp3 0.1p
cc30 xn0 xn1 0.1p
cc45 xn1 xn2 0.1p
cc56 xn2 xn3 0.1p
cc3n xp3 xn0 0.1p
cc7p xn3 xp0 0.1p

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
foreach on 0 7.5m
  alterparam gon = $on
  reset
  ac lin 101 3.5e9 4.5e9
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
  wrdata ring_$on vr0 vi0 vr1 vi1 vr2 vi2 vr3 vi3 vr4 vi4 vr5 vi5 vr6 vi6 vr7 vi7
  destroy all
end
.endc
.end
