.. ==============================================================================
.. amp_cmp-high-common-mode.rst   pair too slow at 1.45 V common mode
.. ==============================================================================

======================================
Comparator at a high input common mode
======================================

1 Observation
=============

The first amp_cmp had a pfet_01v8_lvt input pair of W = 4 µm, L = 0.5 µm. Deck ``cmp0.sp`` (schematic, tt, 1.80 V, 27 C) clocks six comparators at 62.5 MHz with inputs of ±0.1 to ±5 mV around common modes of 0.3 to 1.6 V. Every decision was right from 0.3 to 1.35 V. At 1.45 V the output stayed high whatever the input sign, and at 1.6 V it stayed low. At 1.45 V the regenerative outputs had reached only 0.3 V at the end of the 8 ns evaluation phase. The pair sizes tried in the same deck are listed below.

.. list-table::
   :header-rows: 1

   * - Input pair (W / L)
     - 1.45 V common mode
     - Decision time at 1.45 V
   * - 4 µm / 0.5 µm
     - wrong
     - beyond 8 ns
   * - 8 µm / 0.5 µm
     - wrong
     - beyond 8 ns
   * - 8 µm / 0.35 µm
     - right
     - 2.6 to 3.3 ns
   * - 16 µm / 0.35 µm
     - right
     - 1.9 to 2.4 ns

2 Cause
=======

With the tail at vdd the pair has at most 0.35 V of source-gate voltage at a 1.45 V common mode, so it runs in weak inversion. Its drain nodes then charge slowly, and the cross-coupled pfets pass nothing until those nodes are above their own threshold. The output latch never sees a decision and keeps its old state.

3 Fix
=====

The pair is 16 µm / 0.35 µm (eight fingers) in a well tied to the tail, which removes the body effect. It decides within 2.4 ns at 1.45 V. At 1.6 V it still fails, which is outside the required range of 0.3 to 1.45 V. That range holds at tt and 1.80 V only. At ss, −40 °C and 1.71 V the pair cannot decide at the high flag's 1.28 V, so the high flag's comparator takes its inputs through level-shifting followers (``amp_cmp-slow-cold-high-flag``). The larger pair couples about 40 fC into each input on every clock edge, which is handled by the input filter described in the note on comparator kickback.
