===============================================
Pump sink current 5 % high from one wide finger
===============================================

1 Observation
=============

A DC sweep of the pump output over 0.3 to 1.4 V (tt, 1.71 V, 27 C, schematic, bias block driving vbn) gave a down current of 179 µA at 0.85 V, where 170 µA was expected from a sink of W = 27.2 µm, L = 1 µm.

2 Cause
=======

The kit's models are binned by finger width. At the same gate voltage a single 27.2 µm finger carries 6.9 % more current per micron than the 4 µm reference device, and a single 16 µm finger 6.6 % more. Seven fingers of 3.9 µm match the reference within 0.1 %.

3 Fix
=====

Every mirror device that copies vbn is split into fingers close to 4 µm (nf = 7 for the 170 µA sink and the buffer tail, nf = 4 for the bias block's vbn and vbp diodes). The same holds for every block that sinks current from vbn, which should use nf = W / 4 µm.
