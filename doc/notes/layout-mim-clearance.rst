.. ==============================================================================
.. layout-mim-clearance.rst    drain stacks too close to the MIM plates
.. ==============================================================================

=====================================
Layout drain stacks near MIM plates
=====================================

1 Observation
=============

The first drawn core (``signoff run signoff/osc_core.toml --only drc``)
failed the KLayout rule capm.2b_a (metal 3 at least 1.2 um from a MIM bottom
plate) at 8 places and the Magic rule capm.11 (unrelated metal 3 at least
1.34 um from a MIM) at 40 places, all beside the tank spines at the level of
the pair drains.

2 Cause
=======

The via stacks that take the pair drains from metal 2 up to the metal-4 spine
filled the whole spine width. Their metal-3 pads sat 1.0 um from the bottom
plates of the varactor coupling MIMs on the other side of the spine.

3 Fix
=====

The spine was moved to leave 1.4 um between its edge and the plates, and the
stacks fill the spine's width, so their metal 3 is 1.4 um from the plates and
1.6 um from the capm. Both decks then passed.
