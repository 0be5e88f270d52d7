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

Open
----
The bench's evenness check must be revisited at 125 C, and the drift in
both directions counted in the required varactor reach before the corners
are closed. This stays on the pending list.
