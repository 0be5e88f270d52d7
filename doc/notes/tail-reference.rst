.. ==============================================================================
.. tail-reference.rst   tail reference on the core's own vss
.. ==============================================================================

====================================
Tail reference on the core's own vss
====================================

1 Observation
=============

The tank bench gave each core less DC tail current in the settled resistive
view than in the capacitance-only view, at band 8 and the start code. The
table below gives the figures of the core before this change (Tank loss in
the settled resistive view, section 1).

============= ============= ============= ========== ==============
Corner        C view (mA)   RC view (mA)  Difference Start-up margin
                                          (%)        RC / C
============= ============= ============= ========== ==============
tt_27C_1v80   1.696         1.548         -8.7       2.46 / 3.99
ss_125C_1v71  1.362         1.180         -13.4      1.27 / 2.63
ff_n40C_1v89  2.076         1.994         -3.9       4.21 / 5.54
============= ============= ============= ========== ==============

2 Cause
=======

Every tail device took its gate from vbn, the bias block's diode, whose
source sits on ground. The tails' sources sit on the core's own vss bars
and lane, which rise under the tails' current of up to 2 mA a core. The
tails' gate-source voltage fell by that drop, and with about 0.1 V of
overdrive a few millivolts cost a tenth of the current. The slow corner
lost most, since its metal is 1.54 times the typical sheet value.

3 Fix
=====

The bias now reaches each core as a current, and each core mirrors it from
a reference of its own whose source lies on the tails' own source bars.

================================ ============================== =============================================
Part                             Device                         Placement
================================ ============================== =============================================
reference source, one a core     pfet_01v8, 4 x 9 / 1 um        oscillator level, gate on the bias block's vbp
core reference                   nfet_01v8, 2 x (2 x 4 / 1 um)  beside the tail rows, end of rows 1 and 2
================================ ============================== =============================================

The reference source mirrors the vbp diode (4 x 8 / 1 um at 100 uA), so
each core's reference takes 112.5 uA, and the reference has the 4 um
fingers and the current density of the bias block's vbn diode. The core's
vbn no longer reaches the bias block. Each core has its own current port
(``ibn0`` to ``ibn3``) in place of the shared vbn port, whose bus is
removed, and the port's metal-3 lane runs from the block's edge to the
reference's drains and gates. The two reference halves share the source
and gate bars of tail rows 1 and 2, because the drop differs from row to
row. DRC and LVS of the drawn core are clean.

The other decks that instantiate the oscillator take vbp in place of vbn,
and the bias block is unchanged. The tank bench prints the tail match as
``tank.tail_mismatch_pct``, the largest difference of a core's tail current
between the views, and the row ``tank_tail_match`` holds it within 5 %.

4 Current for the slow corner
=============================

The core is being redrawn for the loss that its varactors and bank add,
to at most 10 % of the coils' loss (``tank_added_loss``). With that loss
the resistive view's margin is about the capacitance-only view's times
(1 + s) / (1 + s + 0.10), where s is the capacitance-only view's own
share, and its swing scales by the same factor at equal tail current. At
ss a copy of the bias current left a projected margin of 2.42, under 2.5.
A wider pair would add gain but no swing, since the swing is
current-limited, so the reference source was widened from 8 to 9 um
fingers, which raises every tail code by 12.5 % in design and by 10.2 to
11.8 % in the runs. The runs gave the figures below.

============================== ============= ============= =============
Figure                         tt_27C_1v80   ss_125C_1v71  ff_n40C_1v89
============================== ============= ============= =============
tail current, C view (mA)      1.876         1.523         2.287
tail current, RC view (mA)     1.874         1.516         2.291
``tank_tail_match`` (%)        -0.09         -0.48         +0.17
``tank_startup``               2.72          1.46          4.49
start-up margin of the C view  4.21          2.81          5.80
C view's own share s (%)       12.4          15.6          11.3
added loss of the RC view (%)  51.1          91.1          27.0
projected margin at 10 %       3.87          2.59          5.32
============================== ============= ============= =============

The margin row is met at tt and ff. It still misses at ss, where the
resistive view adds 91 % of the coils' loss, and it holds there once the
added loss is brought to 10 %.

A first run with 8.8 um fingers (10 % in design) gave 1.837 and 1.835 mA
at tt, 1.491 and 1.484 mA at ss, and a capacitance-only margin of 2.78 at
ss, or 2.56 projected, which was judged too close to 2.5.

5 Swing at code 13
==================

The trim ends two codes above its last failing code, and at ss it ends at
code 13, so the resistive view's swing at code 13 must clear the detector's
trip. The tank bench runs one 6 ns transient of the capacitance-only view
with its loads (spine, taps and detectors, as in the oscillator bench) at
band 8, vmid and code 13. It scales that swing by the ratio of the views'
parallel resistance at band 8 and of their mean tail currents, and prints
it less the corner's trip from the blocks bench (294, 265 and 315 mV at tt,
ss and ff) as ``tank.swing_13_over_trip_mv``. The row ``tank_swing_13``
asks for at least 8 mV, 3 % of the slow corner's trip.

The scaling was checked against the one recorded pair of transients, those
of Magic's full resistive view at band 8 and code 15 (Layout tank wiring
resistance, section 6), with that view's parallel resistance and tail
current (Tank loss in the settled resistive view, section 4). At tt it
gives 0.539 of the capacitance-only swing against 0.545 from the
transients, within 1.1 %. At ss it gives 0.433 against 0.320, because that
core's margin was 1.08 and its swing no longer followed the tail current,
so the row stands for the swing only where the margin row holds. The
transient adds 0.04 to 0.1 CPU-minutes to the bench.

============================== ============= ============= =============
Figure                         tt_27C_1v80   ss_125C_1v71  ff_n40C_1v89
============================== ============= ============= =============
C view swing at code 13 (mV)   444.4         331.3         556.2
RC view, scaled (mV)           308.0         189.5         449.4
``tank_swing_13`` (mV)         +14.0         -75.5         +134.4
projected at 10 % added (mV)   +113.7        +38.5         +196.2
CPU time of the bench (min)    0.70          0.58          0.66
============================== ============= ============= =============

The row misses at ss on the core as drawn, for the same added loss, and
the projection with 10 % of added loss clears the trip by 38.5 mV.

6 Power
=======

At tt the trim ends at code 11, where each core's tail rises by about
0.14 mA, and the four reference sources take 0.45 mA, so the estimate was
a rise of about 1.8 mW from 34.8 mW. The loop bench at tt (``signoff sim
signoff/kotep.toml loop --corner tt_27C_1v80``, 14.4 CPU-minutes), whose
transistor run holds the tail code at 12, gave 35.98 mW against the
limit of 40 mW, 1.2 mW more than before, and met its other rows (wander
0.58 ps, no count or sign error, model agreement 1.29 %). The detector's
trip is unchanged.

7 Runs
======

The tank bench ran at tt and ss with the first reference (8.8 um fingers)
and at all three corners with the final one (``signoff sim
signoff/osc_core.toml tank --corner CORNER``), on the extracted
capacitance-only view and the settled resistive view. ``signoff sim
signoff/kotep.toml osc --corner ss_125C_1v71`` met every row with the
extracted core (tuning 3.496 to 4.405 GHz, band overlap 127.9 MHz,
drift_reach 0.168 %, off_switch_low 0.574 V, device_stress 1.736 V) in
3.6 CPU-minutes. The same bench at ff_n40C_1v89, where the extra current
raises the swing most, met them too (3.757 to 4.497 GHz, 119.0 MHz,
0.228 %, 0.544 V, and 1.915 V against 1.914 V before, set by the bit-0
switch of core 0 in band 1 at 1.4 V), with the tank peak at 2.61 V. The
wiring bench at ss gave the figures of the core before (2.39 Ohm, 12.2 %,
19.1 Ohm). The bias block is unchanged, and the blocks bench at ss met its
rows (bandwidth 3.39 MHz, phase margin 56.4 degrees, lock time 26.3 us,
model formula 0.13 %) with the trip at 264.6 mV and the trim at code 12,
one below the code 13 of the core before. The mode bench at ss met its row
with steps of 45.23, 44.89, 44.84 and 45.04 degrees, and the noise bench
at ss gave 0.890 ps of jitter (estimate, against 0.892 ps before) and
-125.5 dBc/Hz at 3 MHz for the free-running oscillator. No transient of the
resistive view was run, and the tank bench ran on the core before the
varactor and bank redraw.
