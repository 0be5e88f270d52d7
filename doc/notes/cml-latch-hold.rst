======================================
CML latch loses its state when holding
======================================

1 Observation
=============

The first mode flops, sampling four ideal phases through 50 ohm and tap buffers (``flop.sp`` in the CML run folder, schematic, tt, 1.80 V, 27 C), did not hold. The differential slave output of every flop swung by about ±0.5 V within each 4 GHz cycle, and its mean over 1 ns was under 0.1 V, so no mode could be read.

2 Cause
=======

The hold pair was 2 µm wide at 0.5 mA. Its gates sit at the output common mode of about 1.5 V while its common source fell to about 0.5 V, so both hold devices conducted heavily and the tail current split almost evenly between them. The loop gain of the cross-coupled pair was then near one, and the master followed its data through the hold phase.

3 Fix
=====

The hold and clock pairs were widened to 6 µm, the sense pair to 3 µm and the loads raised to about 1.2 kOhm. The same deck then read all four modes, with a settled slave output of ±0.64 V differential.
