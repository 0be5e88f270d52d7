.. ==============================================================================
.. cal-lock-lost-delay.rst   lock_lost set two cycles after locked fell
.. ==============================================================================

=====================================
Loss-of-lock flag late behind locked
=====================================

1 Observation
=============

In the first smoke test of the calibration logic (``make cal-smoke``, Icarus,
RTL), a phase slip of three fb_half periods while locked cleared ``locked``
but the test read ``lock_lost`` low on the cycle that ``locked`` fell.

2 Cause
=======

The sequencer registered its loss-of-lock pulse before handing it to the
register block, which registers the sticky flag again. The flag therefore
rose two cycles after ``locked`` fell, so a read of STATUS in between showed
neither bit set.

3 Fix
=====

The register block takes the sequencer's combinational loss-of-lock term, so
``lock_lost`` is set on the same clock edge that clears ``locked``. The smoke
test now checks both on that edge, and lint and synthesis (``make rtl``) are
unchanged.
