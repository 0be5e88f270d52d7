.. ==============================================================================
.. peak_det-trip-tracking.rst   detector trip above the swing when fast and hot
.. ==============================================================================

=================================================
Detector trip above the swing at fast and hot
=================================================

1 Observation
=============

At the crossing ff_125C_1v71 (ff transistors, 125 C, 1.71 V, high resistors
and capacitors) the blocks bench gave 284 mV a side at tail code 15 against a
detector trip of 301 mV. The amplitude trim therefore failed at its start
code and the model fitted there never locked. The trip was almost the same at
every corner while the swing at code 15 was not, as the table below shows
(blocks bench, extracted core, other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail a core at code 15
     - Swing at code 15
     - Trip
     - Swing over trip
   * - tt_27C_1v80
     - 1.70 mA
     - 441 mV
     - 294 mV
     - 1.50
   * - ss_125C_1v71
     - 1.36 mA
     - 324 mV
     - 290 mV
     - 1.12
   * - ff_n40C_1v89
     - 2.08 mA
     - 565 mV
     - 308 mV
     - 1.83
   * - ff_125C_1v71
     - 1.21 mA
     - 284 mV
     - 301 mV
     - 0.94

2 Cause
=======

The swing falls and the trip stays, and two parts of the detector caused it.
A study deck (one detector and the bias block, a 4 GHz sine through 50 ohm at
seven amplitudes, the crossings' headers) split the trip at 0.30 V into the
drop across the hold resistor and the follower's droop below the replica.

The tail is a mirror of the reference current, which is the Vgs of an lvt
device over a res_high_po. It falls at ff and 125 C because the Vgs is low
there, and again at the high resistor corner. The drop across the hold
resistor is that current times a res_high_po, so it follows the Vgs alone.
It was only 161 of the 301 mV at the crossing.

The rest was the follower's droop below the replica (140 mV at the crossing,
127 mV at tt). The follower conducts only near the crest, at several times
its average current, while the replica runs at the average. That difference
of gate voltage grows with temperature and does not follow the tail at all.

The discharge device was also a single 1.6 um finger, unlike the 4 um fingers
of the reference and the tail DAC. Per micron it matched the tail at ff and
125 C but ran 7 % short of it at ss and 125 C, so the trip rose at ff
relative to ss while the swing fell.

The coil loss is fixed, so no kit resistor can make the trip follow the
resistor corner of the tail. Every res_high_po corner moves the same way.

3 Fix
=====

The trip is now mostly the reference current times a res_high_po of the
reference's own width, so that it follows the Vgs that sets the tail:

- each discharge device is two 4 um, L = 1 fingers in series (about 11 uA at
  tt), the finger of the reference and the tail DAC
- the hold resistor is 0.69 um wide and 40.5 um long (19.5 kOhm at tt), so
  that it carries 223 of the 294 mV at tt
- the replica follower is 1 um wide against the follower's 2 um, which cancels
  about half of the droop at every temperature

The follower, its hold capacitor and its gate load on the tank are
unchanged, so the oscillator's load is the same. The oscillator bench at
ss_125C_1v71 (``signoff sim``, extracted core) gave 3.457 and 4.355 GHz at
the band ends, 119.1 MHz of overlap, 323 mV at code 15 and a tank peak of
2.17 V, the figures it gave before the change. The start code stays 15, so
the largest tank peak during calibration does not move. The trip at tt stays
at 294 mV.

The study deck gave the trips below before and after the change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip before
     - Trip after
     - Swing at code 15 over the new trip
   * - tt_27C_1v80
     - 293.8 mV
     - 294.1 mV
     - 1.50
   * - ss_125C_1v71
     - 290.4 mV
     - 264.7 mV
     - 1.22
   * - ff_n40C_1v89
     - 308.2 mV
     - 315.1 mV
     - 1.79
   * - ff_125C_1v71
     - 301.4 mV
     - 254.9 mV
     - 1.11
   * - ss_n40C_1v71
     - 284.4 mV
     - 314.0 mV
     - 1.91

The blocks bench at both crossings (``tools/crossings.py``, extracted core,
other blocks schematic) then gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v71
     - ff_125C_1v71
   * - amp_trip_mv
     - 314.0
     - 254.8
   * - amp_code_15_mv
     - 588.9
     - 284.1
   * - tail_code after the trim
     - 8
     - 15
   * - lock_us, worst of three reference frequencies
     - 26.85
     - 25.93
   * - bw_mhz, pm_deg
     - 3.08, 59.3
     - 2.97, 59.4

4 Cost
======

The trip now falls by about 0.3 mV per kelvin, so the trim leaves a lower
swing when hot. Cold parts trim to a higher swing than before, and a part
trimmed cold sees its trip fall together with its swing as it warms.

At ss_125C_1v71 the blocks bench (``signoff sim``, schematic blocks with the
extracted core) gave the figures below. The trim ends at code 14 instead of
15, which lowers the swing there by about 6 % and raises the oscillator's
phase noise by about 0.5 dB by the usual square law. The model with the same
fit and the old trip of 290 mV locked in 25.93 us, so the change adds 0.13 us
(one more trim step) to the lock time.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_125C_1v71
   * - amp_trip_mv
     - 264.6
   * - amp_code_15_mv, amp_code_14_mv
     - 317.1, 297.3
   * - tail_code after the trim
     - 14
   * - lock_us, worst of three reference frequencies
     - 26.06
   * - bw_mhz, pm_deg
     - 3.32, 58.3

A narrower replica cancels more of the droop and gives more room at the
crossing, but the 0.5 um replica put the trip at ss_125C_1v71 at 229 mV and
would trim the slow corner lower still. A replica of the follower's width
with the new discharge left the trip at 283 mV at the crossing.
