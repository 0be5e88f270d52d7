.. ==============================================================================
.. loop-model-step.rst   model and settling run started from different steps
.. ==============================================================================

Model and settling run from different steps
===========================================

Seen
----
The loop bench fits the real-number model at its corner and runs it with the
settling run's phase step (``+case=step``). The first comparison at
tt_27C_1v80 (schematic, oscillator with five varactor sections) gave an
agreement of 11.9 % of the 1 ns step. The largest difference, 119 ps, was at
the first cycle, and the difference then fell to a few picoseconds.

Cause
-----
The settling run sets the oscillator's starting phase so that the feedback
edge comes 1 ns after the reference source's edge, but the detector sees the
reference through the kit's clock buffer. The step that the detector saw was
878 ps, while the model started from exactly 1 ns.

Fix
---
The model now starts from the settling run's first offset, so both begin
with the same error at the detector. Run again on the same parameter file,
the model gave 1.4 % at tt, with the largest difference of 14 ps at cycle
27. The share is still taken of the 1 ns step. The loop bench then printed
an agreement of 1.43 % at tt_27C_1v80, 3.96 % at ss_125C_1v71 and 1.41 % at
ff_n40C_1v89.

The model's parameters come from the same command. The oscillator is the
settling run's (f0, Kvco and v0 on the fitted band, written as the model's
tank tables with the plan's coil and coupling), its load on vctl is the
bench's small-signal run, and a short run at the lock point gives the pump
currents, the filter's R, C1 and C2 with both comparators on the integrating
node, and the detector's reset pulse.
