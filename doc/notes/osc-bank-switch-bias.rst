.. ==============================================================================
.. osc-bank-switch-bias.rst   off bank switches near threshold at the swing
.. ==============================================================================

=========================================
Oscillator bank switches not held off
=========================================

1 Observation
=============

Each bank bit joins its two MIM units through an nfet_01v8_lvt switch, and
its two switched nodes were held at vss through 285 kOhm. With the bit low
the nodes follow the tank swing through the MIMs, so they swing about vss.
The oscillator bench's new figure ``off_switch_low_v``, the lowest voltage
on either node of a core-0 switch whose bit is off over every band run at the start
code and the amplitude runs, read -0.434 V at ff_n40C_1v89 on the first drawn
core (``signoff sim signoff/kotep.toml osc``, extracted core). An off switch
with its gate at 0 V therefore saw 0.43 V of gate drive at the swing's
troughs, close to its threshold, so it conducted for part of each cycle and
the bank's capacitance depended on amplitude and temperature.

2 Fix
=====

The resistors of each bit now go to the bit's complement (bandb0 to bandb3,
ports of osc_core) instead of vss. An on switch still sits at vss with its
full gate drive, and an off switch's nodes sit at VDD, so its gate stays at
least VDD less the swing below its source. Four minimum inverters in
``circuits/vco.spice``, outside the drawn part, make the complements. The
project's row ``off_switch_low`` holds the figure at 0.3 V or more at every
corner.

With the switches held off the bank's off-state capacitance fell, so the
band step grew, and the lock band's drift from -40 to 125 C grew too,
because the partly conducting switches had been taking out some of it. The
table below gives the oscillator bench on the first drawn core with only
this change (branch of the layout with the bandb buses added), at each
corner.

============================= ============ ============ ============
Figure                        tt_27C_1v80  ss_125C_1v71 ff_n40C_1v89
============================= ============ ============ ============
``off_switch_low_v`` before   not run      not run      -0.434 V
``off_switch_low_v`` after    1.371 V      1.349 V      1.399 V
``band_step_pct`` at ff       .            .            0.953 to 1.013
``drift_pct`` at ff           .            .            0.860 to 0.929
``drift_margin_pct`` before   0.250        0.225        0.033
``drift_margin_pct`` after    0.096        0.127        -0.056
============================= ============ ============ ============

The drift reach at ff was lost. The two lower varactor sections (gates at
0.32 and 0.44 of VDD) went from 6 to 7 um, which raised the reach below vmid
at ff from 1.91 to 2.00 %, and the bank units were made 3 % smaller a side,
which brought the band step at ff back to 0.958 %. On the same core this
gave a drift margin of 0.160, 0.159 and 0.045 % at tt, ss and ff, with
``off_switch_low_v`` at 1.377, 1.355 and 1.407 V. An 8 um section did not
fit its row of the layout, since the wider fingers shorted to the tank
plate. The redrawn core's own figures are in the README's results table.

3 What was not done
===================

An off switch's drain now peaks at VDD plus the swing against 0 V on its
gate, about 2.45 V at ff with the start code and about 2.25 V after the trim,
which leaves about 0.35 V a side. That is over the 1.8 V device's nominal
rating across the drain edge of its gate oxide, and no row covers it. The
varactor oxide and the pair are checked by the bench's ``vmax_var_v`` and
``vmax_pair_v``, but the bank switches are not.

4 Superseded bias
=================

The off switch's nodes no longer sit at VDD. The complement inverters now run
from a decoupled ladder tap at about 0.56 VDD, and each bank resistor is
three res_high_po segments in series, about 191 kOhm. They were 50 kOhm
res_high_po, not the 285 kOhm given above. The oscillator bench's ``device_stress`` row now covers
every 1.8 V device of the core. The change and its figures are in
Oscillator off bank switches past the models' range, sections 3 and 4.
