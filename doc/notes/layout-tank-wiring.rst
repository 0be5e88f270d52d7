.. ==============================================================================
.. layout-tank-wiring.rst    tank node capacitance of the drawn core
.. ==============================================================================

======================================
Layout tank wiring above its estimate
======================================

1 Observation
=============

The schematic carried 50 fF of estimated wiring on each tank node. The first
drawn core (cores 157 um wide, tracks over the whole row at a line pitch of
3.2 um, 2 um risers) put 295 fF on xp0 in the extracted netlist, 167 fF of it
to vss. Magic runs with signoff's extraction script on cut-down copies of that
GDS gave 232 fF without the vss shields and 89 fF for the cores alone, so the
channel carried about 200 fF of it.

2 Cause
=======

Each track runs the length of the row of cores, and each node has three
metal-4 risers across the channel. Most of their capacitance is fringe to
the substrate, which spacing hardly changes, so the length of the row sets
it. The shields add the side-wall part, and every riser crossing a track of
another node adds about 0.6 fF to each. Magic also gives about 0.1 fF/um2
between the metal-4 top plate and the metal-3 bottom plate inside every MIM
(about 55 fF to a node's own varactor and bank plates, and about 20 fF to
each node it is coupled to), although the capm plate lies between the two.

3 Fix
=====

The row and the channel were shortened step by step. The table below gives
xp0 after each step (``signoff run --only drc,lvs,pex``, sum of every
capacitor on the node in the pex netlist).

=================================================================== ======== ========
Step                                                                total    to vss
=================================================================== ======== ========
first layout                                                        295 fF   167 fF
line pitch 4.8 um, tracks only over the risers                      262 fF   133 fF
spines beside the centre, bank MIMs over the varactor MIMs (132 um)  244 fF   112 fF
risers and spines 1.2 um wide                                        229 fF   107 fF
tail DAC stacked in a 29 um centre, core 115 um wide                 220 fF   94 fF
=================================================================== ======== ========

The coupling MIMs are mirrored like the cores, so each link's lower-plate
riser stands 4 um from the spine riser of the core it couples from, and all
eight links carry 22.9 fF within 0.1 fF. A folded channel, with two tracks
end to end in each lane and the middle links' MIMs at the centre of the row,
gave 196 to 203 fF, but 18.2 fF on the links from core 1 to core 2 and from
core 3 to core 0 against 21.4 fF on the others, so it was not kept. The xn
nodes carry 2.8 fF more than the xp nodes, from the bottom plate of the
centring MIM and the routing of the cross-coupled gates. The remaining load
can only shrink with a shorter row of cores, and the tank budget must take it.
