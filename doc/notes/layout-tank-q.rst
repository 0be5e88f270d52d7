.. ==============================================================================
.. layout-tank-q.rst    varactors and bank redrawn for the tank's Q
.. ==============================================================================

=====================================
Layout varactors and bank for tank Q
=====================================

1 Observation
=============

On the core as drawn at commit 27cff17 the settled resistive view added
52.4, 91.1 and 82.2 % of the coils' loss at bands 0, 8 and 15 at
ss_125C_1v71 (``signoff sim signoff/osc_core.toml tank``), against the 10 %
of ``tank_added_loss``. The settled view of that run gave the resistances
below for core 0 at the corner's metal and poly, each taken between the
named terminals with all of a device's terminals on the net joined.

====================================================== ====================
Path                                                   Resistance (Ohm)
====================================================== ====================
bank MIM bottom plate to its switch, every bit         32.4 to 34.1
varactor MIM bottom plate to its gate fingers          108 to 143
vctl from p to n half, upper sections (source, drain)  60.5 to 61.6
vctl from p to n half, lower sections (well)           89.2
vss from p to n half, lower sections                   37.3 to 42.7
====================================================== ====================

2 Cause
=======

Each bank unit's bottom plate was contacted by one via2 cut and reached its
switch in the core centre on a 0.5 um metal-2 line of about 30 um. Each
varactor section had 4 um fingers with one poly contact a finger at one end,
and its gate line met the MIM and the gate bar through single cuts. The
differential RF current of a section flows from its p half's channel or well
to its n half's through vctl or vss, and both ran on 0.5 um lanes down to
the 0.5 um buses below the core.

3 Fix
=====

The kept core is drawn as follows.

* Each bank unit's bottom plate runs on in metal 3, as tall as the unit,
  under the spine to its switch in the centre. The p strap covers the lower
  half of the switch and the n strap the upper half, with via2 along the
  whole source and drain bars, and the band lanes run on metal 2 under the
  straps. The resistor line meets the plate along the whole strip.
* Each varactor section is two stacked pfet_01v8 devices whose fingers end
  in poly plates at both ends, the middle plate shared, with a poly head
  and two to four contacts a finger end. Each plate has its own metal-1
  plate, and metal 2 and 3 meet it only at its end next to the MIM, where a
  metal-3 bar joins the MIM's bottom plate. The lower sections have fingers
  of 1.75 um (1.5 um in section 3) at L = 1 um and the upper two fingers of
  2 um at L = 0.5 um, so every section keeps its W and L.
* The vss lane is 1.05 um and the vctl lane 1.15 um of metal 3. The vctl
  lane rises to a strap of metal 1 to 3 over the banks that joins both
  halves of a core, and widens above the well into a plate beside the bias
  resistors. The varactor well has a second tap row at its top, on metal 2
  along its length, where it meets the vctl lane.

The settled view of the kept core at ss_125C_1v71 gives the paths below.

====================================================== ====================
Path                                                   Resistance (Ohm)
====================================================== ====================
bank MIM bottom plate to its switch, bit 0             4.35
bank MIM bottom plate to its switch, bit 1             2.34 to 2.97
bank MIM bottom plate to its switch, bit 2             1.47 to 1.67
bank MIM bottom plate to its switch, bit 3             0.98 to 1.03
varactor MIM bottom plate to its gate fingers, lower   14.2 to 14.5
varactor MIM bottom plate to its gate fingers, upper   19.9
vctl from p to n half, upper sections (source, drain)  3.5 to 3.9
vctl from p to n half, lower sections (well)           5.9
vss from p to n half, lower sections                   14.0 to 16.5
====================================================== ====================

The bank branch of each bit at 4 GHz and ss_125C_1v71 is given below, with
the units' nominal MIM value, the switch's on resistance from an ngspice
operating point of nfet_01v8_lvt with 1.71 V of gate drive at 125 C, and
the wiring of both halves from the settled view. The branch is the two
units in series through the switch.

==== ======== ========= ======== ======== ====== ======== ========
Bit  Unit C   Reactance Switch   Wiring   Q      Wiring   Q
     (fF)     (Ohm)     (Ohm)    (Ohm)           before   before
==== ======== ========= ======== ======== ====== ======== ========
0    27       2947      90.1     8.7      29.8   68.1     18.6
1    54       1474      45.1     5.3      29.2   66.2     13.2
2    108      737       22.5     3.1      28.7   65.3     8.4
3    216      368       11.3     2.0      27.7   65.0     4.8
==== ======== ========= ======== ======== ====== ======== ========

Each branch's Q is now set by its switch, about 33 with no wiring.

4 Attempts
==========

Every step passed ``signoff run signoff/osc_core.toml --only drc,lvs`` and
was measured with ``make extracted`` and the tank bench. The table below
gives ``tank_added_loss`` at bands 0, 8 and 15, in percent of the coils'
loss, at each corner run.

=================================================== ================== ================== ==================
Step                                                tt_27C_1v80        ss_125C_1v71       ff_n40C_1v89
=================================================== ================== ================== ==================
core before (27cff17)                               band 8: 51.7       52.4 / 91.1 / 82.2 band 8: 27.2
1 bank straps, two-ended varactors, wide lanes      not run            21.1 / 17.8 / 15.3 not run
2 tap row at the top of the varactor well           7.3 / 7.0 / 6.5    14.1 / 13.2 / 12.0 3.0 / 3.2 / 3.1
3 upper sections in four devices of 1 um fingers,   not run            12.3 / 12.1 / 11.2 not run
  per-finger heads, vctl plate and strap
kept: metal 2 and 3 at the plates' MIM end only,    6.8 / 6.7 / 6.2    13.6 / 12.9 / 11.8 2.3 / 2.8 / 2.7
  upper sections back to two devices
=================================================== ================== ================== ==================

The tt and ff figures of the core before come from the note on the tank
loss in the settled resistive view, section 1. The per-finger poly heads
alone gave 14.2 / 13.3 / 12.1 % at ss, within the spread of runs of one
layout. Step 3 lost the drift reach. The oscillator bench (``signoff sim
signoff/kotep.toml osc``) gave ``drift_reach`` of -0.203 % at ss with 1.78 %
of reach above vmid, because the extra plates and the metal along them put
10.0 and 11.9 fF from the upper sections' gates to vctl, against 7.0 and
8.7 fF on the kept core and 4.3 and 4.2 fF on the core before. The kept core gives 0.097 % there with 2.01 % of reach, and costs 1.3
points of added loss at band 0 against step 3.

The row is met at tt and ff and missed at ss after these attempts, so it
stays in ``signoff/pending``.

The tank bench gave the figures below on the kept core with the tails off
(``signoff sim signoff/osc_core.toml tank --corner CORNER``, one corner at a
time), in the form of the note on the tank loss in the settled resistive
view, section 1.

============= ==== ======== ======== ========= ========= ======== =========
Corner        Band C f      RC f     C Rp a    RC Rp a   C loss   RC adds
                   (GHz)    (GHz)    half      half      (%)      (%)
============= ==== ======== ======== ========= ========= ======== =========
tt_27C_1v80   0    4.469    4.469    494.5     465.2     8.8      6.8
tt_27C_1v80   8    4.047    4.047    394.7     372.4     12.0     6.7
tt_27C_1v80   15   3.767    3.767    339.9     322.1     12.8     6.2
ss_125C_1v71  0    4.391    4.391    483.2     429.2     7.5      13.6
ss_125C_1v71  8    3.936    3.937    363.4     326.9     15.1     12.9
ss_125C_1v71  15   3.637    3.638    303.5     276.1     17.8     11.8
ff_n40C_1v89  0    4.571    4.570    512.9     502.0     9.7      2.3
ff_n40C_1v89  8    4.180    4.179    425.3     414.8     10.8     2.8
ff_n40C_1v89  15   3.917    3.916    374.4     365.2     10.6     2.7
============= ==== ======== ======== ========= ========= ======== =========

Rp is in ohms. The start-up figures are given below with the bench's CPU
time. The tails' current is the same as on the core before, so the margin
at ss still misses.

================================== ============= ============= =============
Figure                             tt_27C_1v80   ss_125C_1v71  ff_n40C_1v89
================================== ============= ============= =============
``tank_added_loss`` (at most 10 %) 6.8 %         13.6 %        2.8 %
``tank_startup`` (at least 2.5)    3.30          1.94          5.02
start-up margin of the C view      3.93          2.59          5.47
tail current a core, C view        1.696 mA      1.362 mA      2.076 mA
tail current a core, RC view       1.548 mA      1.180 mA      1.994 mA
CPU time                           0.71 min      0.63 min      0.64 min
================================== ============= ============= =============

The oscillator bench on the kept core gave the rows below, all met. The
whole run at commit ce9e8b1 gave 4.414 GHz and 0.229 % at ss. The
capacitance that the redrawn core adds lowers the top of band 0, and the
varactor gates' extra load to vctl lowers the drift reach.

==================================== ============= =============
Row                                  ss_125C_1v71  ff_n40C_1v89
==================================== ============= =============
``tuning_low`` (at most 3.9 GHz)     3.470         3.739
``tuning_high`` (at least 4.1 GHz)   4.352         4.456
``band_overlap`` (at least 10 MHz)   121.6         119.0
``drift_reach`` (at least 0 %)       0.097         0.271
``off_switch_low`` (at least 0.3 V)  0.622         0.599
``device_stress`` (at most 1.95 V)   1.735         1.914
==================================== ============= =============

5 Where the rest of the loss is
===============================

``tools/tank_groups.py`` at ss_125C_1v71 alone, on the core of step 2
(9 runs, 4.8 CPU-minutes), gave the shares below of what the settled view
adds.

======================================= ======== ======== =========
Group at ss_125C_1v71, step 2           Band 0   Band 8   Band 15
======================================= ======== ======== =========
whole view (% of the coils' loss)       14.1     13.2     12.0
bank switch nets                        -19.7 %  1.5 %    9.0 %
varactor gates, vctl, ladder taps, vgb  9.9 %    8.7 %    7.5 %
tank nets without the links             22.4 %   33.5 %   39.4 %
coupling links                          26.9 %   20.5 %   17.2 %
vss and tails                           -20.0 %  -11.9 %  -9.0 %
sum of the groups                       19.5 %   52.2 %   64.1 %
======================================= ======== ======== =========

The groups cover a fifth of the whole at band 0, so the opposite runs were
made as well: the tank bench with one group's resistors merged and every
other resistor kept, through a wrapper around the bench's ``--group``
option that was not kept. On the same core, merging the varactor group
lowered the added loss at ss by 4.4, 2.8 and 2.1 points at bands 0, 8 and
15, the bank group by 0.2, 1.8 and 2.2, and vss with the tails by 0.1. On
the core of step 3 without its vctl plate, merging the gate nets alone
lowered it by 1.3 points at band 0 and merging vctl alone by 2.2. What is
left, about 9.5 points at band 0, is in the tank nets and the coupling
links, the paths that ``wiring_port`` (2.39 Ohm at ss) and
``wiring_link_spread`` bound, where the metal is 1.54 times its typical
sheet value at ss.

6 Runs
======

The tank bench ran at ss after every step, at tt and ff after step 2 and on
the kept core, and ``signoff sim signoff/kotep.toml osc`` ran at ss on
step 3 and on the kept core, and at ff on the kept core. The wiring bench
ran at all three corners on the kept core and gave the figures of the core
before (port 1.11, 2.39 and 0.55 Ohm, link spread 9.0, 12.2 and 12.1 %,
gate 14.3, 19.1 and 10.0 Ohm at tt, ss and ff). ``make tank-fingers`` was
not run on the new fingers, and no transient of the settled view was run.

The planted fault ``layout_varactor_one_plate`` draws every plate's poly
contacts on the lowest plate of its section, so each finger reaches a
contact only through the fingers below it. Its copy passed ``--only
drc,lvs``. ``signoff run signoff/osc_core.toml --only faults`` ran once, and
the fault raised ``tank_added_loss`` from 6.8 to 13.6 % at tt, from 13.6 to
20.6 % at ss and from 2.8 to 7.7 % at ff. Signoff does not count it as
caught while the row misses at ss without it, so it stands in
``signoff/pending`` with the row.

7 Pair source path
==================

Once the tails' reference sat on their own vss, the tank bench at
ss_125C_1v71 on commit 0bbb85d gave a ``tank_startup`` of 2.246 on the
settled resistive view, against 2.774 on the capacitance-only view, with
13.6 % of added loss. A run with only the vss and tail resistors kept gave
a margin of about 2.55 against 2.77, and a negative conductance of 6.91
against 7.62 mS. This is the third recorded attempt on the row, after the
two reference currents of the note on the tail reference on the core's own
vss, section 4.

The pair's differential current flows from the sources of one device to
those of the other through the tail net, so any resistance there
degenerates the pair. A nodal solve of net ``xcore0_tail`` in the settled
view at ss, with the current spread evenly over each device's fingers, gave
21.9 Ohm from source to source. About 2.5 Ohm of that is the fingers' own
local-interconnect terminals. The rest was in the 0.8 um metal-2 source
bars, the single via2 cut where each bar met the tail lane, and the 0.5 um
metal-3 tail lane itself, which ran 10 um from one bar to the other.

The source path is now drawn as follows. The drains, the gate rows, the
tank plates, the bank and the varactors are unchanged.

* Each source bar reaches down over its device's gate bar to 0.15 um from
  the gate row's vias, so it is 1.8 um of metal 2 under 1.65 um of metal 3,
  with via2 along the whole bar.
* A metal-3 strap 2.95 um wide joins the two bars right of the devices,
  with via2 wherever a bar crosses it. The strap stays right of the n
  device's drain vias, so that device's bar reaches it on metal 2 alone.
* The 0.5 um tail lane still carries the tail current from the enable
  switch up to the strap.

DRC and LVS are clean (``make extracted``, then ``signoff run
signoff/osc_core.toml --only drc,lvs``). The tank bench (``signoff sim
signoff/osc_core.toml tank --corner CORNER``, one run a corner) and the
same nodal solve on each run's settled view gave the figures below. The
core before was run at ss only.

================================== ============= ============= ============= =============
Figure                             ss, before    tt_27C_1v80   ss_125C_1v71  ff_n40C_1v89
================================== ============= ============= ============= =============
source-to-source resistance (Ohm)  21.9          1.91          3.91          1.08
``tank_startup`` (at least 2.5)    2.246         3.84          2.42          5.49
start-up margin of the C view      2.77          4.14          2.77          5.70
negative conductance, RC view (mS) 6.87          10.33         7.43          13.27
``tank_added_loss`` (at most 10 %) 13.6 %        6.8 %         13.5 %        2.7 %
band 0, C view (GHz)               4.392         4.462         4.384         4.564
tail current, RC view (mA)         1.516         1.874         1.516         2.291
CPU time of the tank bench         0.79 min      0.96 min      0.75 min      0.90 min
================================== ============= ============= ============= =============

About 1.4 Ohm of wiring is left beside the fingers' terminals at ss. The
wider bars and the strap under the n tank's metal-4 rows add capacitance,
and band 0 fell by 8 MHz at ss. The oscillator bench (``signoff sim
signoff/kotep.toml osc --corner ss_125C_1v71``) gave the rows below on the
core before and after, all met. The 4 GHz point moved from band 5 to
band 4, and the drift reach fell from 0.043 to 0.027 %.

==================================== ============= =============
Row at ss_125C_1v71                  before        after
==================================== ============= =============
``tuning_low`` (at most 3.9 GHz)     3.474         3.471
``tuning_high`` (at least 4.1 GHz)   4.344         4.337
``band_overlap`` (at least 10 MHz)   120.9         120.6
``drift_reach`` (at least 0 %)       0.043         0.027
``off_switch_low`` (at least 0.3 V)  0.592         0.591
``device_stress`` (at most 1.95 V)   1.737         1.737
==================================== ============= =============

The row is met at tt and ff and still misses at ss by 0.08. The rest of
the gap between the two views is the loss that section 5 places in the
tank nets and coupling links, so the row stays in ``signoff/pending``.
The tank bench on the core before was not run at tt and ff, the oscillator
bench was not run at tt and ff, and the wiring bench, ``tools/tank_groups.py``
and the planted faults were not run on the new core.

8 Both views compared
=====================

``make rc-compare`` (``tools/rc_compare.py``) ran once on the kept core of
commit 2e644d1, with the tails' own reference and the pair's source strap,
at tt_27C_1v80 and ss_125C_1v71. It runs the core with its coils, taps,
spine, detectors and bias at band 8 and vmid for 9 codes, once from the
capacitance-only extraction that every bench uses and once from the tank
bench's settled resistive view at the corner's metal and poly, each code a
run of its own (36 runs, 83 CPU-minutes, 13 minutes of wall time). The trip
is the detector's from the blocks bench, and the trim ends two codes above
the last code under it. The table below gives the swing a side and the
four phase steps of the resistive view.

==== ============ ============ ============ ============ ==========================
Code C-only f     C-only swing RC f         RC swing     RC steps (deg)
==== ============ ============ ============ ============ ==========================
15   3.9355 GHz   490.0 mV     3.9327 GHz   466.1 mV     44.83 44.68 45.26 45.21
14   3.9403 GHz   465.7 mV     3.9366 GHz   442.2 mV     44.99 44.81 45.07 45.12
13   3.9444 GHz   440.3 mV     3.9398 GHz   418.3 mV     44.87 44.90 45.21 45.02
12   3.9476 GHz   413.8 mV     3.9418 GHz   391.9 mV     44.87 44.85 45.21 45.06
11   3.9492 GHz   386.1 mV     3.9421 GHz   361.8 mV     44.92 44.85 45.17 45.05
10   3.9491 GHz   356.9 mV     3.9410 GHz   334.3 mV     44.80 44.92 45.30 44.97
9    3.9475 GHz   326.6 mV     3.9388 GHz   305.4 mV     44.79 44.91 45.29 44.99
8    3.9446 GHz   296.1 mV     3.9355 GHz   275.7 mV     44.92 44.93 45.16 44.97
7    3.9408 GHz   265.0 mV     3.9314 GHz   245.5 mV     44.83 44.94 45.26 44.95
==== ============ ============ ============ ============ ==========================

At tt_27C_1v80 (trip 294 mV) the capacitance-only view rejects code 7 and
its trim ends at code 9, and the resistive view rejects code 8 and its trim
ends at code 10.

==== ============ ============ ============ ============ ==========================
Code C-only f     C-only swing RC f         RC swing     RC steps (deg)
==== ============ ============ ============ ============ ==========================
15   3.8360 GHz   372.6 mV     3.8242 GHz   330.5 mV     44.79 44.87 45.34 45.03
14   3.8361 GHz   350.5 mV     3.8229 GHz   309.8 mV     44.79 44.90 45.35 44.99
13   3.8354 GHz   327.8 mV     3.8216 GHz   289.0 mV     44.77 44.85 45.40 45.01
12   3.8340 GHz   304.7 mV     3.8199 GHz   267.6 mV     44.79 44.92 45.36 44.96
11   3.8320 GHz   281.1 mV     3.8172 GHz   243.1 mV     44.85 44.94 45.28 44.96
10   3.8296 GHz   257.2 mV     3.8147 GHz   221.7 mV     44.80 44.84 45.34 45.04
9    3.8266 GHz   233.0 mV     3.8117 GHz   199.9 mV     44.78 44.85 45.37 45.03
8    3.8232 GHz   208.4 mV     3.8082 GHz   177.2 mV     44.78 44.89 45.36 45.01
7    3.8191 GHz   183.5 mV     3.8039 GHz   153.0 mV     44.72 44.75 45.44 45.14
==== ============ ============ ============ ============ ==========================

At ss_125C_1v71 (trip 265 mV) the capacitance-only view rejects code 10
and its trim ends at code 12, and the resistive view rejects code 11 and
its trim ends at code 13. The trim therefore ends with two codes of margin
in both views at both corners, one code higher on the resistive view. The
resistive view's steps stay within 44.72 to 45.44 degrees at ss, inside
45 +/- 4 degrees, and its frequency is within 0.4 % of the
capacitance-only view's. On the core before the redraw, Magic's full
resistive extraction swung 249 mV at tt and 108 mV at ss at code 15 (Layout
tank wiring resistance, section 6).

The tank bench's ``tank_swing_13`` scales a capacitance-only transient at
code 13 by the views' parallel resistance and tail current. On the same
core it gave 293.8 mV at ss and 415.3 mV at tt for the resistive view,
against 289.0 and 418.3 mV from these transients, so the scaling is
4.8 mV high at ss and 3.0 mV low at tt, inside the row's 8 mV allowance.

9 Planted fault
===============

The varactor fault of section 6 is aimed at ``tank_added_loss``, which
misses at ss without it, so signoff cannot count it. A second fault,
``layout_reference_at_edge``, is aimed at ``tank_tail_match``, which
passes at every corner with most of its 5 % to spare. It takes each half
of a core's tail reference off its tail row's source bar and ties its
source to the substrate tap's vss strip along the block's lower edge on a
metal-2 line of its own, so the reference no longer sees the drop of the
tails' source bars. Its copy passed ``--only drc,lvs``, and the tank bench
on the copy gave the figures below.

================================ ============= =============
Figure                           tt_27C_1v80   ss_125C_1v71
================================ ============= =============
``tank_tail_match`` (within 5 %) -8.81 %       -13.02 %
``tank_swing_13`` (at least 8)   85.2 mV       -8.2 mV
``tank_startup``                 3.66          2.24
================================ ============= =============

10 Runs on the kept core
========================

On the kept core of commit 2e644d1 the tank bench ran at every corner
(section 7), the wiring bench ran at every corner (port 1.11, 2.39 and
0.55 Ohm, link spread 9.03, 12.24 and 12.17 %, gate 14.31, 19.06 and
9.98 Ohm at tt, ss and ff, the same as before the redraw), the oscillator
bench ran at ss (section 7), and ``make rc-compare`` ran at tt and ss
(section 8). The oscillator bench at tt and ff, ``make tank-groups`` and
``make tank-fingers`` were not run on it.
