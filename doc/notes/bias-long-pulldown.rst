.. ==============================================================================
.. bias-long-pulldown.rst   bias transient stopped at ss and 125 C
.. ==============================================================================

Bias transient stopped at ss and 125 C
======================================

Seen
----
At ss_125C_1v71 the oscillator bench stopped with a time step too small
0.38 ns into its transient, the mode bench with numbers out of range, and the
loop bench's first open-loop run failed its transient operating point. All
three run at tt and ff. The oscillator alone ran at ss and 125 C once vbn and
vgb came from ideal sources, and the bias block alone failed the same way
under a 10 uA kick on vbn. Removing the start-up pull-down xk1, a single
nfet_01v8 of W = 0.42 um and L = 20 um, made the bias transient run.

Cause
-----
The model of that long device at ss and 125 C stops ngspice's transient,
although its operating point solves. The same device at L = 8 um runs.

Fix
---
The pull-down is now three L = 7 um devices in series. At ss and 125 C the
bias transient runs, and the start-up node z settles at 1.65 V instead of
0.77 V, so the start-up device is fully off once the reference runs. vbn is
0.774 V there and 0.805 V at tt, as before.
