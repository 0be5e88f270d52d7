#!/usr/bin/env python3
# ==============================================================================
# spine.py             phase spacing and duty at the spine line ends
# ==============================================================================

import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, crossings, frequency  # noqa: E402
from spicelib import (OPERATING_POINT, SHUNT, BenchError, Corner, check_operating_point,  # noqa: E402
                      figure, read_table, run_deck, time_figures)
from spine_measure import amplitude_change, duties, extremes, spacings  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DECK         = Path(__file__).resolve().parent / "spine.sp"
RUN_FILE     = "spine_run.spice"
LEVELS       = ("circuits/vco.spice", "circuits/spine.spice")

TARGET       = 4.0e9
AMP_CODE     = 12           # the loop bench's preset tail code
KICK         = 3.5e-3

# Tuning runs at 50 points a cycle. Tank capacitance is linear in the band
# code, so the band nearest the target at vmid is picked on 1/f^2 from one
# code's share of the tank at 4 GHz, and from the measured share after a
# second band. The first bands are those that this bench settled on without
# mismatch.
FIRST_BAND   = {"tt": 8, "ss": 6, "ff": 11}
BAND_SHARE   = 0.0267
BAND_TRIES   = 3
KVCO_GUESS   = 200e6
VCTL_TRIES   = 3
VCTL_CLOSE   = 0.0005       # share of the target
TUNE_STEP    = 5e-12
TUNE_STOP    = 6e-9
TUNE_WINDOW  = (3e-9, 6e-9)

# The spacing run at 200 points a cycle. The swing settles within 3 ns of the
# kicks and the phases within 0.02 degree by 5 ns, and the window holds 24
# cycles.
STEP         = 1.25e-12
STOP         = 11e-9
WINDOW       = (5e-9, 11e-9)
SETTLED      = 0.01

# vmid and the vctl flags are taps of the bias ladder, in 36ths of VDD
LADDER_LOW   = 7 / 36
LADDER_MID   = 18 / 36
LADDER_HIGH  = 27 / 36

SECONDS = {}


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def line_ends(data):
    """Differential voltage at each of the eight line ends, phase 0 first."""
    ends = []
    for k in range(8):
        for side in "pn":
            if f"v(ph{side}{k})" not in data:
                raise BenchError(f"no v(ph{side}{k}) in the run")
        ends.append(data[f"v(php{k})"] - data[f"v(phn{k})"])
    return ends


def tanks(data):
    """Differential voltage of each core, core 0 first."""
    for k in range(4):
        for side in "pn":
            if f"v(x{side}{k})" not in data:
                raise BenchError(f"no v(x{side}{k}) in the run")
    return [data[f"v(xp{k})"] - data[f"v(xn{k})"] for k in range(4)]


def core_steps(t, cores, start, stop):
    """Delay in degrees from each rising crossing of core k to the next of core k+1, core 0 inverted after core 3."""
    if len(cores) != 4:
        raise MeasureError(f"four cores, not {len(cores)}")
    ring = list(cores) + [-np.asarray(cores[0], dtype=float)]
    edges = [crossings(t, v, 0.0, "rise", start, stop) for v in ring]
    if min(len(found) for found in edges) < 2:
        raise MeasureError("a core with fewer than two rising crossings")
    period = np.mean(np.diff(edges[0]))
    steps = []
    for first, second in zip(edges[:-1], edges[1:]):
        after = np.searchsorted(second, first, side="right")
        usable = after < len(second)
        if not usable.any():
            raise MeasureError("a core has no crossing after its neighbour's")
        steps.append(360.0 * float(np.mean(second[after[usable]] - first[usable])) / period)
    return steps


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def bits(prefix, code):
    return " ".join(f"{prefix}{bit}={code >> bit & 1}" for bit in range(4))


def run_values(corner, band, vctl, step, stop, save_from):
    return "\n".join([
        f"* {RUN_FILE:<20} corner and run values, written by spine.py",
        corner.preamble(*LEVELS),
        f".option method=trap {SHUNT}",
        f".param {bits('band_bit', band)}",
        f".param {bits('amp_bit', AMP_CODE)}",
        f".param vctl_run={vctl:.5f} kick={KICK:g}",
        f".param step={step:g} stop={stop:g} save_from={save_from:g}",
        ""])


def simulate(corner, name, band, vctl, step, stop, save_from):
    """One run of the fixed deck; the table of its waveforms."""
    deck = DECK.read_text()
    if OPERATING_POINT not in deck:
        raise BenchError(f"{DECK.name} does not start its transient with '{OPERATING_POINT}'")
    folder = Path(corner.dir)
    folder.mkdir(parents=True, exist_ok=True)
    values = run_values(corner, band, vctl, step, stop, save_from)
    (folder / RUN_FILE).write_text(values)
    (folder / f"{name}.values.spice").write_text(values)
    (folder / "spine.txt").unlink(missing_ok=True)
    log = run_deck(corner, name, deck)
    check_operating_point(name, log)
    spent = re.findall(r"(?m)^\s*Total analysis time \(seconds\) = (\S+)", log)
    if not spent:
        raise BenchError(f"{name}: ngspice printed no analysis time")
    SECONDS[name] = float(spent[-1])
    if not (folder / "spine.txt").is_file():
        raise BenchError(f"{name}: no waveforms written")
    shutil.move(folder / "spine.txt", folder / f"{name}.txt")
    return read_table(folder / f"{name}.txt")


def tuning_run(corner, band, vctl):
    name = f"tune_{band}_{vctl:.4f}"
    data = simulate(corner, name, band, vctl, TUNE_STEP, TUNE_STOP, TUNE_WINDOW[0])
    core = tanks(data)[0]
    if float(np.ptp(core[data["time"] >= TUNE_WINDOW[0]])) < 0.1:
        raise BenchError(f"{name}: the ring does not oscillate")
    found = frequency(data["time"], core, 0.0, *TUNE_WINDOW)
    print(f"# {name}: {found / 1e9:.5f} GHz")
    return found


def band_move(found, share):
    """Codes to add so that the tank at vmid runs at the target."""
    return int(round((1 - (TARGET / found) ** 2) / share))


def band_share(first, f_first, second, f_second):
    """One code's share of the tank at the target, from two bands at vmid."""
    share = TARGET ** 2 * (f_second ** -2 - f_first ** -2) / (second - first)
    if not share > 0:
        raise BenchError(f"frequency does not fall with the band code ({first}: {f_first / 1e9:.4f} GHz, "
                         f"{second}: {f_second / 1e9:.4f} GHz)")
    return share


def tune(corner):
    """Band nearest the target at vmid, and the vctl that gives the target on it."""
    vdd = corner.vdd
    vmid, low, high = LADDER_MID * vdd, LADDER_LOW * vdd, LADDER_HIGH * vdd
    if corner.process not in FIRST_BAND:
        raise BenchError(f"no first band for process {corner.process}")

    # band
    band, share, tried = FIRST_BAND[corner.process], BAND_SHARE, {}
    for _ in range(BAND_TRIES):
        tried[band] = tuning_run(corner, band, vmid)
        if len(tried) > 1:
            (first, f_first), (second, f_second) = list(tried.items())[-2:]
            share = band_share(first, f_first, second, f_second)
        chosen = min(max(band + band_move(tried[band], share), 0), 15)
        if chosen == band or chosen in tried:
            break
        band = chosen
    band = min(tried, key=lambda code: abs(tried[code] - TARGET))

    # vctl by secant from vmid
    runs = [(vmid, tried[band])]
    vctl = vmid + (TARGET - tried[band]) / KVCO_GUESS
    for _ in range(VCTL_TRIES):
        if not low <= vctl <= high:
            raise BenchError(f"band {band} reaches 4 GHz at vctl {vctl:.3f} V, outside the flags")
        runs.append((vctl, tuning_run(corner, band, vctl)))
        (v1, f1), (v2, f2) = sorted(runs, key=lambda run: abs(run[1] - TARGET))[:2]
        if abs(f1 / TARGET - 1) < VCTL_CLOSE:
            return band, v1
        if f1 == f2:
            raise BenchError("two tuning runs gave the same frequency")
        vctl = v1 + (TARGET - f1) * (v2 - v1) / (f2 - f1)
    raise BenchError(f"band {band} did not reach 4 GHz within {VCTL_CLOSE:.2%} in {VCTL_TRIES} vctl runs")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = Corner.from_env()
    band, vctl = tune(corner)
    data = simulate(corner, "spine", band, vctl, STEP, STOP, WINDOW[0] - 0.5e-9)
    t = data["time"]
    start, stop = WINDOW
    cores, ends = tanks(data), line_ends(data)

    # settling
    for name, wave in [(f"core {k}", v) for k, v in enumerate(cores)] + [(f"phase {k}", v) for k, v in enumerate(ends)]:
        change = amplitude_change(t, wave, start, stop)
        if abs(change) > SETTLED:
            raise BenchError(f"{name}: swing still moving by {100 * change:+.2f} % across the window")

    steps = spacings(t, ends, start, stop)
    duty = duties(t, ends, start, stop)
    cycles = len(crossings(t, ends[0], 0.0, "rise", start, stop)) - 1
    print(f"# band {band}, vctl {vctl:.4f} V, amp code {AMP_CODE}, {cycles} cycles from {start * 1e9:g} ns "
          f"at {STEP * 1e12:g} ps steps")
    print("# core steps " + " ".join(f"{step:.3f}" for step in core_steps(t, cores, start, stop)) + " deg")
    print("# spacing " + " ".join(f"{step:.3f}" for step in steps) + " deg")
    print("# duty " + " ".join(f"{value:.3f}" for value in duty) + " %")
    print(f"# ngspice analysis {sum(SECONDS.values()):.1f} s in {len(SECONDS)} runs, "
          f"spacing run {SECONDS['spine']:.1f} s")

    least, greatest = extremes(steps)
    figure("spacing_min_deg", least)
    figure("spacing_max_deg", greatest)
    least, greatest = extremes(duty)
    figure("duty_min_pct", least)
    figure("duty_max_pct", greatest)
    figure("f_ghz", frequency(t, ends[0], 0.0, start, stop) / 1e9)
    figure("band", band)
    figure("vctl_v", vctl)
    inside = (t >= start) & (t <= stop)
    figure("line_swing_mv", 1e3 * extremes(float(np.ptp(v[inside])) / 2 for v in ends)[0])


if __name__ == "__main__":
    try:
        main()
        time_figures()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
