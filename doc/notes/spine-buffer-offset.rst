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
are missed. The figures below come from ``signoff sim`` with 12 samples at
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

Most of the offset comes from the two load resistors. At units=5 each is a
res_high_po of 2.5 by 1.5 um, of which about 130 ohm of the 357 ohm is the
poly head. The kit gives the head a mismatch of 6.3 % over the square root
of its width, so the two loads differ by about 8 ohm (one sigma) and the
output by about 10 mV at 1.25 mA a side. The rest is the threshold mismatch
of the pair (about 3.6 mV a device at 15 by 0.15 um), which the pair's DC
gain carries to the line.

3 Fix
=====

Resistors of 2 x units by 9.7 um keep 357 ohm at units=5 and cut the head
to about 34 ohm, so the load mismatch falls to about 1.3 ohm. This change
lies in cml_buf, which the taps and mode buffers share, and it is not yet
made. With it applied to the leaf netlist of the run, the bench gave the
figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Spacing (deg)
     - Duty (%)
   * - tt_27C_1v80
     - 1 to 12
     - 42.67 to 47.58
     - 48.98 to 50.95
   * - ss_125C_1v71
     - 1 to 12
     - 41.23 to 49.03
     - 48.39 to 51.48
   * - ff_n40C_1v89
     - 1 to 3
     - 43.42 to 46.36
     - 49.51 to 50.69

The delays then agree within 0.25 degree and the residual is the pair's
offset. At ss sample 8 still misses the spacing limit of 49 degrees by
0.03 degree. Two further steps were tried at ss. Loads of 10 by 6.5 um
(253 ohm) on the spine buffer alone lower the pair's DC gain more than the
line-end swing and gave 42.08 to 48.57 degrees at sample 8. A pair length of
0.3 um lowered the line-end swing to 250 mV and gave no gain (41.69 and
42.15 degrees least at samples 2 and 3). The spine rows stay open until the
load change is made and the bench passes at every corner.
