.. ==============================================================================
.. spine-settling-fault.rst   spine settling check under the buffer fault
.. ==============================================================================

=============================================
Spine settling check under the buffer fault
=============================================

1 Observation
=============

In the clean-clone run of ``.ci/run`` on commit d0af21d every row of
``signoff/kotep.toml`` was met, but the planted fault ``spine_buffer_units``
was not counted as caught. With the phase 6 buffer at the tap buffer's
size, 30 of the 36 samples gave a least spacing of 33.6 to 38.1 degrees
against the 41 of the specification's row, and the other 6 stopped with
an error, because a step moved by 0.203 to 0.259 degree from the first half
of the spacing window to the second. signoff counts a row with a run that
gives no value as an error, not a failure, so no item of ``spacing_low``
went from pass to fail, and the whole run ended with ``SIGNOFF FAIL``.

2 Cause
=======

The spine bench raised an error when a step moved by more than 0.2 degree
across the window. That check guards the spacing figures of a sample that
has not settled, but a gross spacing error makes the steps ring for longer,
so the check hid the very failure that the row judges.

3 Fix
=====

The bench prints the change as the figure ``step_drift_deg``, and the
project row ``spine_settled`` holds it to 0.2 degree in every mismatch
sample at every corner. A sample that has not settled still fails, now as a missed row
beside its spacing, and the spacing rows see every sample. The limit is
the same 0.2 degree. The swing check (1 % across the window) still stops
the bench, since a swing that moves leaves no spacing to read.

4 Results
=========

In the run of commit d0af21d the greatest change of a step across the
window was 0.097 degree over the 36 samples, so ``spine_settled`` would be
met at every corner. The fault's spine bench at ss_125C_1v71 on a patched
copy with the change (``signoff sim signoff/kotep.toml spine --corner
ss_125C_1v71``, capacitance-only extraction of the core) gave a least
spacing of 35.51 to 39.14 degrees in all 12 samples, so ``spacing_low``
misses in every one, and ``spine_settled`` misses in 5 of them (0.126 to
0.259 degree). The whole fault run at three corners was not repeated
before the next clean-clone run of ``.ci/run``.
