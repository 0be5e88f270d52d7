.. ==============================================================================
.. osc-startup-rotation.rst  start-up into the -45 degree mode
.. ==============================================================================

============================================================
The staggered enable let mismatch choose the ring's rotation
============================================================

1 Observation
=============

The start-up bench (``benches/startup.py``, ``make startup``) enables the
cores one clk_logic cycle apart with 200 ps edges, core 0 first as on the
first start and core 3 first as on a restart, at band 8, tail code 15 and
vctl at vmid, with the extracted core, its coils, the bias block, taps and
mode latches. A 0.2 mA, 40 ps current pulse across the first core stands
in for noise. Run at ss_125C_1v71 over four fixed-seed mismatch samples
(``signoff sim sweeps/startup.toml startup --corner ss_125C_1v71 --samples
4``), sample 2 came up in the −45 degree mode in both orders, and samples
3 and 4 in −45 degrees on the first start. The mode latches read every −45
degree start correctly, so the logic's restarts, which alternate the order,
would all have ended in −45 degrees and mode_fail on sample 2.

2 Cause
=======

Passive coupling is reciprocal, so it gives the +45 and −45 degree modes
the same growth, and the enable order only moves the state through ones in
which the running cores stand in phase. With three cores running, within
a few degrees of one another, the fourth core's two coupling capacitors
carry equal and opposite currents from its neighbours, in phase from one
and inverted from the other. Its tank sat at 0.6 to 4.2 mV just before its
enable, against about 610 mV on the running cores, in both orders. From
that symmetric state the ring takes the rotation that small differences
between the cores favour, so device mismatch chose the mode.

3 Fix
=====

A small crossed differential pair (``circuits/osc_steer.spice``) runs from
each core into the core that lags it in the wanted mode, core 3 into core 0
inverted as in the ring. It draws 400 uA only while its leading core runs
and its own core is off, so it is off in every steady state and costs no
power when locked. The idle tank resonates well below the running cores,
because both of its coupling capacitors face driven tanks, and at their
frequency it is capacitive. The pair's current, in phase with the leading
core, therefore builds a voltage on the idle tank that lags the leading
core, which is the +45 degree rotation, and the core starts from it. The
pairs sit beside the drawn core like the taps and peak detectors, each
tank node carrying one gate and one drain of 2 um.

With the pairs in place the idle core held 38 to 44 mV before its enable
at ss_125C_1v71 (46 to 63 mV at tt and ff), and every sample at every
corner came up in +45 degrees in both orders (``make startup``, section 4
of the datasheet). A first form of the pair, enabled by its driven core
alone, also ran during the tank bench's tails-off runs, where it would have
changed the measured loss, so each pair now also waits for its leading
core.
The model now starts every start in +45 degrees unless a case forces
another mode, and its lock case forces −45 degrees on the first start, so
that the lock time still holds one restart.
