=========================================
Wrong modes give way before they are read
=========================================

1 Observation
=============

In the first full mode bench (``mode_p135`` and ``mode_m135`` in run ``run1`` of the CML run folder, schematic, tt, 1.80 V, 27 C, band 8, tail code 15), both ±135 degree modes were reported as collapsed and misread, and the bench gave ``errors = 2``. The reads were taken from 6 to 12 ns. A longer run (``x135_*`` in ``run2``) shows the +135 degree mode at 2.62 GHz with a differential tank swing that falls from 0.44 V to 0.24 V as the kick decays, after which the +45 degree mode grows and takes over near 9 to 10 ns.

2 Cause
=======

At band 8 and the start code the ±135 degree modes do not sustain themselves, because their tank loss at 2.6 GHz is higher. They decay slowly and give way to the ±45 degree mode of the same sign of rotation (+135 to +45, and −135 to −45).

3 Fix
=====

The kick is a burst at the mode frequency that decays with a 1 ns time constant, and the mode check and the reads use the window from 4 to 8 ns, while the kicked mode still holds. The latches then read all four modes correctly at a tank swing of about 0.11 V per side in the ±135 degree modes. Whether a wrong mode can persist at other bands, codes or corners is a question for the oscillator bench.
