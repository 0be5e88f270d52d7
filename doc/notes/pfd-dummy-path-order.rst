=================================
Static charge at zero phase error
=================================

1 Observation
=============

With ref and fb aligned, the unit testbench ``pump_unit.sp`` (schematic, tt, 1.80 V, 27 C) measured a net charge of -15 fC per reference cycle into the filter, the charge of an 88 ps phase error. The spur bench ``pump.py`` at the same corner gave -58 dBc with the oscillator gain of 110 MHz/V.

2 Cause
=======

Both dnb and upb were made by clkinv_1 from the flip-flop outputs, while up and dn went through buf_2. The single-stage inverter switched about 60 ps before the buffer, so the dummy-path switch of the sink opened before the output switch closed. The sink then pulled its drain node from 0.72 V to 0.34 V, and when the output switch closed that node took about 8 fC from the filter. The rest came from the up output switch opening about 50 ps before the down output switch at the end of the reset pulse.

3 Fix
=====

dnb is now a nand2_1 of the flip-flop output and dn, so that it falls only after dn has risen. A nor2_1 interlock on the up side was tried as well, but it widened the up window and gave +19 fC per cycle, so upb stays a clkinv_1. The static charge fell to -3.3 fC per cycle (about 19 ps) and the spur to -69 dBc in the same runs.

The enable gates added later to the pump put this NAND in front of the down
output switch instead of its dummy, and the ordering is now held in the
pump's switch drive. The note on the switch drive describes it.
