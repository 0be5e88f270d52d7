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
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402
from spicelib import (OPERATING_POINT, ROOT, BenchError, Corner, check_operating_point,  # noqa: E402
                      figure, read_table, run_deck, time_figures)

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
COMMON_KICKS   = 12
COMMON_CHARGE  = 30e-15        # into each of xp0 and xn0, about a tenth of q_max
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

# Divider, detector and reference buffer edges
EDGE_FROM       = 12e-9         # the edges run has settled by here
EDGE_SWING      = 0.2           # smallest peak-to-peak of a switching node, volts
EDGE_WHITE      = 1e9           # white current density of a held node is read here
EDGE_CAP_AT     = (1e9, 1e10)   # node capacitance from the admittance at these two
EDGE_SWEEP      = (5, 1e3, 2e10)
EDGE_TABLE      = 10            # points a decade of the edges' phase noise at the detector
EDGE_RATIO_AT   = 100e3         # flicker against white is reported here
FOLD_POINTS     = 400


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


def core_phases(kicked, reference, frequency, start, stop):
    """Phase (rad) by which each core leads its reference, at every crossing of core 0 in the window.

    Each core's lag is read at its own crossings of both directions and
    interpolated onto the crossings of core 0.
    """
    tracks = []
    for a, b in zip(kicked, reference):
        pairs = []
        for edge in ("rise", "fall"):
            theirs = crossings(*b, 0.0, edge, start, stop)
            ours = crossings(*a, 0.0, edge, start - 0.5 / frequency, stop + 0.5 / frequency)
            if len(theirs) == 0 or len(ours) == 0:
                raise MeasureError("a core has no crossing in the window")
            index = np.clip(np.searchsorted(ours, theirs), 1, len(ours) - 1)
            nearest = np.where(np.abs(ours[index] - theirs) < np.abs(ours[index - 1] - theirs),
                               ours[index], ours[index - 1])
            pairs += list(zip(theirs, nearest - theirs))
        pairs.sort()
        tracks.append(np.array(pairs))
    moments = tracks[0][:, 0]
    if len(moments) < 4:
        raise MeasureError("too few crossings of core 0 for a deviation")
    phases = np.array([-2 * np.pi * frequency * np.interp(moments, track[:, 0], track[:, 1]) for track in tracks])
    return moments, phases


def deviation_rate(t, deviation, kicks, period, rates=None):
    """Decay rate (1/s) of a deviation made of one exponential after each kick, and the unfitted share.

    The deviation is taken as the sum over kicks of a_j exp(-rate (t - t_j));
    for each trial rate the a_j follow by least squares, and the rate with
    the least residual is kept. Samples within a period after a kick are left
    out, because the kick itself is still under way there.
    """
    t, deviation, kicks = (np.asarray(x, dtype=float) for x in (t, deviation, kicks))
    if rates is None:
        rates = 2 * np.pi * np.logspace(5, 9.5, 451)
    since = t[:, None] - kicks[None, :]
    keep = (t > kicks[0] + period) & np.all((since < 0) | (since > period), axis=1)
    if keep.sum() <= len(kicks) + 1:
        raise MeasureError("too few samples for the deviation fit")
    since, target = since[keep], deviation[keep]
    scale = float(np.sqrt(np.mean(target ** 2)))
    if not scale > 0:
        raise MeasureError("the kicks moved no core against the ring")
    best = None
    for rate in rates:
        basis = np.where(since > 0, np.exp(-rate * np.maximum(since, 0)), 0.0)
        amplitude, *_ = np.linalg.lstsq(basis, target, rcond=None)
        residual = float(np.sqrt(np.mean((basis @ amplitude - target) ** 2)))
        if best is None or residual < best[1]:
            best = (float(rate), residual)
    if best[0] in (rates[0], rates[-1]):
        raise MeasureError("the deviation's decay rate lies at the end of the trial range")
    return best[0], best[1] / scale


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
# Edge jitter of the divider, detector and reference buffer
# ------------------------------------------------------------------------------

def edge_windows(t, stages, start):
    """Window (t_in, t_out) of each stage for one edge that passes the whole path.

    stages run from the first to the last, each (input, input level, output,
    output level). The path's edge is the first rising output crossing of the
    last stage after start, and each stage's input edge is the last rising
    input crossing before its output edge.
    """
    if not stages:
        raise MeasureError("no stage in the path")
    ends = crossings(t, stages[-1][2], stages[-1][3], "rise", start)
    if len(ends) == 0:
        raise MeasureError("the path's last stage has no rising edge after the start")
    moment = ends[0]
    windows = []
    for source, level, _, _ in stages[::-1]:
        edges = crossings(t, source, level, "rise")
        edges = edges[edges < moment]
        if len(edges) == 0:
            raise MeasureError("a stage has no input edge before its output edge")
        windows.append((float(edges[-1]), float(moment)))
        moment = edges[-1]
    return windows[::-1]


def switching_nodes(t, waves, window, swing_min=EDGE_SWING):
    """Nodes that cross their own mid level inside the window, each once, at its last crossing.

    waves maps names to voltages over t. Returns (name, time, level, slew, swing)
    with the slew in V/s, positive for a rising edge.
    """
    t = np.asarray(t, dtype=float)
    begin, end = window
    tolerance = 0.1 * (end - begin)
    found = []
    for name, v in waves.items():
        v = np.asarray(v, dtype=float)
        swing = float(np.ptp(v))
        if swing < swing_min:
            continue
        level = (float(np.max(v)) + float(np.min(v))) / 2
        edges = [(moment, edge) for edge in ("rise", "fall") for moment in crossings(t, v, level, edge)
                 if begin < moment <= end + tolerance]
        if not edges:
            continue
        moment, _ = max(edges)
        slew = float(np.interp(moment, t, np.gradient(v, t)))
        found.append((name, float(moment), level, slew, swing))
    return found


def node_capacitance(f, admittance, at=EDGE_CAP_AT):
    """Capacitance from |Y| = |g + j w C| read at two frequencies."""
    low, high = log_points(f, admittance, at)
    square = high ** 2 - low ** 2
    if not square > 0:
        raise MeasureError("the node admittance does not rise with frequency")
    return float(np.sqrt(square) / (2 * np.pi * np.sqrt(at[1] ** 2 - at[0] ** 2)))


def log_points(f, values, at):
    f, values = np.asarray(f, dtype=float), np.asarray(values, dtype=float)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or min(at) < f[0] or max(at) > f[-1]:
        raise MeasureError("the sweep does not cover the frequencies read")
    return np.exp(np.interp(np.log(at), np.log(f), np.log(np.maximum(values, 1e-300))))


def edge_window(slew, swing):
    """Time in s over which the node crosses the half swing before its mid level."""
    slew = abs(slew)
    if not (np.isfinite(slew) and slew > 0 and np.isfinite(swing) and swing > 0):
        raise MeasureError("an edge window needs a positive slew and swing")
    return swing / (2 * slew)


def edge_jitter(current_density, capacitance, slew, swing):
    """rms time error of one edge from the white noise current charged onto its node.

    The noise is integrated over the half swing before the crossing, so the
    charge error has a variance of S_i T / 2 with T = swing / (2 slew), and it
    moves the crossing by q / (C slew).
    """
    slew = abs(slew)
    for value in (current_density, capacitance, slew, swing):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError("edge jitter needs a positive density, capacitance, slew and swing")
    window = edge_window(slew, swing)
    return float(np.sqrt(current_density * window / 2) / (capacitance * slew))


def edge_timing_density(f, density, capacitance, slew, swing, f_ref, offsets, white_at=EDGE_WHITE):
    """Timing noise density (s^2/Hz) of one edge sampled once a reference cycle, at offsets below f_ref/2.

    The current density S_i(f) is split into its white level at white_at and
    the excess below it. The charge over the window T = swing / (2 slew)
    passes |H|^2 = T^2 sinc^2(f T). Sampling spreads the white variance
    S_w T / 2 evenly from 0 to f_ref/2, and the excess above f_ref/2 with it.
    The excess at the offset itself is a slow current over the window and
    gives T^2 S_x(f). All parts are divided by (C slew)^2.
    """
    f, density, offsets = (np.asarray(x, dtype=float) for x in (f, density, offsets))
    slew = abs(slew)
    for value in (capacitance, slew, swing, f_ref):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError("edge timing noise needs a positive capacitance, slew, swing and f_ref")
    if f.shape != density.shape or len(f) < 2 or np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("edge current density must be positive and match its frequencies")
    if offsets.size == 0 or offsets.max() > f_ref / 2 or white_at > f[-1] or f_ref / 2 > white_at:
        raise MeasureError("edge timing noise is read below f_ref/2 with the white level above it")
    window = edge_window(slew, swing)
    white = float(log_points(f, density, [white_at])[0])
    in_band = np.clip(log_points(f, density, offsets) - white, 0, None) * window ** 2 * np.sinc(offsets * window) ** 2
    grid = np.logspace(np.log10(f_ref / 2), np.log10(white_at), FOLD_POINTS)
    above = np.clip(log_points(f, density, grid) - white, 0, None) * window ** 2 * np.sinc(grid * window) ** 2
    flat = (white * window / 2 + float(np.trapezoid(above, grid))) * 2 / f_ref
    return (flat + in_band) / (capacitance * slew) ** 2


def flicker_corner(f, density, white_at=EDGE_WHITE):
    """Highest frequency at which the density is twice its white level, or None where it never is."""
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    white = float(log_points(f, density, [white_at])[0])
    above = np.nonzero((density >= 2 * white) & (f <= white_at))[0]
    if len(above) == 0:
        return None
    index = above[-1]
    # log of the excess over white, which crosses zero at the corner
    low, high = np.log(density[index] / white - 1), np.log(max(density[index + 1] / white - 1, 1e-12))
    weight = low / (low - high) if low != high else 0.0
    return float(np.exp(np.log(f[index]) + weight * (np.log(f[index + 1]) - np.log(f[index]))))


def detector_phase_noise(timing_density, f_ref):
    """Single-sideband phase noise (power ratio per Hz) at the detector of a timing noise density."""
    timing_density = np.asarray(timing_density, dtype=float)
    if not f_ref > 0 or np.any(~np.isfinite(timing_density)) or np.any(timing_density <= 0):
        raise MeasureError("detector phase noise needs a positive timing density and reference frequency")
    return (2 * np.pi * f_ref) ** 2 * timing_density / 2


def detector_floor(sigma, f_ref):
    """Phase noise floor (dBc/Hz) of white edge jitter sigma (s) sampled once a reference cycle."""
    if not (np.isfinite(sigma) and sigma > 0 and f_ref > 0):
        raise MeasureError("detector floor needs a positive jitter and reference frequency")
    return float(10 * np.log10((2 * np.pi * f_ref * sigma) ** 2 / f_ref))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def operating(corner, design, band, tail, vctl, title):
    lines = blocks.title(corner, title)
    lines += blocks.supplies(design, corner.vdd) + [f"vvctl     vctl      0 {vctl:.6g}"]
    return lines + blocks.controls(design, band, tail, corner.vdd) + [""]


def triangles(times, charge):
    """pwl of a triangle of the given charge at each time."""
    peak = charge / KICK_EDGE
    points = ["0 0"]
    for moment in times:
        points += [f"{moment - KICK_EDGE:.6e} 0", f"{moment:.6e} {peak:.6g}", f"{moment + KICK_EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def kick_source(tank, times, charge):
    """One current source from xn0 into xp0 with a triangle of the given charge at each time."""
    return [f"ikisf {tank[4]} {tank[0]} {triangles(times, charge)}"]


def common_source(tank, times, charge):
    """Two current sources from ground, into xp0 and into xn0, each with the given charge at each time."""
    return [f"ikcmp 0 {tank[0]} {triangles(times, charge)}", f"ikcmn 0 {tank[4]} {triangles(times, charge)}"]


def line_end(design):
    """The pll's two line-end pins of phase 0."""
    pins = ("php0", "phn0")
    if not set(pins) <= set(design.pll.ports):
        raise BenchError("the pll has no php0 and phn0")
    return pins


def isf_deck(corner, design, band, tail, vctl, differential, common, last, name):
    """Oscillator with differential and common-mode kicks, each (times, charge), run past the kick at last.

    Every deck carries both sources, charged or not, so that all runs share
    the same breakpoints.
    """
    tank = design.tank()
    step = 1 / F_OUT / STEPS
    stop = last + KICK_SPACING / F_OUT + 2 / F_OUT
    lines = operating(corner, design, band, tail, vctl, f"impulse sensitivity, {name}")
    lines += blocks.oscillator_part(design) + blocks.kicks(tank)
    lines += kick_source(tank, *differential) + common_source(tank, *common) + [""]
    lines += [".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.6g} {stop:.6g} {SAVE_FROM:g} {step:.6g}",
              f"wrdata {name}.txt " + " ".join(f"v({net})" for net in [*tank, *line_end(design)]),
              "rusage everything", ".endc", ".end", ""]
    return "\n".join(lines)


def probe(name, plus, minus, sign=-1):
    """A voltage equal to half the difference (or with sign 1 the sum) of the currents in two sources.

    Controlled sources are silent, so the probe adds no noise.
    """
    return [f"h{name}a {name}_half 0 {plus} 0.5", f"h{name}b {name} {name}_half {minus} {0.5 * sign:g}"]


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
    lines += probe("ncore", "vhold0", "vhold4") + probe("ncommon", "vhold0", "vhold4", 1)
    lines += [""] + blocks.coil_part(design) + probe("ncoil", "vcoilp", "vcoiln")
    lines += probe("ncoilcm", "vcoilp", "vcoiln", 1) + [""]
    lines += [".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames"]
    lines += noise_lines("ncoil", "vcoilp", "coil_noise") + noise_lines("ncoilcm", "vcoilp", "coil_common_noise")
    for index, voltages in enumerate(points):
        lines += [f"alter vhold{k} dc = {value:.6g}" for k, value in enumerate(voltages)]
        lines += noise_lines("ncore", "vhold0", f"core_noise_{index}")
        lines += noise_lines("ncommon", "vhold0", f"common_noise_{index}")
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


def edge_transient_deck(corner, design, kit):
    """The blocks bench's edges deck, every node written from EDGE_FROM on."""
    text, chain, nets = blocks.edges_deck(corner, design, kit)
    lines = []
    for line in text.splitlines():
        if line.startswith("tran "):
            line = f"tran {blocks.STEP:g} {blocks.EDGES_STOP:g} {EDGE_FROM:g} {blocks.STEP:g}"
        elif line.startswith("wrdata edges.txt"):
            line = "wrdata edge_nodes.txt all"
        elif line.startswith("* divider, detector"):
            line = f"* divider, detector and reference edges, every node, {corner.name}"
        lines.append(line)
    if "wrdata edge_nodes.txt all" not in lines:
        raise BenchError("the edges deck has no wrdata line to replace")
    return "\n".join(lines), chain, nets


def edge_paths(design, chain, nets):
    """The feedback and reference paths as stages of (instance, input, output)."""
    pfd = design.one("pfd")
    pins = design.pins(pfd)
    buffers = [item for item in design.pll.instances
               if item.model.lower().startswith("sky130_fd_sc_hd__clkbuf") and pins["ref"] in item.nodes]
    if len(buffers) != 1 or buffers[0].nodes[0] != "ref_in":
        raise BenchError("no single reference buffer from ref_in to the detector")
    feedback = [(item, source, output) for item, source, output in chain] + [(pfd, pins["fb"], pins["dn"])]
    reference = [(buffers[0], "ref_in", pins["ref"]), (pfd, pins["ref"], pins["up"])]
    return {"feedback": feedback, "reference": reference}


def instance_nodes(item, names, design, inputs):
    """Every node of an instance but its inputs, by hierarchical name, and its other pins.

    The kit's cells name their inner nets with a trailing #. A deeper node
    without one lies inside a device (a resistor's body), and device nodes
    (m. prefix) and branch currents are no nets, so all of these are dropped.
    """
    prefix = item.name.lower() + "."
    nodes = {name for name in names if name.startswith(prefix)
             and (name.count(".") == 1 or name.endswith("#"))}
    nodes |= {net.lower() for net in item.nodes if net != design.pll.ports[-1] and not net.startswith("vdd")}
    nodes -= {net.lower() for net in inputs}
    return sorted(node for node in nodes if not node.startswith("m.") and not node.endswith("#branch"))


def read_wide(path):
    """A wrdata file of many columns, read by numpy because read_table is slow at this width."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    with open(path) as handle:
        names = handle.readline().lower().split()
    try:
        values = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: unparsed line ({error})") from None
    if values.shape[1] != len(names) or len(values) < 3:
        raise BenchError(f"{path.name}: {len(names)} names but rows of another width")
    return {name: values[:, index] for index, name in enumerate(names)}


def find_edges(data, design, paths, vdd):
    """Switching nodes of every stage of both paths, with the node voltages at each crossing."""
    t = data["time"]

    def wave(net):
        if isinstance(net, tuple):
            return data[net[0].lower()] - data[net[1].lower()], 0.0
        return data[net.lower()], vdd / 2

    edges = []
    for path, stages in paths.items():
        # one reference period in, so that every stage's input edge lies inside the run
        windows = edge_windows(t, [(*wave(source), *wave(output)) for _, source, output in stages],
                               t[0] + 1 / blocks.F_REF)
        for (item, source, _), window in zip(stages, windows):
            nodes = instance_nodes(item, data, design, source if isinstance(source, tuple) else (source,))
            missing = [node for node in nodes if node not in data]
            if missing:
                raise BenchError(f"the edges run wrote no {missing[0]}")
            # Pins are held, inner nodes only where they move; a tie net
            # held by a source would close a loop of sources with vdd.
            inputs = [net.lower() for net in item.nodes if net.lower() not in nodes and net.lower() in data
                      and not net.lower().startswith("vdd")]
            holds = [node for node in nodes + inputs if "." not in node or np.ptp(data[node]) > 1e-3]
            for name, moment, level, slew, swing in switching_nodes(t, {node: data[node] for node in nodes}, window):
                held = {node: float(np.interp(moment, t, data[node])) for node in holds}
                held[name] = level
                edges.append({"path": path, "stage": item.name, "node": name, "time": moment, "level": level,
                              "slew": slew, "swing": swing, "held": held})
    return edges


def edge_loads(design, paths):
    """Instances that load a net of the path other than the tank and the bias nets."""
    path = {item.name for stages in paths.values() for item, _, _ in stages}
    nets = {net for stages in paths.values() for item, _, _ in stages for net in item.nodes}
    nets -= {design.pll.ports[-1]} | {net for net in nets if net.startswith("vdd")}
    nets -= set(design.tank()) | set(design.one("bias").nodes)
    return [item for item in design.pll.instances if item.name not in path and set(item.nodes) & nets
            and item.model.lower() not in ("vco", "bias", "lpf")]


def edge_noise_deck(corner, design, kit, paths, edges, data):
    """Every node of the path's instances held; the current noise of each switching node in turn.

    The loads of the path's pins sit on their nets as in the edges run, their
    own pins held at the run's final values, so that each node keeps its load
    capacitance.
    """
    instances = {item.name: item for stages in paths.values() for item, _, _ in stages}
    loads = edge_loads(design, paths)
    nodes = sorted({node for edge in edges for node in edge["held"]})
    fixed = sorted({net.lower() for item in loads for net in item.nodes
                    if net.lower() in data and net.lower() not in nodes and not net.lower().startswith("vdd")})
    index = {node: k for k, node in enumerate(nodes)}
    lines = blocks.title(corner, "current noise of the divider, detector and buffer edges")
    lines.insert(2, f'.include "{kit}"')
    lines += blocks.supplies(design, corner.vdd)
    lines += [item.line(blocks.ground_map(design)) for item in [*instances.values(), *loads]]
    lines += [f"vq{index[node]} {node} 0 dc 0" for node in nodes]
    lines += [f"vfix{k} {net} 0 dc {float(data[net][-1]):.6g}" for k, net in enumerate(fixed)]
    lines += [f"hq{index[edge['node']]} pq{index[edge['node']]} 0 vq{index[edge['node']]} 1"
              for edge in {edge["node"]: edge for edge in edges}.values()]
    lines += ["", ".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames"]
    points, start, stop = EDGE_SWEEP
    for number, edge in enumerate(edges):
        k = index[edge["node"]]
        lines += [f"alter vq{index[node]} dc = {value:.6g}" for node, value in edge["held"].items()]
        lines += [f"alter @vq{k}[acmag] = 1", f"noise v(pq{k}) vq{k} dec {points} {start:g} {stop:g}",
                  "setplot noise1", f"wrdata edge_noise_{number}.txt onoise_spectrum inoise_spectrum",
                  "destroy all", f"alter @vq{k}[acmag] = 0"]
    return "\n".join(lines + ["rusage everything", ".endc", ".end", ""])


def edge_offsets(f_ref, points=EDGE_TABLE, start=None):
    """Offsets of the edges' phase noise table, from the sweep's start to f_ref/2."""
    start = EDGE_SWEEP[1] if start is None else start
    decades = np.log10(f_ref / 2 / start)
    return np.logspace(np.log10(start), np.log10(f_ref / 2), int(np.ceil(decades * points)) + 1)


def edge_budget(folder, edges, f_ref, band=jitter.BAND):
    """Time error of every counted edge, and the phase noise at the detector of both paths.

    Every edge is sampled once a reference cycle and the edges add in power.
    Returns the white rms, the white rms of each path, the offsets and the
    summed timing noise density there, and one row an edge.
    """
    squares = {"feedback": 0.0, "reference": 0.0}
    offsets = edge_offsets(f_ref)
    if offsets[0] > band[0]:
        raise BenchError(f"the edge sweep starts at {offsets[0]:g} Hz, above the band")
    inside = (offsets >= band[0]) & (offsets <= band[1])
    total = np.zeros_like(offsets)
    rows = []
    for number, edge in enumerate(edges):
        data = read_table(Path(folder) / f"edge_noise_{number}.txt")
        if "onoise_spectrum" not in data or "inoise_spectrum" not in data:
            raise BenchError(f"edge_noise_{number}: no noise spectra")
        f = data[list(data)[0]]
        if f[0] > offsets[0] * (1 + 1e-6):
            raise BenchError(f"edge_noise_{number}: the sweep starts at {f[0]:g} Hz")
        current, admittance = data["onoise_spectrum"], data["onoise_spectrum"] / data["inoise_spectrum"]
        density = current ** 2
        white = float(log_points(f, density, [EDGE_WHITE])[0])
        capacitance = node_capacitance(f, admittance)
        sigma = edge_jitter(white, capacitance, edge["slew"], edge["swing"])
        timing = edge_timing_density(f, density, capacitance, edge["slew"], edge["swing"], f_ref, offsets)
        flat = edge_timing_density(f, np.full_like(f, white), capacitance, edge["slew"], edge["swing"], f_ref,
                                   offsets)
        slow = float(np.sqrt(np.trapezoid((timing - flat)[inside], offsets[inside])))
        squares[edge["path"]] += sigma ** 2
        total += timing
        corner = flicker_corner(f, density)
        ratio = float(log_points(f, density, [EDGE_RATIO_AT])[0]) / white
        rows.append((edge["path"], edge["stage"], edge["node"], edge["slew"], capacitance,
                     edge_window(edge["slew"], edge["swing"]), white, ratio, corner, sigma, slow))
    with open(Path(folder) / "edge_noise.csv", "w") as handle:
        handle.write("path,stage,node,slew_v_per_ns,c_ff,window_ps,white_a2_per_hz,ratio_100khz,corner_mhz,"
                     "white_fs,flicker_in_band_fs\n")
        for path, stage, node, slew, capacitance, window, white, ratio, corner, sigma, slow in rows:
            handle.write(f"{path},{stage},{node},{slew * 1e-9:.4g},{capacitance * 1e15:.4g},{window * 1e12:.4g},"
                         f"{white:.4g},{ratio:.4g},{'' if corner is None else f'{corner / 1e6:.4g}'},"
                         f"{sigma * 1e15:.4g},{slow * 1e15:.4g}\n")
    for path, value in squares.items():
        if value == 0:
            raise BenchError(f"no switching node counted on the {path} path")
    sigma = float(np.sqrt(sum(squares.values())))
    return sigma, {path: float(np.sqrt(value)) for path, value in squares.items()}, offsets, total, rows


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
    folder = Path(corner.dir)
    folder.mkdir(parents=True, exist_ok=True)

    # loop fitted at this corner
    params, tail = fit_loop(corner, folder)
    design = blocks.read_design(corner)
    kit = blocks.kit_cells(corner, design, folder)
    band, vlock = int(params["band_lock"]), params["vctl_lock"]

    # impulse sensitivity: kicked run and the same deck with empty kicks;
    # divider, detector and buffer edges beside them
    times = kick_times(F_OUT)
    spacing = (KICK_SPACING + 1 / KICKS) / F_OUT
    common_times = kick_times(F_OUT, COMMON_KICKS)
    common_spacing = (KICK_SPACING + 1 / COMMON_KICKS) / F_OUT
    edge_deck, chain, nets = edge_transient_deck(corner, design, kit)
    runs = (("isf_kicked", KICK_CHARGE, 0.0, times[-1]), ("isf_reference", 0.0, 0.0, times[-1]),
            ("isf_common", 0.0, COMMON_CHARGE, common_times[-1]))
    blocks.parallel([(simulate, (corner, name, isf_deck(corner, design, band, tail, vlock, (times, differential),
                                                         (common_times, common), last, name), 60))
                     for name, differential, common, last in runs]
                    + [(simulate, (corner, "edge_nodes", edge_deck))])
    kicked, reference = read_table(folder / "isf_kicked.txt"), read_table(folder / "isf_reference.txt")
    common = read_table(folder / "isf_common.txt")
    tank = [f"v({net})" for net in design.tank()]
    if min(len(data["time"]) for data in (kicked, reference, common)) < 2:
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
    common_phases, _ = kick_phases(reference["time"], cores(reference)[0][1], common_times)
    common_per_charge, common_unsettled = isf(cores(common), cores(reference), common_times, common_spacing,
                                              COMMON_CHARGE, frequency)
    common_gap = largest_gap(common_phases)
    if common_gap > 3 / COMMON_KICKS:
        raise BenchError(f"the common-mode kicks leave {common_gap * 360:.1f} degrees of the cycle without a sample")
    # each core against the ring after the kicks on core 0
    moments, core_phase = core_phases(cores(kicked), cores(reference), frequency, times[0] - 1 / frequency,
                                      times[-1] + (KICK_SPACING - READ_MARGIN) / frequency)
    deviation = core_phase[0] - core_phase.mean(axis=0)
    core_rate, core_unfitted = deviation_rate(moments, deviation, times, 1 / frequency)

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
    edge_data = read_wide(folder / "edge_nodes.txt")
    paths = edge_paths(design, chain, nets)
    edges = find_edges(edge_data, design, paths, corner.vdd)
    blocks.parallel([(simulate, (corner, "osc_noise", oscillator_noise_deck(corner, design, band, tail, vlock, points))),
                     (simulate, (corner, "loop_noise", loop_noise_deck(corner, design, kit, band, tail, vlock))),
                     (simulate, (corner, "edge_noise", edge_noise_deck(corner, design, kit, paths, edges, edge_data)))])
    edge_sigma, edge_paths_sigma, edge_f, edge_timing, edge_rows = edge_budget(folder, edges, blocks.F_REF)
    divider_floor = detector_floor(edge_sigma, blocks.F_REF)
    divider = 10 * np.log10(detector_phase_noise(edge_timing, blocks.F_REF))
    f, coil = noise_table(folder / "coil_noise.txt")
    density, common_density = [], []
    for index in range(BIAS_POINTS):
        for name, rows in (("core", density), ("common", common_density)):
            f_core, row = noise_table(folder / f"{name}_noise_{index}.txt")
            if len(f_core) != len(f) or np.any(np.abs(f_core / f - 1) > 1e-6):
                raise BenchError(f"{name}_noise_{index}: frequencies differ from the coil run")
            rows.append(row)
    f_coil, coil_common = noise_table(folder / "coil_common_noise.txt")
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
        "common": {"cores": CORES, "q_max": q_max, "f_osc": frequency, "f_plateau": PLATEAU,
                   "isf_phase": common_phases.tolist(), "isf": common_per_charge.tolist(),
                   "noise_phase": noise_phase.tolist(), "f": f.tolist(),
                   "density": [row.tolist() for row in common_density],
                   "coil_white": float(jitter.log_table(f_coil, coil_common, [frequency], "coil common mode")[0])},
        "core": {"cores": CORES, "f_corner": core_rate / (2 * np.pi)},
        "divider": {"f": edge_f.tolist(), "dbc": divider.tolist(),
                    "reason": "edges of the divider, detector and reference buffer, from device noise at each "
                              "crossing, white and flicker over each edge's window"},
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
    with open(folder / "common_isf.csv", "w") as handle:
        handle.write("phase_cycles,rad_per_fc_each_side\n")
        for phase, value in sorted(zip(common_phases, common_per_charge)):
            handle.write(f"{phase:.5f},{value * 1e-15:.6g}\n")

    jitter.print_figures(result)
    figure("f_osc_ghz", frequency / 1e9)
    figure("q_max_fc", q_max * 1e15)
    figure("swing_mv", amplitude * 1e3)
    figure("isf_unsettled_pct", unsettled * 100)
    figure("line_slope_mv_per_deg", line_slope * 1e3 * np.pi / 180)
    figure("isf_gap_deg", gap * 360)
    figure("isf_peak_rad_per_fc", float(np.max(np.abs(per_charge))) * 1e-15)
    figure("common_isf_rms_rad_per_fc", float(np.sqrt(np.mean(common_per_charge ** 2))) * 1e-15)
    figure("common_isf_mean_rad_per_fc", float(np.mean(common_per_charge)) * 1e-15)
    figure("common_isf_unsettled_pct", common_unsettled * 100)
    figure("common_isf_gap_deg", common_gap * 360)
    figure("edge_jitter_fs", edge_sigma * 1e15)
    figure("edge_feedback_fs", edge_paths_sigma["feedback"] * 1e15)
    figure("edge_reference_fs", edge_paths_sigma["reference"] * 1e15)
    figure("edge_nodes", len(edge_rows))
    corners = [row[8] for row in edge_rows if row[8] is not None]
    figure("edge_flicker_nodes", len(corners))
    if corners:
        figure("edge_corner_low_mhz", min(corners) / 1e6)
        figure("edge_corner_high_mhz", max(corners) / 1e6)
    figure("edge_ratio_100khz_low", min(row[7] for row in edge_rows))
    figure("edge_ratio_100khz_high", max(row[7] for row in edge_rows))
    figure("divider_floor_dbc", divider_floor)
    figure("divider_100khz_dbc", float(np.interp(np.log(1e5), np.log(edge_f), divider)))
    figure("core_corner_mhz", core_rate / (2 * np.pi) / 1e6)
    figure("core_unfitted_pct", core_unfitted * 100)
    figure("band", band)
    figure("tail_code", tail)
    figure("vctl_lock_v", vlock)


if __name__ == "__main__":
    try:
        main()
        time_figures()
    except (BenchError, MeasureError, loop.LoopError, jitter.JitterError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
