.. ==============================================================================
.. mode-ff-operating-point.rst   mode bench stalled at the fast corner
.. ==============================================================================

Mode bench stalled at the fast corner
=====================================

Seen
----
In a whole ``signoff run`` on a clean clone, the mode bench at ff_n40C_1v89
had not finished after 10 minutes, three times over, so mode_decode had no
value there. The logs of the +45, +135 and -135 degree runs showed that gmin
stepping had failed and source stepping had found the operating point. The
-45 degree run, whose deck differs only in the start kick, left no log.

Cause
-----
The same marginal operating point that stalled the loop bench's check run at
the cold fast corner (see the note on the limit comparators' load). The
five-section varactor and the wider pair changed the oscillator's netlist,
and in one of the four decks source stepping then failed as well, so ngspice
fell back on its 10 us pseudo-transient of the whole deck.

Fix
---
The mode bench now runs with the loop bench's settings, which moved into
``benches/spicelib.py``: a 1 Tohm shunt on every node (``rshunt=1e12``), a
pseudo-transient fallback cut to 10 ns, and a run that fails at once when its
log shows that fallback. ``signoff sim`` of the mode bench at ff_n40C_1v89
(schematic) then took 27 s, with no error and phase steps of 45.000 to 45.004
degrees.
