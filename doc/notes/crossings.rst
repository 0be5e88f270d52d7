.. ==============================================================================
.. crossings.rst        block benches at the corner crossings
.. ==============================================================================

=====================================
Block benches at the corner crossings
=====================================

1 Runs
======

``make crossings`` (``tools/crossings.py``) runs each block's shortest bench
once outside CI at the two crossings below, which the specification's ranges
allow. The sign-off corners pair slow transistors with high resistors and
capacitors and fast transistors with low ones, so the crossings take the
other pairing. The header is built from the kit's model files in the same
form as the sign-off corners, and each bench gets the cells that
``signoff/kotep.toml`` lists for it, osc_core from its extracted netlist with
the fingers merged and every other block as its schematic. The spine bench
runs once at the nominal devices, without a mismatch sample. No figure here
is a sign-off figure.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ss_n40C_1v71
     - ss
     - -40 C
     - 1.71 V
     - low
   * - ff_125C_1v71
     - ff
     - 125 C
     - 1.71 V
     - high

The results below come from one run of ``make crossings`` on the present
design, which took 15.7 minutes on two ngspice processes at most. The tool
runs the benches of one ngspice process two at a time and the blocks, mode
and pump benches, which start two each, one at a time. The pump bench ran
with the cells of its ``[[bench]]`` entry, which was not yet committed to
``signoff/kotep.toml``. An earlier pair of calls of the tool gave the same
figures to the last digit for every other bench.

2 Rows
======

The table below holds every row that the benches judge, against the
specification's limits and the project's own ``drift_reach`` row.

.. list-table::
   :header-rows: 1

   * - Row (bench figure)
     - Limit
     - ss_n40C_1v71
     - ff_125C_1v71
   * - tuning_low (osc f_low_ghz)
     - at most 3.9 GHz
     - 3.748
     - 3.455
   * - tuning_high (osc f_high_ghz)
     - at least 4.1 GHz
     - 4.485
     - 4.371
   * - band_overlap (osc overlap_min_mhz)
     - at least 10 MHz
     - 124.2
     - 116.2
   * - drift_reach (osc drift_margin_pct)
     - at least 0 %
     - -0.321, missed
     - -0.045, missed
   * - divider_range (divider errors)
     - 0
     - 1, missed at 5.0 GHz
     - 0
   * - mode_decode (mode errors)
     - 0
     - 0
     - 0
   * - bandwidth (blocks bw_mhz)
     - 2 to 6 MHz
     - no value, bench stopped
     - 2.80 to 3.51
   * - phase_margin (blocks pm_deg)
     - at least 55 deg
     - no value, bench stopped
     - 59.6
   * - lock_time (blocks lock_us)
     - at most 30 us
     - no value, bench stopped
     - 60, never locked, missed
   * - model_formula (blocks formula_err_pct)
     - at most 1 %
     - no value, bench stopped
     - 0.133
   * - spacing_low, spacing_high (spine)
     - 41 to 49 deg
     - 44.93 to 45.06
     - 44.91 to 45.09
   * - duty_low, duty_high (spine)
     - 48 to 52 %
     - 49.999 to 50.001
     - 49.999 to 50.001
   * - reference_spur (pump spur_dbc)
     - at most -42 dBc
     - -64.3
     - no value, bench stopped

Each bench's CPU time is given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_n40C_1v71
     - ff_125C_1v71
   * - osc
     - 3.1 min
     - 2.8 min
   * - divider
     - 2.2 min
     - 2.2 min
   * - spine
     - 0.8 min
     - 0.8 min
   * - blocks
     - 1.7 min, stopped
     - 3.6 min
   * - mode
     - 0.7 min
     - 0.5 min
   * - pump
     - 8.3 min
     - 0.7 min, stopped

3 Other figures
===============

The same runs printed the figures below, which no row judges.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v71
     - ff_125C_1v71
   * - Tail current a core at code 15
     - 2.20 mA
     - 1.21 mA
   * - Lock band, frequency at vmid
     - 9, 4.007 GHz
     - 5, 3.978 GHz
   * - Reach down and up to the flags
     - 1.80 %, 1.94 %
     - 2.70 %, 2.03 %
   * - Band step, drift from -40 to 125 C
     - 0.93 %, 0.86 %
     - 1.32 %, 0.62 %
   * - Swing per side at band 8, codes 15, 13, 11, 7, 3
     - 600, 542, 480, 335, 182 mV
     - 290, 252, 214, 0, 0 mV
   * - Detector trip and swing at code 15 (blocks)
     - no value
     - 301 mV, 284 mV
   * - Tank peak, varactor oxide, pair
     - 2.43, 1.62, 1.49 V
     - 2.11, 1.45, 0.92 V
   * - Converter duty at 5.0 GHz
     - 55.0 %
     - 32.7 %
   * - Divider chain current at 4 GHz
     - 0.91 mA
     - 0.99 mA
   * - Phase steps of the +45 degree mode
     - 45.05, 45.02, 44.96, 44.97
     - 45.10, 44.95, 44.92, 45.03
   * - Swing of the ±135 degree modes
     - 318 mV
     - 144 mV
   * - r_preset
     - 121 kOhm, from the stopped run
     - 32.5 kOhm

4 Findings
==========

Drift reach
-----------
The oscillator misses its drift-reach row at both crossings, by 0.32 %
downwards at ss_n40C_1v71 and by 0.05 % upwards at ff_125C_1v71, as it does at
the three sign-off corners (see the note on fixed-band drift over
temperature). At ss_n40C_1v71 the band step is small (0.93 %) but the drift
is 0.86 % and the reach below vmid only 1.80 %.

Amplitude trim at fast and hot with high passives
-------------------------------------------------
At ff_125C_1v71 the tail gives 1.21 mA a core at code 15, the least of any
corner, and the swing at code 15 (284 mV in the blocks bench, 290 mV at band
8 in the oscillator bench) stays below the detector's trip of 301 mV. The
amplitude trim therefore fails, and the model fitted at that crossing never
locked at any of the three reference frequencies, so ``lock_time`` reads its
own 60 us limit. The pump bench stops at the same point because it takes its
tail code from the trim. Tail codes 7 and 3 do not oscillate at band 8. The
tail current comes from a reference through one res_high_po, while the trip
was set by the detector's own discharge current, hold resistor and follower
droop, which did not follow that reference. The high resistor corner
therefore lowered the swing and left the trip where it was. At
ss_125C_1v71 the trim already ends at code 15. A mend needs more tail current
at the top code or a trip that follows the tail reference, which changes the
drawn core or the amplitude target at every corner, so none was made here.

Divider at 5.0 GHz, slow and cold
---------------------------------
At ss_n40C_1v71 the first counted period at 5.0 GHz held 33 input cycles and
every later one 32. The converter output was regular from about 2 ns and its
duty settled at 55 % by 6 ns, but the first TSPC stage divided unevenly
(periods of 347 to 1192 ps against 400 ps) until about 9.8 ns, after the
bench's counting had begun at 4.36 ns. Every frequency up to 4.5 GHz counted
32 throughout, and the oscillator reaches at most 4.48 GHz at this crossing.
The first stage is close to its speed limit at 5.0 GHz there, and a mend
would resize it and take the divider bench through every corner again.

Blocks bench operating point, slow and cold
-------------------------------------------
At ss_n40C_1v71 the blocks bench stopped in its top-level deck. The operating
points for the vctl impedance at 0.85 and 1.1 V needed ngspice's
pseudo-transient fallback, which finished, but the bench refuses any deck that
used it (see the note on the blocks bench stalled at the fast corner), so no
blocks row has a value there. Before it stopped the deck printed r_preset of
121 kOhm, three times its 39.8 kOhm at ss_125C_1v71. The preset switch has
about 0.85 V of gate drive there with slow cold thresholds, so the preset
would settle about three times slower than at ss_125C_1v71.

Tank peak at slow and cold
--------------------------
At ss_n40C_1v71 the tank peaks at 2.43 V at tail code 15, VDD + 0.72 V
against the plan's VDD + 0.55 V during calibration, with 1.62 V on the
varactor oxide and 1.49 V across the pair.

Blocks that hold
----------------
The mode latches read all four modes right at both crossings, with the ±135
degree modes at 144 mV per side at ff_125C_1v71. The spine holds 44.9 to
45.1 degrees and 50.0 % duty at the line ends without mismatch, and the pump
bench's spur at ss_n40C_1v71 is -64.3 dBc.

5 Reruns after the mends
========================

Each miss of section 4 was then worked at its cause, and the benches that the
mends move were run again at both crossings with ``tools/crossings.py``, one
bench at a time. The table below gives those runs. The mode, spine and pump
benches were not run again, so their figures above stand for the earlier
design.

.. list-table::
   :header-rows: 1

   * - Row (bench figure)
     - ss_n40C_1v71
     - ff_125C_1v71
     - Change, and the note that gives it
   * - drift_reach (osc drift_margin_pct)
     - -0.051, missed
     - +0.225
     - band search over 192 cycles (fixed-band drift over temperature)
   * - divider_range (divider errors)
     - 0
     - 0
     - first TSPC stage widened (first TSPC stage at 5 GHz, slow and cold)
   * - bandwidth (blocks bw_mhz)
     - 3.07 to 3.66
     - 2.97 to 3.51
     - top deck seeded from its own operating point (blocks bench top deck
       at the slow cold crossing)
   * - phase_margin (blocks pm_deg)
     - 59.3
     - 59.4
     -
   * - lock_time (blocks lock_us)
     - 26.85
     - 25.93
     - detector trip follows the tail reference (detector trip above the
       swing at fast and hot)
   * - model_formula (blocks formula_err_pct)
     - 0.181
     - 0.133
     -

With the detector mend the trip is 314 mV at ss_n40C_1v71 (tail code 8 after
the trim) and 255 mV at ff_125C_1v71, where code 15 gives 284 mV and the trim
now ends there. r_preset is 9.0 and 7.6 kOhm after the preset mend (preset of
the loop filter), against 121 and 32.5 kOhm before. The oscillator runs came
before the detector and preset mends, which change the load of the core only
through the detector's bias (10 to 11 uA). The blocks runs are on the final
circuits.

6 Drift reach on the present design
===================================

The oscillator bench was run once more at ss_n40C_1v71 alone on the present
design, the redrawn core with its bank switches held off, its lower varactor
sections widened and its band ends read at the flags. The table below gives
its rows.

.. list-table::
   :header-rows: 1

   * - Row (bench figure)
     - ss_n40C_1v71
   * - tuning_low (osc f_low_ghz)
     - 3.750
   * - tuning_high (osc f_high_ghz)
     - 4.441
   * - band_overlap (osc overlap_min_mhz)
     - 110.0
   * - drift_reach (osc drift_margin_pct)
     - +0.100
   * - off_switch_low (osc off_switch_low_v)
     - 0.455
   * - device_stress (osc stress_v)
     - 1.739

The drift reach is met, with 1.88 % of reach below vmid against a band step
of 0.89 % and a drift of 0.81 % (Fixed-band drift over temperature, section
7). The run took 4.2 CPU minutes. The other benches and the ff_125C_1v71
crossing were not run again.

7 Open
======

The tank peak at ss_n40C_1v71 (2.45 V at tail code 15 in the run of section
6) is not a row.
