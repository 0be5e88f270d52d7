.. ==============================================================================
.. layout-poly-cut.rst     nitride poly cut short around the gate contacts
.. ==============================================================================

=========================================
Layout nitride poly cut at gate contacts
=========================================

1 Observation
=============

The kit's rule licon.15 (the nitride poly cut, layer 95/20, at least 0.1 um
around a poly contact) was missed at 1408 of the drawn core's 2954 poly
contacts on the GDS of commit cf19188 (``tools/npc_check.py``), 4480 edges
when counted flat. The kit's KLayout deck finds it with
its front-end rules switched on, which they are not as the kit ships it.
The design rule checks of ``signoff run signoff/osc_core.toml`` passed on
the same GDS, because they do not hold that rule.

2 Cause
=======

Every short contact was a gate contact of the kit's nfet PCell, or a copy of
one in the pair's second gate row, which ``layout/osc_core.py`` takes with
the PCell's own cut. The kit's fet PCells draw the cut 0.29 by 0.35 um
around a 0.17 um contact, 0.06 um past it at the sides and 0.09 um above
and below.

3 Fix
=====

``layout/osc_core.py`` draws the cut again over the whole block, 0.1 um
around every poly contact, merged with the PCells' own and with gaps and
notches narrower than 0.28 um filled, so no space under the cut's 0.27 um
minimum is left. ``make npc-check`` (``tools/npc_check.py``, part of
``make test``) then counts 0 of 2954 contacts short, on the GDS of commit
acd6773 and in its clean-clone ``.ci/run``; the kit's deck with
its front-end rules on shows no licon.13, licon.15, licon.18, npc.1, npc.2
or npc.4 item, ``signoff run signoff/osc_core.toml --only
drc,lvs`` passes, and Magic's extraction of the core is the same line for
line as before.
