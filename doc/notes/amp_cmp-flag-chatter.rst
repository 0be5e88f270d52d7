.. ==============================================================================
.. amp_cmp-flag-chatter.rst   vctl flag chatter traced to the time step
.. ==============================================================================

=====================================
vctl flag chatter and the time step
=====================================

1 Observation
=============

The flags run of the loop bench (schematic, both limit comparators on vint)
showed each vctl flag toggling from one clock cycle to the next over 13 to
25 mV of vint, mostly above the low tap. The unit deck ``flag_unit.sp``
reproduced it at tt_27C_1v80 with a largest time step of 500 ps and vint
swept at 5 mV/us. The low flag changed 65 times over 16.2 mV on its ramp in
and the high flag 11 times over 4.6 mV. The low flag first set 8.3 mV above
its tap.

2 Cause
=======

The chatter comes from the simulator's time step and not from the circuit.
The same comparator, with vint held 4 mV above vlo, decided correctly on each
of 125 cycles at a step of 100 ps. Its internal nodes were back within 1 mV of
ground before every rising edge whatever the last decision, so the latch keeps
no memory of it. The gate difference before each edge stayed at -4.1 mV.

The low flag was then swept from 12 mV above to 8 mV below vlo at 6.7 mV/us in
the same deck, with only the largest time step changed. The results are
listed below (schematic, tt_27C_1v80, the flag read once a clock cycle).

.. list-table::
   :header-rows: 1

   * - Largest step
     - Changes
     - First set above the tap
     - Band
   * - 1 ns
     - 34
     - 8.61 mV
     - 12.0 mV
   * - 500 ps
     - 29
     - 8.61 mV
     - 10.5 mV
   * - 100 ps
     - 7
     - 0.94 mV
     - 0.63 mV
   * - 50 ps
     - 5
     - 0.83 mV
     - 0.42 mV

With steps of 500 ps or more the clock edge of the comparator falls across a
step that the error control has to cut back, and the kick on the 1 pF input
capacitors is integrated with an error that changes from cycle to cycle. At
100 ps and below the result converges. The kick that depends on the last
decision is about 50 uV at the gates, which is too small to matter.

3 Fix
=====

No change was made to amp_cmp, so its load on vint and its thresholds are as
before. The flags run of the loop bench now limits its time step to 100 ps
(``FLAG_STEP``), and ``flag_unit.sp`` does the same. The deck sweeps vint at
10 mV/us into and back out of each flag, and ``flag.py`` reads the flag once
a clock cycle. The results are listed below (schematic, ``signoff sim`` of
bench flag). Each offset is taken against the tap at the same cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - Low flag in, out
     - Offset from vlo
     - Low band
     - High flag in, out
     - Offset from vhi
     - High band
   * - tt_27C_1v80
     - 0.3497, 0.3500 V
     - +0.81, +1.15 mV
     - 0.48 mV
     - 1.3504, 1.3495 V
     - +0.60, -0.24 mV
     - none
   * - ss_125C_1v71
     - 0.3321, 0.3326 V
     - +0.38, +0.81 mV
     - 0.48 mV
     - 1.2830, 1.2819 V
     - +0.67, -0.40 mV
     - none
   * - ff_n40C_1v89
     - 0.3671, 0.3674 V
     - +1.27, +1.60 mV
     - 0.16 mV
     - 1.4178, 1.4171 V
     - +0.53, -0.12 mV
     - none

The flags run of the loop bench with the new step, run alone at tt_27C_1v80
(schematic), gave 0.3493 V for the low flag and 1.3510 V for the high flag,
against 0.357 and 1.351 V with 1 ns steps. It took 135 s of CPU time.

The figures in and out differ by about the lag of the 40 ns input filter at
the ramp rate. The thresholds that the loop bench gave with 1 ns steps (0.357
and 1.351 V at tt) are the first sets of the chatter, not the comparator's
thresholds. Device noise is not in these runs and will add a grey zone of its
own that was not estimated.
