========================================
Bias reference out of headroom at 1.71 V
========================================

1 Observation
=============

The first Vgs/R reference used nfet_01v8 for both the sense device and the follower, with an lvt PMOS mirror of W = 8 µm, L = 2 µm. A DC operating-point run of the bias block alone (tt, 1.71 V, 27 C, schematic) put the sense drain (node a) at 1.56 V, which left 0.15 V across the mirror output device, so it was at the edge of saturation.

2 Cause
=======

Node a sits two gate-source voltages above vss. The follower's source is at about 0.7 V with its body on vss, so body effect raised its threshold and the stack reached 1.56 V.

3 Fix
=====

The sense device and the follower were changed to nfet_01v8_lvt (8 µm and 16 µm at L = 1 µm) and the lvt mirror was widened to 16 µm. In the same run node a fell to 1.27 V at 1.71 V, leaving 0.4 V on the mirror, and the reference resistor was then re-trimmed for 25 µA.
