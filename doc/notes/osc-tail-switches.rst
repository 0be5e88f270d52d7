.. ==============================================================================
.. osc-tail-switches.rst    tail DAC short of current at the start code
.. ==============================================================================

====================================
Oscillator tail DAC short of current
====================================

1 Observation
=============

With the code and enable switches placed between the tail current sources and
vss, an operating point of the oscillator with the bias block (deck
``tail_op.sp``, tt_27C_1v80, schematic) gave the core currents in the table below.

======== ========== ==========
amp code planned    measured
======== ========== ==========
0        0.10 mA    0.10 mA
3        0.40 mA    0.34 mA
7        0.80 mA    0.64 mA
11       1.20 mA    0.92 mA
15       1.60 mA    1.18 mA
======== ========== ==========

The start code therefore gave 1.18 mA instead of 1.6 mA, and the tank peak at
band 8 was 0.30 V instead of about 0.35 V.

2 Cause
=======

vbn gives the nfet_01v8 mirror only about 0.1 V of overdrive at L = 1 um. The
switches, sized for 10 to 20 mV, raised the sources of the current devices by
that much and cut their current by up to a quarter. The always-on unit, which
had no code switch, was the only accurate segment.

3 Fix
=====

The enable switch and the four code switches (nfet_01v8_lvt) were moved above
the current sources, between the pair's common source and the drains of the
mirror devices. The sources of the mirror devices now sit on vss as in the
reference, and the switches take their drop out of the 0.7 V of headroom at
the drains. The same run then gave 0.10, 0.40, 0.80, 1.20 and 1.59 mA, and
0.3 nA with en low.
