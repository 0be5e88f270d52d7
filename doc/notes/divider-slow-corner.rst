.. ==============================================================================
.. divider-slow-corner.rst   divider chain short of speed at the slow corner
.. ==============================================================================

==========================================
Divider chain short of speed at ss, 125 C
==========================================

1 Observation
=============

At ss_125C_1v71 the divider bench (schematic) gave no output period at 4.5
and 5.0 GHz. With the sweep moved to 4.1 to 4.5 GHz the first count after the
start-up interval was 33 at 4.1 GHz and 38 at 4.2 GHz, and at 4.4 GHz the
chain lost count for good (88 in one period). The oscillator reaches
4.25 GHz at that corner, so the chain had almost no margin.

Probing the converter at 4.4 GHz (deck ``dv44``, schematic, ss_125C_1v71)
showed that the tap buffer and the mirror output y were sound (y swung
0.55 to 1.47 V), but the three inverters behind it never reached the rails.
The first inverter's output swung 0.13 to 1.50 V with edges of about 70 ps,
and the converter output skipped input cycles, so the first TSPC stage saw
one edge in two to six.

The same decks showed a second, slower effect. The bench's tail reference
(25 uA into one 4 um device) took vbn 0.1 V above its final level during the
supply ramp and let it back with a time constant of about 6 ns, so the tap
buffer's common mode was still rising when the counting began at 6 ns.

2 Cause
=======

The converter was sized for the typical corner. Its first inverter used a
regular-threshold nfet of 0.75 um to raise its threshold towards the mirror
level, and at ss and 125 C that device cannot discharge the next stage within
half a period above about 4.3 GHz. The pair's tail of about 0.2 mA left the
mirror too little current to drive a larger first inverter.

3 Fix
=====

The converter's tail and pair were doubled (tail resistor 0.8 um long, pair
6 um, mirror 16 um), the first inverter became a 6 um pfet over a 1.5 um lvt
nfet, and the two inverters behind it were doubled. The duty feedback is
unchanged and takes up the lower threshold of the first inverter. In the
bench the tail reference is now 100 uA into four 4 um devices, like the bias
block's own, and counting starts at the first output edge after vdd and vbn
have stayed within 3 mV of their final levels (about 6.5 ns at ss). The bench
refuses a run whose supply has not settled by 8 ns.

The sweep holds 3.0, 3.5 and every 0.1 GHz from 3.8 to 4.5 GHz, then
5.0 GHz. The divider bench (``signoff sim``, schematic) then counted 32 in
every period from the settled start at every frequency and corner, with the
results below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply settled
     - Converter duty, 3.0 to 5.0 GHz
     - Chain current at 4 GHz
   * - tt_27C_1v80
     - 5.3 ns
     - 44.7 to 46.3 %
     - 1.03 mA (converter 0.70 mA)
   * - ss_125C_1v71
     - 6.5 ns
     - 47.8 to 50.8 %
     - 0.90 mA (converter 0.58 mA)
   * - ff_n40C_1v89
     - 4.4 ns
     - 38.6 to 41.8 %
     - 1.17 mA (converter 0.82 mA)

The lvt nfet lowers the first inverter's threshold, and at ff and -40 C the
duty feedback leaves the output at about 40 % high time. The TSPC stages count
on rising edges only, so this costs no count. The chain still miscounts at
5.5 GHz at ss and 125 C, so the margin above the specification's 5.0 GHz is
under 10 % there. At that corner the converter draws 0.58 mA against 0.34 mA
before, and the PLL holds six converters (divider, three dummies and the two
mode outputs).
