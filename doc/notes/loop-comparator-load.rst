.. ==============================================================================
.. loop-comparator-load.rst   limit comparators load vctl (open)
.. ==============================================================================

Limit comparators load vctl
===========================

Seen
----
A reading of the top level against the loop bench found that the two vctl
limit comparators sit on vctl, and each amp_cmp input carries 40 kOhm of
res_high_po and a 1 pF kickback capacitor. Below about 4 MHz that adds
2 pF to the 1 pF of C2 and oscillator load. ``model/loopcalc.py`` gives
48.7 degrees of phase margin with it at 164 MHz/V, against 64.6 degrees
without. The loop bench's settling run has no comparators and cannot show
the loss, although its transistor runs, which include them, lock at every
corner.

Cause
-----
The comparators are wired to the node that the pump drives, where every
capacitor counts as C2. Their kickback filter was sized on a bench whose
vctl source was 1 kOhm and 2 pF.

Attempt
-------
The filter's integrating node behind R was brought out as a port and both
comparators were moved onto it, where the 2 pF adds to the 24 pF of C1. In a
full CI run on a clean clone, tt and ss still locked (1.45 ps and 1.11 ps of
wander, no count or sign error), but the transistor check run at
ff_n40C_1v89 had not finished after 23 minutes, against 6 to 8 minutes
before, so the change was reverted.

Open
----
The comparators stay on vctl until the ff run is understood. The loop bench's
settling run must also include every block that loads vctl. This stays on
the pending list.
