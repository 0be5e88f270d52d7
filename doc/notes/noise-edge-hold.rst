.. ==============================================================================
.. noise-edge-hold.rst  edge noise deck without an operating point
.. ==============================================================================

=============================================
Edge noise deck found no operating point
=============================================

1 Observation
=============

The first edge noise deck of the noise bench at ss_125C_1v71 reported
``singular matrix: check node vdd#branch`` at every crossing, fell through
gmin and source stepping, and aborted each .noise. A second try that left
out the supply pins still failed the same way.

2 Cause
=======

The deck holds every node of the divider, detector and reference buffer
instances by a voltage source. The pins of the kit cells include vdd, so the
first deck placed a second source on vdd. The tie cell in the detector then
closed a loop of sources with vdd, because its high and low nets were held as
inner nodes although they never move.

3 Fix
=====

Supply pins are never held, and an inner node is held only where it moves by
more than 1 mV in the edges run. Nodes inside a device (a resistor's body,
which carries no trailing # like the kit's own nets) are neither held nor
counted. The deck then solved at every crossing in 1.5 s.
