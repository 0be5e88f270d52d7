.. ==============================================================================
.. osc-extracted-tank.rst   band shift from schematic to extracted core
.. ==============================================================================

======================================
Oscillator bands on the extracted core
======================================

1 Observation
=============

The first run of the core bench on the extracted core (``signoff sim
signoff/osc_core.toml core``, first drawn row, coupling of 400 fF, centring
MIM of 2.9 um, coils of 1.8 nH) moved every band down. The table below
compares the band ends with the schematic, which carried 50 fF of estimated
wiring on each tank node.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (GHz)
     - Extracted (GHz)
     - tuning_cover (MHz)
   * - tt_27C_1v80
     - 3.564 to 4.467
     - 3.371 to 4.088
     - −12.5
   * - ss_125C_1v71
     - 3.403 to 4.351
     - 3.231 to 3.999
     - −100.6

The top of the range fell by 8.1 to 8.5 % and the bottom by 5.1 to 5.4 %, so
at ss_125C_1v71 the highest band no longer reached 4.1 GHz, and the band
search would have had nothing to offer a 128.125 MHz reference.

2 Cause
=======

Each tank node carries about 211 fF of extracted capacitance against the 50 fF
of the estimate. About 92 fF of it is to vss, most of that in the full-length
metal-5 track of the coupling channel and in the riser that crosses the whole
channel, which the floorplan keeps for symmetry. Magic also reports about
0.1 fF/um2 between the plates of every MIM on the node (about 55 fF for the
varactor and bank MIMs), and about 23 fF in parallel with each coupling link.
Taken at the band ends this is about 136 fF more on each side than the
schematic, the same at the top and the bottom of the range.

3 Fix
=====

The shift was taken back at three places, each measured with the extracted
netlist at tt_27C_1v80 on the two band ends (code 0 at vctl = 1.4 V and code
15 at 0.3 V):

* The centring MIM was removed (20 fF across each tank, about 40 fF a side).
  This alone raised the ends by 2.2 % and 1.6 %.
* The coupling capacitors went from 400 to 330 fF (12.71 um a side), which
  with the centring MIM removed raised the ends by 4.7 % and 3.4 %. Ccp/C at
  4 GHz is then about 0.35 against 0.45 before, so core mismatch moves the
  phases about 25 % more.
* The coils went from 1.8 to 1.7 nH a half, with 4.27 ohm for a Q of 10.
  With the centring MIM removed this raised the ends by 5.1 % and 4.6 %. The
  tank's parallel resistance at 4 GHz falls by 5.6 %, and with it the swing
  for a given tail code.

The bank was not shrunk, because its range is set by the spread from the
slow to the fast corner, and a smaller bank would lift the bottom of the fast
corner's range above 3.9 GHz.

With all three the core bench gave the ranges below. The drawn core then
passed DRC in both decks and LVS again (``signoff run signoff/osc_core.toml
--only drc,lvs,pex``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted (GHz)
     - tuning_cover (MHz)
   * - tt_27C_1v80
     - 3.597 to 4.421
     - 302.9
   * - ss_125C_1v71
     - 3.457 to 4.355
     - 255.0
   * - ff_n40C_1v89
     - 3.732 to 4.465
     - 168.4
