.. ==============================================================================
.. cpump-enable-recovery.rst   up current missing after pump enable
.. ==============================================================================

Up current missing after the pump is enabled
============================================

Seen
----
In the loop bench's transistor run at tt_27C_1v80 (deck ``check.sp``,
schematic), the feedback lagged the reference by 860 to 900 ps, yet the pump
delivered net negative charge in cycles 2 to 4 after cp_en rose, about
-60 to -90 fC each. The saved switch currents showed the down pulse of each
reset but no up current at all in those cycles, so three of the first ten
cycles corrected with the wrong sign.

Cause
-----
cp_en switched the pump off by pulling the PMOS mirror gate to vdd and the
NMOS mirror gate to vss. The mirror gate gp carries the 144 um up source and
a 0.5 pF filter capacitor, about 1.7 pF in all, which the 50 uA reference
branch needs about 30 ns to pull back down. The down sink recovered within a
few nanoseconds, so the pump only sank current for the first cycles after
the loop was closed.

Fix
---
The sources now stay biased, and cp_en steers both currents into the
replica node through two NAND2 and two NOR2 kit gates in the switch drive.
A bench of the pump alone (up pulses 1.5 ns after enable) gave 176.9 fC of
up charge in the first pulse, the same as in later ones, and no charge
while cp_en was low.
