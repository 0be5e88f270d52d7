.. ==============================================================================
.. blocks-slow-cold-operating-point.rst   top deck at the slow cold crossing
.. ==============================================================================

Blocks bench top deck at the slow cold crossing
===============================================

Seen
----
At ss_n40C_1v71 (``tools/crossings.py``) the blocks bench stopped in its
top-level deck, so no blocks row had a value there. The deck's operating
points at vctl 0.85 and 1.1 V came from ngspice's pseudo-transient fallback,
which the bench refuses. Run one at a time from a fresh start, the same deck
found its operating point by source stepping at 0.35, 0.6, 0.9 and 1.35 V and
failed at 0.85 and 1.1 V. Gmin stepping failed at every level. At tt_27C_1v80
and ss_125C_1v71 dynamic gmin stepping passes on this deck.

The fallback's result is not an operating point. After its 10 ns the ladder
taps were still charging (vmid 0.46 V against 0.855 V) and the integrating
node of the filter sat at 0.24 V with vctl held at 0.6 V, so the refusal is
right.

Cause
-----
No node without a DC path and no second solution of an analog block was
found. The bias, the ladder and every node of the oscillator and its taps
took the same values within 50 uV in the converged runs at 0.35, 0.6, 0.9
and 1.35 V, so those nodes do not move with vctl. Only the logic took different states from one run to
the next (flops, divider, detector and comparator latches), each of them a
valid solution, and in one run the divider sat at a metastable point.

The stepping fails on the oscillator. Runs at vctl 0.85 and 1.1 V with a
``.nodeset`` taken from the converged run at 0.6 V gave the results below.

.. list-table::
   :header-rows: 1

   * - Nodes set
     - vctl 0.85 V
     - vctl 1.1 V
   * - none
     - fallback
     - fallback
   * - logic, 97 nodes
     - source stepping
     - fallback
   * - bias and ladder
     - fallback
     - source stepping
   * - tank nodes only
     - fallback
     - source stepping
   * - tap buffers only
     - fallback
     - fallback
   * - oscillator inside the vco
     - gmin stepping
     - gmin stepping
   * - oscillator, tank nodes and taps
     - direct
     - direct
   * - every node
     - direct
     - direct

Removing any one of the comparators, the divider, the mode latches, the
detector and pump or the peak detectors also let source stepping pass at
0.85 V, so which level fails is as sensitive to the netlist as at
ff_n40C_1v89 (see the note on the limit comparators' load). The cold slow
devices make the many bistable cells of the deck steep, and neither
homotopy of ngspice follows them from its zero start to the solution.

Fix
---
The bench now runs the top deck's netlist once for its operating point at
vctl 0.9 V (``top_seed``, which fails like every deck if it needs the
fallback) and gives every node of the oscillator, its tank nets and its tap
buffers to the top deck as a ``.nodeset``. A nodeset only starts the
iteration, so every operating point of the top deck is still a converged
solution of the whole deck. Those nodes do not depend on vctl, so the seed
is their own value at every level. The logic is not seeded, because any
state it takes there is one that the running circuit passes through.

``python3 tools/crossings.py -j 1 build/op/cross blocks`` then gave every
operating point of the top deck by dynamic gmin stepping at both crossings,
and every blocks row a value. The figures are below (schematic blocks,
extracted core, with the working tree's peak detector of that time).

.. list-table::
   :header-rows: 1

   * - Row (bench figure)
     - Limit
     - ss_n40C_1v71
     - ff_125C_1v71
   * - bandwidth (bw_mhz)
     - 2 to 6 MHz
     - 3.077
     - 2.968
   * - phase_margin (pm_deg)
     - at least 55 deg
     - 59.30
     - 59.44
   * - lock_time (lock_us)
     - at most 30 us
     - 26.85
     - 25.93
   * - model_formula (formula_err_pct)
     - at most 1 %
     - 0.182
     - 0.133

``signoff sim`` of the blocks bench afterwards met all four rows at
ff_n40C_1v89 (bandwidth 2.78 MHz, margin 60.0 degrees, lock 26.7 us, formula
0.180 %) and at ss_125C_1v71 (3.32 MHz, 58.3 degrees, 26.1 us, 0.137 %), with
the same working tree. At ff_n40C_1v89 r_preset matched the last sign-off
run to eight digits and the vctl impedance stayed within 0.23 % of it. tt_27C_1v80
was not run.

Preset settling
---------------
The sequencer waits PRESET_SETTLE, 192 cycles of clk_logic at 62.5 MHz
(3.072 us), after the preset closes and before the first band count, and
that wait should hold five time constants of the preset path. The time
constant is r_preset times C1, C2 and the load on vctl, as the model takes
it. The table below gives it from the fitted parameters of the blocks bench
(the crossings from the run above, the sign-off corners from the last
sign-off run of the blocks bench).

.. list-table::
   :header-rows: 1

   * - Corner
     - r_preset
     - Capacitance
     - Time constant
     - Window in time constants
     - Left of a step after the window
   * - tt_27C_1v80
     - 25.6 kOhm
     - 40.1 pF
     - 1.03 us
     - 2.99
     - 5.0 %
   * - ss_125C_1v71
     - 39.8 kOhm
     - 44.3 pF
     - 1.76 us
     - 1.74
     - 17.5 %
   * - ff_n40C_1v89
     - 19.4 kOhm
     - 36.0 pF
     - 0.70 us
     - 4.40
     - 1.2 %
   * - ss_n40C_1v71
     - 121.4 kOhm
     - 36.0 pF
     - 4.37 us
     - 0.70
     - 49.5 %
   * - ff_125C_1v71
     - 32.5 kOhm
     - 44.2 pF
     - 1.44 us
     - 2.14
     - 11.8 %

The rule of five time constants is therefore missed at every corner, and at
ss_n40C_1v71 half of a step from a railed vctl is left when the first band
count starts. At 191 MHz/V that is about 0.4 V or 2 % of frequency there,
more than a band step. Most of r_preset at that crossing is the preset
switch, an nfet of w = 2 um whose source sits at vmid (0.855 V) and which
has little gate drive at slow and cold. The ladder alone, about 21.6 kOhm at
vmid with typical resistors, gives a time constant of about 0.8 us. Neither the switch nor the wait was
changed here, because either move needs the blocks bench again at every
corner.
