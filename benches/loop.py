# ==============================================================================
# loop.py              closed loop from a phase offset, two runs
# ==============================================================================
# The whole transistor loop needs about 0.85 us to settle, which takes ngspice
# well over 30 minutes at one corner on one core (see the loop run-time note
# in doc/notes). The bench therefore settles the loop with the oscillator and
# dividers behavioural, fitted in this command to open-loop runs of the
# transistor deck at the same corner, and runs ten reference cycles on
# transistors alone, started in lock, for the count and the correction sign.
# With --whole it runs the single transistor deck instead.

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spicelib import BenchError, Corner, figure, read_table, run_deck  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

F_REF        = 125e6
N_DIV        = 32
T_REF        = 1 / F_REF
T_ENABLE     = 40e-9      # pump released once the cores and dividers run
PRE_STOP     = 52e-9
FIT_FROM     = 25e-9
VCTL_STEP    = 0.1
FIT_RUNS     = 4          # open-loop runs at most
FIT_CLOSE    = 0.02       # secant step small enough to stop
PHASE_ERROR  = 1e-9       # feedback late at the first enabled edge
VCTL_OFFSET  = -0.05      # below the lock value
CYCLES       = 115        # enabled reference cycles of the settling run
CHECK        = 10         # enabled reference cycles of the transistor run
STEP_MAX     = 5e-12      # 50 points a cycle at 4 GHz
LAST         = 10
DEAD         = 2e-12

# First band tried at each process corner, from the oscillator bench, and
# the tail start code. The bench moves the band while the one at vmid is more
# than half a step from 4.0 GHz.
PRESET_BAND = {"tt": 6, "ss": 6, "ff": 6}
BAND_STEP   = 0.015
BAND_TRIES  = 3
PRESET_AMP  = 12

FILTER_NODE = "zero"
# Output switches of the pump, whose drain currents make its output current.
# ngspice gives a conducting pfet's id as positive out of its drain.
PUMP_UP     = "@m.xpll.xpump.xsu1.msky130_fd_pr__pfet_01v8[id]"
PUMP_DOWN   = "@m.xpll.xpump.xsd1.msky130_fd_pr__nfet_01v8[id]"
KIT_CELLS   = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = ("ref_in clk_logic fb_half amp_ok vctl_lo vctl_hi mode_rot mode_odd "
         "band0 band1 band2 band3 amp0 amp1 amp2 amp3 en0 en1 en2 en3 cp_en vctl_preset "
         + " ".join(f"php{k}" for k in range(8)) + " " + " ".join(f"phn{k}" for k in range(8))
         + " vctl vdd vspine 0")


ANALYSIS_SECONDS = {}


def simulate(corner, name, deck, minutes=30):
    """Run one deck and keep ngspice's own analysis time for it."""
    log = run_deck(corner, name, deck, minutes)
    spent = [float(line.split()[-1]) for line in log.splitlines() if re.match(r"\s*Total analysis time", line)]
    if not spent:
        raise BenchError(f"{name}: ngspice printed no analysis time")
    ANALYSIS_SECONDS[name] = spent[0]
    return log


def reference_delay(first_edge):
    """Delay of a 125 MHz pulse source whose edges include first_edge."""
    return first_edge - T_REF * np.floor(first_edge / T_REF + 1e-6)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def controls(corner, band, staggered=True):
    vdd = corner.vdd
    code = {**{f"band{bit}": (band >> bit) & 1 for bit in range(4)},
            **{f"amp{bit}": (PRESET_AMP >> bit) & 1 for bit in range(4)}}
    lines = [f"v{node:<8} {node:<8} 0 {vdd * level}" for node, level in code.items()]
    # Staggered core enable, in the order that starts the +45 degree mode
    if staggered:
        lines += [f"ven{k}     en{k}      0 pwl(0 0 {0.2 + 0.3 * k:.1f}n 0 {0.3 + 0.3 * k:.1f}n {vdd})" for k in range(4)]
    else:
        lines += [f"ven{k}     en{k}      0 {vdd}" for k in range(4)]
    return "\n".join(lines)


def supplies_and_reference(corner, ref_delay, enable):
    vdd = corner.vdd
    enable_source = f"pwl(0 0 {enable} 0 {enable + 100e-12} {vdd})" if enable is not None else "0"
    return f"""vdd      vdd      0 {vdd}
vspine   vspine   0 {vdd}
vref     refsrc   0 pulse(0 {vdd} {ref_delay} 100p 100p {T_REF / 2 - 100e-12} {T_REF})
rref     refsrc   ref_in 50
vcpen    cp_en    0 {enable_source}
vpreset  vctl_preset 0 0"""


def transistor_deck(corner, band, name, vctl_start, zero_start, ref_delay, stop, enable):
    """The whole analog part. vctl is held at its start value until the pump is
    enabled, or for the whole run when it never is."""
    cells = os.path.expandvars(KIT_CELLS)
    release = enable if enable is not None else 2 * stop
    return f"""* kotep loop on transistors, {name}, {corner.name}
{corner.preamble("circuits/vco.spice", "circuits/pll.spice")}
.include "{cells}"

{supplies_and_reference(corner, ref_delay, enable)}
{controls(corner, band)}

xpll {PORTS} pll

* Preset of vctl, released with the pump. The cores' start-up otherwise pumps
* charge through the varactors onto vctl while the loop is open.
vhold    hold     0 {vctl_start}
vholdon  holdon   0 pwl(0 1 {release} 1 {release + 100e-12} 0)
shold    hold     vctl holdon 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

.ic v(vctl)={vctl_start} v(xpll.xfilter.{FILTER_NODE})={zero_start}
.option method=trap
.save v(xpll.ref) v(xpll.fb) v(xpll.xp0) v(xpll.xn0) v(vctl) v(xpll.xfilter.{FILTER_NODE}) i(vdd) i(vspine) {PUMP_UP} {PUMP_DOWN}
.tran 1p {stop} 0 {STEP_MAX}
.control
set wr_singlescale
set wr_vecnames
run
rusage everything
let pump = {PUMP_UP} - {PUMP_DOWN}
wrdata {name}.txt v(xpll.ref) v(xpll.fb) v(xpll.xp0) v(xpll.xn0) v(vctl) v(xpll.xfilter.{FILTER_NODE}) i(vdd) i(vspine) pump
.endc
.end
"""


def load_deck(corner, band, vctl):
    """Small-signal capacitance that the oscillator puts on vctl."""
    return f"""* kotep oscillator load on vctl, {corner.name}
{corner.preamble("circuits/vco.spice")}
vdd   vdd  0 {corner.vdd}
vctl  vctl 0 dc {vctl} ac 1
{controls(corner, band, staggered=False)}
xbias vbn vbp vmid vgb vthr vlo vhi vdd 0 bias
xvco  xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3 amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbn vdd 0 vco
.ac lin 1 1meg 1meg
.control
run
rusage everything
let cload = -imag(i(vctl))/(2*pi*1e6)
print cload
.endc
.end
"""


def settling_deck(corner, fit, vctl_start, ref_delay, stop, enable, phase0):
    cells = os.path.expandvars(KIT_CELLS)
    return f"""* kotep settling run, behavioural oscillator and dividers, {corner.name}
{corner.preamble("benches/behavioural/oscdiv.spice")}
.include "{cells}"

{supplies_and_reference(corner, ref_delay, enable)}

xbias    vbn vbp vmid vgb vthr vlo vhi vdd 0 bias
xrefbuf  ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
xosc     vctl fb vdd 0 oscdiv_behav f0={fit['f0']} kvco={fit['kvco']} v0={fit['v0']} cvctl={fit['cload']} phase0={phase0}
xpfd     ref fb up upb dn dnb vdd 0 pfd
xpump    up upb dn dnb cp_en vctl vbn vdd 0 cpump
xfilter  vctl vctl_preset vmid 0 lpf

.ic v(vctl)={vctl_start} v(xfilter.{FILTER_NODE})={vctl_start}
.option method=trap
.tran 1p {stop} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
rusage everything
wrdata settling.txt v(ref) v(fb) v(vctl) v(xfilter.{FILTER_NODE})
.endc
.end
"""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def edges(data, node, vdd, start=None):
    return measure.crossings(data["time"], data[f"v({node})"], vdd / 2, "rise", start=start)


def free_run(corner, band, name, vctl):
    """The loop open, for the oscillator frequency and the feedback edges."""
    simulate(corner, name, transistor_deck(corner, band, name, vctl, vctl, 0.0, PRE_STOP, None))
    data = read_table(corner.dir / f"{name}.txt")
    tank = data["v(xpll.xp0)"] - data["v(xpll.xn0)"]
    frequency = measure.frequency(data["time"], tank, 0.0, start=FIT_FROM)
    return frequency, edges(data, "xpll.fb", corner.vdd)


def predicted_edges(runs, vctl):
    """Feedback edges at vctl, interpolated between two open-loop runs."""
    (low_v, low), (high_v, high) = runs
    count = min(len(low), len(high))
    return low[:count] + (high[:count] - low[:count]) * (vctl - low_v) / (high_v - low_v)


def sign_check(data, reference, offsets, baseline, cycles):
    """Cycles in which the pump's net output charge has the wrong sign for the phase error."""
    if "pump" not in data:
        raise BenchError("no pump output current in the run")
    starts = reference[:cycles + 1] - 0.2e-9
    charges = np.array([measure.charge(data["time"], data["pump"], start, stop)
                        for start, stop in zip(starts[:-1], starts[1:])])
    return measure.sign_errors(offsets[:cycles] - baseline, charges, dead=DEAD), charges


def counts_and_power(corner, data, feedback, reference, cycles):
    """Oscillator cycles in each of the last feedback periods, and supply power over them."""
    if len(feedback) < cycles + 1 or len(reference) < cycles + 1:
        raise BenchError(f"fewer than {cycles} whole reference cycles to count")
    t = data["time"]
    tank = data["v(xpll.xp0)"] - data["v(xpll.xn0)"]
    oscillator = measure.crossings(t, tank, 0.0, "rise", start=feedback[-cycles - 1] - 1e-9)
    counts = measure.cycle_counts(oscillator, feedback[-cycles - 1:])
    window = (reference[-cycles - 1], reference[-1])
    pll = measure.average_power(t, data["i(vdd)"], corner.vdd, *window)
    spine = measure.average_power(t, data["i(vspine)"], corner.vdd, *window)
    return measure.count_errors(counts, N_DIV, cycles), pll, spine


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def fit_oscillator(corner):
    """Open-loop runs around the lock point, refined by the secant rule, and the oscillator's load on vctl."""
    vmid = 0.85 * corner.vdd / 1.8
    target = N_DIV * F_REF

    # Band nearest the target at vmid, as the band search would leave it
    band = PRESET_BAND[corner.process]
    for attempt in range(BAND_TRIES):
        frequency, feedback = free_run(corner, band, f"band_{band}", vmid)
        shift = int(round((target / frequency - 1) / BAND_STEP))
        if shift == 0 or not 0 <= band - shift <= 15 or attempt == BAND_TRIES - 1:
            break
        band -= shift

    runs = [(vmid, frequency, feedback)]
    step = VCTL_STEP if frequency < target else -VCTL_STEP
    for attempt in range(1, FIT_RUNS):
        if attempt == 1:
            vctl = vmid + step
        else:
            (v1, f1, _), (v2, f2, _) = sorted(runs, key=lambda run: abs(run[1] - target))[:2]
            if f1 == f2:
                raise BenchError("two open-loop runs gave the same frequency")
            vctl = v1 + (target - f1) * (v2 - v1) / (f2 - f1)
            if not 0.3 <= vctl <= 1.4:
                raise BenchError(f"preset band locks at vctl {vctl:.3f} V, outside the window")
            if min(abs(vctl - run[0]) for run in runs) < FIT_CLOSE:
                break
        frequency, feedback = free_run(corner, band, f"free_{attempt}", vctl)
        runs.append((vctl, frequency, feedback))

    (v1, f1, fb1), (v2, f2, fb2) = sorted(runs, key=lambda run: abs(run[1] - target))[:2]
    gain = (f2 - f1) / (v2 - v1)
    if gain <= 0:
        raise BenchError(f"oscillator gain {gain / 1e6:.1f} MHz/V is not positive")
    vlock = v1 + (target - f1) / gain
    if not 0.3 <= vlock <= 1.4:
        raise BenchError(f"preset band locks at vctl {vlock:.3f} V, outside the window")
    log = simulate(corner, "vctl_load", load_deck(corner, band, vlock))
    found = re.search(r"(?m)^cload\s*=\s*(\S+)", log)
    if not found or not float(found[1]) > 0:
        raise BenchError("no positive oscillator load on vctl")
    fit = {"f0": f1, "kvco": gain, "v0": v1, "vlock": vlock, "cload": float(found[1]), "runs": len(runs), "band": band}
    return fit, ((v1, fb1), (v2, fb2))


def settling_run(corner, fit):
    vstart = fit["vlock"] + VCTL_OFFSET
    first_ref = T_ENABLE + 2e-9
    start_rate = (fit["f0"] + fit["kvco"] * (vstart - fit["v0"])) / N_DIV
    phase0 = (-(first_ref + PHASE_ERROR) * start_rate) % 1.0
    stop = first_ref + (CYCLES + 0.5) * T_REF
    simulate(corner, "settling", settling_deck(corner, fit, vstart, reference_delay(first_ref), stop,
                                                first_ref - 2e-9, phase0))
    data = read_table(corner.dir / "settling.txt")
    reference = edges(data, "ref", corner.vdd, start=first_ref - 0.5e-9)
    feedback = edges(data, "fb", corner.vdd, start=first_ref - 4e-9)
    offsets = measure.edge_offsets(reference, feedback)
    if len(offsets) < CYCLES:
        raise BenchError(f"only {len(offsets)} reference edges in the settling run")
    final = {"vctl": float(data["v(vctl)"][-1]), "zero": float(data[f"v(xfilter.{FILTER_NODE})"][-1])}
    return offsets, final


def transistor_check(corner, fit, runs, start, baseline, cycles, name="check", minutes=30):
    band = fit["band"]
    """Transistors alone from the given filter state, with the feedback late by baseline plus the phase error."""
    predicted = predicted_edges(runs, start["vctl"])
    target = predicted[predicted > T_ENABLE + 2e-9][0]
    first_ref = target - baseline - PHASE_ERROR
    delay = reference_delay(first_ref)
    # The detector pairs each feedback edge with the reference edge before it
    # only if a reference edge comes first after power-up.
    if not delay < predicted[0]:
        raise BenchError(f"first feedback edge at {predicted[0] * 1e9:.2f} ns comes before the reference")
    stop = first_ref + (cycles + 0.5) * T_REF
    simulate(corner, name, transistor_deck(corner, band, name, start["vctl"], start["zero"], delay, stop, first_ref - 2e-9),
             minutes)
    data = read_table(corner.dir / f"{name}.txt")
    reference = edges(data, "xpll.ref", corner.vdd, start=first_ref - 0.5e-9)
    feedback = edges(data, "xpll.fb", corner.vdd, start=first_ref - 4e-9)
    offsets = measure.edge_offsets(reference, feedback)
    if len(offsets) < cycles:
        raise BenchError(f"only {len(offsets)} reference edges in the transistor run")
    signs, charges = sign_check(data, reference, offsets, baseline, min(cycles, 10))
    np.savetxt(corner.dir / f"{name}_charges.csv", charges, header="pump_charge_per_cycle_c", comments="")
    count_errors, pll, spine = counts_and_power(corner, data, feedback, reference, min(cycles, LAST))
    return offsets, signs, count_errors, pll, spine, ANALYSIS_SECONDS[name], data["time"][-1]


def save_offsets(corner, name, offsets):
    np.savetxt(corner.dir / f"{name}_offsets.csv", np.c_[np.arange(len(offsets)), offsets], delimiter=",",
               header="cycle,feedback_minus_reference_s", comments="")


def main(whole=False):
    corner = Corner.from_env()
    began = time.process_time()
    fit, runs = fit_oscillator(corner)

    if whole:
        start = {"vctl": fit["vlock"] + VCTL_OFFSET, "zero": fit["vlock"] + VCTL_OFFSET}
        offsets, signs, count_errors, pll, spine, cpu, span = transistor_check(corner, fit, runs, start, 0.0, CYCLES, "whole", 180)
        save_offsets(corner, "whole", offsets)
        print("All figures below come from one run of the whole transistor deck.")
        figure("wander_ps", measure.wander(offsets, LAST) * 1e12)
        figure("whole_cpu_min", cpu / 60)
        figure("whole_sim_ns", span * 1e9)
    else:
        settled, final = settling_run(corner, fit)
        save_offsets(corner, "settling", settled)
        baseline = float(np.mean(settled[-LAST:]))
        offsets, signs, count_errors, pll, spine, cpu, span = transistor_check(corner, fit, runs, final, baseline, CHECK)
        save_offsets(corner, "check", offsets)
        print("wander_ps comes from the settling run (transistor detector, pump, filter and bias;")
        print("oscillator and dividers behavioural, fitted at this corner). count_errors, sign_errors,")
        print("pll_mw and spine_mw come from ten reference cycles on transistors alone, started in lock.")
        figure("wander_ps", measure.wander(settled, LAST) * 1e12)
        figure("settled_offset_ps", baseline * 1e12)
        figure("settling_cycles", len(settled))
        figure("check_cpu_min", cpu / 60)

    figure("count_errors", count_errors)
    figure("sign_errors", signs)
    figure("pll_mw", pll * 1e3)
    figure("spine_mw", spine * 1e3)
    figure("kvco_mhz_v", fit["kvco"] / 1e6)
    figure("f_vmid_ghz", fit["f0"] / 1e9)
    figure("vctl_lock_v", fit["vlock"])
    figure("vctl_load_ff", fit["cload"] * 1e15)
    figure("fit_runs", fit["runs"])
    figure("band", fit["band"])
    figure("cpu_min", (time.process_time() - began + sum(ANALYSIS_SECONDS.values())) / 60)


if __name__ == "__main__":
    try:
        main("--whole" in sys.argv[1:])
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
