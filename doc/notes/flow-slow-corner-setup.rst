.. ==============================================================================
.. flow-slow-corner-setup.rst   logic short of setup at the slow corner
.. ==============================================================================

=======================================
Logic short of setup at the slow corner
=======================================

1 Observation
=============

The first run of ``flow/run.sh`` (stock flow, sky130hd, routed and extracted
by the flow, slow view ss_100C_1v60 and fast view ff_n40C_1v95 with 5 %
derates) ended with a worst setup slack of -2.67 ns at the slow corner and a
total negative slack of -130 ns. Every failing endpoint was a register of
the sequencer (state, timer, band, amp, base, phase, preset_age
and cp_en among them). The fast corner met setup with 2.0 ns, and hold met
at both corners.

The worst path started at ``base`` and ran through ``count = edge_total -
base``, the saturating sum in ``phase_add`` and ``phase_move`` into the loss
of lock flag, which selects every next-state value. It arrived 19.38 ns after
the clock edge at the ``clk`` port. Most of its cells were the kit's ``fa_2``
and ``ha`` cells in carry chains, and each falling carry took 0.72 to 0.75 ns
at the slow corner.

2 Cause
=======

The platform maps every adder onto the kit's full-adder and half-adder cells
(``ADDER_MAP_FILE``) before ABC sees the logic, so the three subtractions in
series were built as ripple chains of slow cells that ABC could not
restructure. The RTL was not at fault, because the same logic meets the
period once ABC maps the adders.

3 Fix
=====

``flow/config.mk`` clears ``ADDER_MAP_FILE``, so the adders reach ABC as plain
logic and are mapped with its speed script. No constraint or RTL was changed.
The run below is ``signoff sim signoff/kotep.toml flow`` with the flow's own
extraction, at both of its corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Worst setup slack
     - 0.20 ns
     - 2.05 ns
   * - Worst hold slack
     - 0.34 ns
     - 0.12 ns
   * - Power (vectorless estimate)
     - 1.15 mW
     - 1.68 mW

The detailed router left no violation, and the standard cells take
13,574 um^2 at 48 % utilisation. The worst register-to-register setup slack
at the slow corner is now 1.70 ns. The worst setup path overall is the
register read from ``reg_addr`` to ``reg_rdata``, which is combinational and
gets 20 % of the period once the host's input and output budgets of 40 %
each are taken, so its 0.20 ns depends on those budgets rather than on the
sequencer.
