.. ==============================================================================
.. osc-slow-corner-reach.rst   varactor reach above vmid at ss and 125 C
.. ==============================================================================

==========================================
Varactor reach above vmid at the slow corner
==========================================

1 Observation
=============

With three varactor sections (12, 16 and 20 um, gates at about 0.39, 0.56
and 0.80 of VDD, source, drain and well on vctl) the oscillator bench
(``signoff sim``, ss_125C_1v71, schematic) gave 2.22 % of reach from vmid
down to the low flag but only 1.11 % up to the high flag. On band 3 the
tuning curve flattened above about 1.14 V and fell above about 1.3 V. The
blocks bench at the same corner found Kvco of 25 to 107 MHz/V at the lock
points above vmid and a bandwidth of 0.57 MHz.

The reach rule of the plan asks, on each side of vmid and between the
corner's own flags, for half a band step plus 0.8 % plus the drift of a
fixed band from -40 to 125 C. At ss that was about 2.0 % on each side.

2 Cause
=======

The kit's C-V curve of pfet_01v8 moves with its threshold. A small-signal
sweep at 4 GHz of one 16 um section with its gate held at 0.556 of VDD
(deck ``cv.sp``, schematic) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate
     - Steepest point
     - C least, then rising
   * - tt_27C_1v80
     - 1.00 V
     - vctl = 0.75 V
     - 1.45 V
   * - ss_125C_1v71
     - 0.95 V
     - vctl = 0.50 V
     - 1.20 V
   * - ff_n40C_1v89
     - 1.05 V
     - vctl = 0.90 V
     - above 1.65 V

At ss and 125 C the depletion edge of every section therefore sits 0.2 V
lower against vctl than at tt, and a channel with source and drain on vctl
inverts from about 0.25 V above the gate. The low section (gate at 0.66 V)
gained capacitance from vctl = 0.9 V upwards and the middle one from 1.2 V,
while only the high section still lost capacitance. The curve flattened
where the two cancelled and fell once the inversion won. The same shift
explains the large downward reach at ss. A pfet diode at 1.5 uA moves the
same way (1.07, 0.93 and 1.16 V of Vsg at tt, ss and ff).

3 Attempts
==========

Each attempt below was first sized with a small-signal sweep of the whole
varactor path of one side at the three corners (deck ``varc.sp``), which
reads about 10 % more reach than the oscillator bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at ss_125C_1v71
   * - 1
     - Existing three sections with source and drain on vss instead of vctl
     - Small-signal reach up from 1.27 % to 1.89 % and no fall above the high
       flag, but the span was still short at every corner (tt 2.12 and
       2.02 %, ff 1.77 and 1.91 %). Not built.
   * - 2
     - Five sections at 0.32, 0.44, 0.556 (vgb), 0.72 and 0.88 of VDD, 12,
       12, 12, 16 and 16 um, source and drain of the lower three on vss
     - Small-signal 2.92 % down and 2.43 % up, Kvco 153 to 253 MHz/V over
       the window. Oscillator bench 2.88 % down and 2.25 % up.
   * - 2a
     - As 2 with the top section at 0.82 or 0.80 of VDD to lower its oxide
       voltage
     - Small-signal reach up fell to 2.39 % and 2.27 % and Kvco at vmid
       peaked at 274 to 282 MHz/V. Not built.
   * - 3
     - As 2 with the lower three sections 6 um wide and 1 um long (same gate
       area, half the source and drain junction on vctl)
     - Oscillator bench 2.94 % down and 2.30 % up. The blocks bench read
       1.09 pF on vctl instead of 1.20 pF and 57.1 degrees of phase margin
       instead of 56.2.
   * - 4
     - As 3 with section 1 at 7 um and section 5 at 20 um, centring MIM
       about 14 fF across, for more margin over the drift
     - Oscillator bench 3.08 % down and 2.56 % up, Kvco 261 MHz/V at vmid.
       The blocks bench read Kvco of 240 to 276 MHz/V at the lock points,
       1.22 pF on vctl and 54.9 degrees of phase margin, below the
       specification's 55. Reverted to attempt 3.

4 Fix
=====

Attempt 3 is built. The three lower sections keep their channels from
inverting because source and drain sit on vss, so the curve rises over the
whole window at every corner. Their oxide faces vss at the channel ends, and
with the gates at most 0.556 of VDD it sees less than 1.5 V. The two upper
sections keep source and drain on vctl, because their gates sit high enough
that inversion stays above the window, and on vss their oxide would see up to
2 V. The biases of sections 1, 2, 4 and 5 come from the ladder inside
osc_core, section 3 from vgb. The wider pair and bank switches of the
amplitude fix and the larger varactors added fixed capacitance, so the
centring MIM fell from 70 fF to about 20 fF across the tank.

The fixed-band drift grew with the larger varactor, because the whole C-V
curve moves with temperature. ``make osc-drift`` (oscillator bench at tt and
1.80 V, tail code 15, schematic) gave 3.97096, 3.98167 and 4.00072 GHz for
band 7 at vmid at -40, 27 and 125 C, so a fixed band rises by 0.75 % from
-40 to 125 C (0.45 % before). A study run of band 6 at tail code 11 gave
0.60 %, so part of the drift comes from the swing, which falls as the part
warms. The oscillator bench (``signoff sim``, schematic) gave the figures
below, with the need computed from the drift of 0.75 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - f_low_ghz, f_high_ghz
     - 3.564, 4.467
     - 3.403, 4.351
     - 3.723, 4.563
   * - overlap_min_mhz
     - 136.0
     - 125.4
     - 123.2
   * - band_step_pct
     - 1.31
     - 1.44
     - 1.01
   * - Need on each side, %
     - 2.20
     - 2.27
     - 2.06
   * - reach_down_pct, reach_up_pct
     - 2.49, 2.37
     - 2.94, 2.30
     - 2.09, 2.23
   * - kvco_mhz_v at vmid
     - 209
     - 243
     - 180
   * - vmax_var_v
     - 1.63
     - 1.49
     - 1.76

Kvco at vmid rose by 28 % at tt, 39 % at ss and 30 % at ff. The blocks bench
(``signoff sim``, schematic) then gave the loop figures below over every
lock point that the band search can leave between 121.875 and 128.125 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Kvco at the lock points, MHz/V
     - 209 to 238
     - 213 to 259
     - 182 to 216
   * - c_vctl_pf
     - 1.18
     - 1.09
     - 1.16
   * - bw_min_mhz to bw_max_mhz
     - 4.23 to 4.93
     - 4.25 to 5.04
     - 3.75 to 4.55
   * - pm_deg
     - 58.7
     - 57.1
     - 59.4
   * - lock_us
     - 21.2
     - 20.7
     - 21.6

The loop filter was sized for about 160 MHz/V and 0.87 pF on vctl, so the
bandwidth now sits nearer the top of its range and the phase margin nearer
55 degrees. The reach rule holds at every corner, with 0.02 % to spare
upwards at ss and 0.03 % downwards at ff. More varactor area (attempt 4)
buys reach only at the cost of the phase margin, so a wider margin on both
needs either a loop filter resized for the new gain and load, or gate biases
that follow the pfet threshold so that the C-V curve, and with it the
drift, stays put over temperature and process. The largest
oxide voltage (1.76 V at ff) is across the top section with vctl at 0.3 V,
tail code 15 and band 0, a state that calibration does not reach, since
vctl is held at vmid until the loop closes and the tail is trimmed first.
