#!/usr/bin/env python3
# ==============================================================================
# startup.py           coupling mode after a staggered core enable
# ==============================================================================

import dataclasses
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, crossings  # noqa: E402
from mode import AMP_CODE, BAND, MODES, READS, VMID, core_steps, identify, read_bits  # noqa: E402
from spicelib import (OPERATING_POINT, SHUNT, BenchError, Corner, check_operating_point,  # noqa: E402
                      figure, read_table, run_deck, time_figures)

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DECK     = Path(__file__).resolve().parent / "startup.sp"
RUN_FILE = "startup_run.spice"
LEVELS   = ("circuits/vco.spice", "circuits/spine.spice")

# The logic enables the cores one clk_logic cycle apart, core 0 first on the
# first start and core 3 first on a restart.
ORDERS   = {"first": (0, 1, 2, 3), "restart": (3, 2, 1, 0)}
CYCLE    = 16e-9
FIRST_ON = 2e-9

# band, tail code, vctl and the latch reads are the mode bench's
KICK     = 0.2e-3
KICK_LAG = 0.3e-9
STEP     = 5e-12

# The mode is read 35 to 60 ns after the last enable.
READ     = (35e-9, 60e-9)
NULL_AT  = 0.5e-9


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def enable_times(order):
    """Enable time of each core, index by core, for an order of cores."""
    if sorted(order) != [0, 1, 2, 3]:
        raise BenchError(f"an order names each of the four cores once, not {order}")
    times = [0.0] * 4
    for slot, core in enumerate(order):
        times[core] = FIRST_ON + slot * CYCLE
    return times


def amplitude(t, v, start, stop):
    """Half the peak-to-peak of v over start to stop."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no points in the amplitude window")
    return float(np.ptp(v[inside])) / 2


def verdict(mode, rot, odd):
    """True unless the tanks run the +45 degree mode and every latch read says so."""
    wanted = MODES["p45"][1]
    return mode != "p45" or any(bit != wanted[0] for bit in rot) or any(bit != wanted[1] for bit in odd)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def bits(prefix, code):
    return " ".join(f"{prefix}{bit}={code >> bit & 1}" for bit in range(4))


def run_values(corner, order):
    times = enable_times(order)
    last = max(times)
    kicks = {core: (KICK if core == order[0] else 0.0) for core in (0, 3)}
    return "\n".join([
        f"* {RUN_FILE:<20} corner and run values, written by startup.py",
        corner.preamble(*LEVELS),
        f".option method=trap {SHUNT}",
        f".param {bits('band_bit', BAND)}",
        f".param {bits('amp_bit', AMP_CODE)}",
        f".param vctl_run={VMID * corner.vdd / 1.8:.5f}",
        ".param " + " ".join(f"on{core}={time:g}" for core, time in enumerate(times)),
        f".param kick0={kicks[0]:g} kick3={kicks[3]:g} kick_at={times[order[0]] + KICK_LAG:g}",
        f".param step={STEP:g} stop={last + READ[1]:g} save_from={last - 2e-9:g}",
        ""])


def simulate(corner, name, order):
    """One run of the fixed deck in a folder of its own; the table of its waveforms."""
    if order[0] not in (0, 3):
        raise BenchError("the deck kicks core 0 or core 3 only")
    deck = DECK.read_text()
    if OPERATING_POINT not in deck:
        raise BenchError(f"{DECK.name} does not start its transient with '{OPERATING_POINT}'")
    folder = Path(corner.dir) / name
    folder.mkdir(parents=True, exist_ok=True)
    run = dataclasses.replace(corner, dir=folder)
    values = run_values(corner, order)
    (folder / RUN_FILE).write_text(values)
    (folder / "startup.txt").unlink(missing_ok=True)
    sys.stdout.write(f"# {name}: started, cores enabled in the order {order}\n")
    sys.stdout.flush()
    log = run_deck(run, f"startup_{name}", deck)
    check_operating_point(name, log)
    if not (folder / "startup.txt").is_file():
        raise BenchError(f"{name}: no waveforms written")
    shutil.move(folder / "startup.txt", folder / f"{name}.txt")
    sys.stdout.write(f"# {name}: ended\n")
    sys.stdout.flush()
    return read_table(folder / f"{name}.txt")


def start(corner, name, order):
    data = simulate(corner, name, order)
    t = data["time"]
    last_core = order[-1]
    last_on = enable_times(order)[last_core]
    start_read, stop_read = last_on + READ[0], last_on + READ[1]
    tanks = [data[f"v(xp{k})"] - data[f"v(xn{k})"] for k in range(4)]

    steps = core_steps(t, tanks, start_read, stop_read)
    mode = identify(steps)

    clock = data["v(mp0)"] - data["v(mn0)"]
    edges = crossings(t, clock, 0.0, "rise", start_read, stop_read)
    if len(edges) < READS + 1:
        raise BenchError(f"{name}: {len(edges)} sampling edges, fewer than {READS + 1}")
    times = edges[-READS:] - 10e-12
    rot = read_bits(t, data["v(mode_rot)"], times, corner.vdd)
    odd = read_bits(t, data["v(mode_odd)"], times, corner.vdd)

    # the last core's tank just before its enable
    null = amplitude(t, tanks[last_core], last_on - NULL_AT - 1e-9, last_on - NULL_AT)
    running = min(amplitude(t, tanks[k], last_on - NULL_AT - 1e-9, last_on - NULL_AT)
                  for k in range(4) if k != last_core)
    return {"steps": steps, "mode": mode, "rot": rot, "odd": odd, "null": null, "running": running,
            "wrong": verdict(mode, rot, odd)}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = Corner.from_env()
    with ThreadPoolExecutor(len(ORDERS)) as pool:
        results = dict(zip(ORDERS, pool.map(lambda name: start(corner, name, ORDERS[name]), ORDERS)))

    for name, result in results.items():
        steps = " ".join(f"{step:.1f}" for step in result["steps"])
        print(f"# {name} start, order {ORDERS[name]}: mode {result['mode']}, steps {steps} deg, "
              f"rot {result['rot']}, odd {result['odd']}, last core {result['null'] * 1e3:.1f} mV "
              f"before its enable against {result['running'] * 1e3:.0f} mV on the others")
        figure(f"{name}_wrong", int(result["wrong"]))
        figure(f"{name}_null_mv", result["null"] * 1e3)
    figure("unrecovered", int(all(result["wrong"] for result in results.values())))


if __name__ == "__main__":
    try:
        main()
        time_figures()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
