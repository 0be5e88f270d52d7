.. ==============================================================================
.. loop-bring-up.rst    loop closed on behavioural blocks, then transistors
.. ==============================================================================

Loop bring-up at the typical corner
===================================

The loop was first closed with every block behavioural, and the blocks were
then replaced by their transistors in stages. Each stage starts with vctl
50 mV below its lock value and the feedback 1 ns late, at tt, 1.80 V, 27 C.
The runs are made by ``make loop-behavioural`` (file
``benches/loop_behavioural.py``), except the last, which is the loop bench.

.. list-table:: Bring-up stages
   :header-rows: 1

   * - Stage
     - Transistor blocks
     - Behavioural blocks
     - Result
   * - behavioural
     - kit flops of the detector
     - oscillator and dividers, pump, filter, reset delay
     - locked, wander 1.0 ps over the last ten of 116 cycles
   * - mixed
     - detector, pump, filter, bias
     - oscillator and dividers (4.0 GHz, 110 MHz/V)
     - locked, wander 3.6 ps over the last ten of 116 cycles
   * - loop bench
     - every block
     - oscillator and dividers in the settling run only
     - see the results table of the README

The first behavioural run slipped cycles. Its cause, a reference source
whose first edge came after the first feedback edge, is described in the
note on detector pairing.
