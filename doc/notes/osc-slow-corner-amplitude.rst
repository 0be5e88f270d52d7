.. ==============================================================================
.. osc-slow-corner-amplitude.rst   tank swing below the trip at ss and 125 C
.. ==============================================================================

===========================================
Tank swing below the trip at the slow corner
===========================================

1 Observation
=============

The amplitude trim starts at tail code 15 on band 8 and sets amp_fail if
amp_ok is low there. At ss_125C_1v71 the oscillator bench (``signoff sim``,
schematic) gave 0.256 to 0.265 V a side at code 15 with 1.28 mA in each
tail, against a detector trip of 0.290 V from the blocks bench. The model
then set amp_fail at once and never locked. At ff_n40C_1v89 the same code
gave 0.536 V a side and 1.95 mA.

2 Cause
=======

Three effects add up at the slow corner.

The tail DAC mirrors vbn, and the reference behind vbn is a Vgs over a
res_high_po. An operating point of the bias block with one 16 um tail unit
(deck ``bias_op.sp``, schematic) gave 81.6, 101.0 and 123.0 uA at ss, tt and
ff. Every mirror of vbn moved the same way, whatever its length or threshold
flavour, so the spread cannot be cancelled inside the core.

The tank loses Q in the bank switches. Band 8 uses the 64 um switch of bit 3,
whose on-resistance at ss and 125 C puts the bank's own Q near 25 by
hand estimate. In a
study deck (the oscillator bench's netlist with one run, band 8, vmid, code
15, schematic) a fourfold switch raised the swing by 12 % at ss but by only
3 % at ff. Raising the varactor gate resistors from 20 to 200 kOhm gave 3 %.
The ladder resistors on the tank nodes gave nothing measurable.

The pair does not switch the whole tail at this swing. With the lower
mobility at 125 C the 20 um pair needs more than 0.3 V a side to steer all
of 1.28 mA. A 40 um pair raised the swing by 5 % at ss once the frequency
was restored, and lowered it by 4 % at ff, where the wider pair limits the
larger swing in triode.

3 Attempts
==========

The attempts below were run in the study deck at band 8, vmid and code 15,
together with the five-section varactor of the reach fix.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - A
     - Bank switches twice as wide, 40 um pair, gate resistors 60 kOhm,
       tail unchanged
     - ss: 0.280 V at 3.550 GHz, bands at vmid only 3.32 to 3.89 GHz. The
       pair (35 fF), the switches (61 fF at code 0) and the varactors
       (41 fF) added more than the 140 fF a side of the centring MIM, and the
       band step shrank. Rejected.
   * - B
     - Bank switches 1.5 times as wide, centring MIM about 20 fF across, tail
       of (3 + code) x 100 uA
     - ss: 0.352 V at 3.787 GHz. ff: 0.600 V on band 8, with the tank at
       2.48 V, and 2.55 V on band 0. Too high at ff.
   * - C
     - As B with a tail of (2 + code) x 100 uA
     - Built, figures below.
   * - D
     - As C with a tail of (1.5 + code) x 100 uA
     - ss: 0.320 V. ff: tank 2.439 V on band 8. Not built, because the
       margin over the trip at ss fell to about 8 %.

4 Fix
=====

Attempt C is built. The pair is 40 um, the bank switches are 12 um a unit,
the varactor gate resistors about 60 kOhm, and the always-on tail unit is
two references wide, so the tail gives (2 + code) x 100 uA, 1.7 mA at code 15
and 0.2 mA at code 0 at tt. The peak detector is unchanged. The benches
(``signoff sim``, schematic) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - tail_ma_core at code 15
     - 1.70
     - 1.36
     - 2.08
   * - amp_mv_code15 (osc), band 8
     - 455
     - 331
     - 573
   * - amp_code_15_mv (blocks, fundamental)
     - 441
     - 324
     - 565
   * - amp_trip_mv (blocks)
     - 294
     - 290
     - 308
   * - tail_code after the trim (blocks)
     - 11
     - 15
     - 9
   * - tank_peak_v, every run of the osc bench
     - 2.37
     - 2.17
     - 2.55
   * - vmax_pair_v
     - 1.21
     - 1.06
     - 1.37

At ss code 15 now lies 11 % above the trip. The tank peak that calibration
itself reaches is the one at code 15 on band 8, the first step of the trim.
It is 2.45 V at ff, 13 mV above VDD + 0.55 V (it was about 2.42 V before),
and 2.25 V at tt. The larger tank_peak_v figures come from band 0 at code
15, which the bench runs but calibration does not, because the band search
runs at the trimmed code.
