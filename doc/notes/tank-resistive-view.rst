.. ==============================================================================
.. tank-resistive-view.rst    tank loss in the settled resistive view
.. ==============================================================================

=======================================
Tank loss in the settled resistive view
=======================================

1 Observation
=============

The tank bench (``benches/tank.py`` with ``benches/tank.sp``) drives the
eight ports of the drawn core, inside the oscillator level of
``circuits/vco.spice`` (its four coils and the band complement inverters)
and fed by the bias block's vbp and vgb, by equal AC currents in the +45 degree mode (xp_k at k x 45 degrees, xn_k at
k x 45 + 180 degrees) and reads the mode's admittance a port. It runs the
capacitance-only view that every bench simulates and the settled resistive
view of section 2, scaled to the corner's metal and temperature. With the
tails off it gives the resonance and the loss conductance at bands 0, 8 and
15, and with the tails on at band 8 and code 15, where the trim and the band
search start, it gives the pair's negative conductance. The loss that is not
the coils' own is given in percent of the coils' own conductance at the same
frequency (4.27 Ohm and 1.7 nH a half).

The bench gave the figures below with the tails off (``signoff sim
signoff/osc_core.toml tank --corner CORNER``, one corner at a time, the
extracted capacitance-only view as C and the settled resistive view as RC).
The last two columns give each view's loss beyond the coils' own, the C
view's in full and the RC view's as what it adds to the C view's.

============= ==== ======== ======== ========= ========= ======== =========
Corner        Band C f      RC f     C Rp a    RC Rp a   C loss   RC adds
                   (GHz)    (GHz)    half      half      (%)      (%)
============= ==== ======== ======== ========= ========= ======== =========
tt_27C_1v80   0    4.548    4.564    506.1     381.0     10.1     37.1
tt_27C_1v80   8    4.093    4.112    400.5     276.8     12.8     51.9
tt_27C_1v80   15   3.796    3.811    344.6     247.0     13.0     45.8
ss_125C_1v71  0    4.471    4.500    496.1     340.1     8.5      51.8
ss_125C_1v71  8    3.980    4.037    368.8     211.4     15.9     92.0
ss_125C_1v71  15   3.663    3.707    307.6     185.3     18.0     82.4
ff_n40C_1v89  0    4.651    4.657    523.5     434.9     11.2     23.0
ff_n40C_1v89  8    4.228    4.234    431.3     347.7     11.7     27.2
ff_n40C_1v89  15   3.950    3.954    379.9     313.2     10.8     23.9
============= ==== ======== ======== ========= ========= ======== =========

Rp is in ohms. The rows and the start-up figures are given in the next
table, with the bench's CPU time.

================================== ============= ============= =============
Figure                             tt_27C_1v80   ss_125C_1v71  ff_n40C_1v89
================================== ============= ============= =============
``tank_added_loss`` (at most 10 %) 51.9 %        92.0 %        27.2 %
C view's loss beside it            12.8 %        15.9 %        11.7 %
``tank_startup`` (at least 2.5)    2.46          1.27          4.21
start-up margin of the C view      3.99          2.63          5.54
tail current a core, C view        1.696 mA      1.362 mA      2.076 mA
tail current a core, RC view       1.548 mA      1.180 mA      1.994 mA
CPU time                           0.52 min      0.40 min      0.60 min
================================== ============= ============= =============

Both rows miss at tt and ss, and the added-loss row misses at ff too. The
worst band is band 8 at every corner. The capacitance-only view's own share
(8.5 to 18 %) is printed beside the row, which judges only what the
resistive view adds. The start-up
margin misses by 1.5 % at tt and by half at ss, where the resistive view's
tail current is 13 % lower and the tank's loss 74 % higher than in the
capacitance-only view. Both rows stand in ``signoff/pending`` until the core
is redrawn.

Magic attaches the device terminals to the pieces of a net in a different
order from run to run, so the resistive figures move a little between runs
of the same layout. Seven runs at tt gave 51.7 to 52.4 % of added loss and a
margin of 2.454 to 2.464, seven at ss gave 91.4 to 92.7 % and 1.263 to
1.271, and three at ff gave 27.2 to 27.6 % and 4.200 to 4.210 (the bench's
runs and the whole-view runs of section 5). The capacitance-only figures and the tail currents did not move.

2 Which view stands for silicon
===============================

The kit's transistor model cards (``sky130_fd_pr__nfet_01v8``,
``nfet_01v8_lvt`` and ``pfet_01v8``, every bin at tt) set ``rgatemod = 0``,
so no gate resistance is modelled, ``rdsmod = 0`` with ``rdsw`` of 65.97,
103.65 and 547.88 Ohm um, so the source and drain resistance is held inside
the channel current, and ``rbodymod = 1`` with 50 Ohm for each of ``rbpb``,
``rbpd``, ``rbps``, ``rbdb`` and ``rbsb``, so the body network is held too.
Magic's default resistance classes extract every layer, diffusion (120 and
197 Ohm/sq), its contacts, n-well (950 Ohm/sq) and the substrate included,
so its own resistive view counts the source, drain and body twice.

The settled view keeps what the models leave out and drops what they hold,
as listed below. A diffusion contact is counted with the device, because the
cards' ``rdsw`` is fitted on contacted devices.

============================================ ==================================
Magic's classes                              Settled view
============================================ ==================================
metal 1 to 5, vias, mcon, MIM plate cuts     kept, at the corner's sheet value
local interconnect                           kept
poly and poly contacts                       kept, gate fingers distributed
n and p diffusion, their contacts            left out (``rdsw``)
n-well, deep n-well, p-well, substrate       left out (``rbodymod``)
============================================ ==================================

The view is built by ``benches/tank_view.py``. Magic runs on the drawn
layout with the classes above set to zero and every other class at the
kit's corner value and temperature, as the wiring bench does, with every
labelled net a port so that nets that only reach gates (the band bits, the
tail codes, vbn) are split too. Resistors under 1 mOhm, which are what is
left of the zeroed classes, are merged. The net names come from signoff's
own extraction, whose devices Magic writes in the same order, and the bench
fails if any device differs in model, width or length. The devices take
signoff's parameters, so the two views differ in resistance alone. The
capacitors of the capacitance-only view are spread over four nodes of each
net by Magic's own node capacitance.

Magic ends each gate finger's poly at a terminal in the middle of the
channel, so each resistor from that terminal holds the lead (poly beyond the
channel and the poly contact) and half the channel. With one contacted end
the distributed finger presents its lead and a third of the channel, so the
resistor loses a sixth of the channel. With two contacted ends each half is a
line of half the channel open at the middle, which presents a sixth of the
channel, so each resistor loses a third of it. The lead makes most of each
figure. At tt the pair's 2.5 by 0.15 um fingers (801 Ohm of channel) have
648 to 872 Ohm at each end in Magic's view and 381 to 605 Ohm settled, and
the varactors' 4 by 0.5 um fingers (385 Ohm of channel) have 381 to 449 Ohm
and 317 to 385 Ohm. Magic's figure therefore overstates a one-end finger by a
sixth of its channel, not by a factor of three.

The core's vss joins ground along its buses, as the chip's grid would. Every
vss node that lies on a metal-2 or metal-4 shape at least 3 um wide and
20 um long, where most of Magic's nodes are vss, is merged with the vss
port, which the deck grounds. That is 1,252 nodes on the two metal-2 vss
buses and their metal-4 strap.

3 Segmented-finger check
========================

``make tank-fingers`` compares, at tt and 4 GHz, one device of each kind in
five views: without gate resistance ("c"), with Magic's lumped resistor
("magic"), with the settled resistor ("settled"), and with every finger's
channel split into 8 and into 16 devices joined by poly pieces, each with
the finger's own lead ("seg8", "seg16"). Each segment is drawn at the
finger's full width with its resistances divided by N, which scales the
admittance by exactly N, because a pair finger split eight ways falls below
the narrowest width bin of the kit's model. The pair device is driven at its
gate (gate and drain at VDD, source at 0.95 V), the bank switch at its drain
(on, gate at VDD), and the varactor section at its gate (0.72 VDD, channel
at vmid). The table below gives the admittance and the conductance that the
gate resistance adds over the "c" view.

================ ============ ======== ========= ========== =================
Device           View         Re Y     Im Y      Added Re Y Against seg16
================ ============ ======== ========= ========== =================
pair device      c            0.0000   1.1928    0          .
(16 x 2.5/0.15,  magic        0.0338   1.1918    33.77 uS   +53.8 %
both ends)       settled      0.0219   1.1923    21.92 uS   -0.2 %
                 seg8         0.0221   1.1923    22.10 uS   +0.6 %
                 seg16        0.0220   1.1923    21.96 uS   0
bank switch      c            161.2237 2.4076    0          .
(24 x 4/0.15,    magic        161.3452 2.3892    121.50 uS  +26.2 %
one end)         settled      161.3200 2.3961    96.30 uS   0.0 %
                 seg8         161.3202 2.3953    96.55 uS   +0.3 %
                 seg16        161.3200 2.3954    96.30 uS   0
varactor section c            0.0115   1.4162    0          .
(4 x 4/0.5,      magic        0.2144   1.3829    202.90 uS  +17.5 %
one end)         settled      0.1842   1.3917    172.70 uS  0.0 %
                 seg8         0.1846   1.3911    173.02 uS  +0.2 %
                 seg16        0.1842   1.3912    172.66 uS  0
================ ============ ======== ========= ========== =================

Admittances are in mS. The settled resistor stands for the segmented finger
within 0.2 % of the added conductance for every kind, and Magic's lumped
resistor overstates it by 17 to 54 %.

4 Settling steps
================

``make tank-groups`` runs the tank bench on four resistive views, from
Magic's own to the settled one, at tt and ss. The table below gives the
loss a half and the start-up figures at each step (tails off for Rp).

=============================================== =============== =============== ======== =========== ===========
View                                            Rp band 8, tt   Rp band 8, ss   Added,   Margin,     Tail, tt /
                                                                                tt / ss  tt / ss     ss (mA)
=============================================== =============== =============== ======== =========== ===========
Magic's every class, lumped gates, vss at label 257.9 Ohm       201.4 Ohm       65.0 /   2.08 /      1.419 /
                                                                                104.3 %  1.08        1.079
without what the models hold                    273.0 Ohm       209.6 Ohm       54.4 /   2.35 /      1.463 /
                                                                                94.0 %   1.21        1.112
and vss on its buses                            272.8 Ohm       209.8 Ohm       54.4 /   2.42 /      1.548 /
                                                                                93.6 %   1.25        1.180
and distributed gates (settled view)            277.1 Ohm       211.9 Ohm       51.7 /   2.46 /      1.548 /
                                                                                91.4 %   1.27        1.180
=============================================== =============== =============== ======== =========== ===========

Leaving out the diffusion and the wells wins back the most loss, joining vss
along its buses wins back tail current, and distributing the gates wins back
about 3 points of added loss. At its first step the view gives 257.9 Ohm
and 1.419 mA at tt, close to what an earlier linear run of signoff's own
resistive extraction of the same core gave (256 Ohm, 1.36 to 1.47 mA), which
checks the way the view is built.

5 Net groups
============

The same target keeps one net group's resistors at a time and merges the
nodes of every other resistor. The tables below give each group's share of
what the whole settled view adds at each corner, with the tails off, from
``make tank-groups`` on the core with the three-segment bank resistors
(commit ce9e8b1, 27 runs, 16.2 CPU-minutes in all).

======================================= ======== ======== =========
Group at tt_27C_1v80                    Band 0   Band 8   Band 15
======================================= ======== ======== =========
whole view (% of the coils' loss)       37.0     51.4     45.6
bank switch nets                        -4.7 %   46.4 %   53.1 %
varactor gates, vctl, ladder taps, vgb  75.6 %   36.8 %   31.0 %
tank nets without the links             1.3 %    3.4 %    4.7 %
coupling links                          0.3 %    0.5 %    0.5 %
vss and tails                           -9.2 %   -4.1 %   -3.3 %
sum of the groups                       63.3 %   83.0 %   86.1 %
======================================= ======== ======== =========

======================================= ======== ======== =========
Group at ss_125C_1v71                   Band 0   Band 8   Band 15
======================================= ======== ======== =========
whole view (% of the coils' loss)       51.9     91.9     82.7
bank switch nets                        1.5 %    58.1 %   64.6 %
varactor gates, vctl, ladder taps, vgb  69.0 %   25.7 %   20.9 %
tank nets without the links             6.4 %    5.0 %    5.9 %
coupling links                          8.1 %    3.2 %    2.7 %
vss and tails                           -5.3 %   -1.6 %   -1.2 %
sum of the groups                       79.7 %   90.4 %   92.9 %
======================================= ======== ======== =========

======================================= ======== ======== =========
Group at ff_n40C_1v89                   Band 0   Band 8   Band 15
======================================= ======== ======== =========
whole view (% of the coils' loss)       22.9     26.9     23.7
bank switch nets                        -13.0 %  30.9 %   38.2 %
varactor gates, vctl, ladder taps, vgb  78.4 %   46.7 %   40.6 %
tank nets without the links             -4.9 %   0.0 %    2.0 %
coupling links                          -8.5 %   -4.5 %   -3.8 %
vss and tails                           -16.0 %  -9.0 %   -7.7 %
sum of the groups                       36.1 %   64.2 %   69.3 %
======================================= ======== ======== =========

At ff the varactor gate paths carry the largest share at every band, and
the groups cover least of the whole, so merging the other groups' nodes
changes the loss there most.

The groups do not add up to the whole, since the groups' paths share the
tank current and each run merges the other groups' nodes. The vss and tail
group alone lowers the loss a little; the cause was not looked into.

6 Cause
=======

The bank switch nets carry half the added loss at band 8 and more at
band 15, where more bits are on, and the varactor gate paths carry most of
it at band 0, where every switch is off. The tank nets and the links, which
the wiring rows bound, carry under a tenth. At ss the metal is 1.54 times
its typical sheet value, and the settled view adds 1.8 times as much as at
tt.
The vss and tail wiring lowers the tails' DC current by 9 % at tt and 13 %
at ss, because the bias block's reference sits on ground while the tails
sit on the core's own vss.

7 Fix
=====

No fix is made to the view. The bank switch nets and the varactor gate
paths were redrawn, as the note on the layout of the varactors and bank for
tank Q sets out with the redrawn core's figures at each corner, and the
tails' reference moved into each core on the tails' own vss (Tail
reference on the core's own vss). The tables above are from the core
before both changes. The rows and the bench stay as they are.

8 Runs
======

The tank bench ran at each corner three times, one corner at a time, the
last after its last change, and again five times at tt and three times at
ss for the spread of section 1. The tables of section 1 come from the last
run at each corner. Its CPU time is 0.38 to 0.62 minutes a corner, with two
ngspice runs of four .ac analyses each and one Magic extraction.
``make tank-fingers`` ran at tt. ``make tank-groups`` ran first at tt and
ss (18 runs, 7.7 CPU-minutes in all, three at a time) and again at all three
corners on the core with the three-segment bank resistors (27 runs, 16.2
CPU-minutes, 7.1 minutes of wall time), which section 5 gives.
``make tank-fingers`` was not run at ss or ff. No transient of the settled view was run, so its swing and phase steps
are not known.
