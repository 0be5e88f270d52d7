#!/usr/bin/env python3
# ==============================================================================
# jitter.py            phase noise and jitter budget of the loop
# ==============================================================================

import argparse
import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np

# loaded under its own name, because the loop bench is also loop.py
_spec = importlib.util.spec_from_file_location("loop_model", Path(__file__).resolve().parent / "loop.py")
loop = importlib.util.module_from_spec(_spec)
sys.modules.setdefault("loop_model", loop)
_spec.loader.exec_module(loop)

BAND          = (10e3, 40e6)      # jitter band of the specification's row
REPORT_OFFSET = 3e6
GRID_POINTS   = 4000
PHASE_POINTS  = 360
SOURCES       = ("oscillator", "common", "core", "pump", "filter", "divider", "reference", "spine")
ESTIMATE      = "estimate from simulated sensitivities and device noise"


class JitterError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _array(values, name, ndim=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{name} is not a table of numbers") from None
    if array.ndim != ndim or array.size == 0 or not np.all(np.isfinite(array)):
        raise JitterError(f"{name} must be a finite {ndim}-D table")
    return array


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise JitterError(f"{name} is not a number") from None
    if not (math.isfinite(number) and number > 0):
        raise JitterError(f"{name} must be positive and finite")
    return number


def _field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise JitterError(f"{where} has no {key}")
    return table[key]


def log_table(f, density, offsets, name):
    """Density at the offsets, interpolated on log-log axes; the table must cover them."""
    f, density = _array(f, f"{name} frequencies"), _array(density, f"{name} density")
    offsets = np.asarray(offsets, dtype=float)
    if f.shape != density.shape or len(f) < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise JitterError(f"{name}: frequencies must rise and match the densities")
    if np.any(density < 0):
        raise JitterError(f"{name}: negative density")
    if offsets.min() < f[0] * (1 - 1e-9) or offsets.max() > f[-1] * (1 + 1e-9):
        raise JitterError(f"{name}: table {f[0]:g} to {f[-1]:g} Hz does not cover the offsets")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(offsets), np.log(f), np.log(floor)))


# ------------------------------------------------------------------------------
# Impulse sensitivity function
# ------------------------------------------------------------------------------

def periodic(phase, values, grid):
    """Values given at phases (cycles) interpolated onto grid, periodic over one cycle."""
    phase, values = _array(phase, "phase"), np.asarray(values, dtype=float)
    if len(phase) < 2 or values.shape[0] != len(phase) or not np.all(np.isfinite(values)):
        raise JitterError("phases and values must match, two or more")
    phase = np.mod(phase, 1.0)
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    if np.any(np.diff(phase) <= 0):
        raise JitterError("two samples share a phase")
    wrapped = np.concatenate([phase[-1:] - 1, phase, phase[:1] + 1])
    values = np.concatenate([values[-1:], values, values[:1]])
    if values.ndim == 1:
        return np.interp(grid, wrapped, values)
    return np.stack([np.interp(grid, wrapped, column) for column in values.T], axis=1)


def gamma_rms(gamma):
    """rms of the ISF over one cycle, from samples equally spaced in phase."""
    return float(np.sqrt(np.mean(np.square(gamma))))


def gamma_dc(gamma):
    """Mean of the ISF over one cycle, from samples equally spaced in phase."""
    return float(np.mean(gamma))


# ------------------------------------------------------------------------------
# Oscillator phase noise
# ------------------------------------------------------------------------------
# Hajimiri and Lee, "A general theory of phase noise in electrical
# oscillators", sections III and IV, with the noise current's single-sided
# density and the offset as an angular frequency dw:
#   white    L = Gamma_rms^2 / q_max^2 * (i_n^2/df) / (2 dw^2)
#   flicker  L = Gamma_dc^2  / q_max^2 * (i_n^2/df) / (2 dw^2), i_n^2/df of 1/f shape
# A cyclostationary source i_n(t) alpha(phase) enters through the effective
# ISF Gamma(phase) alpha(phase), with i_n^2/df the density at its peak.

def white_phase_noise(offset, gamma_rms_value, q_max, density):
    omega = 2 * np.pi * np.asarray(offset, dtype=float)
    return gamma_rms_value ** 2 / q_max ** 2 * density / (2 * omega ** 2)


def flicker_phase_noise(offset, gamma_dc_value, q_max, density):
    omega = 2 * np.pi * np.asarray(offset, dtype=float)
    return gamma_dc_value ** 2 / q_max ** 2 * np.asarray(density, dtype=float) / (2 * omega ** 2)


def flicker_corner(corner_1f, gamma_dc_value, gamma_rms_value):
    """1/f^3 corner of the phase noise from the device's 1/f corner."""
    return corner_1f * (gamma_dc_value / gamma_rms_value) ** 2


def split_density(f, density, white_at, plateau_at):
    """White part at the oscillation frequency, and the 1/f excess over the plateau below it."""
    density = np.asarray(density, dtype=float)
    white = float(log_table(f, density, [white_at], "device noise")[0])
    plateau = float(log_table(f, density, [plateau_at], "device noise")[0])
    return white, np.clip(density - plateau, 0, None)


def oscillator_noise(offsets, oscillator):
    """Free-running phase noise (power ratio per Hz) and the ISF figures of the oscillator.

    The ISF is the phase shift per charge (rad/C) of one core's differential
    kick; every core carries the same ISF and independent noise, so the
    contributions of 'cores' cores add.
    """
    q_max = _positive(_field(oscillator, "q_max", "oscillator"), "q_max")
    cores = int(_positive(_field(oscillator, "cores", "oscillator"), "cores"))
    f_osc = _positive(_field(oscillator, "f_osc", "oscillator"), "f_osc")
    plateau = _positive(_field(oscillator, "f_plateau", "oscillator"), "f_plateau")
    grid = (np.arange(PHASE_POINTS) + 0.5) / PHASE_POINTS

    # ISF, normalised to q_max
    isf = _array(_field(oscillator, "isf", "oscillator"), "isf")
    gamma = periodic(_field(oscillator, "isf_phase", "oscillator"), isf * q_max, grid)

    # device noise at each bias point, with the coil's loss noise
    f = _array(_field(oscillator, "f", "oscillator"), "oscillator frequencies")
    density = _array(_field(oscillator, "density", "oscillator"), "oscillator density", ndim=2)
    noise_phase = _array(_field(oscillator, "noise_phase", "oscillator"), "noise_phase")
    if density.shape != (len(noise_phase), len(f)):
        raise JitterError("oscillator density must have one row a bias point and one column a frequency")
    coil = float(_field(oscillator, "coil_white", "oscillator"))
    if not (math.isfinite(coil) and coil >= 0):
        raise JitterError("coil_white must be finite and not negative")
    parts = [split_density(f, row, f_osc, plateau) for row in density]
    white = periodic(noise_phase, np.array([part[0] for part in parts]), grid) + coil
    flicker = periodic(noise_phase, np.array([log_table(f, part[1] + 1e-300, offsets, "flicker")
                                              for part in parts]), grid)

    # effective ISF of the white and flicker parts
    peak = float(white.max())
    alpha = np.sqrt(white / peak)
    rms = gamma_rms(gamma * alpha)
    flicker_peak = np.maximum(flicker.max(axis=0), 1e-300)
    dc = np.array([gamma_dc(gamma * np.sqrt(flicker[:, k] / flicker_peak[k])) for k in range(len(offsets))])

    total = cores * (white_phase_noise(offsets, rms, q_max, peak)
                     + flicker_phase_noise(offsets, dc, q_max, flicker_peak))
    return total, {"gamma_rms": gamma_rms(gamma), "gamma_rms_eff": rms, "gamma_dc": gamma_dc(gamma),
                   "peak_white": peak, "q_max": q_max}


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

def open_loop_gain(f, values):
    return loop.open_loop(f, values["icp"], values["r"], values["c1"], values["c2"], values["kvco"],
                          values["n"], values["delay"])


def loop_values(inputs):
    table = _field(inputs, "loop", "inputs")
    values = {key: _positive(_field(table, key, "loop"), key) for key in ("icp", "r", "c1", "c2", "kvco", "n")}
    delay = float(_field(table, "delay", "loop"))
    if not (math.isfinite(delay) and delay >= 0):
        raise JitterError("loop delay must be finite and not negative")
    values["delay"] = delay
    return values


def switched_density(f, density, duty, white_at):
    """Mean density of a source that is on for a share duty of each reference cycle.

    White noise keeps duty times its density; noise far below the reference
    frequency passes through the cycle's mean window, duty squared.
    """
    density = np.asarray(density, dtype=float)
    white = float(log_table(f, density, [white_at], "pump")[0])
    return duty * white + duty ** 2 * np.clip(density - white, 0, None)


def additive_phase_noise(offsets, buffer):
    """Phase noise that a buffer's output noise adds to its edges, power ratio per Hz.

    The buffer's noise, held at its crossing, is read through the edge slope
    (V/rad). Both edges of each cycle sample it, so its white part folds into
    the band as its whole variance over f_osc; its 1/f excess over the
    plateau is read where it falls.
    """
    f = _array(_field(buffer, "f", "spine"), "spine frequencies")
    density = _array(_field(buffer, "density", "spine"), "spine density")
    slope = _positive(_field(buffer, "slope", "spine"), "spine slope")
    f_osc = _positive(_field(buffer, "f_osc", "spine"), "spine f_osc")
    plateau = float(log_table(f, density, [_positive(_field(buffer, "f_plateau", "spine"), "spine f_plateau")],
                              "spine")[0])
    variance = float(np.trapezoid(density, f))
    excess = log_table(f, np.clip(density - plateau, 0, None) + 1e-300, offsets, "spine")
    return (variance / f_osc + excess) / (2 * slope ** 2)


def core_phase_noise(offsets, free, cores, f_corner):
    """Phase noise of one core against the ring's common phase.

    Each core's phase relaxes to the ring mean at the rate 2 pi f_corner and
    is driven by its own noise less the ring's share, (cores - 1)/cores of it.
    The ring's free-running phase noise carries 1/cores of one core's, so the
    deviation is (cores - 1) times the ring's noise, high-passed at f_corner.
    The loop does not see it, because the divider reads one core.
    """
    offsets = np.asarray(offsets, dtype=float)
    cores = int(_positive(cores, "cores"))
    if cores < 2:
        raise JitterError("a core deviation needs two cores or more")
    f_corner = _positive(f_corner, "core f_corner")
    return (cores - 1) * np.asarray(free, dtype=float) * offsets ** 2 / (offsets ** 2 + f_corner ** 2)


def source_noise(offsets, inputs):
    """Phase noise at the output (power ratio per Hz) of each source, and the free-running oscillator.

    The tank's common-mode noise enters through its own ISF, the phase per
    charge put into both nodes of a core at once, and is taken as independent
    of the differential noise.
    """
    values = loop_values(inputs)
    gain = open_loop_gain(offsets, values)
    oscillator_transfer = np.abs(1 / (1 + gain)) ** 2
    in_band = np.abs(values["n"] * gain / (1 + gain)) ** 2

    differential, isf = oscillator_noise(offsets, _field(inputs, "oscillator", "inputs"))
    common, common_isf = oscillator_noise(offsets, _field(inputs, "common", "inputs"))
    free = differential + common
    isf = {**isf, "common_gamma_rms": common_isf["gamma_rms"], "common_gamma_dc": common_isf["gamma_dc"]}
    result = {"oscillator": differential * oscillator_transfer, "common": common * oscillator_transfer}
    core = _field(inputs, "core", "inputs")
    result["core"] = core_phase_noise(offsets, free, _field(core, "cores", "core"), _field(core, "f_corner", "core"))

    # pump current to phase at the detector, 2 pi / Icp
    pump = _field(inputs, "pump", "inputs")
    duty = _positive(_field(pump, "duty", "pump"), "pump duty")
    if duty > 1:
        raise JitterError("pump duty above one")
    current = switched_density(_field(pump, "f", "pump"), _field(pump, "density", "pump"), duty,
                               _positive(_field(pump, "f_white", "pump"), "pump f_white"))
    current = log_table(_field(pump, "f", "pump"), current, offsets, "pump")
    result["pump"] = current * (2 * np.pi / values["icp"]) ** 2 / 2 * in_band

    # filter voltage on vctl to output phase, Kvco / f, suppressed by the loop
    table = _field(inputs, "filter", "inputs")
    voltage = log_table(_field(table, "f", "filter"), _field(table, "density", "filter"), offsets, "filter")
    result["filter"] = voltage * (values["kvco"] / offsets) ** 2 / 2 * oscillator_transfer

    # divider and reference, given as phase noise at the detector
    for name in ("divider", "reference"):
        table = _field(inputs, name, "inputs")
        level = np.power(10.0, _array(_field(table, "dbc", name), f"{name} dbc") / 10)
        result[name] = log_table(_field(table, "f", name), level, offsets, name) * in_band

    # spine buffer, after the loop
    result["spine"] = additive_phase_noise(offsets, _field(inputs, "spine", "inputs"))
    return result, free, isf


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def band_grid(band=BAND, points=GRID_POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def rms_jitter(offsets, phase_noise, f_out):
    """rms jitter in s from single-sideband phase noise L(f), S_phi = 2 L, over the grid's span."""
    offsets, phase_noise = np.asarray(offsets, dtype=float), np.asarray(phase_noise, dtype=float)
    if offsets.shape != phase_noise.shape or len(offsets) < 2 or np.any(np.diff(offsets) <= 0):
        raise JitterError("phase noise needs rising offsets")
    variance = np.trapezoid(2 * phase_noise, offsets)
    return math.sqrt(variance) / (2 * math.pi * f_out)


def dbc(value):
    return 10 * math.log10(value)


def budget(inputs, band=BAND):
    """Jitter of each source and of their sum over the band, with the phase noise curves."""
    f_out = _positive(_field(inputs, "f_out", "inputs"), "f_out")
    offsets = band_grid(band)
    sources, free, isf = source_noise(offsets, inputs)
    total = sum(sources.values())
    jitter = {name: rms_jitter(offsets, curve, f_out) for name, curve in sources.items()}
    at_report, free_report, _ = source_noise(np.array([REPORT_OFFSET]), inputs)
    return {
        "offsets": offsets, "sources": sources, "total": total, "free": free,
        "jitter": rms_jitter(offsets, total, f_out), "shares": jitter,
        "pn_3mhz": dbc(float(free_report[0])), "isf": isf,
        "locked_3mhz": dbc(float(sum(curve[0] for curve in at_report.values()))),
    }


def print_figures(result, out=None):
    """Budget figures in the form signoff reads, each an estimate."""
    out = out or sys.stdout
    print(f"note: every figure below is an {ESTIMATE}, not a noisy simulation", file=out)
    lines = [("jitter_ps", result["jitter"] * 1e12), ("pn_3mhz_dbc", result["pn_3mhz"]),
             ("pn_locked_3mhz_dbc", result["locked_3mhz"])]
    squares = sum(value ** 2 for value in result["shares"].values())
    for name in SOURCES:
        value = result["shares"][name]
        lines += [(f"jitter_{name}_ps", value * 1e12), (f"share_{name}_pct", 100 * value ** 2 / squares)]
    lines += [("gamma_rms", result["isf"]["gamma_rms"]), ("gamma_rms_eff", result["isf"]["gamma_rms_eff"]),
              ("gamma_dc", result["isf"]["gamma_dc"]), ("gamma_common_rms", result["isf"]["common_gamma_rms"]),
              ("gamma_common_dc", result["isf"]["common_gamma_dc"])]
    for name, value in lines:
        if not math.isfinite(value):
            raise JitterError(f"{name} has no value")
        print(f"{name} = {value:.6g}", file=out)


def write_curves(path, result):
    """Phase noise by source against offset, dBc/Hz, one row an offset."""
    names = ["free_running", *SOURCES, "total"]
    columns = [result["free"], *(result["sources"][name] for name in SOURCES), result["total"]]
    with open(path, "w") as handle:
        handle.write("# phase noise in dBc/Hz by source, " + ESTIMATE + "\n")
        handle.write("offset_hz," + ",".join(names) + "\n")
        for index, offset in enumerate(result["offsets"]):
            handle.write(f"{offset:.6g}," + ",".join(f"{10 * math.log10(c[index]):.3f}" for c in columns) + "\n")


def read_inputs(path):
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise JitterError(f"{path.name}: not JSON ({error})") from None


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=f"jitter budget, {ESTIMATE}")
    parser.add_argument("inputs", help="noise inputs written by the noise bench")
    parser.add_argument("--curves", help="CSV of phase noise by source")
    arguments = parser.parse_args(argv)
    result = budget(read_inputs(arguments.inputs))
    print_figures(result)
    if arguments.curves:
        write_curves(arguments.curves, result)


if __name__ == "__main__":
    try:
        main()
    except (JitterError, loop.LoopError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
