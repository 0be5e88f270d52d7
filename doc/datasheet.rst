.. ==============================================================================
.. datasheet.rst        kotep eight-phase 4 GHz clock generator
.. ==============================================================================

==========================================
Kotep eight-phase 4 GHz clock generator
==========================================

1 Design
========

Kotep generates eight clock phases at 4 GHz, 45 degrees (31.25 ps) apart,
for the data and edge samplers of a 16 Gb/s quarter-rate serial receiver on
SKY130. It runs from 1.8 V ± 5 % over −40 to 125 °C. An integer-N
charge-pump PLL (N = 32) locks to a 125 MHz reference. Its oscillator is four
identical cross-coupled LC cores joined in a ring by capacitors, in phase
from each core to the next and in anti-phase from core 3 back to core 0, so
adjacent tank nodes sit 180/4 = 45 degrees apart. Eight CML buffers drive
the phases down matched lines to the samplers. Calibration logic on the
halved reference starts the cores, checks the coupling mode, trims the tail
current, searches the band and reports lock.

The block diagram below shows the signal path.

.. code-block:: text

   ref_in ─► ref buffer ─► PFD ─► pump ─► filter ─► vctl ─► osc_core (4 cores, Ccp ring) ◄─ 4 coils
      │                     ▲                                 │
      └─► ÷2 ─► clk_logic   └─ ÷8 ◄─ TSPC ÷2 ◄─ TSPC ÷2 ◄─ cml2cmos ◄─ tap 0
                               └─► ÷2 ─► fb_half ─► band and lock counter
   core k ─► steering pair ─► core k+1, only while core k runs and core k+1 is off
   taps 1, 2 ─► mode latches, clocked by tap 0 ─► mode_rot, mode_odd
   core 0 ─► peak detector ─► comparator ─► amp_ok
   vint (filter node behind R) ─► two comparators at 7/36 and 27/36 of VDD ─► vctl_lo, vctl_hi
                                  (the 27/36 one behind nfet followers)
   logic (clk_logic) ─► band[3:0], amp[3:0], core_en[3:0], cp_en, vctl_preset
   cores ─► 8 CML spine buffers ─► 150 Ω, 200 fF lines ─► 10 fF sampler loads

Each core is an nfet_01v8_lvt cross-coupled pair on a binary tail DAC of
(2 + code) × 112.5 uA, mirrored from a reference on the core's own vss, five sections of pfet_01v8 varactors AC-coupled to the
tank, and a four-bit bank of cap_mim_m3_1 units on one shared band code. The
coils (1.7 nH a half, Q of 10) are pi models outside the drawn cell.

Passive coupling gives the +45 and −45 degree modes the same growth, so the
ring's rotation is set at start-up by four steering pairs
(``circuits/osc_steer.spice``) beside the drawn cell. Each is a crossed
nfet_01v8_lvt pair of 2 um devices from one core into the core that lags it
in the wanted mode (core 3 into core 0 inverted, as in the ring), with a
400 uA tail that runs only while the leading core is enabled and the driven
core is not. The idle tank resonates well below the running cores, since
both of its coupling capacitors face driven tanks, so the pair's current
builds a lagging voltage on it, and the core starts from that state in the
+45 degree mode whatever the enable order. Every pair is off once all four
cores run, and each tank node carries one gate and one drain of them.

2 Pins
======

The analog top level (``circuits/pll.spice``, subcircuit ``pll``) has the
pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref_in
     - in
     - 125 MHz reference (121.875 to 128.125 MHz)
   * - clk_logic
     - out
     - reference halved, 62.5 MHz, clocks the logic
   * - fb_half
     - out
     - divided clock halved again by a transistor flop, counted by the logic
   * - amp_ok
     - out
     - peak detector comparator, tank swing above its trip level
   * - vctl_lo, vctl_hi
     - out
     - vint below 7/36 or above 27/36 of VDD
   * - mode_rot, mode_odd
     - out
     - mode latches, both low in the wanted +45 degree mode
   * - band0 to band3
     - in
     - band code, shared by the four cores
   * - amp0 to amp3
     - in
     - tail code, shared by the four cores
   * - en0 to en3
     - in
     - core enables
   * - cp_en
     - in
     - charge pump enable
   * - vctl_preset
     - in
     - presets vctl and the filter's zero node to vmid
   * - php0 to php7, phn0 to phn7
     - out
     - the eight differential phases at the line ends
   * - vctl
     - out
     - control voltage, for test
   * - vdd, vdd_spine, vss
     - supply
     - 1.8 V for the PLL, 1.8 V for the spine, ground

The eight phases come from the tank nodes in time order, as the table below
gives. In the wanted mode core k + 1 lags core k by 45 degrees.

.. list-table::
   :header-rows: 1

   * - Phase (php, phn)
     - Driven from (inp, inn)
     - Rises at
   * - 0
     - xp0, xn0
     - 0 degrees
   * - 1
     - xp1, xn1
     - 45 degrees
   * - 2
     - xp2, xn2
     - 90 degrees
   * - 3
     - xp3, xn3
     - 135 degrees
   * - 4
     - xn0, xp0
     - 180 degrees
   * - 5
     - xn1, xp1
     - 225 degrees
   * - 6
     - xn2, xp2
     - 270 degrees
   * - 7
     - xn3, xp3
     - 315 degrees

The logic (``rtl/kotep_cal.sv``) has the ports below besides the analog
pins of the same names.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - clk_logic, 62.5 MHz
   * - rst_n
     - in
     - asynchronous reset, released synchronously
   * - reg_we, reg_addr[3:0], reg_wdata[7:0]
     - in
     - register write
   * - reg_rdata[7:0]
     - out
     - register read, combinational on reg_addr
   * - band[3:0], amp[3:0], core_en[3:0], cp_en, vctl_preset
     - out
     - analog controls
   * - locked, lock_lost, band_fail, amp_fail, mode_fail
     - out
     - status

3 Registers
===========

The register block is given in the table below.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Content
   * - 0
     - CTRL
     - enable, auto_relock, band_manual, amp_manual (reset 0x03)
   * - 1
     - BAND
     - manual band, reads the applied band
   * - 2
     - AMP
     - manual tail code and start code, reads the applied code (reset 0xF8)
   * - 3
     - STATUS
     - locked, lock_lost (sticky, write 1 to clear), band_fail, amp_fail,
       mode_fail, restarts
   * - 4
     - COUNT
     - last window count, halved
   * - 5
     - STATE
     - sequencer state
   * - 6
     - PHASE
     - running phase count

4 Calibration sequence
======================

After reset release the logic runs the steps below on clk_logic (16 ns a
cycle). The lock time of 26.3 to 26.8 us (model, every corner, worst of
121.875, 125 and 128.125 MHz) includes one mode restart.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Action
   * - Bias
     - 64
     - bias settles, cores off, vctl preset
   * - Stagger
     - 36
     - cores enabled one clock apart, then the mode latches are sampled
   * - Mode check
     - 2
     - a wrong mode restarts the cores in the other order (16 cycles off,
       at most three times, then mode_fail)
   * - Amplitude trim
     - 8 a code
     - from the start code down to the lowest code with amp_ok, ending one
       code above it, at band 8
   * - Band search
     - 4 × (16 + 192)
     - binary search, most significant bit first, on both edges of fb_half
       against 192 cycles; a band is kept at a count of 382 or more
   * - Final count
     - 16 + 192
     - band_fail below 381 or above 389 counts
   * - Mode check, loop close
     - 8 + 2
     - amp_ok checked, mode checked again, cp_en asserted, preset released
   * - Loop settle
     - 96
     - loop settles before lock detection
   * - Lock detect
     - 4 × 64
     - running phase count within one count in four windows, neither vctl
       flag set
   * - Locked
     - −
     - the same windows run on, two low amp_ok samples raise the tail code
       by one, a slip or a flag clears locked and sets lock_lost

No band count starts before vctl_preset has been asserted for 192 cycles, so
that a relock from a railed vctl starts at vmid.

The steering pairs bring the ring up in the +45 degree mode in either enable
order, so the restart serves only a start that goes wrong for another
reason. The table below gives the start-up bench (``make startup``, four
fixed-seed mismatch samples a corner, extracted core with the steering
pairs, taps, latches, spine and detectors as schematics, band 8, tail code
15, vctl at vmid), which reads the mode 35 to 60 ns after the last enable.
The model's lock time forces the first start into −45 degrees, so that it
holds one restart.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Starts in the +45 degree mode, first start and restart
     - 8 of 8
     - 8 of 8
     - 8 of 8
   * - Samples with no +45 degree start (row ``startup_mode``, at most 0)
     - 0 of 4
     - 0 of 4
     - 0 of 4
   * - Idle core's swing before its enable (mV)
     - 46 to 53
     - 38 to 44
     - 52 to 63
   * - Running cores' swing at that time (mV)
     - 762 to 785
     - 567 to 588
     - 969 to 996
   * - Phase steps after the start (deg)
     - 44.3 to 45.6
     - 44.4 to 45.6
     - 44.3 to 45.6

5 Electrical characteristics
============================

The table below gives every figure of the specification's rows by corner,
from the run of ``make test`` on a clean clone of commit b75d96b
(``signoff run`` on ``signoff/kotep.toml`` and ``signoff/osc_core.toml``),
whose spec phase had met every row when this was written, and
the loop, spine and power tables below come from the same run. The
view says whether a figure comes from the extracted core (with the other
blocks as schematics), the schematic alone or the model fitted at that
corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Bench, view
   * - Lowest frequency of the lowest band (GHz)
     - at most 3.9
     - 3.597
     - 3.465
     - 3.721
     - osc, extracted, at the corner's vctl flags
   * - Highest frequency of the highest band (GHz)
     - at least 4.1
     - 4.370
     - 4.304
     - 4.420
     - osc, extracted, at the corner's vctl flags
   * - Least overlap of adjacent bands (MHz)
     - at least 10
     - 116.5
     - 106.4
     - 113.3
     - osc, extracted, at the corner's vctl flags
   * - Cover margin of 3.9 to 4.1 GHz (MHz)
     - at least 0
     - 269.8
     - 204.2
     - 178.9
     - core, extracted, at the corner's vctl flags
   * - Kvco at vmid, band nearest 4 GHz (MHz/V)
     - none
     - 192
     - 217
     - 169
     - osc, extracted
   * - Tail current per core at code 15 (mA)
     - none
     - 1.88
     - 1.52
     - 2.29
     - osc, extracted
   * - Swing per side at code 15 (mV)
     - none
     - 485
     - 370
     - 599
     - osc, extracted
   * - Miscounts of the divider, 3.0 to 5.0 GHz
     - 0
     - 0
     - 0
     - 0
     - divider, schematic
   * - Misread coupling modes of the four
     - 0
     - 0
     - 0
     - 0
     - mode, extracted
   * - Coupled-frequency formula against the oscillator (%)
     - at most 1
     - 0.153
     - 0.115
     - 0.177
     - blocks, model against extracted
   * - Reference spur at 125 MHz (dBc)
     - at most −42
     - −70.0
     - −64.5
     - −75.0
     - pump, transistors with the extracted core as load
   * - Reach left after half a band step, two counts and drift (%)
     - at least 0 (the project's own row)
     - 0.368
     - 0.041
     - 0.203
     - osc, extracted
   * - Drift of the lock band from −40 to 125 °C (%)
     - none
     - 0.694
     - 0.733
     - 0.740
     - osc, extracted
   * - Lowest node of an off bank switch, gate at 0 V (V)
     - at least 0.3 (the project's own row)
     - 0.587
     - 0.596
     - 0.578
     - osc, extracted
   * - Coil port to farthest device of its half (Ohm)
     - at most 0.40 (the project's own row, open)
     - 1.11
     - 2.39
     - 0.55
     - wiring, resistive extraction of the layout at DC
   * - Spread of the eight coupling links' resistance (%)
     - at most 5 (the project's own row, open)
     - 9.0
     - 12.2
     - 12.2
     - wiring, as above
   * - Effective gate resistance of a pair device (Ohm)
     - at most 30 (the project's own row)
     - 14.3
     - 19.1
     - 10.0
     - wiring, as above
   * - Largest \|Vgs\|, \|Vgd\| or \|Vds\| of a 1.8 V device inside the vctl flags (V)
     - at most 1.95 (the project's own row)
     - 1.831
     - 1.740
     - 1.923
     - osc, extracted
   * - Loss that the settled resistive view adds, share of the coils' (%)
     - at most 10 (the project's own row, open)
     - 6.6
     - 13.1
     - 2.7
     - tank, both views of the layout, linear
   * - Start-up margin at band 8 and code 15, resistive view
     - at least 2.5 (the project's own row, open)
     - 3.82
     - 2.41
     - 5.46
     - tank, as above
   * - Tail current, resistive view against capacitance-only (%)
     - within 5 (the project's own row)
     - −0.08
     - −0.45
     - +0.17
     - tank, operating point of both views
   * - Resistive swing at band 8 and code 13 over the trip (mV)
     - at least 8 (the project's own row)
     - 118.3
     - 27.0
     - 215.6
     - tank, capacitance-only transient scaled by both views' Rp and tail

6 Loop
======

The loop filter is R = 10.5 kOhm in series with C1 = 52 pF, beside a drawn
C2 of 0.1 pF, with Icp = 170 uA. The oscillator's own load on vctl (up to
2.70 pF over the window, measured over the swing on the extracted core by
the blocks bench in the clean-clone run of b75d96b)
serves as the rest of C2, and C1 stays at least 15 times all the
capacitance on vctl.
Both vctl comparators sense the integrating node behind R. The high one
(``shift_cmp``) takes vint and its tap through matched nfet_01v8 followers,
which bring them down by one Vgs, so that its pfet pair keeps its drive at
the 27/36 tap at ss, −40 °C and 1.71 V. The table below
gives the loop figures by corner, the bandwidth and margin as the worst over
every lock point that the band search can leave from 121.875 to 128.125 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Bench, view
   * - Closed-loop −3 dB bandwidth (MHz)
     - 2 to 6
     - 2.45 to 2.83
     - 2.50 to 2.99
     - 2.23 to 2.58
     - blocks, model fitted at the corner
   * - Phase margin (deg)
     - at least 55
     - 63.1
     - 62.5
     - 62.1
     - blocks, model fitted at the corner
   * - Kvco over the lock points (MHz/V)
     - none
     - 191 to 218
     - 201 to 239
     - 170 to 195
     - blocks, extracted
   * - Reset release to lock (us)
     - at most 30
     - 26.6
     - 26.3
     - 26.8
     - blocks, logic and model
   * - Divided-clock edge wander, last ten cycles (ps)
     - at most 5
     - 1.42
     - 3.97
     - 3.34
     - loop, settling run at the trimmed tail code
   * - Settled static phase offset (ps)
     - none
     - −5.6
     - +31.8
     - −26.8
     - loop, settling run
   * - Cycles of ten with a wrong count or sign
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - loop, transistor run with the extracted core
   * - Model against transistors, phase step (%)
     - at most 20
     - 1.34
     - 1.97
     - 1.63
     - loop, model against the settling run

The project's own rows hold the rest of the loop at every corner. No lock
point lies beyond the measured vctl flags or above its band's curve
(``lock_reach``, 0 of 62, 61 and 65 points at tt, ss and ff), the amplitude
trim never falls back to code 15 (``amp_trim``), C1 is 18.3, 21.0 and 16.4
times all the capacitance on vctl (``filter_c1_ratio``, at least 15), and
the worst margin above meets the 60 degrees aimed at (``phase_margin_aim``).
The third pole lies at 5.6 to 8.5 MHz over the lock points, at least 3.1
times the crossover.

The whole transistor loop takes more than 30 minutes a corner, so two runs
stand in its place. The settling run keeps the detector, pump, filter, bias,
both comparators and their flop on transistors, with the oscillator and
dividers behavioural and fitted at that corner. Ten reference cycles on
transistors alone, started in lock with both detector flops cleared, give
the count, sign and power figures.

7 Phase noise and jitter
========================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure in this section is an estimate from simulated
sensitivities and device noise (model). The noise bench takes the
oscillator's impulse sensitivity from 32 small differential charge kicks on
the extracted core, its device noise from .noise with the tank held at 12
points of the cycle, and the pump, filter, coil and spine noise from .noise
runs of their own. The pump's share is weighted by the detector's reset
pulse, which comes from the kit's plain standard-cell netlists, without the
cells' wiring. ``model/jitter.py`` shapes each source by the loop fitted
at the corner and integrates from 10 kHz to 40 MHz. The reference is assumed
to be a low-noise 125 MHz crystal oscillator, −140 dBc/Hz at 10 kHz falling
as 1/f to a −155 dBc/Hz floor. The divider, detector and reference buffer
enter as the noise charge of each switching edge, from .noise at the edge's
own bias point, over its slew, referred to the detector. Each core's phase
against the ring is taken from the relaxation of the kicked run. The edges' noise is
swept from 1 kHz, and each edge's flicker enters as a slow current over its
own window. The tank's common-mode noise enters through a common-mode
impulse sensitivity of its own. The table below gives the budget at the
slow corner, where the specification sets the jitter, from the clean-clone
run of commit b75d96b.

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter (ps rms)
     - Share (%)
   * - Divider, detector and buffer edges, flicker included
     - 0.700
     - 61.9
   * - Pump and its bias, reset pulse from plain cell netlists
     - 0.517
     - 33.8
   * - Loop filter
     - 0.137
     - 2.4
   * - Oscillator
     - 0.098
     - 1.2
   * - Reference (assumed)
     - 0.074
     - 0.69
   * - Each core against the ring
     - 0.011
     - 0.015
   * - Spine buffer and line
     - 0.008
     - 0.0078
   * - Tank common mode
     - 0.005
     - 0.0036
   * - Total, limit 1.5 (stretch 1.2)
     - 0.890
     - 

The free-running oscillator gives −125.7 dBc/Hz at 3 MHz offset, and the
locked output −106.3 dBc/Hz there. The edges give 2.42 ps rms at each
detector edge from 63 counted edges, a floor of −135.4 dBc/Hz. The count
takes series and keeper nodes as edges of their own, so the edge estimate
errs high. The plot
below shows each source at the output.

.. image:: plots/phase_noise_ss.png
   :alt: Phase noise by source at ss_125C_1v71

8 Spacing and duty
==================

The spine bench runs the extracted core with its coils, taps, peak detector,
bias and the whole spine into the 10 fF sampler loads, at the band and vctl
for 4.0 GHz, in 12 fixed-seed mismatch samples and one run without
mismatch at each corner, at 200 time steps a cycle. Spacing is the delay between rising differential zero
crossings of adjacent line ends, phase 7 to phase 0 included, over at least
20 cycles after the swing has settled. The table below gives the least and
greatest of the 12 samples, and those of the run without mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Least adjacent-phase spacing (deg)
     - at least 41 (stretch 43)
     - 42.84
     - 42.82
     - 42.94
   * - Greatest adjacent-phase spacing (deg)
     - at most 49 (stretch 47)
     - 46.85
     - 46.85
     - 46.83
   * - Least duty cycle (%)
     - at least 48
     - 49.52
     - 49.46
     - 49.58
   * - Greatest duty cycle (%)
     - at most 52
     - 50.48
     - 50.59
     - 50.43
   * - Least spacing without mismatch (deg)
     - at least 44
     - 44.92
     - 44.91
     - 44.92
   * - Greatest spacing without mismatch (deg)
     - at most 46
     - 45.06
     - 45.06
     - 45.10

The stretch spacing of 45 ± 2 degrees is missed by 3 of the 36 samples'
least spacings (sample 6 at every corner, 42.82 degrees at ss_125C_1v71 the
least) and none of their greatest (46.85 degrees the greatest). Each sample
runs at the tail code that its own trim leaves (8 to 10 at tt, 10 to 13 at
ss, 7 and 8 at ff).
Without mismatch the core steps are 44.84 to 45.14 degrees at every corner
(mode bench, extracted core), so the spread comes from mismatch in the cores
and the spine buffers. On the settled resistive view of the core the steps
are 44.7 to 45.4 degrees at tt and ss without mismatch (section 10). The
mismatch samples above use the capacitance-only extraction.

9 Power
=======

The table below gives the power by part. The PLL and spine figures come
from the loop bench's ten reference cycles on transistors with the extracted
core, the logic from the stock flow's estimate with no switching activity
given, at its own slow and fast views.

.. list-table::
   :header-rows: 1

   * - Part
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - PLL without the spine (mW)
     - at most 40, tt
     - 36.03
     - 29.68
     - 43.24
   * - Spine, eight buffers (mW)
     - reported
     - 38.3
     - 29.4
     - 48.9
   * - Logic (mW)
     - none
     - 1.12 (ss_100C_1v60 view), 1.63 (ff_n40C_1v95 view)
     - −
     - −

The logic occupies 13510 um² of standard cells.

The steering pairs draw nothing once all four cores run. During the
staggered enable each pair that runs draws its 400 uA tail and 100 uA in
its mirror from VDD.

10 Layout
=========

osc_core is the one drawn block. ``layout/osc_core.py`` (klayout.db on the
kit's PCells) draws the four cores in two rows, cores 0 and 1 below and
cores 3 and 2 above them mirrored about the horizontal axis, with the coil
ports on the outer edges and every coupling link crossing one channel
between the rows. The anti-phase return crosses itself in that channel, and
a matching crossing on the in-phase link from core 1 to core 2 keeps the
couplings equal. The pair has 16 fingers of 2.5 um a device, contacted at
both ends. The table below gives the drawn core's figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Area
     - 1.001e5 um²
     - ``signoff run signoff/osc_core.toml``, bounding box
   * - DRC, KLayout deck and Magic's full rules
     - 0 errors
     - ``signoff run signoff/osc_core.toml``
   * - Poly contacts enclosed by the nitride poly cut by less than 0.1 um (kit rule licon.15)
     - 0 of 2954
     - ``make npc-check`` in ``.ci/run`` on a clean clone of commit acd6773
   * - LVS
     - match
     - ``signoff run signoff/osc_core.toml``
   * - Coil port to farthest device, tt, ss, ff (Ohm)
     - 1.11, 2.39, 0.55
     - wiring bench, resistive extraction at DC
   * - Coupling links port to port, tt and ss (Ohm)
     - 1.89 to 2.07, 3.09 to 3.47
     - wiring bench
   * - Settled resistive view at code 15, tt and ss
     - 466 mV and 331 mV a side, against 490 mV and 373 mV capacitance-only
     - ``make rc-compare`` on commit 2e644d1
   * - Trim's ending code, capacitance-only and resistive, tt and ss
     - 9 and 10 at tt, 12 and 13 at ss
     - ``make rc-compare`` on commit 2e644d1

The capacitance-only extraction that every bench simulates hides the
wiring's resistance. The tank bench measures that loss on a settled
resistive view, which keeps only what the kit's models leave out and gives
each gate finger its distributed equivalent. The core is drawn for it.
Varactor fingers end in contacted poly plates at both ends, each bank
unit's bottom plate reaches its switch on a metal-3 strap as tall as the
unit, the vss and vctl lanes are wide, the pair's sources share a wide
strap, and each core mirrors its tail current from a reference on the
tails' own source bars. The view adds 6.8, 13.5 and 2.7 % of the coils'
loss at tt, ss and ff, where at most 10 % is allowed, and leaves a
start-up margin of 3.84, 2.42 and 5.49 against at least 2.5. Both miss at
ss only and are open in section 12. The transient of both views ends the
trim with two codes of margin in each at tt and ss, with phase steps of
44.7 to 45.4 degrees on the resistive view (see the design note on the
varactors and bank for tank Q).

.. image:: plots/osc_core_layout.png
   :alt: Drawn oscillator core

11 Verification
===============

``signoff`` judges two configurations. ``signoff/kotep.toml`` (kind models)
holds every locked row of the specification and the project's own
``drift_reach``, ``off_switch_low`` and ``device_stress`` rows, with ten
benches, one of which (flag, the band of the vctl flags on the comparators
alone) no row reads. ``signoff/osc_core.toml`` (kind analog) holds the drawn
core, with its DRC, LVS, extraction, the ``tuning_cover`` row from the core
bench, the project's three wiring rows from the wiring bench and its four
tank rows from the tank bench. ``make test`` runs both whole, side by side,
and only a last line of ``SIGNOFF PASS`` is signed off. Every ngspice run
takes one of the machine's slots, so no more simulations run at once than
there are cores. The table below gives each bench of the whole run, with the
CPU and wall minutes that it printed in the clean-clone run of ``.ci/run`` on
8 cores of commit 93ce844, before the steering pairs, on a machine that ran
the same osc deck in 0.43 of the CPU time that the present one takes. The
README gives the times of the run of commit b75d96b. A bench whose wall
time exceeds its CPU time waited for a slot.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - View
     - CPU / wall a corner (min)
   * - osc
     - tt, ss, ff
     - extracted core, bias, taps, peak detector
     - 4.2 to 4.7 / 4.6 to 5.0
   * - mode
     - tt, ss, ff
     - extracted core, taps, mode latches
     - 0.7 to 1.2 / 0.6 to 2.2
   * - divider
     - tt, ss, ff
     - schematic, cml2cmos to fb_half
     - 2.5 to 2.8 / 3.1 to 4.5
   * - spine
     - tt, ss, ff, 12 mismatch samples each
     - extracted core and spine
     - 0.7 to 1.1 / 0.7 to 2.6 a sample
   * - blocks
     - tt, ss, ff
     - every block, model fitted at the corner
     - 7.1 to 14.2 / 6.3 to 13.0
   * - loop
     - tt, ss, ff
     - settling run and ten cycles on transistors
     - 15.2 to 18.1 / 15.2 to 18.1
   * - pump
     - tt, ss, ff
     - detector, pump, filter and comparators on transistors
     - 10.5 to 12.2 / 9.4 to 15.4
   * - noise
     - ss
     - ISF and .noise of the extracted core, other sources apart
     - 15.3 / 11.5
   * - core
     - tt, ss, ff
     - extracted core with its coils, every band at the corner's vctl flags
     - 2.1 to 2.9 / 2.4 to 5.2
   * - wiring
     - tt, ss, ff
     - Magic's resistive extraction of the layout, solved at DC
     - 0.3 / 0.4 to 0.5
   * - tank
     - tt, ss, ff
     - both views of the layout with the coils and bias block, linear
     - 0.7 to 0.9 / 1.1 to 3.0
   * - logic, flow
     - none
     - logic and model, stock OpenROAD flow
     - 0.3 / 0.4 (logic) and 6.9 / 5.1 (flow)

The logic is taken through the stock OpenROAD flow on sky130hd by
``flow/run.sh``, at 62.5 MHz with the slow and fast views and a 5 % derate.
The table below gives its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Worst setup slack, ss_100C_1v60 and ff_n40C_1v95 (ns)
     - at least 0
     - 0.168 (slow), 2.06 (fast)
   * - Worst hold slack (ns)
     - at least 0
     - 0.352 (slow), 0.131 (fast)
   * - Detailed router violations
     - 0
     - 0

Seven planted faults, each a patch in ``tests/faults/`` applied to a copy of
the project, must each fail a check that passes without it. The table below
lists them. The varactor fault cannot be counted while its row misses at
ss_125C_1v71 without it, so it is open in section 12.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - band_keep_full_count
     - the band search keeps a bit only at the full count of 384 in place
       of 382
     - logic_bench
   * - filter_c1_decimal
     - C1 of 5.2 pF in place of 52 pF
     - phase_margin, phase_margin_aim and filter_c1_ratio (27.7 degrees
       and C1/C2 of 2.48 at tt_27C_1v80 on its copy, blocks bench alone)
   * - spine_buffer_units
     - the phase 6 spine buffer at the tap buffer's size (units=2 in place
       of 5)
     - spacing_nominal_low (35.6 degrees at tt_27C_1v80 on its copy of
       commit b75d96b, ``signoff sim`` of the spine bench without mismatch)
   * - layout_return_in_phase
     - the return from core 3 to core 0 drawn in phase
     - lvs of ``signoff/osc_core.toml``
   * - layout_gate_one_end
     - the pair's lower gate contact row drawn without its licon, so every
       finger is contacted at one end
     - wiring_gate of ``signoff/osc_core.toml``
   * - layout_reference_at_edge
     - each half of a core's tail reference tied to the vss strip along the
       block's edge in place of its tail row's source bar
     - tank_tail_match of ``signoff/osc_core.toml``
   * - layout_varactor_one_plate
     - every varactor gate plate's contacts drawn on the lowest plate of its
       section
     - tank_added_loss of ``signoff/osc_core.toml`` (open)

``make crossings`` ran every block bench once outside CI at ss, −40 °C,
1.71 V with low resistors and capacitors, and at ff, 125 °C, 1.71 V with
high ones. That first run found the amplitude trim failing at the fast
crossing, one divider miscount at 5.0 GHz and a blocks operating point that
needed ngspice's fallback at the slow crossing, and the drift reach short at
both. After the mends (detector trip, first TSPC stage, seeded top deck,
preset path and the 192-cycle band search) the oscillator, divider and
blocks benches were run again at both crossings. Every row holds there but
the drift reach at the slow crossing (−0.051 %). The mode, spine and pump
benches were not run again, and the spur was −64.3 dBc at the slow crossing
in the first run.

``.ci/run`` on a clean clone of commit e5fb6a8, with an empty HOME and the
shared lock beside it, took 93.5 minutes on this machine of 8 cores. It
ended ``SIGNOFF PASS`` for ``signoff/kotep.toml`` (36 of 36 rows, 3 of 3
faults) and ``SIGNOFF OPEN`` for ``signoff/osc_core.toml`` on the same
pending rows and fault as before. The figures of sections 5 to 9 come from
that run, and the kotep figures equal those of the spec phase of the run of
b75d96b.

``.ci/run`` on a clean clone of commit 93ce844 took 45.9 minutes on 8 cores
and 264 CPU-minutes, with an empty HOME. It ended with ``SIGNOFF PASS`` for
``signoff/kotep.toml`` (34 of 34 rows, 3 of 3 faults) and ``SIGNOFF OPEN``
for ``signoff/osc_core.toml`` (3 of 4 faults), whose missed wiring and tank
rows and uncounted varactor fault are on the pending list. The clone had
the shared lock beside it, and its lock check passed. The run before it, of
commit d0af21d, met every row but did not count the fault
spine_buffer_units, because the spine bench's settling check stopped six of
its samples, and the check now feeds the row spine_settled.

``make startup`` ran the start-up bench over four mismatch samples at each
corner, with every start in the +45 degree mode (section 4). The same
bench on the core without the steering pairs gave −45 degrees in both
enable orders on one of four samples at ss_125C_1v71.

``make flag-cold`` ran the flag bench at ss, −40 °C and 1.71 V with high
and with low passives. vctl_hi set 0.49 and 0.26 mV above its tap and
vctl_lo 0.02 mV below and 0.47 mV above its own (rows ``flag_high_cold``
and ``flag_low_cold``, within 2 mV). With the high flag's comparator as a
plain amp_cmp, vctl_hi never set there.

The whole transistor loop in one run (``make loop-whole``) took 64.1 minutes
of ngspice analysis time at tt with the first oscillator, more than the 30
minutes a corner that the specification allows, so the loop bench uses the
settling run and the ten-cycle transistor run in its place.

``signoff run --release`` was not run on this state of the design. Its
rows ``wiring_port``, ``wiring_link_spread``, ``tank_added_loss`` and
``tank_startup`` of ``signoff/osc_core.toml`` are open, so no release can be
cut.

12 Open items
=============

The items below are open in ``signoff/pending``, each with its best figure.

.. list-table::
   :header-rows: 1

   * - Item
     - Best figure
     - State
   * - wiring_port, coil port to farthest device
     - 2.39 Ohm at ss_125C_1v71 against 0.40 Ohm
     - three recorded attempts; the pair's drain strips and vias set it
   * - wiring_link_spread, coupling links
     - 12.2 % at ss_125C_1v71 against 5 %
     - three recorded attempts; the necks where the return crosses set it
   * - tank_added_loss, loss that the settled resistive view adds
     - 13.1 % of the coils' loss at ss_125C_1v71 against 10 % (6.6 at tt,
       2.7 at ff)
     - three recorded attempts; about 9.5 points lie in the tank nets and
       coupling links
   * - tank_startup, start-up margin on the settled resistive view
     - 2.41 at ss_125C_1v71 against 2.5 (3.82 at tt, 5.46 at ff)
     - three recorded attempts; set by the same loss
   * - Planted fault layout_varactor_one_plate
     - raises tank_added_loss by 6.8 to 7 points at every corner
     - cannot be counted while its row misses at ss
   * - CI's time
     - 93.5 minutes on 8 cores of this machine, the benches printing 573
       CPU-minutes
     - over the 45 minutes and 200 CPU-minutes that CI must reach
