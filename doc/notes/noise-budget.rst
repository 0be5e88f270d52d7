.. ==============================================================================
.. noise-budget.rst     jitter budget of the noise bench at the slow corner
.. ==============================================================================

=====================================
Jitter budget at the slow corner
=====================================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure below is an estimate from simulated sensitivities
and device noise, never the jitter of a noisy run. All of them come from one
run of ``signoff sim signoff/kotep.toml noise --corner ss_125C_1v71``, with
the oscillator core extracted (merged fingers) and every other block a
schematic. The run in ``build/signoff/noise_b2`` took 11.9 CPU-minutes and
7.2 minutes of wall time, against 10.6 and 6.2 for the same bench without the
common-mode run and with the edges swept from 100 MHz (``noise_b_before``,
same machine). The common-mode ISF run takes 64 CPU-seconds, the edges run
and its noise deck about 19.

1 Method
========

``benches/noise.py`` first runs the blocks bench at the same corner, which
fits the loop and writes the model's parameter file. The lock band, vctl at
lock and the trimmed tail code from that fit set the oscillator decks, which
are cut from ``circuits/pll.spice`` by the blocks bench's own functions, so
the core carries its coils, bias, taps, peak detectors and spine as the pll
connects them.

The impulse sensitivity function (ISF) comes from one transient at 200 steps
a cycle in which 32 triangular kicks of 10 fC each move charge from xn0 to
xp0, 8 and 1/32 cycles apart, so that they step through the phase of the
cycle. The same deck with kicks of zero charge is the reference. A third
run of the same deck puts 12 common-mode kicks of 30 fC from ground into
each of xp0 and xn0, 8 and 1/12 cycles apart, which gives the common-mode
ISF against the same reference. Every ISF deck carries the differential and
the common-mode sources, charged or not, so all runs keep the same
breakpoints and their numeric drift cancels (their crossings are identical
before the first kick). The ring's phase is the mean over the four cores of
the shift of every zero crossing against the reference, read over the two
cycles before the next kick.

The noise comes from .noise with all eight tank nodes held by sources at 12
points of one cycle of the reference run, coils removed. The output is half
the difference of the currents in the sources on xp0 and xn0, through
current-controlled sources, which are silent. The common-mode density is
half their sum at the same points. The white part at each point is the
density at the oscillation frequency, and the 1/f part is the excess over
the density at 200 MHz. The coil of core 0 alone, its ends held, gives the
coil's loss noise in the same way, for both parts. Each core is taken to
carry the same ISFs and independent noise, so the four cores' contributions
add.

The sources of the loop are measured apart, each with .noise:

- Pump: both pumps of the blocks bench held on, one up and one down, from a
  bias of their own, into vctl held at the lock point. In lock both currents
  flow only during the detector's reset pulse (t_reset = 791 ps from the
  kit's plain standard-cell netlists, without the cells' wiring, a duty of
  0.099), so the white part is scaled by the duty and the part below it by
  the duty squared.
- Filter: the filter as the pll connects it, preset off, with the oscillator
  and its tank loads on vctl, and vctl held at the lock point through 1 MH,
  which is open at every offset of the band.
- Spine: the differential noise at the phase 0 line end with the tank held
  at core 0's crossing, read through the line end's measured edge slope
  (5.95 mV per degree). Both edges of every cycle sample it.

- Divider, detector and reference buffer: the blocks bench's edges deck
  (the divider chain from the tank at 0.3 V a side, the detector, the
  reference buffer and the loads of their nets) is run once more and every
  node is written. The feedback edge is followed back from the rising dn
  output to the tank, stage by stage, and the reference edge from up to
  ref_in. Every node of a stage whose swing exceeds 0.2 V and which crosses
  its own mid level inside the stage's window counts as one switching edge.
  At each crossing, .noise from 1 kHz to 20 GHz gives the current noise
  into that node held at its mid level, with every other node of the
  instance held at its value at that moment, and the admittance read at 1
  and 10 GHz gives the node's capacitance. The noise charge over the
  window T of the half swing before the crossing, divided by the charging
  current C s, is the edge's time error, sampled once a reference cycle.
  The density at 1 GHz is taken as white, and its variance S_w T/2 spreads
  evenly from 0 to f_ref/2. The excess over it is flicker. At an offset f
  in the band it acts as a slow current over the window, a timing density
  of T^2 S_x(f)/(C s)^2. Its part above f_ref/2, weighted by sinc^2(f T),
  folds in evenly like the white part. The edges add in power over both
  paths.
- Core against the ring: in the kicked ISF run only core 0 is kicked. Its
  phase less the mean of the four is its deviation, read at every crossing
  and fitted as one decaying exponential after each kick, which gives the
  rate at which the coupling pulls a core back to the ring.

The reference is an assumption, given in section 3.

2 Budget
========

``model/jitter.py`` turns these into phase noise after Hajimiri and Lee (A
general theory of phase noise in electrical oscillators, sections III and
IV), with each source shaped by the loop of ``model/loop.py`` at the fitted
values. The oscillator and the tank's common mode pass through 1/(1 + G),
the pump, divider and reference through N G/(1 + G) (the pump after
2 pi/Icp), and the filter's vctl noise through Kvco/f and 1/(1 + G). The
spine adds after the loop. The common mode is taken as independent of the
differential noise, and the free-running phase noise is their sum. Each
core's deviation from the ring is driven by its own noise less the ring's
share, which is (N - 1) times the ring's free-running phase noise for N
cores, and is high-passed at the fitted corner. The loop does not act on it,
and it adds to the phase of that core's outputs. The rms jitter is
integrated from 10 kHz to 40 MHz.

The budget takes the loop at the lock point of this run's fit (band 4, vctl
0.733 V): Icp = 139.4 uA, R = 13.93 kOhm, C1 = 42.6 pF, 2.46 pF on vctl and
Kvco = 226 MHz/V. The table below gives each source's share of the budget in
run ``noise_b2``, beside the same bench before the edges' flicker and the
common mode were carried (``noise_b_before``).

======================================== ============ ========== ============
Source                                   Jitter (ps)  Share (%)  Before (ps)
======================================== ============ ========== ============
Divider, detector, buffer                0.744        61.9       0.618
Pump and its bias                        0.553        34.2       0.553
Loop filter                              0.138        2.1        0.138
Oscillator                               0.097        1.0        0.097
Reference (assumed)                      0.079        0.7        0.079
One core against the ring                0.011        0.01       0.011
Spine buffer and line                    0.008        0.01       0.008
Tank common mode                         0.005        0.003      not carried
Total, rms sum                           0.946                   0.850
======================================== ============ ========== ============

The free-running oscillator gives -125.7 dBc/Hz at 3 MHz, with
Gamma_rms = 0.172 (0.149 with the cycle's noise weighting) and
Gamma_dc = -0.005 against q_max = 302 fC at 338 mV. Locked, the output
carries -105.0 dBc/Hz at 3 MHz. ``tools/plot_noise.py`` draws the curves of
every source from a run into ``doc/plots/phase_noise_ss.png``.

The divider, detector and buffer edges give 2.42 ps rms of white jitter at
the detector (2.06 ps on the feedback path, 1.26 ps on the reference path,
from 63 counted edges), which is a floor of -135.4 dBc/Hz. Every counted
node has a flicker corner inside the sweep, from 0.72 to 168 MHz, and its
density at 100 kHz is 8.4 to 668 times its white level. Over the band their
flicker adds 0.43 ps rms on the feedback path and 0.16 ps on the reference
path at the detector, before the loop shapes it, and the edges then give
-129.4 dBc/Hz at 100 kHz. The largest single edges are slow inner nodes: n1
of the first TSPC stage (1.17 ps white and 0.38 ps of flicker at 4.8 V/ns,
over a window of 207 ps with a corner of 15 MHz), a keeper node of each
detector flop that swings only 0.35 V (1.06 ps white), and the AND gate's
inner node (0.93 ps white). Counted as if the flicker scaled the white floor
itself, the same inputs would give 3.35 ps in all, which overstates it,
because a slow current moves an edge only over its own window.

The common-mode ISF is 1.24e-5 rad/fC rms over the 12 kicks (mean
-3.9e-6 rad/fC, 6.4 % unsettled between the last two cycles), for charge put
into both nodes of a core, against 8.1e-4 rad/fC at the peak of the
differential ISF. Normalised to q_max this is Gamma_rms = 0.0033 and
Gamma_dc = -0.0008. At the zero crossings the common-mode current density at
the tank is about 38 times the differential one at 1 kHz and 36 times at
10 MHz, because the tail's noise then splits evenly into both nodes of a
core. At the peaks of the swing the two are equal. The common mode gives
0.005 ps, and with an ISF ten times larger it would give 0.049 ps and the
total 0.947 ps.

The core deviation relaxes with a corner of 83 MHz. The fit leaves 47 % of
the deviation unexplained, because the deviation also rings with a period
of two to three oscillation cycles as it decays. With a corner ten times
lower the deviation gave 0.056 ps in an earlier run of the same bench, so
the fit's error does not bear on the total.

3 Assumptions and what is left out
==================================

The reference is taken as a 125 MHz low-noise crystal oscillator of the kind
used for serial links, -140 dBc/Hz at 10 kHz falling as 1/f to a -155 dBc/Hz
floor. A reference 10 dB worse everywhere gives 0.975 ps in all, and edges
6 dB lower everywhere give 0.693 ps (both from the inputs of run
``noise_b2`` through ``model/jitter.py``).

The edge estimate counts white and flicker device noise of every switching
node, each over its own window, and errs high. Every node that swings more
than 0.2 V inside a stage's window is counted as an independent edge,
including series nodes of a stack, keeper nodes and outputs off the edge's
path (dnb and upb), and a differential pair's two sides are counted apart.
The density at 1 GHz is taken as the white level, and it still holds up to
17 % of flicker on the nodes with the highest corners, so the white part
errs high as well. The holding sources take no noise from the bias lines
(vbn is held), and the tank is driven by a sine of 0.3 V a side as in the
blocks bench rather than by the oscillator.

The core deviation takes the coupled cores as one mean-field mode with one
rate, and every core with the same noise as core 0. Supply and substrate
noise are left out as before.

The common-mode and differential noise of the tank are taken as independent,
although a device on one tank node gives both. The common-mode ISF is read
at 12 phases (the largest step between them is 34 degrees) and still moved by
6.4 % of its largest step between the last two cycles before each kick. The
1/f noise at the 12 bias points is taken as one process, fully correlated
over the cycle, and the white noise at the oscillation frequency stands for
its folding from every harmonic. The differential ISF read still moved by up
to 2.9 % of the largest step between the last two cycles before each kick,
and the kicks leave at most 15 degrees of the cycle between samples.

4 Largest parts
===============

The divider edges and the pump share the budget. The pump's white part
scales with the reset pulse's duty and its slower part with the duty
squared. The edges' white floor falls with the slow inner nodes of the first
TSPC stage and of the detector flops, and their flicker mostly with the
first TSPC stage's n1, whose window is the longest. Both would fall further
if the counting were narrowed to the nodes on each edge's path. The jitter
row (1.5 ps) and its stretch (1.2 ps) are both met without a change.
