.. ==============================================================================
.. blocks-lock-reach.rst   lock points beyond the flags and the trim fallback
.. ==============================================================================

==================================================
Lock points beyond the flags and the trim fallback
==================================================

1 Observation
=============

The blocks bench finds a lock point for each of 51 references from 121.875
to 128.125 MHz on each band that the band search can leave there. The point
is the vctl at which the band's measured tuning curve reaches 32 times the
reference. A point beyond the vctl flags that the bench measures on the
limit comparators, or a target above the rising part of the curve, was set
apart as no lock and only counted in the figure
``unreachable_lock_points``. The rows ``bandwidth`` and ``phase_margin``
were then judged over the points left, so a reference at which the band
left by the search cannot hold lock passed every row. The CI run of commit
69176eb set no point apart at any corner (none of 60 at ss_125C_1v71).

The amplitude trim had the same gap. Where the swing at tail code 15 does
not reach the detector's trip, the trim fails, the bench carries on at code
15 and prints ``amp_trim_fails = 1``, and no row read it. The first run at
the ff_125C_1v71 crossing showed this case (Block benches at the corner
crossings, section 4).

2 Fix
=====

Two project rows in ``signoff/kotep.toml`` judge the figures at every
corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - lock_reach
     - blocks.unreachable_lock_points
     - at most 0
   * - amp_trim
     - blocks.amp_trim_fails
     - at most 0

The bench's lock points are tested in ``tests/test_lock_points.py`` with
straight tuning curves through vmid. A target at vmid gives the curve's own
gain, a point 0.747 V below vmid's 0.85 V is held above a 0.70 V flag and
lost to a 0.76 V one, a second band beyond the high flag or with a curve
short of the target is counted apart while the first is kept, and of 12
points over 9 references exactly the 5 inside flags at 0.75 and 0.95 V are
kept. Swapped flags leave no lock point and fail, as does a band without a
curve. The trim's fallback is the existing ``fit.trim_code`` case that
returns no code when code 15 is at or below the trip.

3 Runs
======

The figures below come from ``signoff sim signoff/kotep.toml blocks`` at
each corner, with the extracted core (capacitance-only) in the bench's
transistor decks and the other blocks as schematics. The lock points are
those of the model fitted from the same runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Lock points held
     - 62
     - 61
     - 65
   * - ``unreachable_lock_points`` (lock_reach)
     - 0
     - 0
     - 0
   * - vctl of the lock points
     - 0.777 to 1.053 V
     - 0.723 to 1.002 V
     - 0.821 to 1.119 V
   * - Measured flags (``vlo_v``, ``vhi_v``)
     - 0.350, 1.350 V
     - 0.3325, 1.2825 V
     - 0.3675, 1.4175 V
   * - ``amp_trim_fails`` (amp_trim)
     - 0
     - 0
     - 0
   * - Tail code left by the trim
     - 10
     - 12
     - 8
   * - Swing at code 15 against the trip
     - 481 against 294 mV
     - 366 against 265 mV
     - 604 against 315 mV
   * - bandwidth, phase_margin
     - 2.88 MHz, 58.5 deg
     - 2.90 MHz, 57.4 deg
     - 2.67 MHz, 57.9 deg
   * - CPU minutes
     - 6.8
     - 5.9
     - 13.1

Both new rows are met at every corner, and every other row of the bench
still holds. The nearest lock point lies 0.28 V inside a flag (ss, high
flag), so no circuit was changed. No fault is planted for either row.
