.. ==============================================================================
.. ci-cost.rst          CI's CPU time, wall time and bench time-outs
.. ==============================================================================

=========================
CI time and bench limits
=========================

1 Design
========

CI runs ``signoff/kotep.toml`` and ``signoff/osc_core.toml`` side by side on
a machine of 8 cores. Every ngspice run first takes one of the machine's
slots (``benches/spicelib.py``), so no more simulations run at once than
there are cores, whichever bench, sample or fault starts them. A bench's
wall time is therefore its own CPU time plus the time that its runs wait
for a slot, and its ``minutes`` in the configuration is a wall-clock
time-out. CI must stay within 45 minutes of wall time on 8 cores and 200
CPU-minutes in all.

2 Observation
=============

``.ci/run`` on a clean clone of commit 69176eb took 53.3 minutes of wall
time and 259 CPU-minutes. The spec phase of ``signoff/kotep.toml`` took
34.7 minutes, with the loop bench at 15 to 19 CPU-minutes a corner as its
tail, and its three faults took 17.6 minutes more. The faults rerun the
blocks bench at every corner, the spine bench's 36 samples and the logic
bench, so the spine and blocks benches are paid twice. The benches' own
figures in that run are listed below in CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - In all
   * - spine, 12 samples
     - 10.5
     - 11.4
     - 13.9
     - 35.8, and 35.8 again under the fault spine_buffer_units
   * - loop
     - 17.5
     - 15.1
     - 19.0
     - 51.5
   * - pump
     - 10.6
     - 9.8
     - 11.2
     - 31.5
   * - blocks
     - 6.4
     - 5.8
     - 11.4
     - 23.7, and about as much again under the faults
   * - noise
     - not run
     - 11.8
     - not run
     - 11.8

On a loaded machine an earlier clean-clone CI ran the pump bench past its
20-minute time-out at all three corners, while the same bench took 12.4
CPU-minutes at tt_27C_1v80 on an idle machine. reference_spur then had no
value in three of three runs and the spec check failed.

3 Cause
=======

A loaded machine doubled the CPU time of the same run, and a bench's runs
also wait for a slot while other benches, samples and faults hold them. A
time-out set a little above the idle CPU time therefore fails a bench that
is working.

Each spine sample searched its own band and vctl for 4 GHz with one to
three band runs and one to three vctl runs at 50 points a cycle, and then
ran 11 ns at 200 points a cycle from small kicks, of which the first 5 ns
were settling. The search repeats for every sample what mismatch barely
moves, and the fault repeats all of it. The loop bench's first bands (8, 5
and 11 at tt, ss and ff) sat one or two above the lock bands of the redrawn
core (7, 4 and 9), which cost one band run of about 1.5 minutes at tt and
ss and two at ff on the loop's critical path.

4 Fix
=====

The changes are listed below.

- Each corner's nominal tuning serves all of its mismatch samples. The spine
  bench holds the band and vctl for 4 GHz and the nominal tail code at each
  corner in a table, measured with mismatch switched off (``SPINE_TUNE=1``).
  A sample that runs more than 0.5 % from 4 GHz fails the bench, so a stale
  table cannot pass.
- Each sample is trimmed on its own (Tail code of the spine and loop
  benches, section 3) with one detector deck and two swing runs of 6 ns at
  50 points a cycle, in place of the band and vctl search.
- A sample then runs once at 200 points a cycle, 9.25 ns in all. Its kicks
  put about the settled swing on each core (5.3 mA for 40 ps, against 3.5 mA
  before), so the run starts near its settled state, and the window runs
  from 3.75 to 9.25 ns (21 cycles, at least the 20 that the spacing reading
  needs). A sample fails unless every swing changes by less than 1 % from
  the first half of the window to the second, and the row
  ``spine_settled`` holds every step's change across the window to
  0.2 degree (see the note on the spine's settling check under its fault).
- The loop bench starts its band search at the lock bands (7, 4 and 9), and
  finds its tail code with the blocks bench's swing runs and detector deck.
- Every bench's time-out is at least three times its CPU time at the worst
  corner. The noise bench's rose from 40 to 45 minutes for its edge flicker
  sweep. The pump bench's was raised from 20 to 40 minutes in commit
  5770000.

The kicks were sized from sample 1's spine deck of ``signoff sim
signoff/kotep.toml spine --corner tt_27C_1v80 --samples 2`` before this
change, run again by ngspice with its waveforms saved from 0 ns, once with
each kick. With 3.5 mA kicks the tank swing reached 0.72 V across a tank by 4 ns
and the steps were still moving by 0.1 degree between 5 and 8 ns. With
5.3 mA kicks the swing settled by 2 ns and the mean steps from 3.75 ns lay
within 0.05 degree of their values at 10 ns.

5 Results
=========

The runs below were made on this machine while other simulations shared it,
with the capacitance-only extraction of osc_core and the other blocks as
schematics. CPU minutes are the benches' own ``cpu_min`` figures.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - CPU-minutes
     - Wall minutes
   * - ``signoff sim signoff/kotep.toml spine --corner ss_125C_1v71``, 12 samples
     - ss_125C_1v71
     - 10.3 (0.74 to 1.04 a sample)
     - 0.89 to 3.51 a sample
   * - ``signoff sim signoff/kotep.toml spine --corner tt_27C_1v80``, 12 samples
     - tt_27C_1v80
     - 10.8 (0.81 to 1.06 a sample)
     - 0.73 to 1.54 a sample
   * - ``signoff sim signoff/kotep.toml spine --corner ff_n40C_1v89``, 12 samples
     - ff_n40C_1v89
     - 10.0 (0.75 to 0.94 a sample)
     - 0.82 to 1.58 a sample
   * - ``signoff sim signoff/kotep.toml spine --corner tt_27C_1v80 --samples 2``
     - tt_27C_1v80
     - 0.84 and 0.92
     - 0.85 and 1.00
   * - ``SPINE_TUNE=1 signoff sim signoff/kotep.toml spine --corner tt_27C_1v80,ss_125C_1v71,ff_n40C_1v89 --samples 2``
     - each
     - 1.03 to 1.04, 1.02 to 1.07, 1.14 to 1.17 a sample
     - 0.94 to 1.49 a sample
   * - ``signoff sim signoff/kotep.toml loop --corner tt_27C_1v80``
     - tt_27C_1v80
     - 17.0
     - 14.6
   * - ``signoff sim signoff/kotep.toml pump --corner tt_27C_1v80``
     - tt_27C_1v80
     - 10.3
     - 6.9
   * - ``signoff sim signoff/kotep.toml loop --corner ss_125C_1v71``
     - ss_125C_1v71
     - 16.7
     - 14.3
   * - ``signoff sim signoff/kotep.toml loop --corner ff_n40C_1v89``
     - ff_n40C_1v89
     - 19.0
     - 16.4

The loop bench at tt_27C_1v80 found its band at the first band run and
spent about 1 CPU-minute on its trim (the swing runs, 37 s, beside the
detector deck, 21 s). Its critical path ran through the trim, the band run
(141 s), two open-loop runs (163 and 136 s), the settling run (91 s) and the
ten reference cycles on transistors (283 s), 14.2 of its 14.6 minutes. It
took 17.5 CPU-minutes in the CI run of 69176eb, where the first band was
one above the lock band, and 10.0 run alone at an earlier commit, so its
time depends on the load as much as on its runs. At ss_125C_1v71 and
ff_n40C_1v89 it also found its band at the first run, where it had needed
two and three, and took 16.7 and 19.0 CPU-minutes, against 15.1 and 19.0 in
the CI run of 69176eb. Its ten reference cycles on transistors took 408 s
at ff_n40C_1v89, against 283 s at tt_27C_1v80.

The pump bench, which takes its tail code from the same shared trim, gave
reference_spur at -69.87 dBc at tt_27C_1v80 (-69.9 in the CI run of
69176eb) in 10.3 CPU-minutes.

A spine sample at ss_125C_1v71 now spends 25 to 35 CPU-seconds in its
spacing run and 15 to 25 in its trim. For 12 samples the spine bench
took 10.8, 10.3 and 10.0 CPU-minutes at tt, ss and ff, 31.1 in all, against
10.5, 11.4 and 13.9 (35.8) in the CI run of 69176eb, with the trim's runs in
place of the search. The ``SPINE_TUNE=1`` runs gave the table's tuning again at
every corner, listed below, with identical samples because mismatch is off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - vctl (V)
     - Tail code
     - Frequency at 200 points a cycle (GHz)
   * - tt_27C_1v80
     - 7
     - 0.9141
     - 10
     - 4.0051
   * - ss_125C_1v71
     - 5
     - 0.9600
     - 12
     - 4.0051
   * - ff_n40C_1v89
     - 10
     - 0.9635
     - 8
     - 4.0043

The greatest change of a step across the window was 0.021 to 0.071 degree
over the 12 samples at ss_125C_1v71, 0.015 to 0.095 degree over those at
ff_n40C_1v89 and 0.043 to 0.097 degree over those at tt_27C_1v80. Without
mismatch it was 0.062, 0.029 and 0.059 degree at tt, ss and ff. Sample 8 at
ff_n40C_1v89, the one at 0.095 degree, was run again by ngspice to 16 ns. Its
steps over the bench's window lay within 0.06 degree of those from 10.5 to
16 ns, where they moved by less than 0.001 degree, and its least and greatest
steps within 0.05 degree. The row therefore fails a sample at 0.2 degree,
about 0.13 degree of error in its figures. The spacing of sample 1 at
tt_27C_1v80 moved by at most 0.03 degree from the 11 ns run to the 9.25 ns
run (46.523 to 46.495 degree at its widest step).

The spine bench's 36 samples took 31.1 CPU-minutes, which its fault will
spend again, against 35.8 each in the CI run of 69176eb, so CI should save
about 9 CPU-minutes there. The loop bench took 52.7 CPU-minutes over its
three corners, against 51.5. The band runs that it no longer makes are
spent on its trim and lost in the spread that the load gives. These changes
alone therefore do not close the 59 CPU-minutes by which CI was over its
budget. The largest items left are the loop bench at each corner and the
reruns of the spine and blocks benches under their faults, which a fault
aimed at a shorter bench would remove.

6 Time-outs
===========

Each bench's time-out and the CPU time that sets it are given below, from
the CI run of 69176eb, except the noise bench's, which comes from the run
with the edge flicker sweep at ss_125C_1v71 (Jitter budget at the slow
corner), and the spine bench's, which covers the runs of section 5 too.
The loop and blocks benches' figures come from their runs at ff_n40C_1v89
with the 52 pF filter on a loaded machine (Loop filter for 60 degrees of
margin, section 3), where the loop bench also ran three band runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU-minutes at the worst corner
     - Time-out (minutes)
     - What sets its time
   * - osc
     - 4.3
     - 30
     - band and amplitude runs of the oscillator
   * - mode
     - 0.8
     - 15
     - start-up runs of the ring in each mode
   * - divider
     - 2.4
     - 10
     - one run a frequency point
   * - loop
     - 27.1
     - 85
     - open-loop fit, settling run and ten reference cycles on transistors
   * - blocks
     - 13.4
     - 45
     - block runs and the model's lock points
   * - spine
     - 1.2 a sample
     - 20 a sample
     - one 9.25 ns run at 200 points a cycle and the trim
   * - pump
     - 12.4
     - 40
     - band runs for Kvco and the spur runs that search the settled offset
   * - noise
     - 11.9
     - 45
     - .noise of the edges from 1 kHz and the cycle's bias points
   * - logic
     - 0.3
     - 10
     - Icarus and the model's cases
   * - flow
     - 6.2
     - 20
     - the stock OpenROAD flow
   * - core
     - 2.7
     - 20
     - .ac of the resistive extraction
   * - wiring
     - 0.3
     - 5
     - DC solve of the resistive extraction
   * - tank
     - 0.8
     - 15
     - .ac of both views and one transient

7 Clean-clone runs
==================

Two whole runs of ``.ci/run`` were made on clean clones after these changes,
with the 52 pF filter and the edge flicker sweep merged in. The table below
gives their times on 8 cores.

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall (min)
     - CPU (min)
     - Spec phase of signoff/kotep.toml (min)
     - Its faults (min)
     - Ended
   * - d0af21d
     - 56.7
     - 314.7
     - 40.3
     - 15.0
     - ``SIGNOFF FAIL``, the fault spine_buffer_units not counted
   * - 93ce844
     - 45.9
     - 263.9
     - 32.3
     - 12.6
     - ``SIGNOFF PASS`` for signoff/kotep.toml

The second run's benches printed 260 CPU-minutes, of which the faults'
reruns of the spine and blocks benches take 52.5. The first run's benches
printed 305 CPU-minutes on the same work, so the CPU time of a bench moves
by about a sixth with the load around it. CI stays over its budget, and
``ci_budget`` stays open in ``signoff/pending``.

8 Slower machine
================

The clean-clone run of commit b75d96b took 106 minutes for the spec phase
of ``signoff/kotep.toml`` alone, and the whole run did not end within two
hours. Its benches printed about 700 CPU-minutes, against 260 in the run of
93ce844. This machine ran the same osc deck at 2.3 times the CPU of the
machine of that run. Eight ngspice runs at once each took 1.6 to 1.9 times
the CPU of the same run alone (blocks' edges deck at tt, 35 s alone, 56 to
68 s with seven others), so CPU figures taken under load overstate the work.

Much of the work was repeated. The blocks, pump, loop and noise benches each
ran the same amplitude, band and edge decks at the same corner, the noise
bench ran all of the blocks bench's decks again at ss_125C_1v71, the core
bench ran the oscillator bench's band table again on the same extraction,
and the two faults reran the blocks bench at every corner and the spine
bench's 36 samples, of which the filter fault changes only the decks that
reach the pll.

9 Shared runs
=============

``make signoff`` now hands both configurations one run cache, emptied for
each run (``benches/runcache.py``). The key of a deck holds its own lines,
the top level of every file it includes and the text of the subcircuits
that its instances reach, without comments. The first bench to write a deck
runs it, and every other bench, fault copy or configuration that writes it
alike gets that run's files and log. A deck that reaches a patched cell gets
a new key, so a fault reruns only what its patch reaches. A run that raises,
such as a time-out, is not kept.

The oscillator bench's band table is now a deck of its own, which the core
bench writes alike, so the core bench runs no simulation of its own. The
rest of the oscillator bench runs after it, from the band that the table
names, and its figures at tt_27C_1v80 were unchanged to the last digit
printed (``signoff sim`` of both benches at tt with one cache, on the
state committed as 76b6897, against the clean-clone run of b75d96b; the
core bench took 0.06 CPU-minutes).

The loop bench starts its band search at band 6 at tt, the band that it
settles on since the steering pairs, where band 7 cost one open-loop run.

The fault spine_buffer_units is now caught by ``spacing_nominal_low``, a
row without mismatch, in three runs in place of 36. Without mismatch the
steps lie within 0.1 degree of 45 at every corner (44.91 to 45.10 in
``signoff sim`` of the spine bench with ``--samples 0`` on a clone of
b75d96b, whose circuits are those of this change), and the fault's copy of
that clone gave 35.6 degrees at tt_27C_1v80.

A spine run at 100 in place of 200 points a cycle was tried at tt_27C_1v80
without mismatch. Its steps agreed to 0.001 degree, but the sample took
1.80 against 2.05 CPU-minutes, so the step was kept.

signoff starts a configuration's runs in the order of its rows, as many at
once as it has cores. In the clean-clone run of commit 76b6897, stopped
after 80 minutes, the spine's 39 runs and the blocks, pump and noise
benches held those places until the loop bench at ss_125C_1v71 and
ff_n40C_1v89 started at 55 and 61 minutes of the spec phase, and each of
its chains of open-loop, settling and transistor runs takes about 45
minutes. The machine slots already hold ngspice to one run a core, so
``make signoff`` now gives the PLL's configuration half again as many
places as cores, and the loop bench starts while the spine samples run.
Every bench's time-out is at least three times its CPU time, and a bench's
wait for a slot under 12 benches on 8 cores adds about half its CPU time.

10 Results of the shared runs
=============================

``.ci/run`` on a clean clone of commit e5fb6a8, with an empty HOME, took
93.5 minutes on 8 cores. The spec phase of ``signoff/kotep.toml`` took 82
minutes and met 36 of 36 rows with the same figures as the run of b75d96b,
and its three faults took 9 minutes, against about 35 before. The loop
bench started at 23 to 24 minutes of the spec phase at every corner, in
place of 32, 55 and 61, and its transistor runs at ss_125C_1v71 and
ff_n40C_1v89 ended the phase. The benches printed 573 CPU-minutes, of
which the faults' reruns took 41, against about 700 for the spec phase
alone in the run of b75d96b. The core bench took 0.1 CPU-minutes for its
three corners, the blocks bench 11.2 at ss_125C_1v71, where the noise bench
had run its decks first, and the fault filter_c1_decimal 18.5 for the three
corners of the blocks bench, its top-level decks alone. CI stays over its
budget, and ``ci_budget`` stays open in ``signoff/pending``.
