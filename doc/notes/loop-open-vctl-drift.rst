.. ==============================================================================
.. loop-open-vctl-drift.rst   vctl moved while the loop was open
.. ==============================================================================

vctl drift with the loop open
=============================

Seen
----
The open-loop runs of the loop bench (decks ``free_0.sp`` to ``free_2.sp``,
tt_27C_1v80, schematic) started vctl at 0.85, 0.75 and 0.73 V with the pump
disabled, and vctl rose by 120 to 130 mV over the 52 ns of each run. The
oscillator gain fitted from these runs was therefore wrong, and the
transistor run that followed, started at the fitted lock voltage, drifted by
70 ps a cycle instead of starting in lock.

Cause
-----
The cores start from rest when their tails are enabled. As the swing grows,
the average charge on the varactors changes, and with the pump off nothing
but the filter holds vctl, whose C2 side is only about 1 pF.

Fix
---
The loop bench holds vctl at its preset value through a switch until the
pump is enabled, and for the whole of an open-loop run. This is the bench's
form of the preset voltage, as vctl_preset holds vctl at vmid in the chip
until the loop is closed.
