.. ==============================================================================
.. osc-flag-window.rst   band ends read at the vctl flags
.. ==============================================================================

==================================
Band ends read at the vctl flags
==================================

1 Observation
=============

The oscillator bench and the core bench ran every band at vctl = 0.3 V and
1.4 V and took the rows ``tuning_low``, ``tuning_high``, ``band_overlap`` and
``tuning_cover`` from those runs. The calibration logic drops lock when vctl
crosses a flag, and the flags are taps of the bias ladder at 7/36 and 27/36
of VDD. The window that the loop can use is therefore narrower than the one
the rows judged, at every corner, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Low flag
     - High flag
     - Window lost against 0.3 to 1.4 V
   * - tt_27C_1v80
     - 0.350 V
     - 1.350 V
     - 50 mV at each end
   * - ss_125C_1v71
     - 0.3325 V
     - 1.2825 V
     - 33 mV low, 118 mV high
   * - ff_n40C_1v89
     - 0.3675 V
     - 1.4175 V
     - 68 mV low, 18 mV beyond 1.4 V high

The project's ``drift_reach`` row and the gain sweep already read the reach
at the flags, so only the band table and the cover were affected.

2 Fix
=====

Both benches now run every band at the corner's own flag voltages, the
ladder fractions times the corner's supply, rounded to 0.1 mV. The band
nearest 4 GHz is still named from the mean of the two end frequencies and
checked at vmid. Every band run now lies inside the flags, so the device
stress row reads all 32 band runs as well.

The flags trip at the ladder taps only as closely as the limit comparators
allow. The blocks bench measures the trip levels on the comparators
(figures ``vlo_v`` and ``vhi_v``) and judges the lock points against those
(Lock points beyond the flags and the trim fallback, section 2).

3 Results
=========

The figures below come from ``signoff sim signoff/kotep.toml osc`` and
``signoff sim signoff/osc_core.toml core`` at each corner after the change,
on the extracted core (capacitance-only) with the other blocks as
schematics. The figures before the change come from the CI run of the same
design at commit 69176eb.

.. list-table::
   :header-rows: 1

   * - Row (figure), limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - tuning_low (GHz), at most 3.9
     - 3.609 (3.604 before)
     - 3.476 (3.471)
     - 3.733 (3.728)
   * - tuning_high (GHz), at least 4.1
     - 4.387 (4.396)
     - 4.324 (4.337)
     - 4.437 (4.434)
   * - band_overlap (MHz), at least 10
     - 117.2 (128.9)
     - 107.3 (120.6)
     - 113.9 (116.2)
   * - tuning_cover (MHz), at least 0
     - 287.3 (295.9)
     - 223.7 (237.3)
     - 166.9 (171.5)
   * - drift_reach (%), at least 0
     - 0.327 (0.327)
     - 0.027 (0.027)
     - 0.241 (0.241)
   * - off_switch_low (V), at least 0.3
     - 0.579 (0.578)
     - 0.593 (0.591)
     - 0.567 (0.568)
   * - device_stress (V), at most 1.95
     - 1.826 (1.822)
     - 1.740 (1.737)
     - 1.915 (1.915)

Every row still holds, so no circuit was changed. At ff the top band ends
higher than before because the high flag lies above 1.4 V there. At ss the
device stress is now set by the switch of bank bit 0 in the run of band 1 at
the high flag (|Vgd| of 1.740 V), a run that the bench did not read before. The oscillator
bench took 4.1 to 4.7 CPU-minutes a corner and the core bench 2.2 to 2.8.
