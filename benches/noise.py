#!/usr/bin/env python3
# ==============================================================================
# noise.py             impulse sensitivity, device noise and jitter budget
# ==============================================================================
# ngspice's devices are silent in a transient and it has no periodic noise
# analysis, so every figure here is an estimate from simulated sensitivities
# and device noise.

import contextlib
import importlib.util
import io
import json
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402
from spicelib import (OPERATING_POINT, ROOT, BenchError, Corner, check_operating_point,  # noqa: E402
                      figure, read_table, run_deck)

_spec = importlib.util.spec_from_file_location("jitter_model", ROOT / "model" / "jitter.py")
jitter = importlib.util.module_from_spec(_spec)
sys.modules["jitter_model"] = jitter
_spec.loader.exec_module(jitter)
loop = blocks.loop

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_OUT          = blocks.N_DIV * blocks.F_REF
STEPS          = 200           # time steps a cycle
KICKS          = 32
KICK_SPACING   = 8             # whole cycles from one kick to the next, plus 1/KICKS
KICK_CHARGE    = 10e-15
KICK_EDGE      = 2e-12         # rise and fall of each triangular kick
KICK_START     = 4e-9
SAVE_FROM      = 3e-9
READ_CYCLES    = 2             # cycles before the next kick over which the phase is read
READ_MARGIN    = 0.5           # cycles kept clear of the next kick
BIAS_POINTS    = 12
SWEEP          = (10, 1e3, 1e11)   # points a decade, start, stop
PLATEAU        = 200e6         # white level of the device noise below the oscillation frequency
PUMP_WHITE     = 500e6
CORES          = 4

# Reference: a 125 MHz crystal oscillator of the low-noise class used for
# serial links, taken as -140 dBc/Hz at 10 kHz falling as 1/f to a
# -155 dBc/Hz floor.
REFERENCE_10K   = -140.0
REFERENCE_FLOOR = -155.0

# Divider, detector and reference buffer edges: not simulated for noise yet,
# and taken as a -160 dBc/Hz floor at the detector, about 0.14 ps rms on each
# 125 MHz edge.
DIVIDER_FLOOR   = -160.0


# ------------------------------------------------------------------------------
# Phase from zero crossings
# ------------------------------------------------------------------------------

def phase_shift(kicked, reference, frequency, start, stop):
    """Mean phase in rad by which the kicked waveform leads the reference in the window.

    Each argument is a (t, v) pair. Every reference crossing in the window is
    paired with the nearest kicked crossing of the same direction, which must
    lie within a quarter period.
    """
    lags = []
    pad = 0.5 / frequency
    for edge in ("rise", "fall"):
        theirs = crossings(*reference, 0.0, edge, start, stop)
        ours = crossings(*kicked, 0.0, edge, start - pad, stop + pad)
        if len(ours) == 0:
            raise MeasureError(f"no kicked crossing near {start:.4g} s")
        index = np.searchsorted(ours, theirs)
        after, before = ours[np.minimum(index, len(ours) - 1)], ours[np.maximum(index - 1, 0)]
        nearest = np.where(np.abs(after - theirs) < np.abs(before - theirs), after, before)
        lags.extend(nearest - theirs)
    if not lags:
        raise MeasureError(f"no crossing between {start:.4g} and {stop:.4g} s")
    lags = np.array(lags)
    if np.any(np.abs(lags) > 0.25 / frequency):
        raise MeasureError("a kicked crossing lies more than a quarter period from the reference")
    return float(-2 * np.pi * frequency * np.mean(lags))


def kick_times(frequency_guess, count=KICKS, spacing=KICK_SPACING, start=KICK_START):
    """Kick centres, each 1/count of a cycle later in phase than the one before."""
    period = 1 / frequency_guess
    return start + np.arange(count) * (spacing + 1 / count) * period


def kick_phases(t, reference, times):
    """Phase in cycles of each kick after the last rising crossing of the reference before it."""
    rising = crossings(t, reference, 0.0, "rise")
    if len(rising) < 3:
        raise MeasureError("too few rising crossings in the reference run")
    period = float(np.mean(np.diff(rising)))
    phases = []
    for moment in times:
        before = rising[rising <= moment]
        if len(before) == 0:
            raise MeasureError("a kick comes before the first rising crossing")
        phases.append(((moment - before[-1]) / period) % 1.0)
    return np.array(phases), 1 / period


def largest_gap(phases):
    """Largest step in cycles between neighbouring phases around the cycle."""
    ordered = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if len(ordered) < 2:
        raise MeasureError("two phases or more are needed")
    return float(np.max(np.diff(np.concatenate([ordered, ordered[:1] + 1]))))


def isf(kicked, reference, times, spacing, charge, frequency):
    """Phase shift per charge (rad/C) of each kick, and the largest unsettled share.

    kicked and reference are lists of (t, v) pairs, one a core; the phase of
    the ring is the mean over the cores. Each kick's shift is read over
    READ_CYCLES before the next kick, less the shift read before it. The
    unsettled share compares the last cycle of each read with the one
    before it, against the largest step.
    """
    if len(kicked) != len(reference) or not kicked:
        raise MeasureError("one kicked and one reference waveform a core")
    if not charge > 0:
        raise MeasureError("kick charge must be positive")
    period = 1 / frequency

    def ring(start, stop):
        return float(np.mean([phase_shift(a, b, frequency, start, stop) for a, b in zip(kicked, reference)]))

    ends = [times[0] - READ_MARGIN * period] + [moment + spacing - READ_MARGIN * period for moment in times]
    shifts = np.array([ring(end - READ_CYCLES * period, end) for end in ends])
    late = np.array([ring(end - period, end) for end in ends[1:]])
    early = np.array([ring(end - 2 * period, end - period) for end in ends[1:]])
    steps = np.diff(shifts)
    largest = float(np.max(np.abs(steps)))
    if largest == 0:
        raise MeasureError("the kicks moved no phase")
    return steps / charge, float(np.max(np.abs(late - early)) / largest)


def crossing_slope(t, v, start):
    """Mean slope in V/s of v at its rising zero crossings after start."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    edges = crossings(t, v, 0.0, "rise", start)
    if len(edges) < 2:
        raise MeasureError("fewer than two rising crossings for a slope")
    slope = np.gradient(v, t)
    return float(np.mean(np.interp(edges, t, slope)))


def bias_points(t, nodes, frequency, count, at):
    """Voltages of every node at count phases of the cycle that starts at the rising crossing at."""
    t = np.asarray(t, dtype=float)
    moments = at + np.arange(count) / count / frequency
    if moments[-1] > t[-1] or at < t[0]:
        raise MeasureError("the bias cycle lies outside the run")
    return np.arange(count) / count, np.array([[np.interp(moment, t, v) for v in nodes] for moment in moments])


def noise_table(path):
    """Frequency and density (unit^2/Hz) from a wrdata file of onoise_spectrum in unit/sqrt(Hz)."""
    data = read_table(path)
    names = list(data)
    if "onoise_spectrum" not in data or len(names) < 2:
        raise BenchError(f"{Path(path).name}: no onoise_spectrum")
    f, density = data[names[0]], data["onoise_spectrum"] ** 2
    if len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise BenchError(f"{Path(path).name}: frequencies do not rise")
    return f, density


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def operating(corner, design, band, tail, vctl, title):
    lines = blocks.title(corner, title)
    lines += blocks.supplies(design, corner.vdd) + [f"vvctl     vctl      0 {vctl:.6g}"]
    return lines + blocks.controls(design, band, tail, corner.vdd) + [""]


def kick_source(tank, times, charge):
    """One current source from xn0 into xp0 with a triangle of the given charge at each time."""
    peak = charge / KICK_EDGE
    points = ["0 0"]
    for moment in times:
        points += [f"{moment - KICK_EDGE:.6e} 0", f"{moment:.6e} {peak:.6g}", f"{moment + KICK_EDGE:.6e} 0"]
    return [f"ikisf {tank[4]} {tank[0]} pwl(" + " ".join(points) + ")"]


def line_end(design):
    """The pll's two line-end pins of phase 0."""
    pins = ("php0", "phn0")
    if not set(pins) <= set(design.pll.ports):
        raise BenchError("the pll has no php0 and phn0")
    return pins


def isf_deck(corner, design, band, tail, vctl, times, charge, name):
    tank = design.tank()
    step = 1 / F_OUT / STEPS
    stop = times[-1] + KICK_SPACING / F_OUT + 2 / F_OUT
    lines = operating(corner, design, band, tail, vctl, f"impulse sensitivity, {name}")
    lines += blocks.oscillator_part(design) + blocks.kicks(tank) + kick_source(tank, times, charge) + [""]
    lines += [".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.6g} {stop:.6g} {SAVE_FROM:g} {step:.6g}",
              f"wrdata {name}.txt " + " ".join(f"v({net})" for net in [*tank, *line_end(design)]),
              "rusage everything", ".endc", ".end", ""]
    return "\n".join(lines)


def probe(name, plus, minus):
    """A voltage equal to half the difference of the currents in two sources; controlled sources are silent."""
    return [f"h{name}a {name}_half 0 {plus} 0.5", f"h{name}b {name} {name}_half {minus} -0.5"]


def noise_lines(output, source, name):
    """.noise needs an AC magnitude on its input source, which only scales the input-referred figure."""
    points, start, stop = SWEEP
    return [f"noise v({output}) {source} dec {points} {start:g} {stop:g}", "setplot noise1",
            f"wrdata {name}.txt onoise_spectrum", "destroy all"]


def oscillator_noise_deck(corner, design, band, tail, vctl, points):
    """Every tank node held at each bias point, coils out; the coil of core 0 alone beside it."""
    tank = design.tank()
    lines = operating(corner, design, band, tail, vctl, "device noise at the tank over the cycle")
    lines += blocks.oscillator_part(design, coils=False)
    lines += [f"vhold{k} {net} 0 dc {points[0][k]:.6g} ac {int(k == 0)}" for k, net in enumerate(tank)]
    lines += probe("ncore", "vhold0", "vhold4")
    lines += [""] + blocks.coil_part(design) + probe("ncoil", "vcoilp", "vcoiln") + [""]
    lines += [".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames"]
    lines += noise_lines("ncoil", "vcoilp", "coil_noise")
    for index, voltages in enumerate(points):
        lines += [f"alter vhold{k} dc = {value:.6g}" for k, value in enumerate(voltages)]
        lines += noise_lines("ncore", "vhold0", f"core_noise_{index}")
        if index == 0:
            lines += noise_lines("{},{}".format(*line_end(design)), "vhold0", "spine_noise")
    return "\n".join(lines + [".endc", ".end", ""])


def loop_noise_deck(corner, design, kit, band, tail, vctl):
    """Both pumps on into a source at the lock point; the filter on vctl, loaded by the oscillator."""
    lines = blocks.title(corner, "pump and filter noise")
    lines.insert(2, f'.include "{kit}"')
    lines += blocks.supplies(design, corner.vdd) + blocks.controls(design, band, tail, corner.vdd)
    lines += blocks.pump_part(design) + ["hpump npump 0 vpwin 1", ""]

    # The filter as the pll connects it, preset off, with the oscillator and
    # its tank loads on vctl. vctl is held at the lock point through 1 MH,
    # which is open at every offset of the band.
    item = design.one("lpf")
    pins = design.pins(item)
    if pins.get("vctl") != "vctl" or "preset" not in pins:
        raise BenchError("the loop filter has no vctl or preset pin")
    lines += blocks.oscillator_part(design) + [item.line(blocks.ground_map(design)),
                                                f"vflt_preset {pins['preset']} 0 0",
                                                f"vflt_hold flt_hold 0 dc {vctl:.6g} ac 1",
                                                "lflt_hold flt_hold vctl 1e6", ""]
    lines += [".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames",
              f"alter vpwin dc = {vctl:.6g}", "alter @vpwin[acmag] = 1"]
    lines += noise_lines("npump", "vpwin", "pump_noise")
    lines += noise_lines("vctl", "vflt_hold", "filter_noise")
    return "\n".join(lines + [".endc", ".end", ""])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(corner, name, deck, minutes=30):
    log = run_deck(corner, name, deck, minutes)
    check_operating_point(name, log)
    return log


def fit_loop(corner, folder):
    """The blocks bench, run here at the same corner; its figures go to a file, its parameters are read."""
    captured = io.StringIO()
    with contextlib.redirect_stdout(captured):
        blocks.main()
    (folder / "blocks_figures.txt").write_text(captured.getvalue())
    params = loop.read_params(folder / "kotep_params.txt")
    found = re.search(r"(?m)^tail_code = (\S+)", captured.getvalue())
    if not found:
        raise BenchError("the blocks bench printed no tail code")
    for key in ("band_lock", "vctl_lock", "kvco"):
        if key not in params:
            raise BenchError(f"the blocks fit has no {key}")
    return params, int(float(found[1]))


def reference_table():
    f = np.logspace(3, 10, 71)
    level = 10 ** (REFERENCE_FLOOR / 10) + (10 ** (REFERENCE_10K / 10) - 10 ** (REFERENCE_FLOOR / 10)) * 1e4 / f
    return {"f": f.tolist(), "dbc": (10 * np.log10(level)).tolist(),
            "reason": "125 MHz low-noise crystal reference, -140 dBc/Hz at 10 kHz and a -155 dBc/Hz floor, assumed"}


def main():
    corner = Corner.from_env()
    began = time.process_time()
    folder = Path(corner.dir)
    folder.mkdir(parents=True, exist_ok=True)

    # loop fitted at this corner
    params, tail = fit_loop(corner, folder)
    design = blocks.read_design(corner)
    kit = blocks.kit_cells(corner, design, folder)
    band, vlock = int(params["band_lock"]), params["vctl_lock"]

    # impulse sensitivity: kicked run and the same deck with empty kicks
    times = kick_times(F_OUT)
    spacing = (KICK_SPACING + 1 / KICKS) / F_OUT
    blocks.parallel([(simulate, (corner, name, isf_deck(corner, design, band, tail, vlock, times, charge, name), 60))
                     for name, charge in (("isf_kicked", KICK_CHARGE), ("isf_reference", 0.0))])
    kicked, reference = read_table(folder / "isf_kicked.txt"), read_table(folder / "isf_reference.txt")
    tank = [f"v({net})" for net in design.tank()]
    if len(kicked["time"]) < 2 or len(reference["time"]) < 2:
        raise BenchError("an ISF run wrote no waveform")

    def cores(data):
        return [(data["time"], data[tank[k]] - data[tank[k + 4]]) for k in range(CORES)]

    phases, frequency = kick_phases(reference["time"], cores(reference)[0][1], times)
    per_charge, unsettled = isf(cores(kicked), cores(reference), times, spacing, KICK_CHARGE, frequency)
    # The kicks step by 1/KICKS of a cycle at F_OUT, so the oscillator's own
    # frequency spreads them unevenly; the ISF is interpolated between them.
    gap = largest_gap(phases)
    if gap > 3 / KICKS:
        raise BenchError(f"the kicks leave {gap * 360:.1f} degrees of the cycle without a sample")
    late = reference["time"] >= times[-1]
    amplitude = float(np.ptp(reference[tank[0]][late])) / 2
    c_side = 1 / ((2 * np.pi * frequency) ** 2 * params["l_coil"])
    q_max = c_side * amplitude

    # device noise at bias points over one cycle, and the coil alone
    rising = crossings(reference["time"], cores(reference)[0][1], 0.0, "rise", times[-1])
    if len(rising) < 2:
        raise BenchError("no whole cycle after the last kick")
    noise_phase, points = bias_points(reference["time"], [reference[name] for name in tank], frequency,
                                      BIAS_POINTS, rising[0])
    blocks.parallel([(simulate, (corner, "osc_noise", oscillator_noise_deck(corner, design, band, tail, vlock, points))),
                     (simulate, (corner, "loop_noise", loop_noise_deck(corner, design, kit, band, tail, vlock)))])
    f, coil = noise_table(folder / "coil_noise.txt")
    density = []
    for index in range(BIAS_POINTS):
        f_core, row = noise_table(folder / f"core_noise_{index}.txt")
        if len(f_core) != len(f) or np.any(np.abs(f_core / f - 1) > 1e-6):
            raise BenchError(f"core_noise_{index}: frequencies differ from the coil run")
        density.append(row)
    f_spine, spine = noise_table(folder / "spine_noise.txt")
    plus, minus = (f"v({pin})" for pin in line_end(design))
    line_slope = crossing_slope(reference["time"], reference[plus] - reference[minus], times[-1]) / (2 * np.pi * frequency)
    f_pump, pump = noise_table(folder / "pump_noise.txt")
    f_filter, voltage = noise_table(folder / "filter_noise.txt")

    # budget
    inputs = {
        "corner": corner.name, "f_out": frequency, "n_div": blocks.N_DIV, "f_ref": blocks.F_REF,
        "loop": {"icp": (params["i_up"] + params["i_dn"]) / 2, "r": params["r_filter"], "c1": params["c1"],
                 "c2": params["c2"] + params["c_vctl"], "kvco": params["kvco"], "n": blocks.N_DIV,
                 "delay": 0.5 / blocks.F_REF},
        "oscillator": {"cores": CORES, "q_max": q_max, "f_osc": frequency, "f_plateau": PLATEAU,
                       "isf_phase": phases.tolist(), "isf": per_charge.tolist(),
                       "noise_phase": noise_phase.tolist(), "f": f.tolist(),
                       "density": [row.tolist() for row in density],
                       "coil_white": float(jitter.log_table(f, coil, [frequency], "coil")[0])},
        "pump": {"f": f_pump.tolist(), "density": pump.tolist(), "f_white": PUMP_WHITE,
                 "duty": params["t_reset"] * blocks.F_REF},
        "filter": {"f": f_filter.tolist(), "density": voltage.tolist()},
        "divider": {"f": [1e3, 1e10], "dbc": [DIVIDER_FLOOR, DIVIDER_FLOOR],
                    "reason": "edges of the divider, detector and reference buffer, assumed floor"},
        "reference": reference_table(),
        "spine": {"f": f_spine.tolist(), "density": spine.tolist(), "slope": line_slope, "f_osc": frequency,
                  "f_plateau": PLATEAU},
    }
    (folder / "noise_inputs.json").write_text(json.dumps(inputs, indent=1))
    result = jitter.budget(inputs)
    jitter.write_curves(folder / "phase_noise.csv", result)
    with open(folder / "isf.csv", "w") as handle:
        handle.write("phase_cycles,rad_per_fc,gamma\n")
        for phase, value in sorted(zip(phases, per_charge)):
            handle.write(f"{phase:.5f},{value * 1e-15:.6g},{value * q_max:.6g}\n")

    jitter.print_figures(result)
    figure("f_osc_ghz", frequency / 1e9)
    figure("q_max_fc", q_max * 1e15)
    figure("swing_mv", amplitude * 1e3)
    figure("isf_unsettled_pct", unsettled * 100)
    figure("line_slope_mv_per_deg", line_slope * 1e3 * np.pi / 180)
    figure("isf_gap_deg", gap * 360)
    figure("isf_peak_rad_per_fc", float(np.max(np.abs(per_charge))) * 1e-15)
    figure("band", band)
    figure("tail_code", tail)
    figure("vctl_lock_v", vlock)
    spent = time.process_time() - began + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figure("cpu_min", spent / 60)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, loop.LoopError, jitter.JitterError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
