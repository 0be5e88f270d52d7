.. ==============================================================================
.. loop-comparator-load.rst   limit comparators loaded vctl
.. ==============================================================================

Limit comparators loaded vctl
=============================

Seen
----
A reading of the top level against the loop bench found that the two vctl
limit comparators sat on vctl, and each amp_cmp input carries 40 kOhm of
res_high_po and a 1 pF kickback capacitor. Below about 4 MHz that adds
2 pF to the 1 pF of C2 and oscillator load. ``model/loop.py`` gives
48.7 degrees of phase margin with it at 164 MHz/V, against 64.6 degrees
without. The loop bench's settling run had no comparators and could not
show the loss.

The first move of both comparators to the filter's integrating node locked
at tt and ss, but the transistor check run at ff_n40C_1v89 had not finished
after 23 minutes, against 6 to 8 minutes before, so the move was reverted.

Cause
-----
The comparators were wired to the node that the pump drives, where every
capacitor counts as C2. Their kickback filter had been sized on a bench whose
vctl source was 1 kOhm and 2 pF.

The slow ff run never reached its transient. The check deck of that run
(commit of the first move, ff_n40C_1v89, schematic) was run again. Its log
ends at "Transient op started" after 13 CPU minutes: gmin stepping and
source stepping had both failed, and ngspice had fallen back on its default
operating point by pseudo-transient, 10 us of the whole deck. The time step
of the transient itself never fell, since the same deck on the current blocks
took 26474 points for 131 ns, all at the 5 ps limit.

At ff_n40C_1v89 gmin stepping fails in every run of the whole deck, and
source stepping alone finds the operating point. Whether it does turned on
small changes to the netlist, as listed below (tran operating point only,
schematic, filter nodes at the check run's start values).

.. list-table::
   :header-rows: 1

   * - Deck
     - Source stepping
   * - first move, filter nodes set by .ic
     - failed
   * - first move, both comparators back on vctl
     - passed
   * - first move, no .ic
     - passed
   * - current blocks, filter nodes held by bench switches
     - failed
   * - current blocks, either comparator alone on the integrating node
     - passed
   * - current blocks, no comparator
     - passed
   * - either failing deck with a 1 Tohm shunt on every node
     - passed

So the move did not slow the loop itself. It tipped an operating point that
is marginal at the cold fast corner, and the fallback turned a failed
operating point into a run of more than 20 minutes. The node that sits
without a defined DC path at -40 C was not found. A 1 Tohm resistor from
the tail of each comparator did not help.

Fix
---
The filter now brings out its integrating node behind R (port ``zero`` of
lpf, net ``vint`` in the top level), and both limit comparators sense it.
There the 2 pF adds to the 24 pF of C1, and the flags see the mean of vctl
without pump ripple.

The loop bench no longer sets the filter nodes by .ic. Two bench switches
hold vctl and the integrating node at their start values until the pump is
enabled. Every transistor deck runs with ``rshunt=1e12``, which adds
about 1 pA per volt to each node, and its operating point by pseudo-transient
is cut to 10 ns. A run whose log shows that fallback fails at once. The
settling run now contains both comparators, their bias ladder and the
reference halving flop that clocks them, and uses the filter values of the
top level (it had used the defaults of lpf).

Both thresholds are measured at each corner where the comparators now sense,
by a run of the bias, the idle pump, the filter and both comparators with
vctl ramped at 20 mV/us through each ladder tap, which reads each
threshold to within about 1 mV. The same run sweeps vctl
from 0.25 to 1.45 V and gives the largest DC difference between the
integrating node and vctl. The loop bench prints them as ``vctl_lo_v``,
``vctl_hi_v``, their offsets from the ladder taps and ``vint_follow_mv``.
The results are listed below (loop bench, schematic, the oscillator with
five varactor sections).

.. list-table::
   :header-rows: 1

   * - Corner
     - vctl_lo
     - vctl_hi
     - Offsets from the taps
     - Integrating node against vctl
   * - tt_27C_1v80
     - 0.357 V
     - 1.351 V
     - +7.7 mV, +0.5 mV
     - below 1 uV
   * - ss_125C_1v71
     - 0.336 V
     - 1.280 V
     - +4.2 mV, -3.1 mV
     - below 1 uV
   * - ff_n40C_1v89
     - 0.379 V
     - 1.418 V
     - +10.3 mV, +0.5 mV
     - below 1 uV

Each figure is the level of the integrating node where the flag first sets
on its ramp. Near the threshold the flags chatter from one clock cycle to the
next. On the low flag the changes spread over 16 mV at tt, 13 mV at ss and
25 mV at ff, mostly above the tap, and on the high flag over 2.5 mV at tt
and 8.6 mV at ss, while at ff it set once (same runs, 21 to 23 changes a
ramp on the low flag). At ss the low flag first set 16.2 mV
above its tap at 10 mV/us and 4.2 mV above it at 20 mV/us, so the first set
depends on how long vctl lingers near the tap. The likely cause is a clock
kick that depends on the last decision and settles on the 1 pF input
capacitors and on C1 over several cycles. It was not mended, and it stays
open for the comparator.

The chatter and the low offsets above were later traced to the 1 ns time step
of the flags run (see the note on vctl flag chatter and the time step). With
steps of 100 ps the flags change within 0.5 mV at every corner.
