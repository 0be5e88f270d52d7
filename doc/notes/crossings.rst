.. ==============================================================================
.. crossings.rst        block benches at the corner crossings
.. ==============================================================================

=====================================
Block benches at the corner crossings
=====================================

1 Runs
======

``tools/crossings.py FOLDER [BENCH ...]`` runs the oscillator, divider and
mode benches outside CI at two crossings that the specification's ranges
allow, with the passives at the corner opposite to the transistors. It builds
the corner's header from the kit's model files in the same way as the
sign-off corners, so the benches run unchanged. These are schematic runs and
no sign-off figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ss_n40C_1v71
     - ss
     - -40 C
     - 1.71 V
     - low, low
   * - ff_125C_1v71
     - ff
     - 125 C
     - 1.71 V
     - high, high

2 Results
=========

The rows of the three benches at each crossing are listed below, against the
specification's limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_n40C_1v71
     - ff_125C_1v71
   * - osc f_low_ghz
     - at most 3.9
     - 3.732
     - 3.361
   * - osc f_high_ghz
     - at least 4.1
     - 4.589
     - 4.281
   * - osc overlap_min_mhz
     - at least 10
     - 83.7
     - 43.3
   * - divider errors (3.0 to 5.0 GHz)
     - 0
     - 0
     - 0
   * - mode errors
     - 0
     - 0
     - 0 (1 with the first kick)
   * - CPU time, osc, divider, mode
     -
     - 2.3, 2.7, 0.5 min
     - 2.1, 2.5, 0.5 min

Other figures of the same runs are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v71
     - ff_125C_1v71
   * - Tail current a core at code 15
     - 2.07 mA
     - 1.14 mA
   * - Band nearest 4 GHz, frequency at vmid
     - 10, 3.982 GHz
     - 4, 3.971 GHz
   * - Reach below and above vmid to the flags
     - 1.47 %, 1.63 %
     - 2.19 %, 0.97 %
   * - Band step at that band
     - 1.12 %
     - 1.67 %
   * - Swing per side at band 8, codes 15, 13, 11, 7
     - 571, 504, 431, 279 mV
     - 241, 204, 0, 0 mV
   * - Highest tank peak
     - 2.41 V
     - 2.07 V
   * - Converter duty at 5.0 GHz
     - 54.8 %
     - 33.2 %
   * - Divider chain current at 4 GHz
     - 0.91 mA
     - 1.00 mA
   * - Phase steps of the +45 degree mode
     - 44.97, 44.96, 45.03, 45.05
     - 45.01, 44.87, 45.00, 45.15

3 Findings
==========

The first oscillator run at ff_125C_1v71 stopped in the bench's own check,
because the band nearest 4 GHz at vmid was the last of the three bands run at
vmid. At 125 C the tuning curve falls again near 1.4 V, and the mean of the
window ends sat a whole band away. The bench now runs two bands on each side
of the window-end choice, and the repeated run passed with the figures above.

The mode bench first missed at ff_125C_1v71. The latches read every mode
right, but the -135 degree mode had faded to 40 mV per side within the read
window and one core step read -120 degrees, so the bench counted that mode as
not held. At this crossing, as at ss_125C_1v71, the tail gives the least
current and the ±135 degree modes decay fastest. The bench's kick burst was
raised from 1 mA to 2 mA, which keeps those modes at 56 mV per side through
the reads. The repeated runs at both crossings and at the three sign-off
corners then read every mode right with no mode lost.

At ss_n40C_1v71 the tail gives 2.07 mA a core at code 15 and the tank peaks at
2.41 V, which is VDD + 0.70 V against the plan's ceiling of VDD + 0.55 V
during calibration. At ff_125C_1v71 the upward reach is 0.97 %, short of half a
band step plus two counts (1.62 %), and tail code 11 no longer oscillates at
band 8, so the amplitude trim has only codes 12 to 15 to work with. Both stay
open.
