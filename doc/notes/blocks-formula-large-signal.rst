.. ==============================================================================
.. blocks-formula-large-signal.rst   formula check needs the large-signal Cside
.. ==============================================================================

==========================================
Frequency formula against the oscillator
==========================================

1 Observation
=============

The blocks bench predicts the coupled frequency from
omega^2 = 1/(L (Cside + 2 Ccp (1 - cos pi/4))) and compares it with the
transistor oscillator at bands 0, 8 and 15 at vmid. With Cside taken from an
.ac run at the operating point (all eight tank nodes driven in the 45 degree
pattern, coils removed), the formula gave frequencies 0.58 % (band 15) to
1.04 % (band 0) below the oscillator (``signoff sim``, tt_27C_1v80,
schematic), against the specification's 1 %.

2 Cause
=======

At the operating point the pair sits balanced and every varactor at its bias.
Over a swing of 0.3 to 0.4 V a side the pair spends most of each cycle with
one device off, and the varactor gates move along their C-V curves, so the
capacitance averaged over a cycle is 13 to 18 fF below the small-signal value.
The shift is largest at band 0, where the swing is largest and the fixed part
of the tank smallest. The coil's series loss (Q = 10) moves the frequency by
about 0.5 % as well, which the parallel inductance L (1 + 1/Q^2) keeps.

3 Fix
=====

Cside is measured in a transient with the eight tank nodes driven by sines at
the oscillator's own amplitude and frequency, coils removed, as the quadrature
part of the fundamental current less the coupling load. Ccp comes from the
difference between the 45 and 135 degree patterns in .ac, and L from the
coil alone in .ac, read at the frequency that the formula solves for. The
formula then lands 0.08 % (band 15) to 0.17 % (band 0) above the oscillator at
tt_27C_1v80. The small-signal errors are still printed beside it.
