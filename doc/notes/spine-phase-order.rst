.. ==============================================================================
.. spine-phase-order.rst   which core and polarity drives each phase
.. ==============================================================================

===========================
Phase order along the spine
===========================

1 Observation
=============

Phase k + 1 must rise 45 degrees after phase k at the line ends. Which core
and polarity gives that depends on the rotation of the ring. The wanted mode
is the one in which both mode latches read low, and in the mode bench that is
the mode in which core k + 1 lags core k by 45 degrees (steps of 44.9 to
45.2 degrees at every corner).

A whole transistor deck of the top level was run at tt_27C_1v80 for 14 ns,
with band 6, tail code 12, vctl held at 0.9 V, the pump off and the cores
enabled in the loop bench's staggered order. From 8 to 14 ns the cores
stepped by 44.8, 46.1, 45.2 and 44.0 degrees from core 0 through core 3 and
back to core 0 inverted, and mode_rot and mode_odd both stayed at 16 mV.
With phase k taken from core k mod 4, inverted for phases 4 to 7, the line
ends stepped by 44.9, 46.1, 45.0, 44.0, 44.9, 46.0, 45.0 and 43.9 degrees,
so they were in time order.

2 Result
========

The spine keeps that wiring (phase k from core k mod 4, and phases 4 to 7
from the same cores inverted), now in its own subcircuit. The wiring for the
other rotation (phase 1 from core 3 inverted, phase 2 from core 2 inverted
and so on) would reverse the order in the wanted mode. The spine bench fails
on any order other than time order, so a reversed spine or a ring in the
−45 degree mode stops it with an error instead of a spacing of 315 degrees.
The pin table below gives the source of each phase.

.. list-table::
   :header-rows: 1

   * - Phase (php, phn)
     - Spine buffer inputs (inp, inn)
     - Rises at
   * - 0
     - xp0, xn0
     - 0 degrees
   * - 1
     - xp1, xn1
     - 45 degrees
   * - 2
     - xp2, xn2
     - 90 degrees
   * - 3
     - xp3, xn3
     - 135 degrees
   * - 4
     - xn0, xp0
     - 180 degrees
   * - 5
     - xn1, xp1
     - 225 degrees
   * - 6
     - xn2, xp2
     - 270 degrees
   * - 7
     - xn3, xp3
     - 315 degrees
