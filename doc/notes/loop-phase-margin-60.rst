.. ==============================================================================
.. loop-phase-margin-60.rst   loop filter for 60 degrees of phase margin
.. ==============================================================================

========================================
Loop filter for 60 degrees of margin
========================================

1 Observation
=============

With R = 12.2 kOhm and C1 = 36 pF the blocks bench met the specification's
55 degrees with little to spare, and its worst lock point missed the aim of
60 degrees at every corner. The table below gives the spread over every
lock point from 121.875 to 128.125 MHz (``signoff sim signoff/kotep.toml
blocks --corner C --out build/signoff/blocks_d_before``, schematic blocks
around the capacitance-only extraction of the core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Bandwidth (MHz)
     - Oscillator gain (MHz/V)
     - C1 / C2, least over the window
   * - tt_27C_1v80
     - 58.45 to 60.17
     - 2.88 to 3.32
     - 190 to 217
     - 12.9
   * - ss_125C_1v71
     - 57.40 to 60.83
     - 2.90 to 3.46
     - 196 to 235
     - 14.8
   * - ff_n40C_1v89
     - 57.92 to 59.25
     - 2.67 to 3.10
     - 171 to 197
     - 11.6

2 Cause
=======

The oscillator's load on vctl rises to about 3.0 pF at vctl 0.35 V (2.3 to
2.5 pF at the lock points), so with C1 = 36 pF the ratio of C1 to C2 fell
below 15 at the bottom of the window, and 11.6 at ff where the MIM corner
takes 11.5 % off C1. With C1/C2 = b - 1 the best margin is
atan((b - 1) / (2 sqrt b)), about 62 degrees for 36 pF over 2.4 pF, before
the half reference period of sampling delay takes 3 degrees at 2 MHz. R set
the crossover above the geometric mean of the zero and the third pole at the
higher oscillator gains, most of all at ss (235 MHz/V).

3 Fix
=====

C1 goes from 36 to 52 pF and R from 12.2 to 10.5 kOhm. C1 keeps at least 16
times the largest load on vctl at every corner, and the smaller R moves the
crossover down to the mean of the zero and the third pole at ss, where the
gain is highest, while the lowest-gain point at ff keeps its bandwidth above
2.2 MHz. R and C1 were chosen from the loop calculator of ``model/loop.py``
on the fitted filters and lock points of the three runs above, over C1 from
36 to 70 pF and R from 8.5 to 13 kOhm. Above about 55 pF the margin gains
less than half a degree for each further 5 pF. C1 is a MIM square of 161 um
(0.026 mm2, 0.013 mm2 more than before). The preset path settles the larger
C1 in about 5.5 time constants of the 3.07 us wait at ss (8.9 kOhm into
vctl), against 7.7 before. Lock time does not move, because every timer of
the calibration counts reference cycles.

Two project rows keep the filter there at every corner. filter_c1_ratio
holds C1 to at least 15 times all the capacitance on vctl, and
phase_margin_aim holds the worst margin over the lock points to at least 60
degrees. The specification's row of 55 degrees is unchanged.

4 Results
=========

The table below gives the blocks bench's figures with the new filter over
the same lock points (``signoff sim signoff/kotep.toml blocks --corner C
--out build/signoff/blocks_d_C``, same view).

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Margin on the measured impedance (deg)
     - Bandwidth (MHz)
     - Lock time (us)
   * - tt_27C_1v80
     - 63.32 to 64.77
     - 62.44
     - 2.43 to 2.81
     - 26.72
   * - ss_125C_1v71
     - 62.67 to 65.57
     - 61.59
     - 2.43 to 2.96
     - 26.32
   * - ff_n40C_1v89
     - 62.42 to 63.51
     - 61.90
     - 2.24 to 2.60
     - 26.85

The loop bench (``signoff sim signoff/kotep.toml loop --corner C --out
build/signoff/loop_d_C``, the whole transistor deck with schematic blocks
around the capacitance-only extraction of the core) locked at every corner
with no count or sign errors. Its figures are given in the table below,
with the wander before the change from the clean-clone run of commit
69176eb.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Band, vctl at lock (V)
     - 7, 0.927
     - 4, 0.731
     - 9, 0.858
   * - Wander, last ten cycles (ps)
     - 2.54
     - 4.30
     - 3.06
   * - Wander with 12.2 kOhm and 36 pF (ps)
     - 0.19
     - 2.46
     - 3.99
   * - Settled offset (ps)
     - +0.74
     - +27.6
     - -30.6
   * - PLL power (mW)
     - 35.97
     - 27.99
     - 45.08
   * - Agreement of the model with the transistor loop (%)
     - 0.89
     - 1.51
     - 1.53
   * - vctl load by .ac at 1 MHz / over the swing (pF)
     - 2.330 / 2.198
     - 2.374 / 2.257
     - 2.525 / 2.314

The wander rose at tt and ss because the settling run ends inside the slow
tail that R and C1 leave after a step (R C1 of 0.55 us nominal, 0.75 us at
ss, against the run's 0.92 us). The offset still moves by about 0.5 ps a
cycle at ss at the end of the run. The model, stepped like the settling run
with the ss filter scaled back to 12.2 kOhm and 36 pF, gives 2.84 ps
against 4.63 ps with the new filter, and C1 rather than R sets the tail.
The wander is 4.30 ps against 5 ps at ss, the least headroom of any loop
row. The PLL power row applies at tt only.

The planted fault filter_c1_decimal (C1 of 5.2 pF) was applied to a copy of
the project and the blocks bench run there at tt (``signoff sim
signoff/kotep.toml blocks --corner tt_27C_1v80``, same view). The worst
margin fell to 27.71 degrees and the least C1/C2 to 2.48, so phase_margin,
phase_margin_aim and filter_c1_ratio all miss. The fault was not run at ss
or ff.
