.. ==============================================================================
.. osc-band-step.rst    band step smaller than the bank unit
.. ==============================================================================

===================================
Oscillator band step below its unit
===================================

1 Observation
=============

The first band table (deck ``osc.sp``, tt_27C_1v80, schematic, 45 fF load
estimate on each tank node) used 27 fF MIM units with 8 um switches. The band
step came out at 1.0 % to 1.5 %, about 21 fF a code on each side, and the
bands covered 3.66 to 4.56 GHz instead of about 3.55 to 4.45 GHz.

A second attempt with 34 fF units and 9 um switches overshot. The step grew
to 28 fF a code and the range moved down to end near 3.3 GHz.

2 Cause
=======

An off switch does not remove its unit. Its drain and source capacitance
stays in series with the MIM, so each off unit leaves about 6 to 8 fF on the
tank, and the step is the MIM value less that remainder. The off state of the
whole bank also adds to the fixed capacitance, so the centring MIM set from
the plan's budget was too small.

3 Fix
=====

The unit MIM is 29 fF with an 8 um switch, which gives an effective step of
about 23.5 fF a side, and the centring MIM was set from the measured band ends.
The oscillator bench (``signoff sim``, tt_27C_1v80, schematic) then gave bands
from 3.53 to 4.44 GHz. The step is 1.0 % at the bottom band and 1.5 % at the
top, 1.3 % on average, because the unit is a fixed capacitance on a tank whose
total grows with the code.
