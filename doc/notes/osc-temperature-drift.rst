.. ==============================================================================
.. osc-temperature-drift.rst   fixed-band drift over temperature
.. ==============================================================================

=================================
Fixed-band drift over temperature
=================================

1 Measurement
=============

A part that calibrates at one end of the temperature range keeps its band
while it moves to the other, so the loop must take up the band's drift with
the varactor alone. The oscillator bench therefore runs its lock band (the
band nearest 4 GHz at vmid) twice more at the end of its deck, at -40 and
125 C, with the corner's process, passives and supply. The temperature is set
by ``option temp`` in the control section, after the header's ``.temp``, and
the bench fails unless vbn moves by 10 mV or more between the two runs.

The drift is the spread of the band's frequency at vmid over -40 C, the
corner's own temperature and 125 C, in percent of the lowest. On each side of
vmid the bench subtracts half the band step, 0.8 % for two counts of the band
search and the drift from the reach to the corner's flag, and prints the
result as ``drift_margin_down_pct`` and ``drift_margin_up_pct`` and their
least as ``drift_margin_pct``. The project's row ``drift_reach`` holds that
least at zero or more at every corner.

2 Check of the temperature setting
==================================

``make osc-drift`` runs the whole oscillator bench at tt and 1.80 V with the
header at -40, 27 and 125 C (extracted core, the other blocks as schematics)
and compares the 27 C run's lock band, band 7, at vmid in the two end runs
with the 27 C run's own drift runs. The table below gives the frequencies.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Header at that temperature
     - option temp after a 27 C header
   * - -40 C
     - 3.97899 GHz
     - 3.97899 GHz
   * - 125 C
     - 4.00642 GHz
     - 4.00642 GHz

Both ways agree to the five digits printed, so ``option temp`` reaches every
device. Each run took 2.8 to 3.0 CPU minutes, and the hot run completes. The
earlier form of the tool ran the schematic core, where the hot run once
stopped in the bench's band choice (see the note on the bench at the slow
corner).

3 Results
=========

The figures below come from ``signoff sim signoff/kotep.toml osc`` at each
corner, on the extracted core with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Lock band, frequency at vmid
     - 7, 3.989 GHz
     - 4, 4.020 GHz
     - 9, 4.002 GHz
   * - At -40 C and 125 C against the corner's temperature
     - -0.252 %, +0.436 %
     - -0.617 %, 0
     - 0, +0.859 %
   * - Drift from -40 to 125 C
     - 0.689 %
     - 0.621 %
     - 0.859 %
   * - Band step
     - 1.354 %
     - 1.478 %
     - 0.953 %
   * - Reach down and up to the flags
     - 2.262 %, 2.147 %
     - 2.720 %, 2.116 %
     - 1.900 %, 2.014 %
   * - Margin down and up
     - +0.095 %, -0.019 %
     - +0.559 %, -0.044 %
     - -0.236 %, -0.121 %

The frequency of a fixed band rises with temperature at every corner. The
row misses at all three, upwards by 0.02 % at tt and 0.04 % at ss and on both
sides at ff, where the drift is largest and the reach down is least. On the
schematic core the reach was 2.49 and 2.37 % at tt. The drawn core adds
about 160 fF of fixed capacitance to each tank node (see the note on the
bands of the extracted core), which lowers the varactor's share of the tank
and with it the reach. Two counts taken as 2/256
(0.78 %) in place of 0.8 % would still leave tt 0.0003 % short.

4 First result
==============

Section 3 gives the misses with a band search of 128 cycles, in which two
counts are 0.78 %. Sections 5 and 6 give the arithmetic of the ways to a
margin and the change that was made.

5 Ways to a margin
==================

The figures below are arithmetic on the results of section 3, not runs.
The two counts of the band search are 0.78 % because the search counts 256
edges of fb_half in 128 cycles of clk_logic. A window of 192 cycles makes
two counts 0.52 % and gives margins of about +0.25, +0.23 and +0.03 % at tt,
ss and ff on the weaker side, at the cost of 5 windows of 64 more cycles,
about 5.1 us, against the 8.4 us that lock_time had left at ff. Moving the
flags from 7/36 and 27/36 of VDD to 6/36 and 29/36 would put them at
0.32 V and 1.52 V at ff. There the pump's sink and source are expected to
lose headroom and the tuning curve to flatten, so the gain is likely
smaller than the window's and the spur and lock rows would move; this has
not been simulated. More varactor on the drawn core moves the oscillator
gain and with it the loop's bandwidth and margin.

6 Attempt 1: a band window of 192 cycles
========================================

The band search now counts over W = 192 cycles of clk_logic (2W = 384
edges of fb_half, one count 0.26 %). A bit is kept at 2W - 2 = 382 counts,
and the final count accepts 2W - 3 to 2W + 5 (see the note on the final
count window). The oscillator bench rounds two counts, 0.52 %, up to 0.53 %.
The model's record of vctl at the first count, the logic bench's expected
bands and the planted fault band_keep_full_count (382 to 384) follow.

Runs while working, on the extracted core with the other blocks as
schematics:

- ``signoff sim signoff/kotep.toml osc --corner ff_n40C_1v89``:
  drift_reach met with +0.034 %, the corner that missed by most.
- ``signoff sim signoff/kotep.toml blocks --corner ff_n40C_1v89``:
  lock_time 26.85 us (was 21.6 us), bandwidth 2.78 MHz, phase margin
  60.0 deg, unchanged.
- ``signoff sim signoff/kotep.toml logic``: 0 failures of 22 cases, lock
  25.2 to 26.4 us; with the fault patch applied to a copy, 5 cases fail.

The whole CI run gives the row at every corner; the datasheet's table of
electrical characteristics carries its figures. The margin at ff is thin,
0.034 % of 1.9 %, so a change of the tank or of the flags must be run
against this row at ff first.

7 Rerun at the slow cold crossing
=================================

With the 192-cycle window the row still missed at the ss_n40C_1v71
crossing by 0.051 % (Block benches at the corner crossings, section 5). The
core has since been redrawn, its bank switches held off and its two lower
varactor sections widened (Oscillator bank switches not held off, section
2). The oscillator bench was run again at that crossing alone, through the run
function of ``tools/crossings.py`` with its header and cells (extracted
core, the other blocks as schematics), and the row is now met. The table below
gives both runs.

.. list-table::
   :header-rows: 1

   * - Figure at ss_n40C_1v71
     - 192-cycle window, earlier core
     - Present design
   * - Lock band, frequency at vmid
     - 9, 4.007 GHz
     - 9, 4.004 GHz
   * - Reach down and up to the flags
     - 1.80 %, 1.94 %
     - 1.88 %, 1.95 %
   * - Band step
     - 0.93 %
     - 0.89 %
   * - Drift from -40 to 125 C
     - 0.86 %
     - 0.81 %
   * - Margin below vmid
     - -0.051 %
     - +0.100 %
   * - Margin above vmid
     - +0.09 %, from the figures above
     - +0.166 %

The run took 4.2 CPU minutes. The ff_125C_1v71 crossing, which met the row
with +0.225 % on the earlier core, was not run again.
