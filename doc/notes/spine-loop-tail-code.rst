.. ==============================================================================
.. spine-loop-tail-code.rst   tail code of the spine and loop benches
.. ==============================================================================

=======================================
Tail code of the spine and loop benches
=======================================

1 Observation
=============

The spine and loop benches ran the cores at tail code 12 at every corner,
the loop bench's preset. The amplitude trim leaves another code at each
corner, and it moves with mismatch. In the clean-clone CI run of 69176eb the
blocks bench printed tail_code 10 at tt_27C_1v80, 12 at ss_125C_1v71 and 8 at
ff_n40C_1v89, so the spine's spacing and duty rows and the loop's lock and
power rows were measured with more swing at tt and ff than the chip has, and
the spine's samples never saw the spread of the trim.

2 Cause
=======

The code was written into both benches as a constant before the trim
existed, and it was not revisited when the trim and the redrawn core moved
the swing.

3 Fix
=====

Both benches now apply the trim's own rule. The sequencer starts at code 15
at band 8 with vctl at vmid, steps down while the detector passes the swing,
and ends two codes above the first code rejected (1 if code 0 passes). The
blocks bench reads this as the fundamental swing of one tank node against
the trip, the swing at which the peak detector's output meets its replica.

The loop bench runs at one corner without mismatch, so it takes the code
from the blocks bench's own decks: eight swing runs at band 8 and the
detector trip of the edges deck (``benches/trim.py``, shared with the pump
bench). It prints ``tail_code``.

The spine bench runs twelve samples a corner, and each sample is trimmed on
its own. A deck with one peak detector and the bias block, both with the
sample's mismatch, gives the trip from the blocks bench's seven drive
amplitudes. Swing runs of the spine deck at band 8 and vmid, 6 ns at 50
points a cycle, then test only the codes next to the first rejection,
starting two codes below the corner's nominal code, because the swing falls
with the code. Two runs settle a sample whose code equals the nominal one.
The trip deck runs beside the first swing run. The bench prints
``tail_code`` for each sample.

4 Results
=========

The nominal trim at each corner comes from ``SPINE_TUNE=1 signoff sim
signoff/kotep.toml spine --corner tt_27C_1v80,ss_125C_1v71,ff_n40C_1v89
--samples 2``, with mismatch switched off, and from ``signoff sim
signoff/kotep.toml loop`` at each corner. Both use the
capacitance-only extraction of osc_core and schematics elsewhere. Their
trips and codes are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip (mV)
     - Spine bench
     - Loop bench
   * - tt_27C_1v80
     - 294.0
     - 10
     - 10
   * - ss_125C_1v71
     - 264.6
     - 12
     - 12
   * - ff_n40C_1v89
     - 315.0
     - 8
     - 8

Both agree with the codes that the blocks bench printed in the CI run of
69176eb. At tt_27C_1v80 the loop bench at code 10 locked with 0.417 ps of
wander (0.194 ps at code 12), no count or sign error, 34.35 mW of PLL power against 36.0 mW at
code 12 in that CI run, and a model agreement of 0.95 % against 0.92 %.
At ff_n40C_1v89 (``signoff sim signoff/kotep.toml loop --corner
ff_n40C_1v89``) it locked at code 8 with 3.16 ps of wander against 3.99 ps,
no count or sign error and an agreement of 1.51 % against 1.44 %. That run
printed 41.5 mW of PLL power, which no row judges at ff, since
``--corner`` puts every row at the corner given. At ss_125C_1v71, where the trim
leaves the same code 12 as before, it gave the CI run's 2.46 ps of wander
and 1.76 % of agreement again.

Each sample's trip, tail code and figures from ``signoff sim
signoff/kotep.toml spine --corner tt_27C_1v80`` (12 samples, extracted
core) are listed below. Spacing is in degrees and duty in percent.

.. list-table::
   :header-rows: 1

   * - Sample
     - Trip (mV)
     - Tail code
     - Least spacing
     - Greatest spacing
     - Least duty
     - Greatest duty
   * - 1
     - 302.1
     - 10
     - 44.26
     - 46.50
     - 49.36
     - 50.03
   * - 2
     - 315.4
     - 10
     - 44.10
     - 45.86
     - 49.60
     - 50.32
   * - 3
     - 290.2
     - 10
     - 43.86
     - 46.22
     - 49.74
     - 50.39
   * - 4
     - 254.6
     - 8
     - 43.85
     - 46.55
     - 49.41
     - 50.53
   * - 5
     - 291.0
     - 10
     - 44.31
     - 45.69
     - 49.76
     - 50.20
   * - 6
     - 279.1
     - 9
     - 42.13
     - 46.57
     - 49.56
     - 50.41
   * - 7
     - 295.5
     - 10
     - 44.25
     - 45.96
     - 49.39
     - 50.17
   * - 8
     - 310.3
     - 10
     - 44.19
     - 46.20
     - 49.77
     - 50.47
   * - 9
     - 251.0
     - 8
     - 43.97
     - 46.73
     - 49.76
     - 50.40
   * - 10
     - 282.3
     - 9
     - 43.80
     - 46.73
     - 49.76
     - 50.34
   * - 11
     - 296.7
     - 10
     - 43.27
     - 47.45
     - 49.56
     - 50.28
   * - 12
     - 314.9
     - 10
     - 43.97
     - 45.98
     - 49.63
     - 50.36

The trim left codes 8 to 10 at tt_27C_1v80, against the fixed 12. The
spacing rows read 42.13 to 47.45 degrees and the duty rows 49.36 to 50.53 %,
against 42.52 to 47.15 degrees and 49.42 to 50.42 % at code 12 in the CI run
of 69176eb.

The same figures from ``signoff sim signoff/kotep.toml spine --corner
ss_125C_1v71`` follow.

.. list-table::
   :header-rows: 1

   * - Sample
     - Trip (mV)
     - Tail code
     - Least spacing
     - Greatest spacing
     - Least duty
     - Greatest duty
   * - 1
     - 273.4
     - 12
     - 44.27
     - 46.73
     - 49.23
     - 50.04
   * - 2
     - 285.7
     - 13
     - 44.01
     - 45.83
     - 49.54
     - 50.36
   * - 3
     - 260.5
     - 12
     - 43.59
     - 46.41
     - 49.68
     - 50.47
   * - 4
     - 222.7
     - 10
     - 43.60
     - 46.97
     - 49.29
     - 50.63
   * - 5
     - 261.9
     - 12
     - 44.21
     - 45.78
     - 49.73
     - 50.26
   * - 6
     - 248.7
     - 11
     - 41.98
     - 46.53
     - 49.48
     - 50.48
   * - 7
     - 266.3
     - 12
     - 44.02
     - 46.24
     - 49.25
     - 50.21
   * - 8
     - 280.8
     - 13
     - 44.24
     - 46.19
     - 49.74
     - 50.54
   * - 9
     - 220.0
     - 10
     - 43.81
     - 46.96
     - 49.72
     - 50.48
   * - 10
     - 252.0
     - 11
     - 43.65
     - 46.84
     - 49.71
     - 50.39
   * - 11
     - 267.7
     - 12
     - 43.15
     - 47.53
     - 49.46
     - 50.34
   * - 12
     - 285.9
     - 13
     - 43.84
     - 45.99
     - 49.59
     - 50.41

The trim left codes 10 to 13 at ss_125C_1v71, against the fixed 12. The
spacing rows read 41.98 to 47.53 degrees and the duty rows 49.23 to 50.63 %,
against 42.06 to 47.54 degrees and 49.23 to 50.58 % at code 12 in the CI run
of 69176eb. Every binding spine row is met again at this corner, and the
two stretch rows on spacing, missed at code 12 too, still miss. 
The same figures from ``signoff sim signoff/kotep.toml spine --corner
ff_n40C_1v89`` (12 samples, extracted core) are listed below.

.. list-table::
   :header-rows: 1

   * - Sample
     - Trip (mV)
     - Tail code
     - Least spacing
     - Greatest spacing
     - Least duty
     - Greatest duty
   * - 1
     - 322.4
     - 8
     - 44.38
     - 46.37
     - 49.42
     - 50.03
   * - 2
     - 337.0
     - 8
     - 44.17
     - 45.92
     - 49.64
     - 50.29
   * - 3
     - 311.8
     - 8
     - 43.85
     - 46.15
     - 49.76
     - 50.34
   * - 4
     - 276.8
     - 7
     - 43.96
     - 46.31
     - 49.50
     - 50.44
   * - 5
     - 311.8
     - 8
     - 44.27
     - 45.60
     - 49.79
     - 50.18
   * - 6
     - 301.0
     - 7
     - 42.30
     - 46.52
     - 49.61
     - 50.36
   * - 7
     - 316.4
     - 8
     - 44.40
     - 45.79
     - 49.46
     - 50.15
   * - 8
     - 331.7
     - 8
     - 44.15
     - 46.17
     - 49.80
     - 50.42
   * - 9
     - 271.7
     - 7
     - 44.05
     - 46.57
     - 49.79
     - 50.34
   * - 10
     - 304.3
     - 7
     - 43.84
     - 47.23
     - 49.78
     - 50.31
   * - 11
     - 316.7
     - 8
     - 43.38
     - 47.39
     - 49.63
     - 50.24
   * - 12
     - 335.9
     - 8
     - 44.08
     - 45.79
     - 49.67
     - 50.31

The trim left codes 7 and 8 at ff_n40C_1v89, four or five below the fixed
12. The spacing rows read 42.30 to 47.39 degrees and the duty rows 49.42 to
50.44 %, against 42.99 to 46.84 degrees and 49.53 to 50.34 % at code 12 in
the CI run of 69176eb. The steps spread wider at tt and ff, and every
binding row is still met at every corner.
