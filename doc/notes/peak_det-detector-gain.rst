.. ==============================================================================
.. peak_det-detector-gain.rst   follower in strong inversion, low gain
.. ==============================================================================

============================
Peak detector gain and droop
============================

1 Observation
=============

The first peak follower was a 1 µm / 0.15 µm nfet_01v8_lvt with 25 µA of discharge current and a matched replica. Deck ``pd0.sp`` (schematic, tt, 1.80 V, 27 C) steps the tank amplitude with a 50 ohm source. The hold node rose only 0.6 V for each volt of amplitude near 0.3 V, and at 0.3 V it sat 0.11 V above the replica instead of close to 0.3 V. The sizes tried in decks ``pd_*.sp`` are listed below.

.. list-table::
   :header-rows: 1

   * - Follower width
     - Discharge current
     - Gain near 0.3 V
     - Hold above replica at 0.3 V
   * - 1 µm
     - 25 µA
     - 0.60
     - 0.11 V
   * - 1 µm
     - 10 µA
     - 0.73
     - 0.15 V
   * - 2 µm
     - 10 µA
     - 0.77
     - 0.17 V
   * - 2 µm
     - 5 µA
     - 0.80
     - 0.18 V

2 Cause
=======

At 25 µA the 1 µm follower runs in strong inversion. It conducts only near the crest, where its current must be many times the average, so the hold node settles well below the crest by a gate overdrive that grows with the conduction current. That overdrive depends on mobility and does not cancel in the replica.

3 Fix
=====

The follower is 2 µm wide with 10 µA, near weak inversion, where the droop is a few thermal voltages. It loads the tank with about 2 fF. The remaining droop is taken up by a res_high_po of about 18 kohm between the hold node and pk, which carries the discharge current and places the trip near 0.30 V. Halving the current again gave little more gain and would slow the response to a falling amplitude.
