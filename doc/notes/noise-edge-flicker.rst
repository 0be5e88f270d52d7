.. ==============================================================================
.. noise-edge-flicker.rst   edge noise carried as white in the jitter budget
.. ==============================================================================

============================================
Edge flicker left out of the jitter budget
============================================

1 Observation
=============

The divider, detector and reference-buffer edges made 0.618 of the 0.850 ps
at ss_125C_1v71 (run ``noise_b_before``), but their noise was swept from
100 MHz, read at 1 GHz and carried as a white floor at the detector. The
same edge noise deck swept from 1 kHz shows a flicker corner on each of the
63 counted nodes, from 0.72 to 168 MHz, and a density at 100 kHz of 8.4 to
668 times the white level. In the loop's band the edges are raised by N^2,
so their flicker bears on the total.

2 Cause
=======

The edge deck's sweep started at 100 MHz to save run time, and the edge
time error was taken from the white density alone.

3 Fix
=====

The edge deck is swept from 1 kHz to 20 GHz (5 points a decade, 3.3
CPU-seconds for all 63 crossings). Each edge's time error is counted as the
noise charge over its own window T, the half swing before its crossing,
divided by C s. The white level spreads its variance evenly over the band
at the detector, and the flicker acts as a slow current over the window,
T^2 S_i(f)/(C s)^2 at the offset itself. The flicker above half the
reference frequency folds in like the white part. The edges' phase noise at
the detector now goes to the budget as a table from 1 kHz to 62.5 MHz
instead of one floor.

The table below gives the jitter at ss_125C_1v71 before and after, from
runs ``noise_b_before`` and ``noise_b2`` of the noise bench.

============================== ============ ============
Figure                         Before (ps)  After (ps)
============================== ============ ============
Divider, detector, buffer      0.618        0.744
Total                          0.850        0.946
============================== ============ ============

The jitter row (at most 1.5 ps) and its stretch (at most 1.2 ps) are met.
Counting the flicker as if it scaled the white floor would give 3.35 ps from
the same inputs, which overstates it, because a slow current moves an edge
only over its own window.
