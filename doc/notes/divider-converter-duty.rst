======================================
Converter duty at 5 GHz
======================================

1 Observation
=============

The first divider bench run (``divider.sp``, schematic, tt_27C_1v80) drove the converter from a real cml_buf with units=2. It used a 1:1 mirror and a duty feedback of two 30 kΩ resistors with 50 fF. Every count was 32 from 3.0 to 4.5 GHz. At 5.0 GHz the first output period after the start-up interval counted 34, and the converter duty was 75 % at 3 ns, 69 % at 9 ns and 62 % after 20 ns. During that time the first TSPC stage missed input edges. The same bench showed that the tap buffer output has a common mode of 1.31 V and about 0.4 V peak per side, not vdd - 0.2 V and 0.2 V.

2 Cause
=======

The mirror node y falls through the pair at once but rises only after the pole at x, so the output stays high longer as the rate rises. The feedback current was limited to about 15 µA, which could not pull the duty back at 5 GHz, and its time constant left the duty high for several nanoseconds after power-up.

3 Fix
=====

Making the output side of the mirror 1.2 times the diode and halving the feedback resistors fixed the bench case, but deck ``conv_cm16.sp`` (schematic, tt, 1.80 V, 27 C), driven with 0.2 V peak per side at 1.6 V through 300 Ω, then gave 24 % duty and no output at 5 GHz. The mirror is now 1:1, and a second feedback path of the same values runs from zb into the diode node x, which doubles the correction range. The results of the two decks are listed below (duty over the last 5 ns of each run).

.. list-table::
   :header-rows: 1

   * - Input
     - Deck
     - 3.0 GHz
     - 4.0 GHz
     - 5.0 GHz
     - 5.5 GHz
   * - cml_buf units=2, 0.35 V per side at its input
     - ``conv_final.sp``
     - 51 %
     - 53 %
     - 56 %
     - 59 %
   * - 0.2 V per side at 1.6 V through 300 Ω
     - ``conv_cm16.sp``
     - 49 %
     - 47 %
     - 49 %
     - 52 %

With the cml_buf drive the first divider settles 4.3 ns after power-up at 5 GHz and 8.3 ns at 5.5 GHz. At 6 GHz it still misses edges after 19 ns, so the converter sets the upper end of the chain.
