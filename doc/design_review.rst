.. ==============================================================================
.. design_review.rst    review of the kotep plan and its coverage
.. ==============================================================================

==========================
Kotep design review record
==========================

1 Review of the plan
====================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults they
could show. The table below keeps each finding with its severity, the fix or
the reason for none, and the bench that covers it. A bench named as not built
yet has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Varactor with its gate on the tank at VDD stays in accumulation, so
       Kvco falls to 12 to 44 MHz/V, bands leave gaps and the oxide sees
       2.44 V at a cold start.
     - high
     - Varactor gates AC-coupled to the tank through MIM and biased from
       vgb through res_high_po, with source, drain and well on vctl.
     - Bench osc (``tuning_low``, ``tuning_high``, ``band_overlap``, Kvco at
       vmid, largest device voltages), run at every corner. The varactor is
       split into three sections biased at about 0.7 V, vgb and 1.45 V to
       keep Kvco even. Bench blocks (``bandwidth``, ``phase_margin``) is not
       built yet.
   * - 2
     - The band search keeps a band up to one step fast, and at the slow
       corner vctl rails before the loop locks.
     - high
     - Both edges of fb_half counted, bit kept at 2W - 2 or more, final
       count with band_fail beyond 3 counts, varactor reach of half a step
       plus 0.8 % on each side of vmid.
     - Varactor reach: bench osc. Logic-bench case at the slow corner's
       band step and the model's ``lock_time``: not built yet.
   * - 3
     - A lock detector of plus or minus one count in 64 reads a slipping
       loop as locked.
     - high
     - Running phase count over windows of 64 cycles from loop close, and
       vctl limit comparators at 0.35 V and 1.35 V.
     - Comparators: ``amp_cmp`` in the loop bench. Logic-bench cases with
       the loop railed and drifting, and the model assertion: not built
       yet.
   * - 4
     - With Icp of 200 uA the closed-loop bandwidth is 4.18 MHz and
       reaches the 6 MHz limit over the spread.
     - medium
     - Icp of 170 uA, and Icp, R and C1 fixed from the measured Kvco.
     - Bench blocks (``bandwidth``, ``phase_margin``): not built yet.
   * - 5
     - The loop bench gave up the transistor run after 15 minutes, while
       the specification allows the two-run form only beyond 30.
     - medium
     - The 30-minute rule, with the loop corners started first.
     - Bench loop, whose CPU time at each corner is printed as ``cpu_min``.
       ``make loop-whole`` runs the single transistor deck once. At tt it took
       64.1 minutes of ngspice analysis time, so the loop bench uses the
       two-run form.
   * - 6
     - 1.6 mA per core was computed to give 0.69 V per side.
     - low
     - None. The figure doubles the amplitude, which is (2/pi) I Rp per
       side, about 0.35 V.
     - Bench osc, tank amplitude against tail code (``amp_mv_code*``) and the
       largest tank, pair and oxide voltages.

2 Second review
===============

A second review of the plan and the specification gave five more cases,
listed below with their state in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 7
     - After a loss of lock with auto_relock set, the cores restart together
       and can settle in the -45 degree mode, which the band search and
       lock detector cannot see.
     - high
     - To be built with the logic: the mode is checked before every loop
       close and during lock monitoring, and a wrong mode runs the staggered
       core restart.
     - Logic bench: not built yet.
   * - 8
     - A band kept at a count of 254 locks near 1.28 V and leaves about
       0.2 % of reach before vctl_hi, less than the drift from -40 to
       125 C.
     - medium
     - The fixed-band drift over temperature, in both directions, is to be
       counted in the required varactor reach between the flag thresholds.
       At tt the reach is 1.7 % each way and the drift from 27 to -40 C is
       0.16 %. The hot run does not complete yet.
     - ``make osc-drift``, recorded in the note on temperature drift. Still
       open.
   * - 9
     - The varactor wells and junctions load vctl and roughly double C2, so
       the true phase margin is below 55 degrees.
     - medium
     - Fixed. The oscillator's vctl capacitance is counted in C2 when the
       filter is sized. The model is still to take the filter impedance
       measured with the oscillator connected.
     - The loop bench measures the load (0.87 pF at tt) and keeps the
       filter's C2 at 0.1 pF, with R 16 kOhm and C1 24 pF. Recorded in the
       note on the oscillator load on vctl. Bench blocks: not built yet.
   * - 10
     - Automatic relock searches with vctl left at its limit and picks the
       same band again.
     - medium
     - To be built with the logic: vctl_preset is asserted and cp_en cleared
       at the start of every band search, with a settling wait.
     - Logic bench: not built yet.
   * - 11
     - After cycles slip, the running phase count keeps its offset and lock
       never returns.
     - medium
     - To be built with the logic: the running count is cleared on loss of
       lock and on every failed four-window trial.
     - Logic bench: not built yet.
