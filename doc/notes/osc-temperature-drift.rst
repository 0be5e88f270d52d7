.. ==============================================================================
.. osc-temperature-drift.rst   fixed-band drift over temperature
.. ==============================================================================

Fixed-band drift over temperature
=================================

Seen
----
``make osc-drift`` runs the oscillator bench at tt and 1.80 V at -40, 27 and
125 C, with the schematic. At 27 C band 6 is nearest 4 GHz, with 4.0008 GHz
at vmid. The varactor reaches +1.7 % up to the vctl_hi threshold (1.35 V) and
-1.7 % down to the vctl_lo threshold (0.35 V). At -40 C the same band gives
3.9945 GHz at vmid, 0.16 % lower. The run at 125 C stopped in the
oscillator bench's own check that band 6 tunes evenly enough to pick bands
from the window ends, so no hot figure exists yet.

Reading
-------
A band kept at a count of 254 sits up to 1.17 % from 4 GHz at vmid. With
0.16 % of drift over 67 K, a linear extrapolation gives about 0.4 % from
-40 to 125 C, which together with the band error is 1.57 % against a reach
of 1.7 %. The margin is therefore thin, and the hot end is not measured.

Hot end
-------
With the oscillator bench's start-up and band choice mended (see the note on
the bench at the slow corner), ``make osc-drift`` completed at all three
temperatures (schematic, tt, 1.80 V, 6.8 CPU minutes). Band 6 at vmid
(0.90 V) gives the frequencies below.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Band 6 at vmid
     - Against 27 C
   * - -40 C
     - 4.00249 GHz
     - -0.161 %
   * - 27 C
     - 4.00894 GHz
     -
   * - 125 C
     - 4.02070 GHz
     - +0.293 %

The frequency of a fixed band therefore rises by 0.45 % from -40 to 125 C.
At 27 C the varactor reaches 1.94 % down to the low flag (0.35 V) and 1.58 %
up to the high flag (1.35 V), and the band step there is 1.39 %. Half a step
plus two counts is 1.47 %, so with the drift the rule asks for 1.92 % on each
side. A part calibrated cold that warms is held with 0.02 % to spare, and a
part calibrated hot that cools is 0.34 % short of the upward reach. The
upward reach therefore stays open, as at the slow corner.
