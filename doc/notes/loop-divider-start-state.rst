.. ==============================================================================
.. loop-divider-start-state.rst   transistor run placed from another divider state
.. ==============================================================================

==============================================
Loop check started 4 ns from its feedback edge
==============================================

1 Observation
=============

With the loop bench's first band at ff_n40C_1v89 set to 11, the band the
search settles on, one band run and one open-loop run sufficed, and the
ten-cycle transistor run failed. First the bench stopped with no predicted
feedback edge after the pump's release, and once the prediction was taken
from the nearer open-loop run, ``lock_sign`` read 5 of 10 (``signoff sim
signoff/kotep.toml loop --corner ff_n40C_1v89``, extracted core). The
feedback edge led the reference by 3.1 ns in the first cycles, where the
bench places it 1 ns late, and the detector paired each feedback edge with
the reference edge before it.

2 Cause
=======

Every transistor deck starts from an operating point, where the divider's
flops and dynamic nodes take whichever state ngspice finds. The band run at
vmid and the open-loop run 0.1 V above it both started with fb low, and
their rising edges came at 5.30 and 2.27 ns, 12 oscillator cycles apart.
The transistor run started with fb high and its rising edges at 6.28 ns
and on. The tanks reached 0.2 V at 1.57 to 1.58 ns in all three runs, so
the start-up was the same and only the divider's state differed. The bench
interpolated the edges of the two open-loop runs edge by edge, which is
meaningless between two divider states, and extrapolated past the upper
run. The earlier first band of 10 gave other runs, in which the same
weakness did not show.

3 Fix
=====

The transistor decks of the loop bench set the slave nodes of the three
static flops of div8 and the output node of both TSPC stages to 0 V with
``.ic`` at the operating point, as they do for the detector's flops, so
every run starts from one divider state. The predicted edges now keep the
nearer open-loop run's edges and move only its period towards the other
run's, so a state difference left between runs can no longer be
interpolated. Rerun at ff_n40C_1v89 the bench gave ``lock_sign`` 0,
``lock_count`` 0 and a wander of 0.717 ps in 10.9 CPU-minutes, with one
band run in place of three.
