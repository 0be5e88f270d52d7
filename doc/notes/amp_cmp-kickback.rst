.. ==============================================================================
.. amp_cmp-kickback.rst   clock kickback shifted the vctl limits
.. ==============================================================================

=====================================
Comparator kickback on vctl and vlo
=====================================

1 Observation
=============

In the first run of ``sense_unit.sp`` (schematic, tt, 1.80 V, 27 C) the two limit comparators, with their gates straight on their inputs, tripped 5.3 mV below the average of vlo and 6.9 mV below that of vhi, although the same comparator resolves 0.1 mV between ideal sources. Deck ``kick1.sp`` showed the cause at each rising clock edge. vlo (a res_high_po ladder with 0.9 pF) jumped by 53 mV and vctl (1 kohm and 2 pF) by 37 mV, and both recovered at their own rates, so the two inputs differed by several millivolts at the next decision.

2 Cause
=======

During reset the tail floats and falls to about one threshold above the input, and at the rising edge it returns to vdd. The 16 µm input pair couples about 40 fC into each input on every edge. The charge is the same on both sides, but it turns into a differential error wherever the two sources differ in impedance. On the loop filter the same charge would move vctl by tens of millivolts at 62.5 MHz.

3 Fix
=====

Each input of amp_cmp now passes through 40 kohm of res_high_po to a 1 pF MIM at the gate. The kick stays on the local capacitors, which are equal, and leaves through the resistors slowly enough that the rising and falling kicks mostly cancel before they reach the source. Deck ``kick2.sp`` (with 50 kohm) showed the kick on vctl falling from 37 mV to 2 mV. The filter delays the input by 40 ns, so a ramp appears to trip late by the ramp rate times 40 ns, and the testbench ramps slowly for that reason.
