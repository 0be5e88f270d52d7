.. ==============================================================================
.. loop-filter-extracted-load.rst   phase margin with the extracted core on vctl
.. ==============================================================================

==========================================
Phase margin with the drawn core on vctl
==========================================

1 Observation
=============

With the extracted core (merged fingers) in the blocks bench, the filter of
R 16 kOhm and C1 24 pF missed the specification's phase margin of at least
55 degrees at every corner (``signoff sim signoff/kotep.toml blocks``, one
corner at a time, schematic of every other block):

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Bandwidth (MHz)
     - Fitted C2 on vctl, 0.35 to 1.35 V (pF)
   * - tt_27C_1v80
     - 54.19 to 57.00
     - 3.70 to 4.34
     - 2.48 to 1.54
   * - ss_125C_1v71
     - 52.08 to 56.73
     - 3.75 to 4.40
     - 2.41 to 1.45
   * - ff_n40C_1v89
     - 54.67 to 57.19
     - 3.35 to 4.01
     - 2.48 to 1.63

The worst lock points sit at the low end of vctl (0.74 to 0.80 V).

2 Cause
=======

The filter's C2 is mostly the oscillator's own load on vctl. On the
schematic core it was about 1.0 to 1.1 pF (see the note on the oscillator
load on vctl); the drawn core adds the vctl wiring to all eight tank sides
and the varactor wells, and the fitted C2 rises to 1.5 to 2.5 pF, largest
where vctl is low. C1/C2 fell from about 22 to about 10, and the greatest
phase margin that a ratio of 10 allows, less the 2.9 degrees of the half
reference period of sampling delay at 2 MHz, is near 55 degrees.

3 Fix
=====

C1 goes from 24 pF to 36 pF, which restores C1/C2 to at least 15 over every
lock point, and R from 16 kOhm to 13.5 kOhm, which moves the crossover down
towards the geometric mean of the zero and the pole. The calculator of
``model/loop.py`` on the fitted filters of the three runs above gave at
least 58.8, 60.5 and 60.5 degrees (ss, tt, ff) and 2.8 to 3.9 MHz of
bandwidth. The blocks bench at ss_125C_1v71 with the new filter measured
58.51 degrees and 3.17 MHz at its worst point; lock time stayed at 20.68 us,
since the calibration's settling timer is counted in reference cycles. C1
is now a MIM square of about 134 um.

4 Redrawn core
==============

The core redrawn for its tank Q (wide vss and vctl lanes, a vctl strap over
the banks and varactor gate plates) raised the oscillator's load on vctl at
the lock point from 1.91 to 2.03 pF to 2.29 to 2.34 pF. The clean-clone run
of commit a9f63c9 then gave 56.80, 54.87 and 57.44 degrees of phase margin
at tt, ss and ff (blocks bench, worst lock point), under the 55 degrees of
the specification at ss, where the highest oscillator gain (235 MHz/V) put
the crossover above the geometric mean of the zero and the pole.

R goes from 13.5 to 12.2 kOhm, which moves the crossover down to that mean
again. The calculator of ``model/loop.py`` on the fitted values of that run
gave at least 58.8, 57.4 and 58.4 degrees (tt, ss, ff) and 2.66 to
3.37 MHz. The blocks bench at ss_125C_1v71 with the new filter
(``signoff sim signoff/kotep.toml blocks``) measured 57.40 degrees, a
bandwidth of 2.90 MHz at its worst point and a lock time of 26.32 us. The
blocks bench was not run again at tt and ff before the whole CI run.
