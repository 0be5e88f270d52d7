.. ==============================================================================
.. osc-slow-start.rst   oscillator bench stopped at the slow corner
.. ==============================================================================

===========================================
Oscillator bench stopped at the slow corner
===========================================

1 Observation
=============

At ss_125C_1v71 the oscillator bench stopped in its own evenness check, which
refuses a run whose swing moves by more than 5 % between the two halves of
the window from 3 to 6 ns. Runs of 30 to 40 ns on single bands (decks
``b11l``, ``b15l``, ``b3l`` and ``b3h``, schematic, ss_125C_1v71) showed the
cause. The four cores always had the same swing, so no second ring mode was
beating with the wanted one, and vbn, vgb, the outer varactor bias ladder and
the varactor gate nodes stayed within a few millivolts from the first
nanosecond. The swing simply grew slowly at the low bands.

.. list-table::
   :header-rows: 1

   * - Band, vctl
     - Swing per side after the kick
     - Settled swing
     - Within 1 % after
   * - 3, 1.4 V
     - 0.27 V
     - 0.347 V
     - 4 ns
   * - 3, 0.3 V
     - 0.13 V
     - 0.317 V
     - 6 ns
   * - 11, 0.3 V
     - 0.08 V
     - 0.223 V
     - 8 ns
   * - 15, 0.3 V
     - 0.06 V
     - 0.188 V
     - 12 ns

A run of 12 ns with the window from 6 to 12 ns passed the evenness check at
every band, and then stopped in the bench's next check, because band 3 at
vmid ran 0.66 % above the mean of its two window ends.

2 Cause
=======

At the slow corner the tail gives 1.28 mA per core at code 15 instead of
1.59 mA, and the tank loss is highest at the low bands, where the bank
switches are on and the coil's Q falls with frequency. The small-signal loop
gain there is only about 1.2, so the swing grows from the kick with a time
constant of about 3 ns. The kick of 1 mA for 60 ps left only 0.06 V per side.

The second stop comes from the shape of the tuning curve. At 125 C the
varactor capacitance rises again above about 1.3 V, so on band 3 the
frequency at 1.4 V is lower than at the high flag (1.28 V), and the mean of
the window ends no longer stands for the frequency at vmid.

3 Fix
=====

The bench now kicks each core with 3.5 mA, which leaves about 0.15 V per side,
close to the settled swing of the weakest band, so every band settles within
the window. The evenness check is unchanged. The band nearest 4 GHz is now
chosen by a run at vmid (18/36 of VDD) on the band named by the window ends
and on two neighbours on each side, in place of the check that the mean of
the ends lies within 0.3 % of the frequency at vmid. The gain sweep covers the flag
window, and the control voltage for 4 GHz is read from it alone.

The oscillator bench (``signoff sim``, schematic) then completed at every
corner, with the figures below. The reach is measured on the band nearest
4 GHz at vmid, from vmid to each of that corner's own flags.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - f_low_ghz
     - 3.533
     - 3.359
     - 3.727
   * - f_high_ghz
     - 4.443
     - 4.252
     - 4.611
   * - overlap_min_mhz
     - 76.3
     - 49.3
     - 74.7
   * - band_4g, f_vmid_ghz
     - 6, 4.009
     - 3, 4.011
     - 10, 3.989
   * - vmid_v, flag_low_v, flag_high_v
     - 0.900, 0.350, 1.350
     - 0.855, 0.333, 1.283
     - 0.945, 0.368, 1.418
   * - reach_down_pct, reach_up_pct
     - 1.94, 1.58
     - 2.22, 1.11
     - 1.58, 1.60
   * - band_step_pct
     - 1.39
     - 1.58
     - 1.16
   * - kvco_mhz_v (vmid ± 50 mV)
     - 163
     - 175
     - 138
   * - CPU time of the bench
     - 2.3 min
     - 2.0 min
     - 2.0 min

The reach rule needs half a band step plus two counts of the band search (0.78
%) plus the fixed-band drift in that direction. At ss and 125 C the upward
reach of 1.11 % is short of that even before drift (1.57 %), and at tt and ff
the margin above the drift-free need is only 0.1 to 0.25 % upwards. The weak
start-up at the low bands is a property of the circuit, not of the bench. At
ss and 125 C tail code 7 no longer oscillates at band 8, and the swing at code
15 on band 15 is 0.19 V per side.
