.. ==============================================================================
.. layout-tap-area.rst    tap area on a varactor in the extracted netlist
.. ==============================================================================

===========================================
Layout tap area lumped onto one varactor
===========================================

1 Observation
=============

In the first extracted netlist one varactor with source and drain on vss had
as = 573 um2 and ps = 2405 um, where its drawn source is about 1 um2. That
junction lies between vss and vctl, so it loads vctl in every deck that uses
the extracted core.

2 Cause
=======

Magic adds the area of every p-tap on vss to the source of one p-device on
the same net. The long tap strips along the bottom of every half core and
beside the pair held most of it.

3 Fix
=====

The half cores have no n-devices and lost their tap strip, and the taps
beside the pair and the switches are 2 um pieces. The lumped device then had
as = 186 um2 and ps = 995 um in the final layout. The remainder is the tap
under the tail rows, the tap pieces and the drawn sources of the vss
varactors, and it stays in the netlist.
