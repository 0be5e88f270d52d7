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
schematic. The bench took 9.1 CPU-minutes and 5.1 minutes of wall time. The
edges run and its noise deck add about 25 CPU-seconds to the run before them.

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
cycle.
The same deck with kicks of zero charge is the reference; it keeps every
breakpoint, so the numeric drift of the two runs cancels (their crossings
are identical before the first kick). The ring's phase is the mean over the
four cores of the shift of every zero crossing against the reference, read
over the two cycles before the next kick. The kick is differential because
the tail's noise enters both nodes of a core, and only the difference moves
the phase; the common part is left out.

The noise comes from .noise with all eight tank nodes held by sources at 12
points of one cycle of the reference run, coils removed. The output is half
the difference of the currents in the sources on xp0 and xn0, through
current-controlled sources, which are silent. The white part at each point is
the density at the oscillation frequency, and the 1/f part is the excess over
the density at 200 MHz. The coil of core 0 alone, its ends held, gives the
coil's loss noise in the same way. Each core is taken to carry the same ISF
and independent noise, so the four cores' contributions add.

The sources of the loop are measured apart, each with .noise:

- Pump: both pumps of the blocks bench held on, one up and one down, from a
  bias of their own, into vctl held at the lock point. In lock both currents
  flow only during the detector's reset pulse (t_reset = 791 ps, a duty of
  0.099), so the white part is scaled by the duty and the part below it by
  the duty squared.
- Filter: the filter as the pll connects it, preset off, with the oscillator
  and its tank loads on vctl, and vctl held at the lock point through 1 MH,
  which is open at every offset of the band.
- Spine: the differential noise at the phase 0 line end with the tank held
  at core 0's crossing, read through the line end's measured edge slope
  (6.10 mV per degree). Both edges of every cycle sample it.

- Divider, detector and reference buffer: the blocks bench's edges deck
  (the divider chain from the tank at 0.3 V a side, the detector, the
  reference buffer and the loads of their nets) is run once more and every
  node is written. The feedback edge is followed back from the rising dn
  output to the tank, stage by stage, and the reference edge from up to
  ref_in. Every node of a stage whose swing exceeds 0.2 V and which crosses
  its own mid level inside the stage's window counts as one switching edge.
  At each crossing, .noise gives the current noise into that node held at
  its mid level, with every other node of the instance held at its value at
  that moment, and the admittance read at 1 and 10 GHz gives the node's
  capacitance. The white noise charge over the half swing before the
  crossing, divided by the charging current, is the edge's time error. The
  edges add in power over both paths, and the sum is sampled once a
  reference cycle, so it is a white floor at the detector.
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
values. The oscillator passes through 1/(1 + G), the pump, divider and
reference through N G/(1 + G) (the pump after 2 pi/Icp), and the filter's
vctl noise through Kvco/f and 1/(1 + G). The spine adds after the loop. Each
core's deviation from the ring is driven by its own noise less the ring's
share, which is (N - 1) times the ring's free-running phase noise for N
cores, and is high-passed at the fitted corner. The loop does not act on it,
and it adds to the phase of that core's outputs. The rms jitter is
integrated from 10 kHz to 40 MHz.

The budget takes the loop at the lock point of this run's fit (band 4, vctl
0.751 V): Icp = 139.4 uA, R = 15.45 kOhm, C1 = 42.6 pF, 1.99 pF on vctl and
Kvco = 223 MHz/V. The table below gives each source's share of the budget.

======================================== ============ ==========
Source                                   Jitter (ps)  Share (%)
======================================== ============ ==========
Divider, detector, buffer                0.641        53.6
Pump and its bias                        0.568        42.1
Loop filter                              0.138        2.5
Oscillator                               0.085        0.9
Reference (assumed)                      0.081        0.9
One core against the ring                0.010        0.01
Spine buffer and line                    0.008        0.01
Total, rms sum                           0.875
======================================== ============ ==========

The free-running oscillator gives -126.3 dBc/Hz at 3 MHz, with
Gamma_rms = 0.171 (0.151 with the cycle's noise weighting) and
Gamma_dc = -0.005 against q_max = 321 fC at 360 mV. Locked, the output
carries -104.5 dBc/Hz at 3 MHz. ``tools/plot_noise.py`` draws the curves of
every source from the same run into ``doc/plots/phase_noise_ss.png``.

The divider, detector and buffer edges give 2.41 ps rms at the detector
(2.06 ps on the feedback path, 1.26 ps on the reference path, from 63
counted edges), which is a floor of -135.4 dBc/Hz. The largest single edges
are slow inner nodes: n1 of the first TSPC stage (1.17 ps at 4.8 V/ns), a
keeper node of each detector flop that swings only 0.35 V (1.06 ps), and the
AND gate's inner node (0.93 ps). The core deviation relaxes with a corner of
85 MHz. The fit leaves 48 % of the deviation unexplained, because the
deviation also rings with a period of two to three oscillation cycles as it
decays. With a corner ten times lower the deviation gives 0.056 ps and the
total 0.877 ps, so the fit's error does not bear on the total.

3 Assumptions and what is left out
==================================

The reference is taken as a 125 MHz low-noise crystal oscillator of the kind
used for serial links, -140 dBc/Hz at 10 kHz falling as 1/f to a -155 dBc/Hz
floor. A reference 10 dB worse everywhere gives 0.908 ps in all, and an
edge floor 6 dB lower gives 0.677 ps (both from the same run's inputs
through ``model/jitter.py``).

The edge estimate errs high. Every node that swings more than 0.2 V inside a
stage's window is counted as an independent edge, including series nodes of
a stack, keeper nodes and outputs off the edge's path (dnb and upb), and a
differential pair's two sides are counted apart. The holding sources take no
noise from the bias lines (vbn is held), the 1/f part of the edge noise is
left out, and the tank is driven by a sine of 0.3 V a side as in the blocks
bench rather than by the oscillator.

The core deviation takes the coupled cores as one mean-field mode with one
rate, and every core with the same noise as core 0. Supply and substrate
noise are left out as before.

The common-mode part of the tank noise is not in the budget. Its conversion
to phase was measured once, outside the bench, by the bench's ISF deck at
the same lock point with each kick split into 10 fC from ground into both
xp0 and xn0, read against the bench's reference run. The ring's phase moved
by 1.1e-5 rad/fC rms over the cycle (1.6e-5 at the peak, with 8 % unsettled
between the last two cycles), against 5.1e-4 rad/fC rms for the
differential kick, so a common-mode charge converts about 33 dB below a
differential one. The common-mode noise density at the tank was not
simulated, so no figure enters the budget. It would have to exceed the
differential density by about 33 dB for its share to reach that of the
oscillator. The 1/f noise at the 12
bias points is taken as one process, fully correlated over the cycle, and
the white noise at the oscillation frequency stands for its folding from
every harmonic. The ISF read still moved by up to 3.0 % of the largest step
between the last two cycles before each kick, and the kicks leave at most
15 degrees of the cycle between samples.

4 Largest parts
===============

The divider edges and the pump now share the budget. The pump's white part
scales with the reset pulse's duty and its slower part with the duty
squared. The edge floor falls with the slow inner nodes of the first TSPC
stage and of the detector flops, and it would fall further if the counting
were narrowed to the nodes on each edge's path. The jitter row (1.5 ps) and
its stretch (1.2 ps) are both met without a change.
