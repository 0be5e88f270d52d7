.. ==============================================================================
.. loop-band-pick.rst   loop bench took three free runs to find the band
.. ==============================================================================

Band pick of the loop bench
===========================

Seen
----
In the last CI run before this change the loop bench at ff_n40C_1v89 ran
three open-loop runs at vmid, on bands 6, 9 and 10, before its fit and
settling run, and was the critical path of the whole run at 19.9 CPU
minutes.

Cause
-----
The bench moved the band by the frequency error divided by a fixed step of
1.5 %. The step is a fixed capacitance on a tank whose total grows with the
code, so in frequency it runs from about 1.5 % at code 0 to 1.0 % at code 15,
and from band 6 the rule fell short twice.

Fix
---
Tank capacitance is linear in the band code, so the bench now picks the band
on 1/f^2. From one run at vmid on band b with frequency f, the band nearest
the target f_t is b + (1 - (f_t/f)^2)/s, where s is one code's share of the
tank at 4 GHz. s starts at 0.0267 (23.5 fF a side against 879 fF, from the
oscillator bench), and after a second run the bench uses the share that the
two runs give. The first band at each corner is the one that the last runs
found (6 at tt, 3 at ss, 10 at ff). The bench prints ``band_runs``, and
stops after three runs or when a band repeats, keeping the run nearest the
target.

The loop bench's CPU time before and after is listed below (schematic,
``signoff sim``, one corner at a time on a shared machine).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (CI)
     - After
   * - tt_27C_1v80
     - 14.7 min, band 6
     - 12.2 min, band 6, one band run
   * - ss_125C_1v71
     - 16.4 min, band 3
     - 10.8 min, band 3, one band run
   * - ff_n40C_1v89
     - 19.9 min, band 10
     - 10.4 min, band 10, one band run

The tt and ss runs include the threshold run of the comparators and the ff
run does not. None of them includes the model comparison, and all three came
before the oscillator change of five varactor sections.

With the oscillator of five varactor sections, and with the thresholds and
the model comparison in the bench, the same bench took 10.7 minutes at tt (band 6,
one band run), 12.6 minutes at ss
(bands 3 and 4, two band runs, the measured share then picked band 4) and
13.6 minutes at ff (band 10, one band run).
