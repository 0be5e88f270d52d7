.. ==============================================================================
.. loop-logic-power.rst   PLL power without the calibration logic
.. ==============================================================================

=====================================
PLL power without the logic
=====================================

1 Observation
=============

The loop bench's pll_mw (36.0 mW at tt_27C_1v80 in the clean-clone run of
69176eb) is the supply power of the transistor deck over ten reference
cycles. The calibration logic is no part of that deck, and the stock flow
reports 1.12 mW for it at its slow corner and 1.63 mW at its fast corner.

2 Cause
=======

The logic is a synthesized block that only the flow sees, so no transistor
run of the loop draws its current.

3 Fix
=====

pll_mw now adds an allowance for the logic, taken from the flow's power
report at its fast corner (ff_n40C_1v95 view, 1.63 mW), which lies above the
logic's power at tt. The loop bench prints it apart as logic_allowance_mw.
A report at tt cannot be had from the loop bench itself, because benches
share no results and only the flow places and routes the logic. A tt report
of the netlist from synthesis alone, run once outside the bench (OpenSTA,
no switching activity given, as in the flow), gave 0.93 mW, against 0.75
and 1.08 mW for the same netlist at the flow's two corners, so it leaves out
about a third (the clock tree and the wires). The allowance raises pll_mw
to about 37.6 mW against the specification's 40 mW. The loop bench was not
run again for this change.
