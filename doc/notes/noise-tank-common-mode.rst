.. ==============================================================================
.. noise-tank-common-mode.rst   tank common-mode noise in the jitter budget
.. ==============================================================================

==========================================
Tank common-mode noise left out of budget
==========================================

1 Observation
=============

The jitter budget carried the tank's differential noise alone. The one
earlier attempt measured only the conversion: the noise bench's ISF deck
with each kick split into 10 fC from ground into both xp0 and xn0 moved the
ring's phase by 1.1e-5 rad/fC rms, about 33 dB below a differential kick.
The common-mode noise density at the tank was not simulated, so no figure
entered the budget.

2 Cause
=======

The oscillator noise deck read only half the difference of the currents in
the sources that hold xp0 and xn0, and the bench had no common-mode ISF.

3 Fix
=====

The noise bench now runs a third ISF transient with 12 common-mode kicks of
30 fC into each of xp0 and xn0, against the same reference run, and the
oscillator noise deck reads half the sum of the same two currents at the 12
bias points, with the coil's common-mode loss noise beside it. The budget
carries the common mode through its own ISF as a source of its own, shaped
by the loop like the oscillator. The table below gives the figures of run
``noise_b2`` at ss_125C_1v71.

=================================================== ================
Figure                                              Value
=================================================== ================
Common-mode ISF, rms over the kicks                 1.24e-5 rad/fC
Gamma_rms and Gamma_dc of the common mode           0.0033, -0.0008
Common-mode over differential density, 1 kHz        38 (crossings), 1 (peaks)
Jitter from the common mode                         0.005 ps
Total jitter                                        0.946 ps
=================================================== ================

The extra run costs 64 CPU-seconds. An ISF ten times larger would give
0.049 ps and a total of 0.947 ps, so the common mode does not bear on the
jitter row.
