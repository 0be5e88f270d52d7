.. ==============================================================================
.. layout-latchup-taps.rst    substrate and well taps for the latch-up rules
.. ==============================================================================

==============================
Layout taps for latch-up rules
==============================

1 Observation
=============

The same DRC run failed Magic's latch-up rules LU.2 (n-diffusion within
15 um of a p-tap) at 432 places and LU.3 (p-diffusion within 15 um of an
n-tap) at 104 places. The first were the pair and the bank switches, the
second the upper varactors.

2 Cause
=======

The only substrate tap ran along the bottom edge, more than 20 um below the
pair and the switches. The varactor well had one n-tap under its lowest
device, and the column is about 45 um tall.

3 Fix
=====

Short p-tap pieces stand every 12 um up both sides of every core's centre,
beside the tail rows, the pair and the switches, and an n-tap strip runs up
the varactor well beside the devices. Both decks then passed. The p-taps are
kept short for the reason given in the note on tap area in the extracted
netlist.
