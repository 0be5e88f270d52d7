#!/usr/bin/env python3
# ==============================================================================
# spine.py             phase spacing and duty at the spine line ends
# ==============================================================================

import concurrent.futures
import dataclasses
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import fit  # noqa: E402
from measure import MeasureError, crossings, frequency  # noqa: E402
from spicelib import (OPERATING_POINT, SHUNT, BenchError, Corner, check_operating_point,  # noqa: E402
                      figure, measures, read_table, run_deck, time_figures)
from spine_measure import amplitude_change, duties, extremes, spacing_drift, spacings  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DECK         = Path(__file__).resolve().parent / "spine.sp"
RUN_FILE     = "spine_run.spice"
LEVELS       = ("circuits/vco.spice", "circuits/spine.spice")

TARGET       = 4.0e9
KICK         = 3.5e-3       # trim and tuning runs

# Nominal tuning at each corner, which serves all of its mismatch samples:
# the band nearest 4 GHz at vmid, the vctl for 4 GHz on it and the tail code
# that the amplitude trim leaves, from SPINE_TUNE=1 runs of this bench with
# mismatch off. A sample runs at its corner's band and vctl with the code of
# its own trim, and must land within FREQUENCY_CLOSE of the target, or the
# table is stale.
TUNING = {
    "tt_27C_1v80":  (7,  0.9141, 10),
    "ss_125C_1v71": (5,  0.9600, 12),
    "ff_n40C_1v89": (10, 0.9635, 8),
}
FREQUENCY_CLOSE = 0.005

# Amplitude trim as the sequencer runs it, at band 8 with vctl at vmid: the
# code steps down from 15 while the swing stays above the detector's trip,
# and ends two codes above the first code rejected. Swing and trip are read
# as the blocks bench reads them, the trip from one peak detector and the bias
# block in a deck of their own, with the sample's mismatch. The swing falls
# with the code, so only the codes next to the first rejection are run,
# starting from the corner's nominal code.
TRIM_BAND    = 8
START_CODE   = 15
TRIM_STEP    = 5e-12
TRIM_STOP    = 6e-9
TRIM_SAVE    = 2e-9
TRIP_READ    = 8e-9         # end of each detector run that is averaged

# Tuning runs at 50 points a cycle for SPINE_TUNE=1. Tank capacitance is
# linear in the band code, so the band nearest the target at vmid is picked
# on 1/f^2 from one code's share of the tank at 4 GHz, and from the measured
# share after a second band.
BAND_SHARE   = 0.0267
BAND_TRIES   = 3
KVCO_GUESS   = 200e6
VCTL_TRIES   = 3
VCTL_CLOSE   = 0.0005       # share of the target
TUNE_STEP    = 5e-12
TUNE_STOP    = 6e-9
TUNE_WINDOW  = (3e-9, 6e-9)

# The spacing run at 200 points a cycle. Its kicks put about the settled
# swing on each core (0.72 V across a tank at tt, against 0.48 V from the
# trim runs' kicks), so the swing settles within 2 ns. The window holds at
# least the 20 cycles that the spacing reading needs. The steps still ring
# as they settle, and a step that moves by a given angle from the first
# half of the window to the second reads about two thirds of that from its
# settled value (row spine_settled, figure step_drift_deg).
START_KICK   = 5.3e-3
STEP         = 1.25e-12
STOP         = 9.25e-9
WINDOW       = (3.75e-9, 9.25e-9)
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


def run_values(corner, band, code, vctl, step, stop, save_from, kick=KICK):
    return "\n".join([
        f"* {RUN_FILE:<20} corner and run values, written by spine.py",
        corner.preamble(*LEVELS),
        f".option method=trap {SHUNT}",
        f".param {bits('band_bit', band)}",
        f".param {bits('amp_bit', code)}",
        f".param vctl_run={vctl:.5f} kick={kick:g}",
        f".param step={step:g} stop={stop:g} save_from={save_from:g}",
        ""])


def keep_seconds(name, log):
    spent = re.findall(r"(?m)^\s*Total analysis time \(seconds\) = (\S+)", log)
    if not spent:
        raise BenchError(f"{name}: ngspice printed no analysis time")
    SECONDS[name] = float(spent[-1])


def simulate(corner, name, band, code, vctl, step, stop, save_from, kick=KICK):
    """One run of the fixed deck; the table of its waveforms."""
    deck = DECK.read_text()
    if OPERATING_POINT not in deck:
        raise BenchError(f"{DECK.name} does not start its transient with '{OPERATING_POINT}'")
    folder = Path(corner.dir)
    folder.mkdir(parents=True, exist_ok=True)
    values = run_values(corner, band, code, vctl, step, stop, save_from, kick)
    (folder / RUN_FILE).write_text(values)
    (folder / f"{name}.values.spice").write_text(values)
    (folder / "spine.txt").unlink(missing_ok=True)
    log = run_deck(corner, name, deck)
    check_operating_point(name, log)
    keep_seconds(name, log)
    if not (folder / "spine.txt").is_file():
        raise BenchError(f"{name}: no waveforms written")
    shutil.move(folder / "spine.txt", folder / f"{name}.txt")
    return read_table(folder / f"{name}.txt")


# ------------------------------------------------------------------------------
# Amplitude trim
# ------------------------------------------------------------------------------

def trip_deck(corner):
    """One peak detector and the bias, driven by a 4 GHz sine of each of the blocks bench's trip amplitudes."""
    vdd = corner.vdd
    lines = [f"* spine detector trip, {corner.name}", corner.preamble(), f".option method=trap {SHUNT}", "",
             f"vdd      vdd      0 {vdd}",
             "xbias    vbn vbp vmid vgb vthr vlo vhi vdd 0 bias",
             f"vtrip    tripsrc  0 sin({vdd} {blocks.TRIP_AMPS[0]} {blocks.DRIVE_F:.8g} 0 0 0)",
             f"rtrip    tripsrc  trip {blocks.BENCH_R}",
             "xtrip    trip pk rpk vbn vdd 0 peak_det", "",
             ".control", OPERATING_POINT]
    stop = blocks.EDGES_STOP
    for index, amplitude in enumerate(blocks.TRIP_AMPS):
        lines += [f"alter @vtrip[sin] = [ {vdd} {amplitude} {blocks.DRIVE_F:.8g} 0 0 0 ]",
                  f"tran {TRIM_STEP:g} {stop:g} 0 {TRIM_STEP:g}",
                  f"meas tran trip_pk{index} avg v(pk) from={stop - TRIP_READ:g} to={stop:g}",
                  f"meas tran trip_rpk{index} avg v(rpk) from={stop - TRIP_READ:g} to={stop:g}",
                  "destroy all"]
    return "\n".join(lines + ["rusage everything", ".endc", ".end", ""])


def trip_level(readings):
    """Swing at which the peak meets the replica, from trip_pkN and trip_rpkN readings, N for each trip amplitude."""
    differences = []
    for index, amplitude in enumerate(blocks.TRIP_AMPS):
        if f"trip_pk{index}" not in readings or f"trip_rpk{index}" not in readings:
            raise BenchError(f"trip: no detector reading at {amplitude:g} V")
        differences.append(readings[f"trip_pk{index}"] - readings[f"trip_rpk{index}"])
    return fit.level_at(blocks.TRIP_AMPS, differences, 0.0)


def trip(corner):
    """Tank swing at which the detector's peak meets its replica."""
    log = run_deck(corner, "trip", trip_deck(corner))
    check_operating_point("trip", log)
    keep_seconds("trip", log)
    level = trip_level(measures(log))
    print(f"# trip: {1e3 * level:.1f} mV")
    return level


def trim_swing(corner, code):
    """Tank swing at band 8, vmid and this tail code, 0 where the ring dies."""
    name = f"trim_{code}"
    simulate(corner, name, TRIM_BAND, code, LADDER_MID * corner.vdd, TRIM_STEP, TRIM_STOP, TRIM_SAVE)
    run = blocks.analyse_oscillation(Path(corner.dir) / f"{name}.txt", dying=True)
    swing = run["amp"] if run else 0.0
    print(f"# {name}: {1e3 * swing:.1f} mV")
    return swing


def trim(corner, guess):
    """Tail code that the trim leaves. The trip deck runs beside the first swing run, which
    trimmed_code asks for first; swing runs share the run file, so they run one at a time."""
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        level = pool.submit(trip, corner)
        first = max(guess - 2, 0)
        swings = {first: trim_swing(corner, first)}
        level = level.result()

    def passes(code):
        if code not in swings:
            swings[code] = trim_swing(corner, code)
        return swings[code] > level

    return trimmed_code(passes, guess)


def trimmed_code(passes, guess, start=START_CODE):
    """Tail code that the trim leaves, asking passes(code) only for codes next to the first rejection.

    The trim steps down from start while the swing passes and ends two codes
    above the first code rejected, or at 1 if code 0 passes. The swing falls
    with the code, so the first rejection is the highest failing code, looked
    for from two below guess."""
    if not 0 <= guess <= start:
        raise BenchError(f"guess {guess} outside codes 0 to {start}")
    known = {}

    def ask(code):
        if code not in known:
            known[code] = bool(passes(code))
        return known[code]

    code = max(guess - 2, 0)
    if ask(code):
        while code > 0 and ask(code - 1):
            code -= 1
        rejected = code - 1
    else:
        while code < start and not ask(code + 1):
            code += 1
        rejected = code

    # the rule itself is the blocks bench's, on the pass table this implies
    table = [1.0 if each > rejected else 0.0 for each in range(start + 1)]
    tail = fit.trim_code(table, 0.5, start)
    if tail is None:
        raise BenchError(f"the swing at code {start} does not reach the detector's trip")
    return tail


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

def tuning_run(corner, band, code, vctl):
    name = f"tune_{band}_{vctl:.4f}"
    data = simulate(corner, name, band, code, vctl, TUNE_STEP, TUNE_STOP, TUNE_WINDOW[0])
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


def tune(corner, code, first_band):
    """Band nearest the target at vmid, and the vctl that gives the target on it."""
    vdd = corner.vdd
    vmid, low, high = LADDER_MID * vdd, LADDER_LOW * vdd, LADDER_HIGH * vdd

    # band
    band, share, tried = first_band, BAND_SHARE, {}
    for _ in range(BAND_TRIES):
        tried[band] = tuning_run(corner, band, code, vmid)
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
        runs.append((vctl, tuning_run(corner, band, code, vctl)))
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

def nominal(corner):
    """The corner with mismatch switched off in a copy of its model header."""
    header = Path(corner.dir) / "nominal_header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(Path(corner.header).read_text() + "\n.param MC_MM_SWITCH=0\n")
    return dataclasses.replace(corner, header=header)


def main():
    corner = Corner.from_env()
    if corner.name not in TUNING:
        raise BenchError(f"no nominal tuning for corner {corner.name}")
    band, vctl, guess = TUNING[corner.name]

    # SPINE_TUNE=1 measures the corner's nominal tuning for the table
    tuning = os.environ.get("SPINE_TUNE") == "1"
    if tuning:
        corner = nominal(corner)
    code = trim(corner, guess)
    if tuning:
        band, vctl = tune(corner, code, band)
        print(f"# nominal tuning of {corner.name}: band {band}, vctl {vctl:.4f} V, tail code {code}")

    data = simulate(corner, "spine", band, code, vctl, STEP, STOP, WINDOW[0] - 0.5e-9, START_KICK)
    t = data["time"]
    start, stop = WINDOW
    cores, ends = tanks(data), line_ends(data)
    found = frequency(t, ends[0], 0.0, start, stop)
    if abs(found / TARGET - 1) > FREQUENCY_CLOSE:
        raise BenchError(f"band {band} at vctl {vctl:.4f} V runs at {found / 1e9:.4f} GHz, more than "
                         f"{FREQUENCY_CLOSE:.1%} from the target; the nominal tuning of {corner.name} is stale")

    # settling
    for name, wave in [(f"core {k}", v) for k, v in enumerate(cores)] + [(f"phase {k}", v) for k, v in enumerate(ends)]:
        change = amplitude_change(t, wave, start, stop)
        if abs(change) > SETTLED:
            raise BenchError(f"{name}: swing still moving by {100 * change:+.2f} % across the window")
    # A step still moving is judged by the row spine_settled, not stopped
    # here, so that a sample with a gross spacing error still reports it.
    drift = spacing_drift(t, ends, start, stop)

    steps = spacings(t, ends, start, stop)
    duty = duties(t, ends, start, stop)
    cycles = len(crossings(t, ends[0], 0.0, "rise", start, stop)) - 1
    print(f"# band {band}, vctl {vctl:.4f} V, tail code {code}, {cycles} cycles from {start * 1e9:g} ns "
          f"at {STEP * 1e12:g} ps steps")
    print("# core steps " + " ".join(f"{step:.3f}" for step in core_steps(t, cores, start, stop)) + " deg")
    print("# spacing " + " ".join(f"{step:.3f}" for step in steps) + " deg")
    print("# duty " + " ".join(f"{value:.3f}" for value in duty) + " %")
    print(f"# greatest step change across the window {drift:.3f} deg")
    print(f"# ngspice analysis {sum(SECONDS.values()):.1f} s in {len(SECONDS)} runs, "
          f"spacing run {SECONDS['spine']:.1f} s")

    least, greatest = extremes(steps)
    figure("spacing_min_deg", least)
    figure("spacing_max_deg", greatest)
    least, greatest = extremes(duty)
    figure("duty_min_pct", least)
    figure("duty_max_pct", greatest)
    figure("f_ghz", found / 1e9)
    figure("band", band)
    figure("vctl_v", vctl)
    figure("tail_code", code)
    figure("step_drift_deg", drift)
    inside = (t >= start) & (t <= stop)
    figure("line_swing_mv", 1e3 * extremes(float(np.ptp(v[inside])) / 2 for v in ends)[0])


if __name__ == "__main__":
    try:
        main()
        time_figures()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
