.. ==============================================================================
.. cml-tap-load.rst     tap buffers with unequal loads
.. ==============================================================================

==============================
Tap buffers with unequal loads
==============================

1 Observation
=============

Tap 0 drove the clock pairs of all four mode latches and the divider's
converter, while taps 1 to 3 drove a dummy converter and either one latch
data input or a transparent dummy latch. By the operating point of the latch
(schematic, tt_27C_1v80) a clock gate takes about 4.7 fF a side and a data
gate about 2 fF, so tap 0 carried about 17 fF a side more than the others.
Its output pole and the Miller part of its input capacitance differ from the
other taps, and that difference reaches the tank of core 0 and pulls its
phase.

2 Cause
=======

Only the data inputs and the converters had dummies. Matching the clock pairs
directly would have needed twelve more latches on taps 1 to 3, about 6 mA.

3 Fix
=====

Every tap now drives one mode buffer (cml_buf, one unit of 0.5 mA) and one
converter, the divider's on tap 0 and dummies on taps 1 to 3, so the four
taps have the same devices at the same bias. Mode buffer 0 clocks the four
latches and buffers 1 and 2 drive the data inputs. MIM of about 19 fF a side
stands in for the four clock gates on buffers 1 to 3, and about 2.6 fF for a
data gate on buffers 0 and 3, so the clock and data paths also keep the same
delay. The transparent dummy latch on tap 3 was removed. The mode bench's
deck follows the top level, and it now prints the phase step from core k to
core k+1 of the +45 degree mode, core 0 entering inverted after core 3.

The steps of that mode over the bench's read window (4 to 8 ns after a kick
burst of 1 mA, schematic, ss_125C_1v71) are listed below, for the old tap
loads and for the new ones.

.. list-table::
   :header-rows: 1

   * - Tap loads
     - Core 0 to 1
     - Core 1 to 2
     - Core 2 to 3
     - Core 3 to 0
   * - Old (tap 0 heavier, first converter)
     - 45.30
     - 44.86
     - 44.72
     - 45.12
   * - Mode buffers, one unit
     - 44.93
     - 44.86
     - 45.08
     - 45.14

With the mode buffers the mode bench (``signoff sim``, schematic, kick burst
of 2 mA) read every mode right at every corner, and gave the steps below for
the +45 degree mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - Core 0 to 1
     - Core 1 to 2
     - Core 2 to 3
     - Core 3 to 0
   * - tt_27C_1v80
     - 44.99
     - 44.95
     - 45.01
     - 45.05
   * - ss_125C_1v71
     - 44.99
     - 44.85
     - 45.01
     - 45.15
   * - ff_n40C_1v89
     - 44.98
     - 45.01
     - 45.02
     - 45.00

These are read 4 to 8 ns after a kick that starts the ring at exactly 45
degrees, so they show the load balance only as far as the ring has moved by
then. The frequency of that mode moved from 3.72455 to 3.72438 GHz
(ss_125C_1v71, band 8, code 15), so the new loads shift the tanks by less than
0.01 %. The four mode buffers add 2 mA and the removed dummy latch saves
0.5 mA, so the PLL draws 1.5 mA more, about 2.7 mW at 1.80 V. With two units a
mode buffer gave the same steps within 0.01 degree for twice the current.