.. ==============================================================================
.. blocks-ff-operating-point.rst   blocks bench stalled at the fast corner
.. ==============================================================================

Blocks bench stalled at the fast corner
=======================================

Seen
----
In the first whole ``signoff run`` with the extracted core, the blocks bench
at ff_n40C_1v89 ran out of its time: the top-level deck (vctl impedance,
preset, flags and pump currents) spent over 20 minutes in its operating
point, so bandwidth, phase_margin, lock_time and model_formula had no value
there.

Cause
-----
The same marginal start as in the mode bench at that corner (see the note on
the mode bench stalled at the fast corner): gmin and source stepping failed
on the deck with the extracted core, and ngspice fell back on its long
pseudo-transient of the whole deck. The blocks decks had not taken the
shared settings that the loop and mode benches use.

Fix
---
Every blocks deck now carries the 1 Tohm shunt on each node and the short
pseudo-transient fallback of ``benches/spicelib.py``, and a deck whose log
shows that fallback fails at once. ``signoff sim`` of the blocks bench at
ff_n40C_1v89 then finished in under 2 minutes with every row valued (phase
margin 54.67 degrees, missed, which the note on the phase margin with the
drawn core on vctl takes up).
