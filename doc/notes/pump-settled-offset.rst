=====================================================
Settled offset of the spur bench read from node drift
=====================================================

1 Observation
=============

The spur bench looks for the feedback delay at which the filter holds still,
by a secant through two runs at -20 and +20 ps. Its first version read the
drift of vint from period means over the runs' windows (tt, 1.80 V, 27 C,
extracted core, other blocks schematic). From one cycle to the next the means
of vint stepped by up to 0.15 mV, first up and then down, and the secant gave
-4.9 ps. The drift of vctl in the same two runs gave +5.8 ps. In the run at
+5.8 ps the drift of vctl came to 0.4 ps worth of charge, while vint still
rose by 4.6 mV/us, which on C1 is about 1.3 fC a cycle.

2 Cause
=======

The limit comparators sit on vint, and their kickback at each edge of the
62.5 MHz logic clock moves it by about 0.1 mV, so that vint alternates from
one reference cycle to the next. Both filter nodes are held at the lock point
until release. After release the pump's pulses leave C2 (about 1.9 pF with
the oscillator's load) at a mean above vint, and C2 shares charge with C1
through R for several cycles (R C2 is about 26 ns). Either node then drifts
where the net charge is zero, and each reading put the settled offset in a
different place.

3 Fix
=====

The pump's output now reaches vctl through an ammeter. The bench reads the
pump's charge over four whole cycles and takes off what the loads on vctl and
vint leak, which the hold sources and the pump supply at the operating point.
The secant runs on that charge. Its slope came out at 172 µA, the pump's
current, and the settled offset at +8.2 ps with 0.2 nA of leakage. The spur
at tt moved from -67.8 to -68.2 dBc.
