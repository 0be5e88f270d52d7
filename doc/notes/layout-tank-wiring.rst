.. ==============================================================================
.. layout-tank-wiring.rst    tank node capacitance of the coupling channel
.. ==============================================================================

======================================
Layout tank wiring above its estimate
======================================

1 Observation
=============

The schematic carried 50 fF of estimated wiring on each tank node. The first
drawn core put 295 fF on xp0 in the extracted netlist, 167 fF of it to vss.
Magic runs with signoff's extraction script on cut-down copies of the GDS
gave the figures in the table below (xp0, sum of every capacitor on the node).

=============================================== ======== ========
Variant                                         total    to vss
=============================================== ======== ========
first channel, line pitch 3.2 um, whole row     295 fF   167 fF
same without the vss shields                    232 fF   82 fF
cores alone, no channel                         89 fF    22 fF
line pitch 4.8 um, whole row                    270 fF   140 fF
line pitch 4.8 um, tracks over the risers only  262 fF   133 fF
line pitch 5.6 um, tracks over the risers only  259 fF   130 fF
=============================================== ======== ========

2 Cause
=======

Every track runs the length of the row of cores, about 580 um, and every node
has three metal-4 risers across the channel. Most of their capacitance is
fringe to the substrate, which spacing does not change. The shields add the
side-wall part. Magic also gives about 0.1 fF/um2 between the metal-4 top
plate and the metal-3 bottom plate inside every MIM (about 54 fF to a node's
own varactor and bank plates, and about 18 fF to each node it is coupled to),
although the capm plate lies between the two.

3 Fix
=====

The tracks end at the outermost risers and the line pitch is 4.8 um, which
took xp0 to 262 fF in all and 133 fF to vss. A wider pitch lengthens the
risers and gains little. The eight nodes lie within 3 fF of each other, the
xn nodes being higher because of the centring MIM's bottom plate and the
routing of the cross-coupled gates. The remaining channel load can only shrink
with a shorter row of cores, and the tank budget must take it.
