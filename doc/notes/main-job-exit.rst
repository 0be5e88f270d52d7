.. ==============================================================================
.. main-job-exit.rst   main job stopped before its plot
.. ==============================================================================

Main job stopped before its plot
================================

Seen
----
``make lock-typical`` on a clean clone with an empty HOME exited with an
error after 17 minutes. The loop had locked (1.45 ps of wander, no count or
sign error), but the lock transient PNG was never drawn.

Cause
-----
The target ran ``signoff sim`` and the plot script as two recipe lines.
``signoff sim`` exits non-zero whenever any row of the bench is missed or has
no figure, and the loop bench then printed no ``agreement_pct``, so make
stopped before the plot.

Fix
---
``tools/lock_typical.sh`` now runs the bench, keeps the exit status of
``signoff sim``, draws the plot whenever the settling run exists, and prints
the bench's row table with each row marked met or missed. The job fails only
when the loop left no settling run, wrote no row values, or missed
``lock_typical`` itself. The loop bench now prints ``agreement_pct``, so at
tt every row of the bench has a figure.
