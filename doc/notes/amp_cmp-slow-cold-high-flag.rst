.. ==============================================================================
.. amp_cmp-slow-cold-high-flag.rst   high flag silent at ss, -40 C, 1.71 V
.. ==============================================================================

===========================================
The high vctl flag never set slow and cold
===========================================

1 Observation
=============

The flag bench (``benches/flag.py``) ramps vint at 10 mV/us into and out of
each flag through the pump, filter, bias and both comparators as the pll
connects them, clocked by the kit's clkbuf_2 and dfxbp_1 from a 125 MHz
reference through 50 Ohm. Run at ss, −40 °C, 1.71 V with high and with low
resistors and capacitors (``make flag-cold``, ``sweeps/flag_cold.toml``),
vctl_hi stayed clear over its whole ramp in and out, 375 decisions each,
so the row ``flag_high_cold`` had no figure. vctl_lo set within 0.5 mV of
its tap in the same runs, and at tt, ss_125C_1v71 and ff_n40C_1v89 both
flags set within 1 mV of their taps.

2 Cause
=======

amp_cmp's pfet_01v8_lvt pair has its source at the tail, near VDD. At the
27/36 tap of a 1.71 V supply (1.2825 V) it has about 0.43 V of source-gate
voltage, under the slow, cold threshold, so it runs in weak inversion and
cannot charge its drains and the regenerative pair within the 8 ns
evaluation phase. The NOR latch then keeps its old state. The comparator's
range had been shown only at tt and 1.80 V (``amp_cmp-high-common-mode``).

3 Fix
=====

The high flag's comparator is ``shift_cmp``: two matched nfet_01v8
followers (8 um by 1 um, about 20 uA each into 30 kOhm of res_high_po)
bring vint and vhi down by one Vgs in front of an unchanged amp_cmp, whose
pair then sees a common mode of about 0.5 to 0.9 V. The gates draw no
current from the filter node. The amplitude comparator and the low flag
keep amp_cmp as it was. With the followers the high flag sets 0.49 mV above
its tap with high passives and 0.26 mV with low ones at ss, −40 °C, 1.71 V.
