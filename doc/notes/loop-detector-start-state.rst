.. ==============================================================================
.. loop-detector-start-state.rst   wrong pump sign from the detector's start state
.. ==============================================================================

==========================================
Loop check pumping the wrong way at ff
==========================================

1 Observation
=============

The first clean-clone run of ``.ci/run`` with the two-row core failed
``lock_sign`` at ff_n40C_1v89 with 10 of 10 cycles wrong. In the loop
bench's ten-cycle transistor run the feedback edge followed each reference
edge by 1.88 ns and more, yet every cycle's pump charge was negative, about
-1.26 pC in the first cycle and -0.5 pC later. At 210 uA that is a down
pulse of about 6 ns, from each feedback edge to the next reference edge.
tt_27C_1v80 and ss_125C_1v71 gave 0.

2 Cause
=======

The run starts from an operating point, where each detector flop takes
whichever state ngspice finds. Saving the flop outputs showed the down flop
(``xpll.xpfd.qd``) at 1.89 V and the up flop at 0 V there. The first
reference edge then only cleared both, the next feedback edge set the down
flop, and the detector stayed in the regime that pairs each feedback edge
with the following reference edge. A ``.nodeset`` of both outputs to 0 V
did not change the operating point.

3 Fix
=====

The transistor decks of the loop bench (the open-loop fit runs and the
ten-cycle run alike) set both flop outputs to 0 V with ``.ic`` at the
operating point. Rerun alone from the failed run's deck, the ten-cycle run
at ff_n40C_1v89 started with both flops at 0 V and pumped up in every
cycle, from 1.26 pC down to 0.49 pC. The whole bench at every corner is in
the README's results table from the next clean-clone run.

The detector has no reset input, so on silicon the first edges after
power-up decide the same regime, and a loop that starts in the wrong one
must slip a cycle before it locks. Whether the model's lock time covers
that case was not checked.
