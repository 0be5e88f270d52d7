* ==============================================================================
* spine.spice          clock spine buffers and their lines
* ==============================================================================

.subckt spine xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7
+ ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
+ vbn vdd_spine vss

* ------------------------------------------------------------------------------
* Buffers
* ------------------------------------------------------------------------------

* In the +45 degree mode core k+1 lags core k, so phase k comes from core
* k mod 4 and phases 4 to 7 from the same cores inverted. Every tank node
* carries two spine inputs, one each way round.
xbuf0   xp0 xn0 sp0 sn0 vbn vdd_spine vss  cml_buf units=5
xbuf1   xp1 xn1 sp1 sn1 vbn vdd_spine vss  cml_buf units=5
xbuf2   xp2 xn2 sp2 sn2 vbn vdd_spine vss  cml_buf units=5
xbuf3   xp3 xn3 sp3 sn3 vbn vdd_spine vss  cml_buf units=5
xbuf4   xn0 xp0 sp4 sn4 vbn vdd_spine vss  cml_buf units=5
xbuf5   xn1 xp1 sp5 sn5 vbn vdd_spine vss  cml_buf units=5
xbuf6   xn2 xp2 sp6 sn6 vbn vdd_spine vss  cml_buf units=5
xbuf7   xn3 xp3 sp7 sn7 vbn vdd_spine vss  cml_buf units=5

* ------------------------------------------------------------------------------
* Lines
* ------------------------------------------------------------------------------

xline0p sp0 ph_p0 vss  spine_line
xline0n sn0 ph_n0 vss  spine_line
xline1p sp1 ph_p1 vss  spine_line
xline1n sn1 ph_n1 vss  spine_line
xline2p sp2 ph_p2 vss  spine_line
xline2n sn2 ph_n2 vss  spine_line
xline3p sp3 ph_p3 vss  spine_line
xline3n sn3 ph_n3 vss  spine_line
xline4p sp4 ph_p4 vss  spine_line
xline4n sn4 ph_n4 vss  spine_line
xline5p sp5 ph_p5 vss  spine_line
xline5n sn5 ph_n5 vss  spine_line
xline6p sp6 ph_p6 vss  spine_line
xline6n sn6 ph_n6 vss  spine_line
xline7p sp7 ph_p7 vss  spine_line
xline7n sn7 ph_n7 vss  spine_line

.ends spine

* ------------------------------------------------------------------------------
* Spine line
* ------------------------------------------------------------------------------

* The line and its sampler load are the specification's: 150 ohm and 200 fF in
* five sections, then 10 fF of sampler clock gate.
.subckt spine_line in out vss
r1    in  n1   30
c1    n1  vss  40f
r2    n1  n2   30
c2    n2  vss  40f
r3    n2  n3   30
c3    n3  vss  40f
r4    n3  n4   30
c4    n4  vss  40f
r5    n4  out  30
c5    out vss  40f
cload out vss  10f
.ends spine_line
