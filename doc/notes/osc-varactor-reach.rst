.. ==============================================================================
.. osc-varactor-reach.rst   varactor reach short above vmid, Kvco peaked
.. ==============================================================================

===============================================
Oscillator varactor short above vmid and peaked
===============================================

1 Observation
=============

The first complete band table (deck ``osc.sp``, tt_27C_1v80, schematic, one
30 um varactor on each side) gave a tuning span of 2.95 % to 3.67 % per band,
but the span was not centred on vmid. From vctl = 0.85 V the frequency rose by
only 1.25 % (code 15) to 1.55 % (code 0) at 1.4 V, and fell by 1.65 % to 2.04 %
at 0.3 V. The band search needs half a band step plus 0.8 % on each side of
vmid, which is about 1.55 % at tt, so most bands fell short on the high side.

Widening the varactor to 44 um gave enough reach above vmid on every band,
but Kvco then peaked at 283 MHz/V at vmid and fell to about 40 MHz/V at the
window ends, against a plan of about 110 MHz/V.

2 Cause
=======

With the gate at vgb = 1.0 V the C-V curve of pfet_01v8 (L = 0.5 um, deck
``cv.sp``) changes over about 0.5 V of vctl, steepest at 0.75 to 0.85 V, and
reaches its minimum near 1.4 V. One section therefore puts most of its tuning
in the middle of the window and little near 1.4 V. Above vctl = 1.5 V the
capacitance rises again, because source and drain on vctl supply holes and the
channel inverts.

3 Fix
=====

Each side has three varactor sections of 12, 16 and 20 um, each with its own
150 fF-class coupling MIM and res_high_po gate resistor. The middle section is
biased from vgb. The outer sections are biased at about 0.7 V and 1.45 V from
a res_xhigh_po ladder inside osc_core, which hangs from the tank common mode
(taken from all eight tank nodes through 100 kOhm) because the block has no
vdd pin. In the oscillator bench (``signoff sim``, tt_27C_1v80, schematic)
Kvco on band 6 stays within 157 to 168 MHz/V from vctl = 0.6 V to 1.1 V and is
159 MHz/V at vmid. Band 6 reaches 1.85 % below and 1.86 % above vmid, and
every band spans between 3.2 % (code 15) and 4.2 % (code 0).

The low section could not be biased further down. Its channel would invert
inside the window and its capacitance would then rise with vctl. The high
section puts at most about 1.45 V plus the gate swing across the oxide when
vctl is near 0 V, which happens only before the loop filter preset holds vctl
at vmid.
