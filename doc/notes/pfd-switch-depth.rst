.. ==============================================================================
.. pfd-switch-depth.rst   static phase offset from the switch drive
.. ==============================================================================

Static phase offset from the switch drive
=========================================

Seen
----
The loop bench settled with the feedback 139 ps ahead of the reference at
tt_27C_1v80 and 196 ps ahead at ss_125C_1v71 (settling runs, schematic).
A single pump channel with aligned reference and feedback (tt, 1.80 V,
27 C, schematic, vctl near 0.94 V) put 18.7 fC a cycle into the filter, and
``pump_unit.sp`` gave 18.1 fC at zero offset. The saved switch currents
showed the up switch on for 480 ps of each reset pulse and the down switch
for 342 ps.

Cause
-----
The down output switch was driven through dn, the NAND that made dnb and the
enable NOR, and the up switch through up and the enable NAND. The NAND
delayed only the start of the down window, because dnb rose as soon as the
flop was reset. The NOR's slow rising edge also met an nfet switch whose
source sits near 0.75 V, so the switch turned on only above about 1.3 V. The
up dummy switch also opened before the up output switch closed, so the
source node rose and added a spike to each up pulse.

Fix
---
dnb is now an inv_1 of the flop output, like upb, so each output switch sits
two gates behind its flop (up and the NAND, dnb and the NOR). The down
switch is driven by a nor2_4 for a fast rising edge. inv_1 has a weaker pfet
than clkinv_1, which ends the down window a little later and matches it to
the up window. The ordering that the note on the dummy path asks for now sits
in the pump: each dummy gate also takes its output switch's gate, so that a
dummy switch opens only after its output switch has closed.

The net charge a cycle at zero offset from the single channel (schematic,
vctl set by the preset) is listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - tt, vctl 0.45 V
     - 24.9 fC
     - 4.4 fC
   * - tt, vctl 0.94 V
     - 18.7 fC
     - -1.2 fC
   * - tt, vctl 1.35 V
     - 8.4 fC
     - -6.9 fC
   * - ss_125C_1v71, vctl 0.85 V
     - not run
     - -3.3 fC
   * - ff_n40C_1v89, vctl 0.90 V
     - not run
     - -0.3 fC

``pump_unit.sp`` gave -1.3 fC at zero offset, and all its checks passed.
1 fC is about 6 ps of offset at 170 uA.

The loop bench's settling runs (schematic, oscillator with five varactor
sections) then settled with the offsets below, against -139 ps at tt and
-196 ps at ss before.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled offset (feedback minus reference)
   * - tt_27C_1v80
     - -16.6 ps
   * - ss_125C_1v71
     - +11.9 ps
   * - ff_n40C_1v89
     - -18.4 ps
