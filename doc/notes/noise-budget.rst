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
schematic. The bench took 7.6 CPU-minutes and 4.1 minutes of wall time, of
which the blocks fit took 3.5 CPU-minutes.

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

The reference and the divider are assumptions, given in section 3.

2 Budget
========

``model/jitter.py`` turns these into phase noise after Hajimiri and Lee (A
general theory of phase noise in electrical oscillators, sections III and
IV), with each source shaped by the loop of ``model/loop.py`` at the fitted
values. The oscillator passes through 1/(1 + G), the pump, divider and
reference through N G/(1 + G) (the pump after 2 pi/Icp), and the filter's
vctl noise through Kvco/f and 1/(1 + G). The spine adds after the loop. The
rms jitter is integrated from 10 kHz to 40 MHz.

The budget takes the loop at the nominal lock point (band 5, vctl 0.977 V):
Icp = 139.5 uA, R = 15.74 kOhm, C1 = 42.5 pF, 1.75 pF on vctl and
Kvco = 214 MHz/V, for 3.53 MHz of bandwidth and 61.0 degrees of margin. The
narrowest lock point of the same fit has 3.17 MHz.

The table below gives each source's share of the budget.

======================================== ============ ==========
Source                                   Jitter (ps)  Share (%)
======================================== ============ ==========
Pump and its bias                        0.559        90.4
Loop filter                              0.134        5.2
Oscillator                               0.084        2.0
Reference (assumed)                      0.080        1.9
Divider, detector, buffer (assumed)      0.037        0.4
Spine buffer and line                    0.008        0.02
Total, rms sum                           0.588
======================================== ============ ==========

The free-running oscillator gives -126.3 dBc/Hz at 3 MHz (-116.6 at 1 MHz),
with Gamma_rms = 0.171 (0.151 with the cycle's noise weighting) and
Gamma_dc = -0.005 against q_max = 318 fC (891 fF a side at 357 mV). The
device noise at the tank is 1.58e-22 A^2/Hz at the crossing and
0.94e-22 to 1.06e-22 A^2/Hz elsewhere in the cycle, against 0.25e-22 A^2/Hz
from the coil. Locked, the output carries -108.6 dBc/Hz at 3 MHz.
``tools/plot_noise.py`` draws the curves of every source from the same run
into ``doc/plots/phase_noise_ss.png``.

3 Assumptions and what is left out
==================================

The reference is taken as a 125 MHz low-noise crystal oscillator of the kind
used for serial links, -140 dBc/Hz at 10 kHz falling as 1/f to a -155 dBc/Hz
floor. The edges of the divider, detector and reference buffer are not yet
simulated for noise and are taken as a -160 dBc/Hz floor at the detector,
about 0.14 ps rms on each 125 MHz edge. The budget moves little with either:
a divider floor 10 or 20 dB higher gives 0.599 or 0.695 ps in all, and a
reference 10 dB worse everywhere gives 0.635 ps.

The budget keeps only the ring's common phase. It leaves out the phase of
each core against the ring, the common-mode part of the tank noise, and
supply and substrate noise. The 1/f noise at the 12 bias points is taken as
one process, fully correlated over the cycle, and the white noise at the
oscillation frequency stands for its folding from every harmonic. The ISF
read still moved by up to 3.0 % of the largest step between the last two
cycles before each kick, and the kicks leave at most 15 degrees of the cycle
between samples.

4 Largest part
==============

The pump dominates. Its white part alone gives 0.34 ps, and the 1/f and
filtered mirror noise below the pump's 500 MHz plateau (2.98e-20 A^2/Hz at
10 kHz and 1.39e-21 A^2/Hz at 1 MHz for both currents on, against 8.5e-23
A^2/Hz white) gives the rest. Both parts scale with the reset pulse, the
white one as its duty and the slower one as the duty squared, so half the
reset pulse would give 0.38 ps in all. The jitter row (1.5 ps) and
its stretch (1.2 ps) are both met without a change.
