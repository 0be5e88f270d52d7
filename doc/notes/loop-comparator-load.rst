.. ==============================================================================
.. loop-comparator-load.rst   limit comparators loaded vctl
.. ==============================================================================

Limit comparators loaded vctl
=============================

Seen
----
A reading of the top level against the loop bench found that the two vctl
limit comparators sat on vctl, and each amp_cmp input carries 40 kOhm of
res_high_po and a 1 pF kickback capacitor. Below about 4 MHz that adds
2 pF to the 1 pF of C2 and oscillator load. ``model/loopcalc.py`` gives
48.7 degrees of phase margin with it at 164 MHz/V, against 64.6 degrees
without, and the loop bench's settling run, which has no comparators, could
not show the loss.

Cause
-----
The comparators were wired to the node that the pump drives, where every
capacitor counts as C2. Their kickback filter had been sized on a bench whose
vctl source was 1 kOhm and 2 pF.

Fix
---
The filter now brings out its integrating node behind R (port ``zero`` of
lpf, net ``vint`` in the top level), and both limit comparators sense it.
There the 2 pF adds to the 24 pF of C1, which moves the zero by less than
10 %, and the flags see the average control voltage without pump ripple.
The loop bench's transistor runs include the comparators, and its settling
run leaves them out, which now matters only to that 10 % of C1.
