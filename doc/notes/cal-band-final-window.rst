.. ==============================================================================
.. cal-band-final-window.rst   final band count window after the longer search
.. ==============================================================================

=========================================
Final band count window after the search
=========================================

Failure
=======

With the band window raised from 128 to 192 cycles (see the note on the
fixed-band drift over temperature), the final count first kept its window of
2W - 3 to 2W + 3 (381 to 387). The logic bench case ``slow_boundary_seed3``
then failed: at the slow parameter set, with the reference where band 6
counts half a count below the keep threshold, the search left band 5 and the
final count of band 5 came to 388, so band_fail was set and the loop never
closed.

Cause
=====

Band 5 sits one band step above band 6. At the slow corner the step is up to
1.48 %, which is 5.7 counts of 384, against 3.8 counts of 256. A band kept at
2W - 3 can therefore count up to (381 x 1.015) + 1 = 388 at the final count.
The old window of +3 counts was 1.17 % of 256, wide enough for one step; the
same +3 of 384 is only 0.78 %.

Fix
===

The final count accepts 2W - 3 to 2W + 5 (381 to 389), one count above the
highest count that a correct search can leave. ``slow_boundary_seed3`` locks
on band 5 at 25.2 us, and the logic bench passes all 22 cases
(``signoff sim signoff/kotep.toml logic``).
