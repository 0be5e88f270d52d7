.. ==============================================================================
.. design_review.rst    review of the kotep plan and its coverage
.. ==============================================================================

==========================
Kotep design review record
==========================

1 Review of the plan
====================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults they could
show. The reviews also found the spacing budget, the spur and the jitter
estimate sound. The spine bench covers the spacing (``spacing_low``,
``spacing_high``, ``duty_low``, ``duty_high``) on the extracted core at every
corner, in 12 fixed-seed mismatch samples, the pump bench the spur
(``reference_spur``) at every corner, and the noise bench the jitter
(``jitter``) at ss_125C_1v71. The table below keeps each finding with its severity, the fix or
the reason for none, and the bench that covers it. A bench named as not built
yet has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Varactor with its gate on the tank at VDD stays in accumulation, so
       Kvco falls to 12 to 44 MHz/V, bands leave gaps and the oxide sees
       2.44 V at a cold start.
     - high
     - Varactor gates AC-coupled to the tank through MIM and biased from
       vgb through res_high_po, with source, drain and well on vctl.
     - Bench osc (``tuning_low``, ``tuning_high``, ``band_overlap``, Kvco at
       vmid, largest device voltages), run at every corner. The varactor is
       split into three sections biased at about 0.7 V, vgb and 1.45 V to
       keep Kvco even. Bench blocks (``bandwidth``, ``phase_margin``) at
       every lock point of every corner.
   * - 2
     - The band search keeps a band up to one step fast, and at the slow
       corner vctl rails before the loop locks.
     - high
     - Both edges of fb_half counted, bit kept at 2W - 2 or more, final
       count with band_fail beyond 3 counts, varactor reach of half a step
       plus 0.8 % on each side of vmid.
     - Varactor reach: bench osc prints ``reach_up_pct`` and
       ``reach_down_pct`` between the corner's own flags. Logic bench cases
       ``slow_boundary_seed1`` and ``slow_boundary_seed3``, and the model's
       ``lock_time`` in bench blocks at every corner.
   * - 3
     - A lock detector of plus or minus one count in 64 reads a slipping
       loop as locked.
     - high
     - Running phase count over windows of 64 cycles from loop close, and
       vctl limit comparators at 0.35 V and 1.35 V.
     - Logic bench cases ``railed_fast``, ``drift_down_after_lock`` and
       ``drift_up_after_lock``, and the model's assertion that a locked
       loop holds its phase error within 10 ps, seen to fire in
       ``tests/test_model.py``.
   * - 4
     - With Icp of 200 uA the closed-loop bandwidth is 4.18 MHz and
       reaches the 6 MHz limit over the spread.
     - medium
     - Icp of 170 uA, and Icp, R and C1 fixed from the measured Kvco.
     - Bench blocks (``bandwidth``, ``phase_margin``), worst over the
       reference range and every lock point, at every corner.
   * - 5
     - The loop bench gave up the transistor run after 15 minutes, while
       the specification allows the two-run form only beyond 30.
     - medium
     - The 30-minute rule, with the loop corners started first.
     - Bench loop, whose CPU time at each corner is printed as ``cpu_min``.
       ``make loop-whole`` runs the single transistor deck once. At tt it took
       64.1 minutes of ngspice analysis time, so the loop bench uses the
       two-run form.
   * - 6
     - 1.6 mA per core was computed to give 0.69 V per side.
     - low
     - None. The figure doubles the amplitude, which is (2/pi) I Rp per
       side, about 0.35 V.
     - Bench osc, tank amplitude against tail code (``amp_mv_code*``) and the
       largest tank, pair and oxide voltages.

2 Second review
===============

A second review of the plan and the specification gave five more cases,
listed below with their state in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A
     - After a loss of lock with auto_relock set, the cores restart together
       and can settle in the -45 degree mode, which the band search and
       lock detector cannot see.
     - high
     - The mode is checked before every loop close and in every window of
       the lock monitor, and a wrong mode restarts the cores staggered in
       the other order.
     - Logic bench cases ``oscillation_lost``, ``start_m45``,
       ``start_p135``, ``start_m135``, ``forced_restart`` and
       ``mode_fail``.
   * - B
     - A band kept at a count of 254 locks near the high flag and leaves
       less reach than the drift from -40 to 125 C.
     - medium
     - The fixed-band drift over temperature is counted in the varactor
       reach between the flag thresholds, and the band search counts over
       192 cycles (a band is kept at 382 of 384) so that two counts take
       less of the reach.
     - Bench osc runs its lock band again at -40 and 125 C with the
       corner's process, passives and supply, and prints the reach left on
       each side of vmid after half a band step, two counts and that drift
       (``drift_margin_pct``). The project's row ``drift_reach`` holds it at
       zero or more. ``signoff sim`` of bench osc on the extracted core gave
       a drift of 0.69, 0.62 and 0.86 % and, with 128-cycle counts, a least
       margin of -0.019, -0.044 and -0.236 % at tt, ss and ff; with
       192-cycle counts the row is met (see finding 12). ``make osc-drift`` showed that the bench's own
       temperature setting gives the same frequencies as a header at -40
       and at 125 C.
   * - C
     - The varactor wells and junctions load vctl and roughly double C2, so
       the true phase margin is below 55 degrees.
     - medium
     - The oscillator's vctl capacitance is counted in C2, and the model
       takes the filter impedance measured with the oscillator and both
       comparators connected.
     - Bench blocks fits R, C1 and C2 to that impedance at every corner and
       prints the loop figures from the measured impedance too. With the
       extracted core the load rose to 1.5 to 2.5 pF and the margin fell to
       52.1 degrees at ss; the filter went to 13.5 kOhm and 36 pF (see the
       note on the phase margin with the drawn core on vctl).
   * - D
     - Automatic relock searches with vctl left at its limit and picks the
       same band again.
     - medium
     - vctl_preset is asserted and cp_en cleared whenever the loop is open
       or a tail is off, and no band count starts before the preset has
       been on for 192 cycles.
     - Logic bench cases ``relock_vctl_low`` and ``relock_vctl_high``.
   * - E
     - After cycles slip, the running phase count keeps its offset and lock
       never returns.
     - medium
     - The running count is cleared on loss of lock and on every failed
       four-window trial.
     - Logic bench cases ``cycle_slips`` and ``cycle_slips_no_relock``.

3 Review of the changed plan
============================

After the first loop the plan was changed and reviewed once more, with the
first loop's measured values. Its findings keep their numbers below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 8
     - At ff_n40C_1v89 with the reference at 121.875 MHz the loop locks at
       a low Kvco and the bandwidth falls to about 1.9 MHz.
     - high
     - Icp and R checked at the smallest and largest Kvco of every real lock
       point. A band-set pump trim is kept in reserve.
     - Bench blocks, ``bandwidth`` and ``phase_margin`` as the worst over
       the reference range and every lock point that the band search can
       leave. With the extracted core and the filter re-sized for its
       load, the worst lock point at ff_n40C_1v89 gave 2.79 MHz and 60.1
       degrees, so no pump trim was needed.
   * - 9
     - amp_ok in the loss-of-lock rule drops a good lock when the part warms.
     - high
     - amp_ok is not a loss-of-lock condition. The trim ends one code above
       the lowest accepted code, and in lock two low samples raise the tail
       code by one.
     - Logic bench case ``amp_drift``, and bench osc's amplitude against
       tail code at every corner.
   * - 10
     - vctl is not back at vmid when a relock counts.
     - medium
     - The preset is asserted whenever the loop is opened or the tails are
       off, and the first count waits 192 cycles of preset.
     - Logic bench cases ``relock_vctl_low`` and ``relock_vctl_high``,
       with the preset settling through r_preset. Bench blocks measures
       r_preset at every corner. It was 25.6 to 39.8 kOhm, so the wait held
       only 1.7 to 3.0 time constants. A 5.2 kOhm ladder and low-threshold
       switches bring it to 4.8 to 8.9 kOhm and 7.7 time constants or more
       (note on the preset of the loop filter).
   * - 11
     - The comparators sensed a buffer that does not reach the low flag.
     - medium
     - Both comparators sense the filter's integrating node behind R,
       which carries the mean of vctl.
     - Bench blocks prints ``sense_err_mv``, the largest difference between
       vctl and the sensed node from 0.25 to 1.45 V, at every corner. The
       loop bench's settling run keeps both comparators on transistors.
   * - 12
     - Flags and window written as fixed voltages leave little reach above
       vmid at ss_125C_1v71.
     - medium
     - Flags and vmid are taps of the bias ladder, so fractions of VDD, and
       the reach rule is read between the corner's own flags.
     - Bench osc prints ``reach_up_pct`` and ``reach_down_pct`` at every
       corner. With the five-section varactor on the schematic core the
       reach was 2.49 and 2.37 % at tt, 2.94 and 2.30 % at ss and 2.09 and
       2.23 % at ff (down and up), against 2.20, 2.27 and 2.06 % needed with
       the measured drift of 0.75 %. On the extracted core it is 2.26 and
       2.15 % at tt, 2.72 and 2.12 % at ss and 1.90 and 2.01 % at ff. With
       the drifts of 0.69, 0.62 and 0.86 % measured in the same command the
       rule needed 2.17, 2.16 and 2.14 % with a band search over 128
       cycles and misses at every corner. The search now counts over 192
       cycles, so two counts are 0.53 % in place of 0.8 %, and the margins
       are +0.37 and +0.25, +0.83 and +0.23, and +0.03 and +0.15 % (down and
       up), so ``drift_reach`` is met at tt, ss and ff. On the redrawn
       core it is met at the ss_n40C_1v71 crossing with +0.100 % (the
       oscillator bench run through ``tools/crossings.py`` at that one
       crossing, extracted core), where it missed by 0.051 % before.

4 Review of the drawn core's wiring
===================================

A review of the drawn core read its netlists, layout script and benches and
ran short checks at one corner. It found that every deck simulates a
capacitance-only extraction, so the wiring's resistance, which in an LC
tank is loss, reaches no bench. The plan was changed to match (finding 20
below), and the table gives each repair with the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The first drawn core had 15.1 Ohm at tt from each coil port to the
       pair (grouped fingers) against the coil's 4.27 Ohm a half. Its full
       resistive extraction ran at 134.6 mV a side at tt, band 8, code 15,
       against 444 mV capacitance-only and the 294 mV trip, and did not
       oscillate at ss_125C_1v71, so the trim would end in amp_fail.
     - high
     - Core redrawn in two rows with wide, short tank wiring, equal node
       loads and the pair's drains on metal 3 to 5. Three recorded attempts
       (note on the tank wiring resistance). The port figure is 2.39 Ohm at
       ss_125C_1v71 against 0.40 Ohm and stays open in ``signoff/pending``.
     - Bench wiring in ``signoff/osc_core.toml``, row ``wiring_port`` at
       every corner, and ``make rc-compare`` (see R5).
   * - R2
     - The anti-phase return links ran 323 and 396 um against 120 to 128 um
       for the in-phase links (21.3 and 22.6 Ohm against 17.5 and 18.2 Ohm
       port to port at tt), which skews the phase steps.
     - high
     - Two-row floorplan with every link across one channel, 1.89 to
       2.06 Ohm at tt. The spread is 12.2 % at ss_125C_1v71 against 5 %
       and stays open in ``signoff/pending``.
     - Bench wiring, row ``wiring_link_spread`` at every corner.
   * - R3
     - The pair's 5 um gate fingers were contacted at one end, 109 Ohm of
       effective gate resistance a device at tt, about 7 % of swing.
     - medium
     - 2.5 um fingers contacted at both ends, 14.3 Ohm at tt and 19.1 Ohm
       at ss_125C_1v71 against a 30 Ohm bound for 2 % of swing.
     - Bench wiring, row ``wiring_gate``, and the fault
       ``layout_gate_one_end`` (the lower contact row's licon left out,
       DRC and LVS clean), which that row catches.
   * - R4
     - No capacitance-only deck can see a layout slip that raises the
       wiring's resistance and leaves LVS clean.
     - high
     - A resistance check solves Magic's resistive extraction of the core
       at DC, scaled to each corner's metal and temperature, and never
       simulates it.
     - Bench wiring (``benches/wiring.py``, tests in
       ``tests/test_resistance.py``) and the fault ``layout_gate_one_end``.
   * - R5
     - The view that signoff judges must be shown to stand for the drawn
       core with its resistance.
     - high
     - One recorded run of both views at tt_27C_1v80 and ss_125C_1v71.
       The frequency agrees within 0.4 %, but the resistive view swings
       249 mV at tt and 108 mV at ss_125C_1v71 at code 15, under the
       294 and 265 mV trips, with steps of 39.6 to 50.6 degrees at ss. The
       bank switch lines, varactor paths and vss network cost as much as
       the tank wiring. Open in ``signoff/pending`` (``resistive_swing``).
     - ``make rc-compare`` (``tools/rc_compare.py``), recorded in the note
       on the tank wiring resistance.
   * - R6
     - Off bank switches, with their nodes held at vss, saw up to 0.43 V of
       gate drive at ff, so the bank's capacitance depended on amplitude.
     - medium
     - Switch nodes biased to the bit's complement, so an off switch sits
       at VDD. The lower varactor sections went from 6 to 7 um and the bank
       units 3 % smaller a side to keep the drift reach (note on the bank
       switches held off).
     - Bench osc, row ``off_switch_low`` (at least 0.3 V) at every corner,
       and ``drift_reach``.
   * - 20
     - A resistive core deck had not finished a mode run after 12 minutes,
       so the plan's reduced resistive network in every deck could not run.
     - medium
     - The decks stay capacitance-only. The wiring is drawn low and
       measured apart by the resistance check, and compared once with the
       full resistive extraction.
     - Bench wiring's rows and ``make rc-compare``. A resistive deck of
       one code takes about 11 CPU-minutes at tt against under half a
       minute for the capacitance-only one.

5 Review of the tank loss and the off switches
==============================================

A review of the landed core measured where its resistive loss sits and read
every device's voltages at ff (findings 21 and 22), and one reviewer then
read the tank bench and the redrawn tank that the plan sets out (finding
24). Finding 18, on CI's cost, is kept here because the tank bench adds to
it. The table gives each finding with its fix and the test or run that
covers it, or the step that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 18
     - CI on a clean clone took 57 minutes and 286 CPU-minutes on 8 cores,
       and 151 minutes and 709 CPU-minutes on a slower machine, where the
       benches ran more ngspice processes at once than cores and the loop
       bench took 42 to 57 CPU-minutes a corner.
     - high
     - Every ngspice run takes one of the machine's slots, so no more
       simulations run at once than cores. The loop and spine benches start
       their band search from the bands that the two-row core settles on,
       which saves up to two 1.5-minute runs of the loop bench a corner,
       and the two configurations run side by side. Every bench prints its
       wall and CPU minutes. The bank bias resistors stay plain res_high_po,
       since res_xhigh_po's voltage-dependent model made every deck with the
       core about 45 % slower. The clean-clone run of commit ce9e8b1 took
       49.2 minutes and 240 CPU-minutes, and that of commit 69176eb on the
       redrawn core 53.3 minutes and 259 CPU-minutes.
     - The README's table of bench times from the clean-clone run
       (``tools/bench_times.py``). The aim of 45 minutes and 200
       CPU-minutes stays open in ``signoff/pending`` (``ci_budget``).
   * - 21
     - The drawn core's loss sits in its bank switch nets and varactor
       gates, which no row saw. Its full resistive extraction swings 249 mV
       at tt and 108 mV at ss_125C_1v71 at code 15 against the 294 and
       265 mV trips.
     - high
     - A tank bench runs the +45 degree mode's admittance on the
       capacitance-only view and on a settled resistive view at every
       corner's metal, with rows for what the resistive view adds to the
       loss (at most 10 % of the coils' own) and for the start-up margin at
       the start code with the bias block's reference (at least 2.5). The
       core is redrawn: varactor fingers end in contacted poly plates at
       both ends, each bank unit's bottom plate reaches its switch on a
       metal-3 strap as tall as the unit, the vss and vctl lanes are wide,
       the pair's sources share a wide strap, and each core mirrors its
       tail current from a reference on the tails' own source bars, fed by
       a current from the bias block's vbp at 12.5 % more than a copy.
       The added loss went from 51.7, 91.0 and 27.2 % to 6.8, 13.5 and
       2.7 % at tt, ss and ff, and the margin from 2.46, 1.27 and 4.21 to
       3.84, 2.42 and 5.49. Both rows miss at ss after three recorded
       attempts each and stand in ``signoff/pending``. About 9.5 points of
       the loss at ss lie in the tank nets and links.
     - Bench tank in ``signoff/osc_core.toml``, rows ``tank_added_loss``,
       ``tank_startup``, ``tank_tail_match`` and ``tank_swing_13``; the
       planted fault ``layout_reference_at_edge`` (caught by
       ``tank_tail_match``); ``make rc-compare`` on the redrawn core, where
       the trim ends at codes 9 and 10 at tt and 12 and 13 at ss in the
       capacitance-only and resistive views (note on the varactors and bank
       for tank Q, sections 4, 7 and 8, and the note on the tail
       reference).
   * - 22
     - An off bank switch whose nodes are held at VDD follows the tank up
       to 2.37 V at ff_n40C_1v89 against its 0 V gate, over the 1.95 V
       within which the kit's device details hold its models valid.
     - high
     - The band complement's inverters run from their own tap near
       0.56 VDD with 7.3 pF of decoupling, so an off switch's nodes swing
       about that level. The bank bias resistors are three res_high_po
       segments in series, about 191 kOhm, in place of 50 kOhm.
     - Bench osc, rows ``device_stress`` (every 1.8 V device's largest
       \|Vgs\|, \|Vgd\| and \|Vds\| inside the vctl window, at most 1.95 V),
       ``off_switch_low`` and ``drift_reach`` at every corner (note on the
       off switch stress).
   * - 24a
     - A bound on the drawn core's whole loss could never be met by layout,
       since the schematic's own switches and bias resistors add 11 to 14 %.
     - high
     - The row judges only what the resistive view adds over the
       capacitance-only view, at bands 0, 8 and 15, with the
       capacitance-only view's own share printed beside it. The bank bias
       resistors went to about 191 kOhm (see 22).
     - Bench tank, ``added_loss_pct`` and ``share_c_pct``.
   * - 24b
     - Magic's resistive view does not stand for silicon. It lumps gate
       poly and extracts diffusion and wells, which the models already hold
       through RDSW and rbodymod.
     - high
     - The settled view keeps metal, vias, contacts, local interconnect and
       poly, leaves out diffusion, its contacts and the wells, and gives
       each gate finger its distributed equivalent. Magic places each
       finger's terminal at the middle of its channel, so its figure
       overstates a finger by a sixth or a third of its channel, not by a
       factor of three. The settled resistor matches a finger split into 16
       segments within 0.2 % for a pair device, a bank switch and a
       varactor section.
     - ``make tank-fingers`` and ``make tank-groups``, recorded in the note
       on the tank loss in the settled resistive view, and
       ``tests/test_tank.py``.
   * - 24c
     - The rows could all pass while the slow corner's swing at code 13
       misses the trip, since a wider pair adds gm but no current-limited
       swing.
     - high
     - The start-up margin is judged with the bias block's reference. The
       tank bench scales a 6 ns capacitance-only transient at code 13 by
       the views' parallel resistance and tail current, and the row asks
       for 8 mV over the corner's trip. The recorded transients put the
       scaling within 4.8 mV at ss. The reference current rose 12.5 % for
       it, which took the PLL power at tt to 35.98 mW.
     - Row ``tank_swing_13`` (121.3, 28.8 and 222.6 mV over the trip at tt,
       ss and ff) and ``make rc-compare`` (289.0 mV at ss against the
       265 mV trip).
   * - 24d
     - The tank rows miss when the bench lands, so no planted fault can
       turn a passing tank row into a failing one, and leaving out a gate's
       one contact row opens it, which LVS catches.
     - medium
     - Two LVS-clean slips are planted. One puts every varactor plate's
       contacts on the lowest plate of its section and is aimed at
       ``tank_added_loss``, which signoff cannot count while that row
       misses at ss. The other ties the tail reference's source to the
       block's edge instead of its tail row's bar and is aimed at
       ``tank_tail_match``, which passes with margin.
     - Faults ``layout_reference_at_edge`` (-8.8 % and -13.0 % at tt and
       ss on its copy) and ``layout_varactor_one_plate`` (open in
       ``signoff/pending``).
   * - 24e
     - Group runs and capacitance-only runs at three corners, with a
       fault's copy, could add 25 to 90 CPU-minutes to CI.
     - medium
     - CI runs three ngspice runs of the tank bench a corner, one for each
       view with four .ac analyses and one 6 ns transient, and one Magic
       extraction, 0.75 to 0.96 CPU-minutes a corner. The group shares are
       a make target.
     - Bench tank's ``cpu_min`` and ``make tank-groups``.
   * - 24f
     - Wider switches and doubled gate contacts add capacitance. At ss,
       band 0 can gain only about 129 fF a side before tuning_high misses
       4.1 GHz.
     - medium
     - Bounds the redraw. The redrawn core lowered band 0 at ss from
       4.414 to 4.337 GHz, and the drift reach at ss went from 0.229 to
       0.027 %. The gate plates add 3 to 4 fF from each upper section's
       gate to vctl, and the larger tail current lowered it from 0.229 to
       0.168 % on the core before the redraw, for a cause not looked into.
     - Rows ``tuning_high``, ``tuning_cover`` and ``drift_reach`` on the
       redrawn core.

6 Review of the benches' reach, the margins and CI's cost
=========================================================

A reading of every bench against the rows that it feeds looked for figures
that cannot see a failure they claim to judge, and the design review of
the changed plan added the third pole (finding 14) and CI's cost (finding
18). The table gives each case with its fix and the test or run that
covers it. The figures come from single-bench runs (``signoff sim``, one
corner a run) on the capacitance-only extraction of the core with the other
blocks as schematics, unless a row names the clean-clone run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 6.1
     - A lock point whose vctl lies beyond a measured flag, or whose
       target lies above its band's rising curve, was only counted in
       ``unreachable_lock_points``, and bandwidth and margin were judged
       over the points left. The amplitude trim's fallback to code 15 was
       printed and not judged.
     - high
     - Project rows ``lock_reach`` (at most 0 unreachable lock points) and
       ``amp_trim`` (at most 0 trim failures) at every corner.
     - Bench blocks at every corner (0 of 62, 61 and 65 lock points, and
       no trim failure, at tt, ss and ff) and ``tests/test_lock_points.py``.
   * - 6.2
     - The band ends, overlap and cover were read at vctl 0.3 and 1.4 V,
       while the logic drops lock at the flags (0.3325 and 1.2825 V at ss,
       0.3675 and 1.4175 V at ff).
     - medium
     - The oscillator and core benches run every band at the corner's own
       flag voltages. Every row still holds, so no circuit changed.
     - Bench osc (``tuning_low``, ``tuning_high``, ``band_overlap``,
       ``device_stress``) and bench core (``tuning_cover``) at every corner,
       ``tests/test_osc.py`` and ``tests/test_core.py``.
   * - 6.3
     - The divider, detector and reference-buffer edges, the largest jitter
       source, were swept from 100 MHz and carried as white noise, while
       their flicker corners lie at 0.72 to 168 MHz.
     - high
     - The edge deck is swept from 1 kHz, and each edge's flicker enters as
       a slow current over its own window. The edges' part at ss rose from
       0.618 to 0.744 ps and the total from 0.850 to 0.946 ps. The tank's
       common-mode noise enters through its own ISF (0.005 ps).
     - Bench noise (``jitter``) at ss_125C_1v71 and ``tests/test_noise.py``.
   * - 6.4
     - The spine and loop benches ran at tail code 12 at every corner, while
       the trim leaves 10, 12 and 8 at tt, ss and ff and 7 to 13 over the
       mismatch samples.
     - medium
     - Both benches apply the trim's rule, the loop and pump benches with
       the blocks bench's swing runs and detector deck, each spine sample
       with its own mismatch. Both print ``tail_code``.
     - Benches spine (12 samples) and loop at every corner,
       ``tests/test_spine.py``, ``tests/test_trim.py`` and
       ``tests/test_loop.py``.
   * - 6.5, 14
     - vctl's load, most of C2, came from an .ac run at the non-oscillating
       operating point, and the filter's comments gave the defaults'
       values. A 20 % rule on the third pole would need a drawn C2 of about
       3.5 pF, so C1/C2 would fall to 6.5 and the margin to about 47
       degrees.
     - high
     - No such rule. The blocks and loop benches measure vctl's load over
       the swing with a 20 mV step averaged over whole periods and judge
       the larger of that and the .ac figure (within 2 % of each other).
       C1 stays at least 15 times all the capacitance on vctl, with the
       drawn C2 at 0.1 pF, and the blocks bench prints the third pole at
       every lock point (5.6 to 8.5 MHz, at least 3.1 times the
       crossover). The comments give the instance's zero, pole and C1.
     - Project row ``filter_c1_ratio`` (18.3, 21.0 and 16.4 at tt, ss and
       ff in single-bench runs), ``phase_margin`` and ``bandwidth`` in
       bench blocks at every corner, the fault ``filter_c1_decimal``
       (27.7 degrees and C1/C2 of 2.48 at tt on its copy), and the load
       tests in ``tests/test_blocks.py`` and ``tests/test_loop.py``.
   * - 6.6
     - The worst phase margin was 58.5, 57.4 and 57.9 degrees at tt, ss
       and ff with R = 12.2 kOhm and C1 = 36 pF, under the 60 degrees
       aimed at.
     - medium
     - R 10.5 kOhm and C1 52 pF give 63.3, 62.7 and 62.4 degrees with the
       bandwidth inside 2 to 6 MHz at every lock point. The settling run
       now ends inside the slower R C1 tail, so the loop's wander rose to
       2.54, 4.30 and 3.06 ps at tt, ss and ff against 5 ps.
     - Project row ``phase_margin_aim`` (at least 60 degrees) beside the
       specification's ``phase_margin`` and ``bandwidth`` in bench blocks,
       and bench loop at every corner.
   * - 6.7
     - PLL power left out the calibration logic, 1.1 to 1.6 mW by the
       flow's estimate.
     - low
     - ``pll_mw`` adds an allowance of 1.63 mW, the flow's recorded power
       report at its fast corner, printed apart as
       ``logic_allowance_mw``. A report at tt cannot come from the loop
       bench, because only the flow places and routes the logic and
       benches share no results.
     - Bench loop (``pll_power``) at tt_27C_1v80.
   * - 6.8, 18
     - CI on a clean clone took 53.3 minutes and 259 CPU-minutes against
       45 and 200. On a loaded machine the pump bench passed its 20-minute
       time-out at every corner, and reference_spur had no value.
     - high
     - Each corner's nominal tuning serves its spine samples and is checked
       to within 0.5 % of 4 GHz. A sample runs once at 200 points a cycle
       for 9.25 ns from near its settled swing, with settling checks. The
       loop bench starts at the lock bands. Every time-out is at least
       three times the worst corner's CPU time. The clean-clone run of commit
       93ce844 took 45.9 minutes and 264 CPU-minutes, so the budget stays
       open, because the work that this review added (trim, load runs,
       edge flicker, common-mode ISF) took about what the spine saved.
     - The README's table of bench times from the clean-clone run
       (``tools/bench_times.py``) and ``ci_budget`` in ``signoff/pending``.
   * - 6.9
     - The drift reach missed by 0.051 % at the ss_n40C_1v71 crossing.
     - medium
     - None needed. On the redrawn core, with the bank switches held off
       and the lower varactor sections widened, it is met with +0.100 %.
     - Bench osc at the ss_n40C_1v71 crossing through
       ``tools/crossings.py`` (outside CI), and ``drift_reach`` at every
       sign-off corner.
   * - 6.10
     - The spine bench stopped a sample whose steps moved by more than
       0.2 degree across its window. Under the fault spine_buffer_units
       6 of 36 samples stopped so, and signoff counted the fault as not
       caught, although the other 30 read 33.6 to 38.1 degrees against 41.
     - high
     - The change is printed as ``step_drift_deg`` and judged by the
       project row ``spine_settled`` (at most 0.2 degree, every sample),
       so every sample feeds the spacing rows.
     - Row ``spine_settled`` in bench spine at every corner and the fault
       ``spine_buffer_units`` (all 12 samples miss ``spacing_low`` at
       ss_125C_1v71 on its copy).

7 Start-up, the slow cold crossing and CI time
==============================================

The staggered start was run on transistors over mismatch samples, and the
flag bench at the slow, cold, low-supply crossing, after their blocks were
built, and CI was timed on a slower machine. The table gives each case with
its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 7.1
     - With three cores in phase the fourth starts from a null, so mismatch
       set the rotation, and one ss sample started in −45 degrees in both
       orders.
     - high
     - Steering pairs into each idle core from its leading core.
     - Row ``startup_mode``, ``make startup``.
   * - 7.2
     - At ss, −40 °C and 1.71 V the pfet pair sees 0.43 V of drive at the
       27/36 tap, so vctl_hi never set.
     - medium
     - nfet followers shift both inputs down by one Vgs.
     - Rows ``flag_high_cold``, ``flag_low_cold``, ``make flag-cold``.
   * - 7.3
     - The clean-clone CI of b75d96b passed two hours on this machine, with
       the same decks run by several benches and both faults rerunning
       whole benches.
     - high
     - Identical decks run once a CI run. The spine fault is caught on
       nominal spacing rows.
     - ``tests/test_runcache.py``, the README's bench times, ``ci_budget``.
