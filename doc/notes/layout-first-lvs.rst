.. ==============================================================================
.. layout-first-lvs.rst    short and opens of the first extraction
.. ==============================================================================

===================================
Layout short and opens at first LVS
===================================

1 Observation
=============

The first extractions (``signoff extract signoff/osc_core.toml osc_core``)
failed in three steps. First vctl and vss were shorted. Then the eight
coupling MIMs formed a ring of their own, with no tank node on it. Last, the
nets bit0 and bit1 of every core held one tail device and no code switch.

2 Cause
=======

The first metal-2 bus below the vss bus abutted it. The core spines ended at
the top of the core, 1 um below the channel risers, which were drawn from the
channel's lower edge. The lanes for bit0 and bit1 were placed by the code
switch above and missed the drain bars of the tail devices below, whose odd
strips start further right.

3 Fix
=====

The narrow buses start 0.5 um below the vss bus. Each core riser starts at
the top of its spine. The lower bars of code switches 0 and 1 are extended to
the right and their lanes moved over the tail drain bars. The extraction then
matched, and ``signoff run --only drc,lvs,pex`` passed.
