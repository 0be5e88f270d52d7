.. ==============================================================================
.. loop-filter-swing-load.rst   oscillator load on vctl over the swing
.. ==============================================================================

======================================
Oscillator load on vctl over the swing
======================================

1 Observation
=============

The third pole of the loop is set by the oscillator's varactors and wells on
vctl, about 2.3 pF at the lock points beside a drawn C2 of 0.1 pF. The
blocks bench took that load only from its .ac fit of the top level at the
operating point, where the cores do not oscillate, and the loop bench took
it from a 1 MHz .ac of the oscillator at the same kind of point. In lock
every varactor gate swings with its tank, so its capacitance to vctl is an
average over the cycle, which neither run saw. The comments of the filter
subcircuit also gave the zero, the pole and the size of C1 for its old
defaults (25 kOhm, 11 pF), not for the pll's values.

2 Cause
=======

No bench measured vctl's load with the oscillator running, and the filter's
defaults had been left from the first plan.

3 Fix
=====

Both benches now measure the load over the swing. A source in series with
vctl adds a 20 mV pulse 1.8 ns long while the cores oscillate. The charge
drawn from vctl and the voltage are each averaged over whole oscillator
periods before, on and after the pulse, so the ripple drops out, and the
plateau is compared with the straight line between the other two, so a
leakage current or a slow drift of the swing cancels. The charge is read
0.6 to 1.8 ns after the edge. The slower share that flows through the
varactor gates' 60 kOhm bias resistors is left out, so the like figure is
the .ac of the same deck at 200 MHz. The .ac at the operating point falls
by about 8 % from 1 to 200 MHz at vctl 0.35 V (2.98 to 2.75 pF at tt), and
that share stays in the fitted C2.

The blocks bench runs the pulse at the five .ac levels of vctl on the
nominal lock band. It judges the fitted C2 raised by any excess of the load
over the swing above its .ac figure, so the larger of the two sets the third
pole, and it prints the pole at every lock point beside the crossover and
the margin (lock_points.csv holds it too). The loop bench keeps the larger
of its 1 MHz .ac figure and the load over the swing for its behavioural
oscillator. The filter subcircuit's defaults are now the pll's values, so
the figures beside its devices hold for the instance.

4 Results
=========

The table below compares the two loads on the nominal lock band (blocks
bench, ``signoff sim signoff/kotep.toml blocks --corner C --out
build/signoff/blocks_d_C``, schematic blocks around the capacitance-only
extraction of the core).

.. list-table::
   :header-rows: 1

   * - Corner
     - vctl (V)
     - Over the swing (pF)
     - .ac at 200 MHz (pF)
     - Difference
   * - tt_27C_1v80, band 7
     - 0.35 / 0.85 / 1.35
     - 2.701 / 2.265 / 1.848
     - 2.728 / 2.270 / 1.832
     - -1.0 to +0.9 %
   * - ss_125C_1v71, band 4
     - 0.35 / 0.85 / 1.35
     - 2.636 / 2.138 / 1.780
     - 2.660 / 2.143 / 1.749
     - -0.9 to +1.8 %
   * - ff_n40C_1v89, band 10
     - 0.35 / 0.85 / 1.35
     - 2.691 / 2.325 / 1.918
     - 2.716 / 2.328 / 1.919
     - -0.9 to -0.1 %

The load over the swing stays within 2 % of the .ac figure at every corner.
It is the smaller of the two below about 1 V, where the lock points sit. At
tt and ss it is the larger by up to 0.03 pF at the top of the window, which
the judged C2 now carries, and at ff it is the smaller everywhere. The loop
bench (``signoff sim signoff/kotep.toml loop --corner C --out
build/signoff/loop_d_C``) kept its 1 MHz .ac figure at every corner, 2.330,
2.374 and 2.525 pF at tt, ss and ff against 2.198, 2.257 and 2.314 pF over
the swing at its lock points.

The third pole and the smallest ratio of C1 to the judged C2 over the whole
window, with the filter of Loop filter for 60 degrees of margin (section 3),
are listed below. The project row filter_c1_ratio holds that ratio to at
least 15 at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Third pole over the lock points (MHz)
     - Pole over crossover, least
     - C1 / C2, least
   * - tt_27C_1v80
     - 6.54 to 7.17
     - 3.84
     - 18.3
   * - ss_125C_1v71
     - 5.58 to 6.15
     - 3.11
     - 21.0
   * - ff_n40C_1v89
     - 7.79 to 8.51
     - 4.87
     - 16.4
