.. ==============================================================================
.. spine-buffer-offset.rst   spine spacing and duty with mismatch
.. ==============================================================================

==================================
Spine buffer offset under mismatch
==================================

1 Observation
=============

Without mismatch the spine bench (schematic, core at 4.0 GHz, tail code 12)
gives every spacing within 0.05 degree of 45 and every duty cycle within
0.01 % of 50 at all three corners. With the kit's mismatch models the rows
were missed. The figures below come from ``signoff sim`` with 12 samples at
tt_27C_1v80, and from the bench run by hand with the header that signoff
writes for samples 1 and 2 at ss_125C_1v71 and sample 1 at ff_n40C_1v89.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Spacing (deg)
     - Duty (%)
   * - tt_27C_1v80
     - 1 to 12
     - 39.61 to 49.34
     - 48.12 to 52.05
   * - ss_125C_1v71
     - 1, 2
     - 37.65 to 49.05
     - 48.77 to 52.89
   * - ff_n40C_1v89
     - 1
     - 43.96 to 47.33
     - 49.41 to 50.49

2 Cause
=======

The rising and falling crossings of each line end were split into a common
delay and an opposite shift. Across the eight line ends of one sample the
delays agree within 0.2 degree, so the error is a static offset, and the
differential line-end voltage has a mean of up to 26 mV (tt, sample 2,
phase 7). The line passes that offset at DC but attenuates the 4 GHz swing
to about 0.45 V at tt and 0.33 V at ss, so 10 mV of offset moves a crossing
by about 1.3 degrees at tt and 1.7 degrees at ss.

Most of the offset came from the two load resistors. At units=5 each was a
res_high_po of 2.5 by 1.5 um, of which about 130 ohm of the 357 ohm is the
poly head. The kit gives the head a mismatch of 6.3 % over the square root
of its width, so the two loads differed by about 8 ohm (one sigma) and the
output by about 10 mV at 1.25 mA a side. The rest is the threshold mismatch
of the pair (about 3.6 mV a device at 15 by 0.15 um), which the pair's DC
gain carries to the line.

3 Fix
=====

Both causes are mended in cml_buf, which the spine, tap and mode buffers
share.

The loads are now 2 x units by 9.5 um. The head falls to about 34 ohm at
units=5 and the load mismatch to about 1.3 ohm. Loads of 2 x units by 9.7 um
alone, applied to the leaf netlist of the run, still gave 41.23 to 49.03
degrees at ss (schematic core), with the pair's offset as the residual.

The pair is therefore degenerated at DC only. The tail is split into two
halves of 10 references a unit, one under each side of the pair, and the two
sources are joined by a res_high_po of about 3700 ohm over units in parallel
with a MIM of 0.2 pF a unit. Below about 200 MHz the resistor cuts the
differential gain to a third (1.81 to 0.57 at units=5, tt), so the pair's
offset reaches the line end much weakened. At 4 GHz the capacitor shorts the
resistor and the gain falls by only 5 %. The resistor carries no current at
balance, so the tail headroom is unchanged.

The table below compares the buffer before and after the change, by an AC
run at 4 GHz (tt_27C_1v80, inputs at VDD, 10 fF a unit on each output) and
by the operating point of one load.

.. list-table::
   :header-rows: 1

   * - Units
     - Use
     - Load before (ohm)
     - Load after (ohm)
     - Input before (fF)
     - Input after (fF)
   * - 1
     - mode buffer
     - 1705
     - 1743
     - 4.60
     - 4.53
   * - 2
     - tap buffer
     - 867
     - 874
     - 9.58
     - 9.44
   * - 5
     - spine buffer
     - 357
     - 350
     - 23.35
     - 22.89

4 Result
========

The spine bench with the change gave the figures below, from ``signoff sim``
with 12 samples at each corner, on the extracted osc_core with the other
blocks as schematics and coil halves of 1.7 nH.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Spacing (deg)
     - Duty (%)
   * - tt_27C_1v80
     - 7
     - 43.66 to 46.79
     - 49.39 to 50.50
   * - ss_125C_1v71
     - 4
     - 43.25 to 47.64
     - 49.18 to 50.68
   * - ff_n40C_1v89
     - 10
     - 44.01 to 46.35
     - 49.51 to 50.40

Every spacing lies within 45 +- 2.7 degrees and every duty cycle within
50 +- 0.9 %. With the schematic core and 1.8 nH halves the same change gave
43.11 to 46.56 degrees and 49.31 to 50.69 % at ss_125C_1v71. The stretch
bound of 47 degrees is still missed at ss by sample 1 (47.64 degrees).
