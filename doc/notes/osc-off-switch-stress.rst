.. ==============================================================================
.. osc-off-switch-stress.rst   off bank switches past the models' voltage range
.. ==============================================================================

=====================================================
Oscillator off bank switches past the models' range
=====================================================

1 Observation
=============

The oscillator bench's stress reading (``osc.stress_v``, the largest
\|Vgs\|, \|Vgd\| or \|Vds\| of every 1.8 V device in the extracted core and
the band complement inverters, over the runs with vctl between the corner's
flags) read 2.378 V at ff_n40C_1v89, 2.147 V at tt_27C_1v80 and 2.038 V at
ss_125C_1v71 (``signoff sim signoff/kotep.toml osc --corner C`` on the
extracted capacitance-only core, before the fix). Each time an off bank switch set it, with its gate at 0 V and
one of its switched nodes high. At ff the worst run was band 0 with the
start code at vctl = 1.4 V, where the bit-3 switch of core 1 saw 2.378 V from
gate to source. The kit's device details hold the 1.8 V devices' models valid
to 1.95 V (Operating Voltages where SPICE models are valid).

2 Cause
=======

The previous repair (Oscillator bank switches not held off, section 2) held
an off switch's nodes at VDD through the bank resistors. Each node is joined
to its tank node through the bank MIM, so it follows the tank by about 0.7
of the swing about that bias. At 1.89 V any swing of more than about 60 mV
on the node passes 1.95 V, so no lower tail code or swing target could cure
it. The off nodes ran from 1.45 to 2.14 V at tt and from 1.41 to 2.00 V at
ss.

3 Fix
=====

The band complement inverters in ``circuits/vco.spice`` now run from voff, a
tap at 0.5575 of VDD on a res_xhigh_po ladder (40 and 50 kOhm, 20 uA)
decoupled by four 30 by 30 um MIMs (7.3 pF), outside the drawn core. A bit
that is off puts its switch's nodes at voff, and a bit that is on puts them
at 0 V, so the on switch keeps its full gate drive. The pfet of each inverter
has its well on voff.

A bit that turns off now charges its nodes from voff through the bank
resistors below, so voff sags and the nodes settle more slowly than they did
from VDD through 50 kOhm. A one-off transient of the oscillator with its
loads (the bench's deck with the band code stepped from 8 to 4 at 30 ns,
tt_27C_1v80, extracted capacitance-only core, not kept as a bench) gave the
figures in the table below, each averaged over 20 ns and set against band
4's frequency between 1.07 and 1.17 us after the step (4.1579 GHz). The band
search waits 16 cycles (0.26 us) after a step and then counts for 2.05 us.
Counted from 0.26 us after the step, with the error past the end of the run
taken as zero, the band reads 0.010 % low (0.85 of 8515 cycles), a fortieth
of one count (0.39 %).

=============== ============ ========= =====================
After the step  Band 4 error voff      Bit-3 node of core 0
=============== ============ ========= =====================
0.01 us         -0.270 %     0.970 V   -0.274 V
0.07 us         -0.425 %     0.912 V   -0.056 V
0.26 us         -0.167 %     0.886 V   0.388 V
0.57 us         -0.033 %     0.928 V   0.814 V
0.97 us         -0.002 %     0.981 V   0.959 V
=============== ============ ========= =====================

The bank resistors were 50 kOhm (res_high_po, 0.35 by 50 um), not the
285 kOhm that the previous note and a comment gave. An off switch's node
follows its tank node by less than 1, so each resistor loads the tank by at
most 1/R. A coil half of 1.7 nH and 4.27 Ohm is (2 pi 4 GHz 1.7 nH)^2 / 4.27
= 427 Ohm in parallel, 2.34 mS, and four resistors a side stay under 1 % of
that loss above 171 kOhm. The 50 kOhm resistors cost up to 3.5 %. They first
became res_xhigh_po of the same size, 369 kOhm at tt, which costs at most
0.46 % and raised the swing at code 15 by 0.6 to 0.7 % (table below), but
made every deck that holds the core about 45 % slower (section 5).

Each bank resistor is now three res_high_po segments of 0.35 by 63 um in
series. An operating point of the kit's model gives 191 kOhm at 27 C,
186 kOhm at -40 C and 203 kOhm at 125 C, so the bank costs at most 0.92 % of
the coil's loss. ``layout/osc_core.py`` draws the twelve segments of each
half core 0.95 um apart, between the half core's edge and the varactor
resistors and above the tank common-mode resistor, where the four old
resistors and their lanes were. The block's area is unchanged
(101,042 um2), and the rebuilt core passes DRC and LVS (``signoff run
signoff/osc_core.toml --only drc,lvs``).

4 Figures by corner
===================

The table below gives the oscillator bench before and after the fix, each
from ``signoff sim signoff/kotep.toml osc --corner C`` on the extracted,
capacitance-only core with the same bench code. Before is the core with the
VDD-held nodes and 50 kOhm res_high_po bank resistors, after is the fix
above with the res_xhigh_po bank resistors. Section 5 gives the same figures
with the three-segment resistors.

============================== ============ ============ ============
Figure                         tt_27C_1v80  ss_125C_1v71 ff_n40C_1v89
============================== ============ ============ ============
tuning_low before (GHz)        3.631        3.493        3.766
tuning_low after (GHz)         3.631        3.493        3.766
tuning_high before (GHz)       4.491        4.435        4.528
tuning_high after (GHz)        4.478        4.420        4.516
band_overlap before (MHz)      135.7        128.2        121.1
band_overlap after (MHz)       136.1        128.5        121.4
drift_reach before (%)         0.352        0.207        0.262
drift_reach after (%)          0.351        0.221        0.263
off_switch_low before (V)      1.374        1.352        1.404
off_switch_low after (V)       0.582        0.600        0.571
off switch node peak after (V) 1.343        1.244        1.533
device_stress before (V)       2.147        2.038        2.378
device_stress after (V)        1.821        1.734        1.915
swing at code 15 before (mV)   457          337          572
swing at code 15 after (mV)    460          339          576
bench CPU time before (min)    3.21         2.92         3.40
bench CPU time after (min)     4.67         4.26         4.93
============================== ============ ============ ============

After the fix the stress is set by an on bank switch, its gate at VDD and its
nodes a few tens of millivolts below 0 V at the swing's troughs. It is the
bit-0 switch of core 0 at ff (band 1, vctl = 1.4 V) and at ss (band 5 at the
high flag), and the bit-1 switch of core 0 at tt (band 6 at vmid). The band
complement inverters' nfets come next at 1.90 V at ff, and the highest
varactor reads 1.63 V. The off switches' nodes run from 0.57 to 1.53 V at ff,
band 0 with the start code. The core's own tuning cover at tt (``signoff sim
signoff/osc_core.toml core --corner tt_27C_1v80``, extracted,
capacitance-only) is 268.7 MHz after the fix, as before it.

5 Run time
==========

With the res_xhigh_po bank resistors the oscillator bench's CPU time rose by
about 45 % at every corner. One band run of the same deck took 3.60 s of
analysis with the old core and 5.20 s with the new one, with the same 1263
time points and 4480 against 4496 iterations, so each iteration costs more.
With the new ``circuits/vco.spice`` and the old core the run took 3.77 s, so
the cost lay in the 32 bank resistors. The kit's res_xhigh_po model computes
its end and body resistance from the terminal voltage at every iteration,
with six exponentials in the ends alone. A deck pays this in proportion to
the core's share of its device evaluation, and every deck that holds the
core (spine, mode, loop, pump, noise, blocks and the core's own benches)
paid it. The runs below were made with those resistors, each with
``signoff sim signoff/kotep.toml BENCH --corner C``, and their rows were met.

============ ============ ================= ==================================
Bench        Corner       CPU time (min)    Rows
============ ============ ================= ==================================
mode         tt_27C_1v80  0.84 (command)    mode_decode
blocks       ff_n40C_1v89 11.6              bandwidth, phase_margin,
                                            lock_time, model_formula
pump         ff_n40C_1v89 10.5              reference_spur (-73.9 dBc)
============ ============ ================= ==================================

The mode bench prints no CPU time, so its figure is the user time of the
whole command. The blocks and pump benches hold the whole loop and took no
more CPU time than the 11.9 and 13.0 minutes in the README's results table
from before the fix.

The res_high_po model is a plain resistor (a head and a body of fixed sheet
resistance), so the bank resistors are now three res_high_po segments each
(section 3). The table below gives the oscillator bench with the
res_xhigh_po resistors (from section 4) and with the segments, each from
``signoff sim signoff/kotep.toml osc --corner C`` on the extracted
capacitance-only core. Every row stays met. The CPU time is back within 3 to
7 % of the 50 kOhm core's (3.21, 2.92 and 3.40 minutes), which is about what
the voff ladder and inverters in ``circuits/vco.spice`` add. The swing and
the drift reach fall slightly because the bank now loads the tanks with
191 kOhm instead of 369 kOhm.

============================== ============ ============ ============
Figure                         tt_27C_1v80  ss_125C_1v71 ff_n40C_1v89
============================== ============ ============ ============
tuning_low xhigh_po (GHz)      3.631        3.493        3.766
tuning_low segments (GHz)      3.630        3.492        3.765
tuning_high xhigh_po (GHz)     4.478        4.420        4.516
tuning_high segments (GHz)     4.473        4.414        4.512
band_overlap xhigh_po (MHz)    136.1        128.5        121.4
band_overlap segments (MHz)    135.7        128.9        121.0
drift_reach xhigh_po (%)       0.351        0.221        0.263
drift_reach segments (%)       0.340        0.229        0.268
off_switch_low xhigh_po (V)    0.582        0.600        0.571
off_switch_low segments (V)    0.587        0.605        0.577
device_stress xhigh_po (V)     1.821        1.734        1.915
device_stress segments (V)     1.820        1.734        1.914
swing at code 15 xhigh_po (mV) 460          339          576
swing at code 15 segments (mV) 457          336          573
bench CPU time xhigh_po (min)  4.67         4.26         4.93
bench CPU time segments (min)  3.38         2.99         3.62
============================== ============ ============ ============

The stress is still set by an on bank switch of core 0 (bit 1 at tt, bit 0
at ss and ff). The core's own benches were run at tt_27C_1v80 on both
resistors with ``signoff sim signoff/osc_core.toml BENCH --corner
tt_27C_1v80`` (extracted netlists), as the table below gives. The tank bench
takes the loss of the capacitance-only view (``share_c_pct``) and what the
resistive view adds to it (``added_loss_pct``) at band 8. Its two rows were
missed with either resistor and stay pending (Tank loss in the settled
resistive view).

================================= ============ ============
Figure at tt_27C_1v80             xhigh_po     segments
================================= ============ ============
core: tuning_cover (MHz)          268.7        269.7
core: CPU time (min)              2.68         2.07
tank: share_c_pct (%)             11.79        12.44
tank: tank_added_loss (%)         51.31        51.37
tank: tank_startup                2.481        2.465
tank: CPU time (min)              0.40         0.47
================================= ============ ============

6 What was not run
==================

The tank bench's resistive view at ss and ff, the crossings, and the spine,
loop and noise benches were not run with the new bias or with the
three-segment resistors. The mode, blocks and pump benches ran at one corner
each with the res_xhigh_po resistors and were not run again with the
segments. The transient of voff and the band after a band step was run once,
at tt only, with the res_xhigh_po resistors.
