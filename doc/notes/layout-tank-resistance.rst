.. ==============================================================================
.. layout-tank-resistance.rst    wiring resistance of the drawn tank
.. ==============================================================================

=====================================
Layout tank wiring resistance
=====================================

1 Observation
=============

Every deck simulates a capacitance-only extraction of the drawn core, so the
resistance of its wiring never reached a bench. A resistive extraction of the
first drawn core gave 7.7 to 14.9 Ohm from each coil port to its link MIM and
about 25 Ohm in each pair drain strip, against 4.27 Ohm of coil loss a half at
4 GHz. The anti-phase return links ran 323 and 396 um of metal 5 against 120
to 128 um for the in-phase links (21.7 and 23.0 Ohm against 17.7 and 18.5 Ohm
port to port), which gave core-to-core steps of 43.4, 46.4, 46.2 and 44.0
degrees. The pair's 5 um gate fingers were contacted at one end. With that
resistance the swing fell from 428 to 237 mV a side at tt, under the 294 mV
amplitude trip.

2 Cause
=======

The tank ran on a 1.2 um metal-4 spine about 110 um long from the coil port
to the top bank unit, the pair drains reached it on 1 um metal-2 bars, and
the link risers were 1.2 um metal 4 across the whole channel. A link's series
resistance is tank loss as well as a phase error, because each link carries
the difference of two tank voltages 45 degrees apart.

3 Redrawn
=========

The changes to the layout script are listed below.

* Each half has a metal-5 plate 14.8 um wide over its MIM column from the
  coil port to the top of the core, and a metal-4 spine 3.6 um wide beside
  the column, joined by via4 arrays. The plates continue over the pair, so
  the metal-4 stubs to the MIM top plates are the only narrow part. Via4
  arrays on the MIM top plates were tried and refused by Magic as MIM
  contacts, so the stubs were made as tall as each unit instead.
* The pair devices are stacked, each with 16 fingers of 2.5 um and a gate
  contact row at both ends. Each drain strip rises through metal 2 to a
  metal-3 and metal-4 bar the size of the device, and each gate row has its
  own metal-1 to metal-4 bar. Every bar runs out on metal 4 towards its own
  tank and meets that tank's metal-5 plate through via4.
* The cores sit in the order 0, 3, 1, 2, which brings the longest link from
  three core pitches to two. Each coupling MIM is placed so that the track
  run between its two cores is the same for all eight links. Tracks are 4 um
  of metal 5, risers 3 um of metal 3 and metal 4 in parallel.
* The bank resistors end on four new buses, bandb0 to bandb3, with port
  labels like the band buses.

4 Results
=========

The wiring bench (Magic's resistive extraction solved at DC) gave the figures
below for the redrawn core.

================================ ============ ==============
Figure                           tt_27C_1v80  ss_125C_1v71
================================ ============ ==============
port to farthest pair terminal   5.94 Ohm     14.30 Ohm
port to farthest MIM plate       4.16 Ohm     6.81 Ohm
link, port to port               6.45 Ohm     10.58 to 10.61 Ohm
link spread                      0.34 %       0.31 %
effective pair gate resistance   14.3 Ohm     19.1 Ohm
================================ ============ ==============

The links now match within 0.4 %, the anti-phase return included, and the
gate figure meets its 30 Ohm bound. The port figure still misses its 0.40 Ohm
bound by more than a factor of ten. Its farthest MIM is a coupling MIM, which
sits half a link away from the port in the row floorplan, and its farthest
pair terminal is reached through one finger's own strip.

The tank capacitance grew with the wider plates, tracks and risers. The
table below gives the sum of every capacitor on each tank node in the
extracted netlist.

========== ========= =========
Node       Before    After
========== ========= =========
xp0        210.6 fF  404.6 fF
xn0        212.7 fF  413.5 fF
xp1        210.6 fF  405.5 fF
xn1        212.7 fF  413.5 fF
xp2        210.7 fF  405.3 fF
xn2        212.7 fF  412.4 fF
xp3        210.7 fF  395.1 fF
xn3        212.8 fF  403.5 fF
========== ========= =========

About 100 fF of the rise is in the channel and about 95 fF in the core.
With the tracks and risers back at their old widths the nodes carried about
303 fF, and without the metal-3 risers about 376 fF. The loads of cores 0
to 2 agree within 1 fF, while core 3, now second in the row, carries about
10 fF less.

The core bench at tt_27C_1v80 gave bands of 3.308 to 3.994 GHz against
3.597 to 4.421 GHz before, so tuning_cover misses by 106 MHz. The coil model
must be re-centred for this load, or the channel redrawn for less.

5 Runs
======

``signoff run signoff/osc_core.toml --only drc,lvs,pex`` passed (both DRC
decks and LVS). ``make extracted`` ran. The wiring bench ran at tt_27C_1v80
and ss_125C_1v71, and the core bench at tt_27C_1v80 only. The planted fault's
patch applies and its layout builds, but its LVS failure was not rerun. The
core bench was not run at the other corners, and the comparison of the
capacitance-only and resistive core was not run.

6 Attempt 2, two rows
=====================

The cores sit in two rows. Cores 0 and 1 form the bottom row, and cores 3
and 2 sit above them, mirrored about the horizontal axis, so every core
keeps its device orientation, the coil ports stay on the outer edges and the
tops of all four cores face one channel. The channel holds six rows of
coupling MIMs, with the links 0 to 1 in the lowest two, the links 2 to 3 in
the highest two and the vertical links 1 to 2 and 3 to 0 between them.
Tracks are metal 5 and risers metal 4, and both are necked to 1.6 um where a
riser passes a track of another net. Each horizontal link has its MIM in the
centre gap of one core, so that no riser crosses the other node of its own
core. The anti-phase return crosses over itself (xn3 over xn0, 1 to 1.4 fF).
In the capacitance-only view each femtofarad there moved two of the steps by
about 0.5 degrees, so a crossing of xp2 over xn1 between the in-phase MIMs
gives the vertical link 1 to 2 a matching cross coupling.

The core cell changed as listed below.

* The metal-4 spine is 2.4 um wide and ends 1.45 um short of the band lanes,
  which had coupled about 5 fF to xn and none to xp.
* The pair plates stop 3 um short of the devices, each drain bar is metal 3
  only over its device and meets a metal-4 and metal-5 block beside it, the
  gate rows' metal 2 to 4 sit 0.5 um further out, and pair_n sits 3.5 um
  higher. This took the xp-to-xn coupling of a core from 15 to 5.5 fF, of
  which about 2.7 fF a device is in the fingers and their contact rows.
* The tail lane moved 1.6 um to the right to make room for the drain block.

The upper cores reach their buses through a mirrored copy above them, joined
to the lower copy by metal-3 lanes down the left side of the block. The vss
bus is 6 um of metal 2 on metal 1 and has a 6 um metal-4 strap of its own
there, because the first resistive run, with vss on a 0.5 um lane, starved
the upper cores (425, 397, 256 and 292 mV of differential swing for cores
0 to 3).

The channel is lighter than the one-row channel, so every node carries a
local-interconnect ballast plate over the substrate, sized so that all eight
nodes carry the same load near the 211 fF that the bands were centred on.

The table below gives the capacitance-only figures at tt_27C_1v80, band 8,
code 15.

============================ ================= ====================
Figure                       Original          Two rows
============================ ================= ====================
tank node capacitance        211 fF            214.4 to 214.5 fF
xp-to-xn coupling of a core  4.3 fF            5.5 to 5.7 fF
frequency                    3.935 GHz         3.963 GHz
swing                        444 mV            450 mV
phase steps                  44.9 to 45.1 deg  44.95 to 45.07 deg
============================ ================= ====================

The wiring bench gave the figures below.

================================ ================== ==================
Figure                           tt_27C_1v80        ss_125C_1v71
================================ ================== ==================
port to farthest pair terminal   1.11 Ohm           2.39 Ohm
port to farthest MIM plate       0.26 Ohm           0.45 Ohm
link, port to port               1.89 to 2.06 Ohm   3.09 to 3.46 Ohm
link spread                      9.0 %              12.2 %
effective pair gate resistance   14.3 Ohm           19.1 Ohm
================================ ================== ==================

The links are a third of attempt 1's, but they are equal only within
12 % at ss against the 5 % bound, and the port figure still misses its
0.40 Ohm bound. The farthest terminal is the pair drain, reached through the
via stacks of its 2.5 um strips and the metal-3 bar, which stays narrow to
keep the coupling to the gate rows down.

The comparison of the two views at tt_27C_1v80, band 8, code 15, gave the
figures below.

=========================== ==================== ====================
Figure                      Capacitance only     Full resistive
=========================== ==================== ====================
frequency                   3.963 GHz            3.955 GHz
swing                       450 mV               244 mV
phase steps                 44.95 to 45.07 deg   42.5 to 47.6 deg
=========================== ==================== ====================

The resistive view's differential swings were 483, 466, 444 and 464 mV for
cores 0 to 3, so the four cores now run alike, but the swing is still about
half of the capacitance-only one and the steps are 42.47, 46.94, 47.60 and
43.05 degrees. The first drawn core gave 134.6 mV in the same comparison.

``signoff run signoff/osc_core.toml --only drc,lvs,pex`` passed. The planted
fault's patch applies, its layout builds and its LVS fails. The wiring bench
ran at tt_27C_1v80 and ss_125C_1v71, and the comparison of the two views at
tt_27C_1v80 for code 15 only. The core bench and the comparison at the slow
corner were not run.
