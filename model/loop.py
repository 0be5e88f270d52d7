#!/usr/bin/env python3
# ==============================================================================
# loop.py              loop equations and model parameter file
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

N_DIV = 32
F_REF = 125e6

REQUIRED = ("f_ref", "n_div", "l_coil", "c_ccp", "c_fixed", "i_up", "i_dn", "t_reset", "t_div",
            "t_ref_buf", "r_filter", "c1", "c2", "c_vctl", "r_preset", "vmid", "vlo", "vhi", "vdd",
            "amp_trip")


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Blocks of the loop
# ------------------------------------------------------------------------------

def detector_gain(icp):
    """Pump current per radian of phase error, A/rad."""
    return icp / (2 * np.pi)


def filter_impedance(s, r, c1, c2):
    """Series R and C1 beside C2, seen from vctl, ohm."""
    total = c1 + c2
    return (1 + s * r * c1) / (s * total * (1 + s * r * c1 * c2 / total))


def oscillator_gain(s, kvco):
    """Output phase per volt of vctl, rad/(V s) over s."""
    return 2 * np.pi * kvco / s


def open_loop(f, icp, r, c1, c2, kvco, n=N_DIV, delay=0.5 / F_REF, impedance=None):
    """Loop gain at f: detector and pump, filter, oscillator, divider and the sampling delay.
    A measured impedance (a function of f) may stand in for the fitted filter."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    z = filter_impedance(s, r, c1, c2) if impedance is None else impedance(f)
    return detector_gain(icp) * z * oscillator_gain(s, kvco) / n * np.exp(-s * delay)


def table_impedance(frequency, impedance):
    """Impedance against f from a table, log-interpolated, capacitive beyond its ends."""
    frequency, impedance = np.asarray(frequency, dtype=float), np.asarray(impedance, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(impedance)):
        raise LoopError("an impedance table needs rising frequencies and finite values")
    scaled = impedance * frequency

    def value(f):
        f = np.asarray(f, dtype=float)
        x = np.log(np.clip(f, frequency[0], frequency[-1]))
        inside = np.interp(x, np.log(frequency), scaled.real) + 1j * np.interp(x, np.log(frequency), scaled.imag)
        return inside / f

    return value


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    crossover: float
    margin: float
    bandwidth: float


def _refine(function, low, high, steps=60):
    """Bisection of a sign change of function between low and high (log scale)."""
    f_low = function(low)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (f_low > 0):
            low, f_low = middle, function(middle)
        else:
            high = middle
    return math.sqrt(low * high)


def figures(icp, r, c1, c2, kvco, n=N_DIV, delay=0.5 / F_REF, impedance=None):
    """Crossover, phase margin and closed-loop -3 dB bandwidth of the loop."""
    values = np.array([icp, r, c1, c2, kvco, n], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)) or not (np.isfinite(delay) and delay >= 0):
        raise LoopError("loop values must be positive and finite")
    f = np.logspace(3, 10, 7001)

    def gain(x):
        return open_loop(x, icp, r, c1, c2, kvco, n, delay, impedance)

    magnitude = np.abs(gain(f))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise LoopError("loop gain does not cross one between 1 kHz and 10 GHz")
    index = below[0]
    crossover = _refine(lambda x: abs(gain(x)) - 1, f[index - 1], f[index])
    margin = 180 + math.degrees(np.angle(gain(crossover)))

    # closed loop from reference phase to divided phase, unity at low frequency
    def closed(x):
        g = gain(x)
        return abs(g / (1 + g))

    level = closed(f[0]) / math.sqrt(2)
    response = np.array([closed(x) for x in f])
    fallen = np.nonzero(response < level)[0]
    if len(fallen) == 0 or fallen[0] == 0:
        raise LoopError("closed loop does not fall by 3 dB between 1 kHz and 10 GHz")
    index = fallen[0]
    bandwidth = _refine(lambda x: closed(x) - level, f[index - 1], f[index])
    return Figures(crossover, margin, bandwidth)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def read_params(path):
    """Key and value lines with # comments, SI units, into a dict of floats."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"missing parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if len(words) != 2:
            raise LoopError(f"{path.name} line {number}: expected 'key value', got {line!r}")
        key, word = words
        try:
            value = float(word)
        except ValueError:
            raise LoopError(f"{path.name} line {number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise LoopError(f"{path.name} line {number}: {key} is not finite")
        if key in values:
            raise LoopError(f"{path.name} line {number}: {key} given twice")
        values[key] = value
    missing = [key for key in REQUIRED if key not in values]
    if missing:
        raise LoopError(f"{path.name} lacks {', '.join(missing)}")
    return values


def write_params(path, values, notes=()):
    """One key and value a line, with the notes as comments on top."""
    lines = [f"# {note}" for note in notes]
    for key, value in values.items():
        if not np.isfinite(value):
            raise LoopError(f"parameter {key} has no value")
        lines.append(f"{key:<16} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def params_loop(values, kvco):
    """Pump current and filter values of a parameter file, with the oscillator gain given."""
    icp = (values["i_up"] + values["i_dn"]) / 2
    return icp, values["r_filter"], values["c1"], values["c2"] + values["c_vctl"], kvco


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="crossover, phase margin and -3 dB bandwidth")
    parser.add_argument("--params", help="model parameter file for the pump current and filter")
    parser.add_argument("--icp", type=float, default=170e-6)
    parser.add_argument("--r", type=float, default=16e3)
    parser.add_argument("--c1", type=float, default=24e-12)
    parser.add_argument("--c2", type=float, default=1.0e-12, help="drawn C2 plus everything else on vctl")
    parser.add_argument("--kvco", type=float, default=None, help="Hz/V at the lock point")
    parser.add_argument("--f-ref", type=float, default=None)
    arguments = parser.parse_args(argv)

    f_ref = arguments.f_ref
    if arguments.params:
        values = read_params(arguments.params)
        kvco = arguments.kvco if arguments.kvco is not None else values.get("kvco")
        if kvco is None:
            raise LoopError("give --kvco or a kvco line in the parameter file")
        icp, r, c1, c2, kvco = params_loop(values, kvco)
        n = values["n_div"]
        f_ref = f_ref or values["f_ref"]
    else:
        icp, r, c1, c2 = arguments.icp, arguments.r, arguments.c1, arguments.c2
        kvco = arguments.kvco if arguments.kvco is not None else 160e6
        n = N_DIV
    f_ref = f_ref or F_REF
    result = figures(icp, r, c1, c2, kvco, n, 0.5 / f_ref)
    print(f"crossover_mhz = {result.crossover / 1e6:.4g}")
    print(f"pm_deg = {result.margin:.4g}")
    print(f"bw_mhz = {result.bandwidth / 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
