<!-- ============================================================================
     README.md            kotep eight-phase 4 GHz clock generator
     ============================================================================ -->

# Kotep

Kotep is an eight-phase 4 GHz clock generator for the receive front end of a
16 Gb/s quarter-rate serial receiver on SKY130, at 1.8 V ± 5 % from −40 to
125 °C. An integer-N charge-pump PLL (N = 32, 125 MHz reference) locks four
identical cross-coupled LC cores, which capacitors join in a ring: in phase
from each core to the next and in anti-phase from the last back to the first,
so adjacent outputs sit 180/4 = 45 degrees apart. Eight CML buffers carry the
phases down matched lines to the samplers. Calibration logic in
SystemVerilog starts the cores, checks the coupling mode, trims the
amplitude, searches the band and reports lock. Every analog block is a
hand-written ngspice subcircuit on the kit's devices. The four cores with
their coupling ring are drawn (`layout/osc_core.py`), and every bench that
uses them simulates the extracted layout. A real-number SystemVerilog model
of the blocks, fitted to them at each corner, closes the loop around the
logic.

## 1 Block diagram

```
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
cores ─► 8 CML spine buffers ─► 150 Ω, 200 fF lines ─► 10 fF sampler loads (php0..7, phn0..7)
```

## 2 Results

The table below gives every figure of the specification's rows and of the
project's own rows, from the run of `.ci/run` (`make test`, which runs
`signoff run signoff/kotep.toml` and `signoff run signoff/osc_core.toml` side
by side) on a clean clone of commit e5fb6a8, which ended `SIGNOFF PASS` for
signoff/kotep.toml (see the paragraph on CI below). Each names its bench and whether it comes from transistors or
from the model fitted at that corner. Every bench that uses osc_core
simulates its capacitance-only extraction, with the other blocks as
schematics, and the model takes its parameters from those runs. The
divider and logic figures do not use osc_core.

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench and view |
|---|---|---|---|---|---|
| tuning_low | at most 3.9 GHz | 3.597 | 3.465 | 3.721 | osc, extracted core, band ends at the corner's vctl flags |
| tuning_high | at least 4.1 GHz | 4.370 | 4.304 | 4.420 | osc, extracted core, band ends at the corner's vctl flags |
| band_overlap | at least 10 MHz | 116.5 | 106.4 | 113.3 | osc, extracted core, band ends at the corner's vctl flags |
| tuning_cover | at least 0 MHz | 269.8 | 204.2 | 178.9 | core (`signoff/osc_core.toml`), extracted core, band ends at the corner's vctl flags |
| spacing_low | at least 41 deg | 42.84 | 42.82 | 42.94 | spine, extracted core, least of 12 mismatch samples, each at its own trimmed tail code |
| spacing_high | at most 49 deg | 46.85 | 46.85 | 46.83 | spine, extracted core, greatest of 12 mismatch samples, each at its own trimmed tail code |
| duty_low | at least 48 % | 49.52 | 49.46 | 49.58 | spine, extracted core, least of 12 mismatch samples |
| duty_high | at most 52 % | 50.48 | 50.59 | 50.43 | spine, extracted core, greatest of 12 mismatch samples |
| jitter | at most 1.5 ps, ss | not judged | 0.890 | not judged | noise, estimate from simulated sensitivities and device noise (model), edge flicker included; core extracted, other blocks schematic |
| oscillator_phase_noise | reported, ss | not judged | -125.7 dBc/Hz at 3 MHz | not judged | noise, free-running oscillator, estimate (model) |
| reference_spur | at most -42 dBc | -70.0 | -64.5 | -75.0 | pump, transistor detector, pump, filter and comparators with the extracted oscillator as load and for Kvco, at the trimmed tail code |
| divider_range | 0 miscounts from 3.0 to 5.0 GHz | 0 | 0 | 0 | divider, schematic (3.0, 3.5, 3.8 to 4.5 by 0.1, and 5.0 GHz) |
| mode_decode | 0 misread modes | 0 | 0 | 0 | mode, extracted core |
| bandwidth | 2 to 6 MHz | 2.45 to 2.83 | 2.50 to 2.99 | 2.23 to 2.58 | blocks, model fitted at the corner, over 64, 62 and 64 lock points |
| phase_margin | at least 55 deg | 63.1 | 62.5 | 62.1 | blocks, model fitted at the corner |
| lock_time | at most 30 us | 26.6 | 26.3 | 26.8 | blocks, logic and model, worst of 121.875, 125 and 128.125 MHz |
| model_formula | at most 1 % | 0.153 | 0.115 | 0.177 | blocks, formula against the extracted oscillator at bands 0, 8 and 15 |
| lock_typical, lock_corners | wander at most 5 ps | 1.42 | 3.97 | 3.34 | loop, settling run at the trimmed tail code (10, 12 and 8) |
| lock_count | 0 | 0 | 0 | 0 | loop, transistor run with the extracted core |
| lock_sign | 0 | 0 | 0 | 0 | loop, transistor run with the extracted core |
| model_agreement | at most 20 % | 1.34 | 1.97 | 1.63 | loop, model against the settling run |
| pll_power | at most 40 mW, tt | 36.03 | not judged | not judged | loop, transistor run with the extracted core at tail code 10, with the logic's 1.63 mW allowance from the flow's recorded report at its fast corner |
| spine_power | reported, tt | 38.3 | not judged | not judged | loop, transistor run with the extracted core |
| logic_bench | 0 failures | 0 | - | - | logic, 22 cases, logic and model |
| logic_reset | 0 unknown outputs | 0 | - | - | logic, Icarus reset test of the logic |
| flow_setup | no negative slack, slow and fast with 5 % derate | 0.168 ns | - | - | flow, stock OpenROAD flow, routed, the flow's own extraction |
| flow_hold | no negative slack, slow and fast with 5 % derate | 0.131 ns | - | - | flow, stock OpenROAD flow, routed, the flow's own extraction |
| flow_route | 0 router violations | 0 | - | - | flow, stock OpenROAD flow |
| drift_reach (project) | at least 0 % | 0.368 | 0.041 | 0.203 | osc, extracted core |
| off_switch_low (project) | at least 0.3 V | 0.587 | 0.596 | 0.578 | osc, extracted core, lowest node of an off bank switch of core 0 |
| device_stress (project) | at most 1.95 V | 1.831 | 1.740 | 1.923 | osc, extracted core, largest \|Vgs\|, \|Vgd\| or \|Vds\| of every 1.8 V device inside the vctl flags |
| wiring_port (project) | at most 0.40 Ohm | 1.11 | 2.39 | 0.55 | wiring (`signoff/osc_core.toml`), Magic's resistive extraction of the layout solved at DC; missed, open |
| wiring_link_spread (project) | at most 5 % | 9.0 | 12.2 | 12.2 | wiring, as above; missed, open |
| wiring_gate (project) | at most 30 Ohm | 14.3 | 19.1 | 10.0 | wiring, as above |
| tank_added_loss (project) | at most 10 % | 6.6 | 13.1 | 2.7 | tank (`signoff/osc_core.toml`), settled resistive view against the capacitance-only extraction, the worst of bands 0, 8 and 15; missed at ss, open |
| tank_startup (project) | at least 2.5 | 3.82 | 2.41 | 5.46 | tank, settled resistive view, band 8, code 15, each core's own reference; missed at ss, open |
| tank_tail_match (project) | within 5 % | -0.08 | -0.45 | +0.17 | tank, DC tail current a core, settled resistive view against the capacitance-only extraction |
| tank_swing_13 (project) | at least 8 mV over the trip | 118.3 | 27.0 | 215.6 | tank, capacitance-only transient at band 8 and code 13 scaled by both views' Rp and tail current |
| lock_reach (project) | at most 0 | 0 | 0 | 0 | blocks, model fitted at the corner, lock points beyond the measured flags or above the band's curve |
| amp_trim (project) | at most 0 | 0 | 0 | 0 | blocks, transistors, trim ends at tail code 10, 12 and 8 |
| filter_c1_ratio (project) | at least 15 | 18.0 | 20.6 | 16.1 | blocks, C1 over all the capacitance on vctl, the oscillator's load over the swing included |
| phase_margin_aim (project) | at least 60 deg | 63.1 | 62.5 | 62.1 | blocks, model fitted at the corner, worst over every lock point |
| spine_settled (project) | at most 0.2 deg | 0.107 | 0.075 | 0.111 | spine, greatest change of a step across the window, greatest of 12 mismatch samples |
| spacing_nominal_low (project) | at least 44 deg | 44.92 | 44.91 | 44.92 | spine, extracted core, without mismatch, at the corner's trimmed tail code |
| spacing_nominal_high (project) | at most 46 deg | 45.06 | 45.06 | 45.10 | spine, extracted core, without mismatch |

Of the stretch rows, spacing_low_stretch (at least 43 degrees) is missed
with 42.82 at ss_125C_1v71 (sample 6 of 12, which also sets the least
spacing at tt and ff), spacing_high_stretch (at most 47 degrees) is met
with 46.85, and jitter_stretch (at most 1.2 ps) is met with 0.890 ps. The
run of commit 93ce844 gave 41.98 and 47.53 degrees. The fixed seeds now
draw over a netlist that also holds the steering pairs' devices.
drift_reach holds the varactor reach left on each side of vmid after half a
band step, two counts of the band search and the lock band's drift from -40
to 125 C at zero or more. off_switch_low holds every off bank switch at
least 0.3 V below zero gate drive over the swing. device_stress holds every
nfet_01v8, nfet_01v8_lvt and pfet_01v8 of the core, the band complement
inverters and the steering pairs within the 1.95 V to which the kit's device details
hold the 1.8 V models valid. The steering pairs' enable devices set it at
every corner, with a gate at VDD against a node at or just below 0 V. The
three wiring rows and the two tank rows judge the drawn core's resistance,
which the capacitance-only decks cannot see, and two more tank rows hold
each core's tail current against its own reference and the resistive
swing where the slow corner's trim ends. Two wiring rows and two tank rows
are missed, the tank rows at ss_125C_1v71 alone, and stand in
`signoff/pending` after three recorded attempts each (section 3).

The start-up row `startup_mode` is too long for CI and runs as `make
startup` (`sweeps/startup.toml`, 30.3 minutes and 189 CPU-minutes on 8
cores). Each of four fixed-seed mismatch samples a corner enables the cores
one clk_logic cycle apart, core 0 first as on the first start and core 3
first as on a restart, at band 8, tail code 15 and vctl at vmid, and reads
the mode from the tank phase steps and the mode latches 35 to 60 ns after
the last enable. The row fails a sample on which neither order reaches the
+45 degree mode. The table below gives that run, on the extracted core with
the steering pairs, taps, latches, spine and detectors as schematics.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| startup_mode, samples with no +45 degree start (at most 0) | 0 of 4 | 0 of 4 | 0 of 4 |
| Starts in the +45 degree mode, both orders | 8 of 8 | 8 of 8 | 8 of 8 |
| Idle core's swing before its enable, against the running cores (mV) | 46 to 53, 762 to 785 | 38 to 44, 567 to 588 | 52 to 63, 969 to 996 |
| Phase steps after the start (deg) | 44.3 to 45.6 | 44.4 to 45.6 | 44.3 to 45.6 |

The flag rows `flag_high_cold` and `flag_low_cold` run the flag bench at
ss, −40 °C and 1.71 V, a crossing that the locked corners do not hold, as
`make flag-cold` (`sweeps/flag_cold.toml`, 18.1 minutes and 36 CPU-minutes).
Each holds the level at which its flag first sets on a slow ramp of vint
to within 2 mV of its tap. The table below gives that run, on the
schematics of the pump, filter, bias and comparators.

| Figure | ss_n40C_1v71, high passives | ss_n40C_1v71, low passives |
|---|---|---|
| flag_high_cold, vctl_hi set above the 27/36 tap (mV, within ±2) | 0.49 | 0.26 |
| flag_low_cold, vctl_lo set against the 7/36 tap (mV, within ±2) | −0.02 | 0.47 |

The oscillator and core benches read each band's ends, the overlap and the
cover at the corner's own vctl flags (7/36 and 27/36 of VDD), the window
that the loop can use. lock_reach counts the lock points from 121.875 to
128.125 MHz, on every band that the search can leave, whose vctl lies beyond
the flags measured on the comparators or whose target lies above the band's
curve, and amp_trim counts a trim that falls back to code 15. The spine,
loop and pump benches run at the tail code that the amplitude trim leaves,
each spine sample at its own. filter_c1_ratio holds C1 at 15 times all the
capacitance on vctl or more, and phase_margin_aim holds the 60 degrees aimed
at beside the specification's 55. spine_settled holds every adjacent-phase
step of a spine sample to 0.2 degree of change across its window, so that a
sample that has not settled cannot stand. spacing_nominal_low and
spacing_nominal_high hold every step without mismatch to 45 ± 1 degrees,
since the phases are then symmetric and a larger error is systematic.

The loop rows come from the two runs that the specification allows when the
whole transistor loop takes over 30 minutes a corner. wander comes from the
settling run (transistor detector, pump, filter, bias, both vctl comparators
and the flop that clocks them; oscillator and dividers behavioural, fitted
at that corner), and the count, sign and power figures from ten reference
cycles on transistors alone, started in lock with both detector flops
cleared. The model agreement compares that settling run with the model
fitted in the same command.

The benches also print the figures below, which no row judges.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench and view |
|---|---|---|---|---|
| Kvco at vmid on the band nearest 4 GHz (MHz/V) | 192 | 217 | 169 | osc, extracted core |
| Kvco over the lock points (MHz/V) | 191 to 218 | 201 to 239 | 170 to 195 | blocks, extracted core |
| Varactor reach down and up from vmid to the flags (%) | 2.35, 2.11 | 2.72, 1.96 | 1.99, 2.03 | osc, extracted core |
| Drift of the lock band from -40 to 125 C (%) | 0.694 | 0.733 | 0.740 | osc, extracted core |
| Tail current per core at code 15 (mA) | 1.88 | 1.52 | 2.29 | osc, extracted core |
| Swing per side at code 15 (mV) | 485 | 370 | 599 | osc, extracted core |
| Largest tank peak, varactor oxide voltage (V) | 2.39, 1.59 | 2.20, 1.48 | 2.59, 1.70 | osc, extracted core, bands inside the vctl flags |
| device_stress set by | steering pair 1's enable inverter, \|Vgs\|, run band_15_0.35 | steering pair 1's mirror pull-down, \|Vgs\|, run drift_cold | steering pair 0's mirror pull-down, \|Vgd\|, run band_0_1.4175 | osc, extracted core, steering pairs as schematics |
| Phase steps core 0 to 1, 1 to 2, 2 to 3, 3 to 0 (deg) | 45.11, 44.90, 44.95, 44.98 | 45.05, 44.84, 45.02, 45.07 | 45.14, 44.91, 44.95, 44.93 | mode, extracted core |
| Resonance of the +45 degree mode at band 8, tails off, capacitance-only and resistive (GHz) | 4.042, 4.042 | 3.931, 3.932 | 4.174, 4.173 | tank, extracted core, both views |
| Parallel resistance a half at band 8, capacitance-only and resistive (Ohm) | 394, 372 | 363, 327 | 424, 414 | tank, as above |
| Capacitance-only view's own loss over the coils', band 8 (%) | 11.9 | 15.0 | 10.7 | tank, capacitance-only view |
| Start-up margin on the capacitance-only view | 4.14 | 2.77 | 5.70 | tank, capacitance-only view |
| Tail current per core at code 15, capacitance-only and resistive (mA) | 1.876, 1.874 | 1.523, 1.516 | 2.287, 2.291 | tank, both views, operating point |
| Settled static phase offset (ps) | -5.6 | +31.8 | -26.8 | loop, settling run |
| Low and high flags where they trip on vint (V) | 0.349, 1.351 | 0.332, 1.284 | 0.368, 1.417 | loop, schematic, the high one behind its followers |
| Largest difference of vint from vctl, 0.25 to 1.45 V (mV) | 0.0001 | 0.0033 | 0.0001 | blocks, schematic |
| vctl load over the swing, largest over the window (pF) | 2.70 | 2.64 | 2.69 | blocks, extracted core, within 2 % of the .ac figure |
| Third pole over the lock points (MHz), and its least ratio to the crossover | 6.55 to 7.20, 3.80 | 5.56 to 6.14, 3.08 | 7.82 to 8.52, 4.92 | blocks, model fitted at the corner |
| Phase margin on the measured filter impedance (deg) | 62.2 | 61.4 | 61.7 | blocks, schematic filter with the extracted oscillator's load |
| Tail codes of the spine's 12 mismatch samples | 8 to 10 | 10 to 13 | 7 and 8 | spine, each sample's own trim |
| PLL power (mW), with the logic's 1.63 mW allowance | 36.03 | 29.68 | 43.24 | loop, transistor run with the extracted core at the trimmed tail code |
| Settled offset in the pump bench, fb minus ref (ps) | +12.6 | +14.8 | +7.7 | pump, transistor run |
| Logic area, standard cells (um²) | 13510 | - | - | flow, stock OpenROAD flow |
| Logic power at the flow's slow and fast corners (mW) | 1.12, 1.63 | - | - | flow, the flow's estimate with no switching activity given |

The model takes the values below from block simulations at each corner (the
extracted core and the other blocks' schematics), made by the blocks bench
in the same command (the loop bench fits its own set the same way).

| Value | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| l_coil (nH) | 1.774 | 1.772 | 1.776 |
| c_ccp (fF) | 344.6 | 388.1 | 303.9 |
| c_fixed (fF) | 520.0 | 525.7 | 518.7 |
| c_band_15 (fF) | 295.3 | 347.7 | 248.2 |
| i_up, i_dn (uA) | 173.2, 172.1 | 141.1, 138.0 | 210.6, 210.8 |
| r_filter (kOhm) | 10.19 | 12.10 | 8.53 |
| c1, c2, c_vctl (pF) | 53.22, 0.103, 2.212 | 59.33, 0.118, 2.257 | 47.45, 0.090, 2.252 |
| r_preset (kOhm) | 6.1 | 8.8 | 4.8 |
| t_div, t_reset, t_ref_buf (ps), from the kit's plain standard-cell netlists without the cells' wiring | 948, 583, 73 | 1251, 791, 96 | 730, 451, 58 |
| amp_trip (mV), tail code after the trim | 294, 10 | 265, 12 | 315, 8 |
| vmid, vlo, vhi (V) | 0.900, 0.350, 1.350 | 0.855, 0.333, 1.282 | 0.945, 0.367, 1.417 |

The formula's terms are each obtained apart: L from the coil alone in an
.ac run, Ccp from the difference of the tank's 45 and 135 degree drive
patterns, and the tank's own capacitance from a transient with the
oscillator's swing and frequency on the tank nodes (see
`doc/notes/blocks-formula-large-signal.rst`).

`.ci/run` on a clean clone of commit e5fb6a8, with an empty HOME and the
shared lock beside it, took 93.5 minutes on this machine of 8 cores. It
ended `SIGNOFF PASS` for signoff/kotep.toml (36 of 36 rows met in a spec
phase of 82 minutes, and 3 of 3 faults caught in 9 minutes) and
`SIGNOFF OPEN` for signoff/osc_core.toml (DRC, LVS and extraction passed,
5 of 9 rows met, 3 of 4 faults caught), whose two wiring rows, two tank rows
missed at ss_125C_1v71 and the varactor fault that cannot be counted while
its row misses are on the pending list. The flag bench, which no row
reads, was not run. The run is over the 45 minutes and 200 CPU-minutes
that CI must reach, which stay open in `signoff/pending`, because this
machine runs a deck at about 2.3 times the CPU of the machine of the run of
93ce844, and eight runs at once each take 1.6 to 1.9 times the CPU of one
run alone.

Every ngspice run takes one of the machine's slots (`benches/spicelib.py`),
so no more simulations run at once than there are cores, and `make signoff`
gives the PLL's configuration 12 benches on 8 cores so that the loop bench
starts early. A deck that several benches, a fault's copy or both
configurations write alike runs once in a CI run (`benches/runcache.py`), so
a bench's CPU time below holds only the runs that it made itself (the core
bench's band deck is the oscillator bench's). The table below gives each
bench's CPU and wall minutes at each corner in that run, as the benches
print them, with the spine's twelve samples and its nominal run summed into
their corner (`tools/bench_times.py`). Every bench's time-out is at least
three times its largest CPU time at a corner on this machine
(`signoff/kotep.toml`, `signoff/osc_core.toml`).

| Bench | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | CPU in all |
|---|---|---|---|---|
| blocks | 20.7 / 30.6 | 11.2 / 16.1 | 37.2 / 47.6 | 69.1 |
| blocks, fault filter_c1_decimal | 4.6 / 4.6 | 4.7 / 4.7 | 9.1 / 9.1 | 18.5 |
| core | 0.0 / 11.0 | 0.0 / 10.0 | 0.0 / 11.8 | 0.1 |
| divider | 4.4 / 5.7 | 5.0 / 13.9 | 5.4 / 10.2 | 14.8 |
| flow | 15.2 / 13.8 | - | - | 15.2 |
| logic | 0.7 / 0.8 | - | - | 0.7 |
| logic, fault band_keep_full_count | 1.0 / 1.0 | - | - | 1.0 |
| loop | 40.6 / 54.1 | 34.3 / 46.9 | 43.3 / 57.9 | 118.1 |
| mode | 2.8 / 14.0 | 2.6 / 6.1 | 3.5 / 6.7 | 8.9 |
| noise | - | 37.0 / 44.4 | - | 37.0 |
| osc | 15.9 / 18.7 | 14.7 / 16.8 | 17.2 / 20.2 | 47.8 |
| pump | 32.6 / 38.8 | 28.8 / 29.2 | 36.5 / 39.7 | 97.8 |
| spine | 37.8 / 82.2 | 36.3 / 71.3 | 39.1 / 80.9 | 113.3 |
| spine, fault spine_buffer_units | 2.8 / 2.8 | 2.4 / 2.4 | 2.8 / 2.8 | 8.0 |
| tank | 2.5 / 5.7 | 2.3 / 4.0 | 2.8 / 8.8 | 7.5 |
| tank, fault layout_reference_at_edge | 2.5 / 4.5 | 1.9 / 2.7 | 2.7 / 9.3 | 7.1 |
| tank, fault layout_varactor_one_plate | 1.6 / 1.9 | 1.5 / 2.1 | 1.8 / 3.1 | 4.9 |
| wiring | 0.6 / 0.9 | 0.6 / 0.8 | 0.5 / 0.7 | 1.8 |
| wiring, fault layout_gate_one_end | 0.5 / 0.7 | 0.5 / 0.7 | 0.5 / 0.6 | 1.5 |

Each cell gives CPU / wall minutes, and the benches printed 573 CPU-minutes
in all. A bench's wall time above its CPU time is its wait for a slot or
for another bench's run of the same deck. The spine's wall time is the sum
over its samples, which ran side by side. `make lock-typical` took 15.7
minutes on the clone of an earlier CI run, before the band search and
preset changes, and met lock_typical with 0.435 ps; it has not been run on
this state.

The loop filter is R = 10.5 kOhm in series with C1 = 52 pF, beside a drawn
C2 of 0.1 pF, with Icp = 170 uA. The oscillator's load on vctl, up to
2.70 pF over the window as measured over the swing (blocks bench in the
clean-clone run of b75d96b, extracted core), serves as the rest of C2, and both vctl comparators sense the filter's integrating node behind R.
C1 stays at least 15 times all the capacitance on vctl (row
`filter_c1_ratio`), so the phase margin holds where vctl is low and the load
high, and the blocks bench prints where the third pole falls at every lock
point (see `doc/notes/loop-filter-swing-load.rst` and
`doc/notes/loop-phase-margin-60.rst`).

The single-run form of the loop bench (`make loop-whole`), every block on
transistors from the same start, took 64.1 minutes of ngspice analysis time
at tt for 968 ns with the first oscillator, more than the 30 minutes a corner
that the specification allows (see `doc/notes/loop-run-time.rst`). It has not
been run again since.

The two plots below are generated, the lock transient by `tools/plot_lock.py`
from the loop bench's tt run and the tuning curves by `tools/plot_bands.py`
from the oscillator bench's tt run, both of the clean-clone run of commit
93ce844 (extracted core), and the phase-noise plot from its noise bench's ss
run. The tuning curves span the corner's own vctl flags.

![Lock transient at tt](doc/plots/lock_transient.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

The noise bench (`benches/noise.py`) fits the loop with the blocks bench in
the same command. It takes the oscillator's impulse sensitivity from 32
small differential charge kicks on core 0 of the extracted core, against the
same run with empty kicks, and its noise from .noise with the tank held at
12 points of the cycle. The pump, filter, coil and spine get .noise runs of
their own, the pump's weighted by the detector's reset pulse from the kit's
plain standard-cell netlists, without the cells' wiring. `model/jitter.py` shapes each source by the fitted loop and
integrates from 10 kHz to 40 MHz. The divider, detector and reference
buffer enter as the noise charge of every switching edge from .noise at the
edge's own bias point swept from 1 kHz, the white part over the edge's slew
and the flicker as a slow current over the edge's own window, and each
core's phase against the ring from the kicked run's relaxation. The tank's
common-mode noise enters through a common-mode ISF of its own. Only the
reference (-140 dBc/Hz at 10 kHz, -155 dBc/Hz floor) is assumed. The table
below gives the jitter by source at ss_125C_1v71, integrated from 10 kHz to
40 MHz, in the clean-clone run of commit b75d96b (with the steering pairs)
beside that of commit 93ce844.

| Source | b75d96b (ps) | Share (%) | 93ce844 (ps) |
|---|---|---|---|
| Divider, detector and buffer edges | 0.700 | 61.9 | 0.701 |
| Pump and its bias, reset pulse from plain cell netlists | 0.517 | 33.8 | 0.519 |
| Loop filter | 0.137 | 2.4 | 0.138 |
| Oscillator | 0.098 | 1.2 | 0.099 |
| Reference (assumed) | 0.074 | 0.7 | 0.074 |
| One core against the ring | 0.011 | 0.02 | 0.011 |
| Spine buffer and line | 0.008 | 0.01 | 0.008 |
| Tank common mode | 0.005 | 0.004 | 0.005 |
| Total, rms sum (limit 1.5, stretch 1.2) | 0.890 | | 0.891 |

The edge estimate counts series and keeper nodes as edges of their own, so
it errs high (see
`doc/notes/noise-budget.rst`). Every jitter and phase-noise figure is an
estimate from simulated sensitivities and device noise. `make noise-plot`
draws the plot below from the noise bench's ss run.

![Phase noise by source at ss](doc/plots/phase_noise_ss.png)

The pump bench (`benches/pump.py`) holds the detector, pump, filter, bias
and both comparators on transistors at the lock point that the band search
leaves, with the extracted oscillator on vctl, finds the settled phase
offset where the pump's charge each cycle meets the leakage, and turns the
125 MHz ripple on vctl into a spur with the Kvco measured in the same
command. `make flow` takes the calibration logic through the stock OpenROAD
flow on sky130hd (`flow/run.sh`, output in `build/flow`), and the flow bench
runs the same script in its own folder. The flow times the logic at the
sky130hd views ss_100C_1v60 and ff_n40C_1v95 with 5 % derates. The kit has no
standard-cell view at 125 C or at 1.71 V, and these two lie outside the
supply range on either side.

Open items, including every row not met yet, are listed in
`signoff/pending`, which CI prints. The datasheet (`doc/datasheet.rst`) gives
the pins, registers, calibration timing and every figure by corner.

## 3 Drawn oscillator core

osc_core, the four cores with their coupling ring, is the one drawn block.
`layout/osc_core.py`, a klayout.db script on the kit's own PCells, draws it
into `build/layout/osc_core.gds` (`make layout`); the GDS is never committed.
The cores stand in two rows. Cores 0 and 1 form the bottom row and cores 3
and 2 sit above them, mirrored about the horizontal axis, so every core
keeps its device orientation, the coil ports lie on the outer edges and the
tops of all four cores face one channel. Each coupling link crosses that
channel once, on metal-5 tracks and metal-4 risers, with its MIM beside it,
and the anti-phase return from core 3 to core 0 crosses itself there. A
crossing of the same size between xp2 and xn1 gives the in-phase link from
core 1 to core 2 the same coupling, and a local-interconnect ballast plate
on each tank node brings all eight to the same load. The pair has 16
fingers of 2.5 um a device with a gate contact row at both ends, its drains
rise to metal 3 and metal 5 over the device, and the sources of its two
devices meet on a 2.95 um metal-3 strap. Each varactor section is two
stacked devices whose fingers end in contacted poly plates at both ends.
Each bank unit's bottom plate runs on in metal 3, as tall as the unit, to
its switch in the core's centre, and the vss and vctl lanes are about 1.1 um
wide, with a vctl strap over the banks joining both halves of a core. Each
core mirrors its tail current from a reference drawn on the tails' own
source bars, fed by a current from the bias block's vbp. The coils are not
drawn; their ports are labelled on metal in the top cell with the supplies
and every other port.

The kit's fet PCells draw the nitride poly cut only 0.06 um past their gate
contacts at the sides and 0.09 um above and below, so the script draws it
again 0.1 um around every poly contact of the block, the kit's rule
licon.15, and fills its gaps under the 0.27 um spacing. signoff's design rule checks do not include that rule, so
`make npc-check` (`tools/npc_check.py`, part of `make test`) counts the poly
contacts that the cut encloses by less.

The wiring's resistance is loss in the tank, so it is measured apart from
the capacitance-only extraction that every deck simulates. The wiring bench
(`benches/wiring.py`, in `signoff/osc_core.toml`) makes Magic's resistive
extraction of the GDS with each layer's sheet and contact resistance set to
the corner's value at its temperature, and solves it at DC for the
resistance from each coil port to each device of its half (a transistor's
fingers tied), along each coupling link from port to port, and the
effective gate resistance of each pair device. It never simulates that
network. The table below gives the drawn core's figures.

| Figure | Value | Run and view |
|---|---|---|
| Area | 1.001e5 um² | `signoff run signoff/osc_core.toml` (drc), bounding box |
| DRC, KLayout deck and Magic's full rules | 0 errors | same |
| Poly contacts enclosed by the nitride poly cut by less than 0.1 um (kit rule licon.15) | 0 of 2954 | `make npc-check` in `.ci/run` on a clean clone of commit acd6773, drawn layout |
| LVS against `circuits/osc_core.spice` | match | same (lvs) |
| Port to farthest device (row `wiring_port`, at most 0.40 Ohm) | 1.11, 2.39, 0.55 Ohm at tt, ss, ff | wiring bench on commit 2e644d1 (`signoff sim`, one corner a run), extracted layout, resistive |
| Link spread (row `wiring_link_spread`, at most 5 %) | 9.0, 12.2, 12.2 % at tt, ss, ff | same |
| Effective pair gate resistance (row `wiring_gate`, at most 30 Ohm) | 14.3, 19.1, 10.0 Ohm at tt, ss, ff | same |

The port and link-spread rows are missed after three recorded attempts and
stand in `signoff/pending` (see `doc/notes/layout-tank-resistance.rst`,
which also gives the first drawn core's 15.8 Ohm and 28.8 % at ss).

The tank bench (`benches/tank.py` with its deck `benches/tank.sp`, in
`signoff/osc_core.toml`) drives the core's eight ports in the +45 degree mode
through the oscillator level with its coils and the bias block, and reads
the mode's admittance a port in two .ac runs a corner, one on the
capacitance-only extraction and one on a settled resistive view. That view
(`benches/tank_view.py`) keeps what the kit's models leave out (metal, vias,
contacts, local interconnect and gate poly, each gate finger at its
distributed equivalent) and drops what they hold (diffusion through RDSW,
the wells through the body network), with vss joined to ground along its
buses. A 6 ns capacitance-only transient at code 13, scaled by the two
views' parallel resistance and tail current, gives the resistive view's
swing at the code where the slow corner's trim ends. `make tank-fingers`
checks the distributed fingers against fingers split into 16 segments
(within 0.2 %), and `make tank-groups` gives each net group's share of the
added loss. The table below gives the bench's figures on the redrawn core
(commit 2e644d1, `signoff sim signoff/osc_core.toml tank`, one corner a
run), with those of the core before the redraw (the clean-clone run of
commit ce9e8b1) beside them. The added loss and the start-up margin still
miss at ss_125C_1v71 after three recorded attempts each, and stand in
`signoff/pending`. About 9.5 points of the loss there lie in the tank nets
and coupling links (see `doc/notes/layout-tank-q.rst`).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Loss the resistive view adds, % of the coils' (row `tank_added_loss`, at most 10 %) | 6.8 (51.7 before) | 13.5 (91.0) | 2.7 (27.2) |
| Start-up margin, resistive view (row `tank_startup`, at least 2.5) | 3.84 (2.46) | 2.42 (1.27) | 5.49 (4.21) |
| Start-up margin, capacitance-only view | 4.14 | 2.77 | 5.70 |
| Tail current a core, capacitance-only and resistive (mA; row `tank_tail_match`, within 5 %) | 1.876, 1.874 | 1.523, 1.516 | 2.287, 2.291 |
| Resistive swing at code 13 over the trip (row `tank_swing_13`, at least 8 mV) | 121.3 | 28.8 | 222.6 |

`make rc-compare` runs the drawn core with its coils, taps, spine, detectors
and bias at band 8 and vmid, at tt and ss_125C_1v71, for codes 15 down to 7,
once from the capacitance-only extraction that every bench uses and once
from the settled resistive view. Its run on commit 2e644d1 gave the figures
below. The trim ends with two codes of margin in both views at both
corners, one code higher on the resistive view, and the resistive view's
phase steps stay within 44.7 to 45.4 degrees (see
`doc/notes/layout-tank-q.rst`, section 8). On the core before the redraw,
Magic's full resistive extraction swung 249 and 108 mV at code 15.

| Figure | tt_27C_1v80 | ss_125C_1v71 |
|---|---|---|
| Amplitude trip | 294 mV | 265 mV |
| Code 15, capacitance-only | 3.936 GHz, 490 mV | 3.836 GHz, 373 mV |
| Code 15, settled resistive | 3.933 GHz, 466 mV, steps 44.68 to 45.26 deg | 3.824 GHz, 331 mV, steps 44.79 to 45.34 deg |
| Code 13, capacitance-only and settled resistive | 440, 418 mV | 328, 289 mV |
| Trim ends at, capacitance-only and settled resistive | code 9, code 10 | code 12, code 13 |

`make extracted` extracts the drawn core with `signoff extract` (Magic) into
`build/extracted/osc_core.spice` and merges the fingers that Magic extracts
as separate devices (`tools/merge_fingers.py`, 905 devices to 273), which
runs the benches 4.5 times faster with the frequency within 0.06 %. Every
bench of both configurations that uses osc_core simulates that merged
extracted netlist, `build/layout/osc_core.pex.spice`. `signoff` labels these
figures "on the schematic" because the other blocks in the same decks are
schematics. `make layout-plot` draws the picture below from the GDS with
KLayout (`tools/plot_layout.py`).

![Drawn oscillator core](doc/plots/osc_core_layout.png)

## 4 Clock spine and phase pins

Eight CML buffers (`circuits/cml_buf.spice`, in `circuits/spine.spice`) take
the tank nodes to the eight differential outputs, each through a 150 Ω,
200 fF line into a 10 fF sampler load. Phases are numbered in time order at
the line ends: phase k + 1 rises 45 degrees (31.25 ps at 4 GHz) after phase
k. In the wanted mode, in which both mode latches read low, core k + 1 lags
core k by 45 degrees, so phase k comes from core k and phases 4 to 7 from the
same cores inverted (see `doc/notes/spine-phase-order.rst`).

| Phase (php, phn) | Driven from (inp, inn) | Rises at |
|---|---|---|
| 0 | xp0, xn0 | 0 degrees |
| 1 | xp1, xn1 | 45 degrees |
| 2 | xp2, xn2 | 90 degrees |
| 3 | xp3, xn3 | 135 degrees |
| 4 | xn0, xp0 | 180 degrees |
| 5 | xn1, xp1 | 225 degrees |
| 6 | xn2, xp2 | 270 degrees |
| 7 | xn3, xp3 | 315 degrees |

The spine bench (`benches/spine.py`, deck `benches/spine.sp`) runs the
extracted core with its coils, taps, peak detector, bias and the whole spine
at the band and vctl for 4.0 GHz at each corner, in 12 fixed-seed mismatch
samples that signoff draws for every device of the deck, at 200 time steps a
cycle. It takes the spacing
between rising differential zero crossings of adjacent line ends, phase 7 to
phase 0 included, over at least 20 cycles after the amplitude has settled,
and fails on any order other than time order.

## 5 Calibration logic

The logic (`rtl/kotep_cal.sv`) runs on clk_logic, the reference halved. After
reset release it waits for the bias, enables the cores one clock apart,
checks the coupling mode and restarts the cores in the other order on a
wrong mode (three times, then mode_fail), trims the tail code at band 8,
searches the band by counting both edges of fb_half over 192 cycles, counts
the final band once more (band_fail outside 381 to 389), checks the mode again
and closes the loop. Lock is a running phase count within one count for four
windows of 64 cycles with neither vctl flag set. Its registers are given in
the table below.

| Address | Name | Content |
|---|---|---|
| 0 | CTRL | enable, auto_relock, band_manual, amp_manual (reset 0x03) |
| 1 | BAND | manual band, reads the applied band |
| 2 | AMP | manual tail code and start code, reads the applied code (reset 0xF8) |
| 3 | STATUS | locked, lock_lost (sticky, write 1 to clear), band_fail, amp_fail, mode_fail, restarts |
| 4 | COUNT | last window count, halved |
| 5 | STATE | sequencer state |
| 6 | PHASE | running phase count |

`make rtl` lints the logic with Verilator (`-Wall`, nothing waived) and
synthesises it with Yosys through read_slang. The logic bench (`benches/logic.py`)
closes it around the model in 22 cases, among them cold starts at
121.875, 125 and 128.125 MHz, each wrong mode at start, a reference outside
every band, amp_fail, the slow corner's band step, a railed and a drifting
loop, lost oscillation, relock from either vctl limit, cycle slips and
amplitude drift in lock. The Icarus reset test (`make reset-test`) drives
random inputs through reset and fails on any unknown output.

## 6 Use

Two commands serve on a fresh machine of the project's kind, from a clone:

| Command | What it does |
|---|---|
| `make lock-typical` | The main job: the loop bench at the typical corner, a PNG of its lock transient in `doc/plots/`, and the bench's rows marked met or missed |
| `make test` | Builds the netlist, lints and synthesises the logic, builds the model, draws and extracts the oscillator core, checks the nitride poly cut around its poly contacts, runs the unit tests, prints `signoff/pending`, and runs `signoff run` whole on `signoff/kotep.toml` with `signoff/osc_core.toml` beside it |

Both install the Python packages they use from PyPI first. `.ci/run`
installs any missing system tools and calls `make test`. Other targets are
`make bench BENCH=osc CORNER=tt_27C_1v80` for one bench at one corner,
`make layout`, `make extracted` and `make layout-plot` for the drawn core,
`make rc-compare` for its capacitance-only and full resistive views side by side,
`make tank-fingers` and `make tank-groups` for the settled resistive view's
finger check and each net group's share of the tank loss,
`make reset-test` and `make cal-smoke` for the logic in Icarus,
`make loop-behavioural` for the loop bring-up on behavioural blocks,
`make loop-whole` for the single-run transistor loop at tt,
`make osc-drift` for the fixed-band drift over temperature,
`make startup` for the start-up mode over mismatch samples in both enable orders,
`make flag-cold` for the vctl flags at ss, −40 °C and 1.71 V,
`make crossings` for every block bench at the crossings of the
specification's ranges (ss at -40 C and ff at 125 C, both at 1.71 V, each
with the passives of the other corner), `make flow` for the logic's layout
and `make noise-plot` for the phase-noise plot. Their results are recorded
in `doc/notes/`.

## 7 Tools

The project needs ngspice 45, Icarus Verilog, Verilator 5, Yosys with
read_slang built in, Python 3 with NumPy, pytest and Matplotlib, KLayout's
Python module in `$PYTHON_EXE`, gdsfactory 8.5.0 (which the kit's KLayout
PCells import; `make layout` installs it from PyPI into
`build/layout/venv`), Magic and Netgen, which `signoff` runs for DRC,
extraction and LVS, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on the machine. `signoff run` judges every locked row of the specification at each
corner and plants the faults of `tests/faults/` in a copy of the project.
Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is on the pending list,
which CI accepts while the design is incomplete.

## 8 Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | One subcircuit a block, with `vco.spice`, `spine.spice` and `pll.spice` above them |
| `layout/` | The klayout.db script that draws the oscillator core |
| `benches/` | Command benches run by `signoff`, the measurement code, and behavioural blocks for bring-up |
| `signoff/` | The configurations of the whole IP and of the drawn core, the locked limits and the pending list |
| `tests/` | Unit tests of the measurement and fitting code and the model, with `cases/`, `fixtures/` and `faults/` (planted test bugs) |
| `rtl/` | Calibration logic, synthesisable SystemVerilog |
| `tb/` | Icarus reset test and smoke test of the logic |
| `model/` | Real-number SystemVerilog block models built by `make model`, and the loop equations in `model/loop.py` |
| `flow/` | The stock OpenROAD flow's settings and constraints for the logic, and its run script |
| `sweeps/` | Configurations of the sweeps too long for CI, run by make targets |
| `tools/` | Netlist and plot generators, and drivers for the longer runs |
| `doc/` | Datasheet, design review record, design notes and plots |
