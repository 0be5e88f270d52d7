.. ==============================================================================
.. lpf-preset-settling.rst   preset of the loop filter to vmid
.. ==============================================================================

=============================
Preset of the loop filter
=============================

Failure
=======

The logic waits 192 cycles of clk_logic (3.07 us) with vctl_preset asserted
before the first band count, which was meant to be five time constants of
the preset path. The blocks bench measures that path as r_preset, the
resistance into vctl with the preset on, and the model settles C1, C2 and the
oscillator's load through it. With the first filter it was 25.6 kOhm at tt,
39.8 kOhm at ss_125C_1v71 and 121 kOhm at the ss_n40C_1v71 crossing, so the
wait held 3.0, 1.7 and 0.7 time constants. A relock from a railed vctl would
then start the band search up to 0.4 V away from vmid at the crossing, more
than a band step in frequency.

Cause
=====

Two parts added up. The reference ladder was 36 units of 2.4 kOhm, 21.6 kOhm
seen from vmid, which alone is 0.8 us with C1. The two preset switches were
standard nfets 2 um wide with their source at vmid, where the body effect
leaves them almost without drive at ss, and at -40 C most of all.

Fix
===

The ladder units are 2.85 um wide, 0.58 kOhm each (5.2 kOhm at vmid, 86 uA
from the supply). The switch on C1's node is a low-threshold nfet 24 um wide
and the one on vctl a low-threshold nfet 4 um wide. Both are off with the
gate 0.75 V or more below the source in lock, so their leakage stays small
at 125 C.

.. list-table::
   :header-rows: 1

   * - Run
     - r_preset before
     - r_preset after
     - Time constants in 3.07 us after
   * - ``signoff sim ... blocks --corner ss_125C_1v71``
     - 39.8 kOhm
     - 8.9 kOhm
     - 7.7
   * - ``signoff sim ... blocks --corner tt_27C_1v80``
     - 25.6 kOhm
     - 6.2 kOhm
     - 12.4
   * - ``signoff sim ... blocks --corner ff_n40C_1v89``
     - 19.4 kOhm
     - 4.8 kOhm
     - 17.7
   * - ``tools/crossings.py ... blocks``, ss_n40C_1v71
     - 121 kOhm
     - 9.0 kOhm
     - 9.5
   * - ``tools/crossings.py ... blocks``, ff_125C_1v71
     - 32.5 kOhm
     - 7.6 kOhm
     - 9.1

The same runs met every blocks row (at ss_125C_1v71: bandwidth 3.32 MHz,
phase margin 58.3 deg, lock time 26.1 us). With the low-threshold switches
the top deck's seed operating point at vctl 0.9 V no longer converged at
ss_n40C_1v71, so the bench now tries 0.9, 0.6, 0.35 and 1.35 V in turn for
the seed, whose nodes do not move with vctl; every operating point of the
top deck still has to converge without ngspice's fallback. A first step that kept standard
switches (24 um on C1's node, 2 um on vctl) with the new ladder gave 15.7
kOhm at ss_125C_1v71 and 18.4 kOhm at ss_n40C_1v71, 4.4 and 4.3 time
constants, short of five.
