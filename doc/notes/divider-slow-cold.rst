.. ==============================================================================
.. divider-slow-cold.rst    first TSPC stage at 5 GHz, slow and cold
.. ==============================================================================

==========================================
First TSPC stage at 5 GHz, slow and cold
==========================================

1 Observation
=============

At the ss_n40C_1v71 crossing (ss, -40 C, 1.71 V, low resistors and
capacitors) the divider bench (schematic) counted 33 in the first period at
5.0 GHz and 32 in every later one. The bench's deck was rerun at 5.0 GHz
alone with the first stage's internal nodes probed. The converter output c0
was regular from 2.3 ns, with a duty of 71 % at 2 ns, 56 % at 4 ns and 54.0 %
from 7 ns. The first stage's output q1 still gave 13 wrong periods of 347 to
1192 ps against 400 ps, the last one at 9.37 ns, and was regular after that.

The first stage was regular from 9.4 ns on, but with little margin. After
each rising clock edge n2 fell through mid-rail 46 ps later and d rose
through mid-rail after 114 ps, in a high phase of 110 ps. The rise of d
therefore ended in the low phase, before xp3 had precharged n2. At the next
edge n1 had reached only 1.31 V through the series pair xp1 and xp2, because
d was still 0.20 V at the gate of xp1. In a failing cycle n1 was at 1.18 V,
n2 fell slowly, and d peaked at 0.35 V before the clock fell, so that toggle
was lost.

2 Cause
=======

At ss and -40 C the regular pfets lose most of their overdrive at 1.71 V,
and low capacitance does not make up for it. The path from the rising edge
through the discharge of n2 to the rise of d through xp4 is longer than the
high phase at 5 GHz, and it depends on how far n1 rose in the low phase
before. Each slow node slows the next cycle, so the stage settles into a
regular pattern only after the converter duty has stopped moving. The 2 fF
wiring estimate on each internal node is a large part of the load of the
small devices.

3 Attempts
==========

Each sizing below was run in the bench's deck at 5.0 GHz alone (schematic,
ss_n40C_1v71). The devices not named keep the sizes of the first design
(xp1, xp2 and xp4 2.5 um, xp3 2 um, xn2 2 um, xn3 1 um, xn4 and xn5 0.8 um).

.. list-table::
   :header-rows: 1

   * - Change
     - Counts from the settled start
     - Finding
   * - pfets 1.6 times (xp1, xp2, xp4 4 um, xp3 3.2 um)
     - 38, then 32
     - q1 carries a runt pulse in every period and the second stage hides it
   * - xn2 3 um, xn3 1.5 um, xp4 4 um, xp3 2.5 um
     - 48 in every period
     - d rises early but falls only to 0.42 V through the weak n-latch, so n1
       reaches 0.57 V and the stage divides by 3
   * - converter output inverter 8 and 4 um
     - 33, then 32
     - c0 edges fall from 47 to 41 ps, but the duty rises to 56 %
   * - every device 1.5 times
     - 32 throughout
     - d crosses mid-rail 102 ps after the edge
   * - every device 2 times
     - 32 throughout
     - c0 edges slow to 69 ps, so d crosses at 101 ps

4 Fix
=====

The evaluate path, xp4 and the n-latch were widened together, which keeps the
evaluate path 2.7 times as wide as xn4 and xn5, and the p-latch and precharge
followed. The output inverters are unchanged. Both stages of the chain use
the cell.

.. list-table::
   :header-rows: 1

   * - Device
     - Before (um)
     - After (um)
   * - xp1, xp2
     - 2.5
     - 3.5
   * - xp3
     - 2
     - 2.5
   * - xn2
     - 2
     - 3
   * - xn3
     - 1
     - 1.5
   * - xp4
     - 2.5
     - 3.5
   * - xn4, xn5
     - 0.8
     - 1.1

In the same 5.0 GHz deck at ss_n40C_1v71, d now crosses mid-rail 96 ps after
the rising edge and n1 reaches 1.41 V. The last wrong q1 period ends at
4.57 ns, while the converter duty is still 57 %. That is after the settled
start (4.36 ns) but before the first counted output edge (7.07 ns), and the
bench counts 32 in every period.

The table below gives the divider bench (``signoff sim``, schematic) at the
sign-off corners and ``tools/crossings.py`` at the two crossings, each over
the whole sweep with the new sizes. The currents before the change are the
ones given in the note on the divider chain at the slow corner and in the
crossings note, and were not rerun.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Converter duty at 5.0 GHz
     - Chain current at 4 GHz, before and after
   * - tt_27C_1v80
     - 0
     - 46.2 %
     - 1.03, 1.095 mA
   * - ss_125C_1v71
     - 0
     - 47.3 %
     - 0.90, 0.957 mA
   * - ff_n40C_1v89
     - 0
     - 38.2 %
     - 1.17, 1.238 mA
   * - ss_n40C_1v71
     - 0
     - 54.9 %
     - 0.91, 0.968 mA
   * - ff_125C_1v71
     - 0
     - 32.4 %
     - 0.99, 1.061 mA

The wider clock gates load the converter output with about 8.6 um of gate
instead of 6.3 um, which slows the c0 edges at ss_n40C_1v71 from 47 to
52 ps. The margin is small at that crossing. At 5.25 GHz the new sizes
miscounted, as did two sizings with a stronger clock foot or wider devices
throughout, and the converter output itself had periods of 159 to 235 ps
against 190 ps. The 1.5 and 2 times sizings miscounted at 5.5 GHz. The
oscillator reaches at most 4.48 GHz at this crossing.
