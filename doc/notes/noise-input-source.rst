.. ==============================================================================
.. noise-input-source.rst   .noise aborts on an input source without AC
.. ==============================================================================

==========================================
.noise aborted on its input source
==========================================

1 Observation
=============

The first run of the noise bench's .noise decks at ss_125C_1v71 stopped with
``Warning: Noise input source ... has no AC value`` and ``noise simulation(s)
aborted``, before any density was written.

2 Cause
=======

ngspice refers the output noise to the input source, and refuses to start
when that source has no AC magnitude, even where only the output noise is
used. The holding sources on the tank nodes and on vctl were plain DC
sources.

3 Fix
=====

Each input source carries ``ac 1`` (the pump's window source gets it by
``alter @vpwin[acmag] = 1``, because its line comes from the blocks bench).
The magnitude only scales the input-referred noise, which the bench does not
read. A failed .noise voids the run, because spicelib fails on
``simulation(s) aborted``.
