.. ==============================================================================
.. loop-filter-vctl-load.rst   oscillator load on vctl and the filter
.. ==============================================================================

Oscillator load on vctl
=======================

Seen
----
The loop bench's small-signal run of the oscillator at its lock point (deck
``vctl_load.sp``, tt_27C_1v80, schematic) gave 1.09 pF on vctl with the first
varactor and 0.98 pF with the three-section varactor. The plan's filter
counts only its own C2 of 0.55 pF. With the measured load added, the
calculator in ``model/loop.py`` gives 45 degrees of phase margin at the
oscillator gain of 136 MHz/V measured in the same bench, against 55 degrees
required.

Cause
-----
Every varactor section has its source, drain and well on vctl. Each gate
capacitance reaches vctl in series with its coupling capacitor, and the
well junctions add to it, so the eight sides of the four cores together
load vctl with about as much as C2.

Fix
---
The oscillator load is counted as part of C2. The filter is now R 16 kOhm,
C1 24 pF and a drawn C2 of 0.1 pF, which with 1.0 pF of load gives 3.2 MHz
of closed-loop bandwidth and 64 degrees of margin at 159 MHz/V, and at least
60 degrees over a gain spread of plus or minus 30 %. Icp stays at 170 uA. The
model that the blocks bench will fit must take the filter impedance with the
oscillator connected.
