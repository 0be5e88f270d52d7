#!/usr/bin/env python3
# ==============================================================================
# tank.py              tank loss, start-up margin and swing of the drawn core
# ==============================================================================

import dataclasses
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import core  # noqa: E402
import osc  # noqa: E402
import tank_view  # noqa: E402
import wiring  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicelib import (ROOT, BenchError, Corner, check_operating_point, figure, measures,  # noqa: E402
                      read_table, run_deck, time_figures)

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DECK        = Path(__file__).resolve().parent / "tank.sp"
LEVELS      = ["circuits/bias.spice", "circuits/osc_steer.spice", "circuits/vco.spice"]
BANDS       = [0, 8, 15]
START_BAND  = 8             # the trim and the band search start from band 8
START_CODE  = 15
PHASES      = [0, 45, 90, 135, 180, 225, 270, 315]     # xp0..xp3, xn0..xn3
DRIVE       = 1e-3
VMID        = 18 / 36

# The capacitance-only view runs a wide sweep, and the resistive view a
# narrow one about each resonance that it found, at half a percent a point.
WIDE        = (3.0e9, 5.5e9, 251)
NARROW      = 0.04
NARROW_STEP = 0.005

# Amplitude trip a side of the peak detector, from the blocks bench at the
# same corner. The trim ends two codes above its last failing code, so the
# resistive view's swing at code 13 must clear it.
TRIP        = {"tt_27C_1v80": 0.294, "ss_125C_1v71": 0.265, "ff_n40C_1v89": 0.315}
SWING_CODE  = 13


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def mode_admittance(table, phases=PHASES, drive=DRIVE):
    """Frequency and the mode's admittance a port, sum(I conj V) / sum |V|^2, from a table of vr/vi columns."""
    try:
        frequency = np.asarray(table["frequency"], dtype=float)
        volts = np.array([table[f"vr{k}"] + 1j * table[f"vi{k}"] for k in range(len(phases))])
    except KeyError as error:
        raise MeasureError(f"table lacks {error}") from None
    currents = drive * np.exp(1j * np.radians(phases))[:, None]
    power = np.sum(np.abs(volts) ** 2, axis=0)
    if not np.all(np.isfinite(volts)) or np.any(power <= 0):
        raise MeasureError("port voltages must be finite and not all zero")
    return frequency, np.sum(currents * np.conj(volts), axis=0) / power


def resonance(frequency, admittance):
    """Frequency at which the susceptance rises through zero, and the conductance there."""
    frequency, admittance = np.asarray(frequency, dtype=float), np.asarray(admittance)
    if frequency.ndim != 1 or len(frequency) < 3 or admittance.shape != frequency.shape:
        raise MeasureError("three points or more are needed")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    susceptance, conductance = admittance.imag, admittance.real
    found = [k for k in range(len(frequency) - 1) if susceptance[k] < 0 <= susceptance[k + 1]]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} resonances in {frequency[0] / 1e9:.3f} to {frequency[-1] / 1e9:.3f} GHz")
    k = found[0]
    part = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    f0 = frequency[k] + part * (frequency[k + 1] - frequency[k])
    return float(f0), float(conductance[k] + part * (conductance[k + 1] - conductance[k]))


def coil_conductance(f, series, inductance):
    """Parallel conductance of a coil half of given series resistance at f."""
    w = 2 * np.pi * f
    return series / (series ** 2 + (w * inductance) ** 2)


def loss_share(conductance, f, series, inductance):
    """The loss that is not the coil's, in percent of the coil's own at f."""
    coil = coil_conductance(f, series, inductance)
    return 100 * (conductance - coil) / coil


def startup_margin(off, on):
    """The pair's negative conductance over the tank's loss conductance, from the mode's conductance with tails off and on."""
    if not np.isfinite(off) or not np.isfinite(on) or off <= 0:
        raise MeasureError("the tank's conductance with tails off must be finite and positive")
    return (off - on) / off


def tail_mismatch(c, rc):
    """Largest difference of a core's tail current between the views, in percent of the capacitance-only one."""
    c, rc = np.asarray(c, dtype=float), np.asarray(rc, dtype=float)
    if c.ndim != 1 or len(c) == 0 or c.shape != rc.shape:
        raise MeasureError("one tail current a core in each view is needed")
    if not np.all(np.isfinite(c)) or not np.all(np.isfinite(rc)) or np.any(c <= 0):
        raise MeasureError("tail currents must be finite and positive in the capacitance-only view")
    deviation = 100 * (rc / c - 1)
    return float(deviation[np.argmax(np.abs(deviation))])


def scaled_swing(swing_c, rp_c, rp_rc, tail_c, tail_rc):
    """Swing of the resistive view from the capacitance-only one, scaled by parallel resistance and tail current."""
    values = np.array([swing_c, rp_c, rp_rc, tail_c, tail_rc], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("swing, parallel resistances and tail currents must be finite and positive")
    return float(swing_c * (rp_rc / rp_c) * (tail_rc / tail_c))


def trip(corner_name):
    """Amplitude trip of the corner, in volts."""
    if corner_name not in TRIP:
        raise BenchError(f"no amplitude trip for corner {corner_name}")
    return TRIP[corner_name]


def worst(values):
    """Band and value of the largest entry of a band -> value mapping."""
    if not values or not all(np.isfinite(value) for value in values.values()):
        raise MeasureError("no values, or one that is not finite")
    band = max(sorted(values), key=lambda key: values[key])
    return band, values[band]


def coil_values(text):
    """Series resistance and inductance of one half of osc_coil."""
    block = re.search(r"^\.subckt\s+osc_coil\b.*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise BenchError("no osc_coil in the coil netlist")
    series = re.search(r"^rhalf_p\s+\S+\s+\S+\s+(\S+)", block[0], re.M | re.I)
    inductance = re.search(r"^lhalf_p\s+\S+\s+\S+\s+(\S+)", block[0], re.M | re.I)
    if not series or not inductance:
        raise BenchError("osc_coil lacks lhalf_p or rhalf_p")
    return tank_view.number(series[1]), tank_view.number(inductance[1])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def setup(corner, netlist, windows, series):
    """tank_setup.inc: the corner's includes, supply and sweeps."""
    lines = [f"* tank_setup.inc  {corner.name}, written by benches/tank.py",
             f'.include "{corner.header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / name}"' for name in LEVELS]
    lines += [f".param vdd = {corner.vdd:g}", f".param vmid = {VMID * corner.vdd:.4f}",
              f".csparam vdd_level = {corner.vdd:g}", f".csparam rcoil_value = {series:g}"]
    for name, (start, stop, points) in windows.items():
        lines += [f".csparam {name}_start = {start:.6g}", f".csparam {name}_stop = {stop:.6g}"]
    lines += [f".csparam points_on = {windows['fon'][2]}", f".csparam points_off = {windows['fb8'][2]}"]
    return "\n".join(lines) + "\n"


def simulate(corner, view, netlist, windows, series):
    """One ngspice run of tank.sp on a view; returns its tables and tail currents."""
    folder = Path(corner.dir) / view
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tank_setup.inc").write_text(setup(corner, netlist, windows, series))
    if not DECK.is_file():
        raise BenchError(f"missing {DECK}")
    print(f"# {view} view: simulation starts", flush=True)
    started = time.time()
    log = run_deck(dataclasses.replace(corner, dir=folder), "tank", DECK.read_text(), minutes=30)
    print(f"# {view} view: simulation ends after {time.time() - started:.0f} s", flush=True)
    check_operating_point(view, log)
    values = measures(log)
    tails = [values.get(f"tail{core}") for core in range(4)]
    if any(tail is None for tail in tails):
        raise BenchError(f"{view}: no tail currents in the log")
    tables = {"on": read_table(folder / f"tank_on_{START_BAND}.txt")}
    tables.update({band: read_table(folder / f"tank_off_{band}") for band in BANDS})
    return tables, tails


def analyse(tables, series, inductance):
    """Resonance, conductance and loss share of each analysis of one view."""
    result = {}
    for key, table in tables.items():
        f0, conductance = resonance(*mode_admittance(table))
        result[key] = {"f": f0, "g": conductance, "share": loss_share(conductance, f0, series, inductance)}
    return result


def swing_deck(corner):
    """Transient of the capacitance-only view with its loads at the start band and the swing code."""
    vdd = corner.vdd
    lines = [f"* tank swing at band {START_BAND}, code {SWING_CODE}, {corner.name}",
             corner.preamble(*core.LEVELS), ".option method=trap", ""]
    lines += osc.sources(vdd) + osc.bias_part() + [" ".join(osc.VCO_TOP)] + osc.load_part() + osc.kicks()
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += osc.alter(osc.bit_levels(osc.AMPS, SWING_CODE, vdd) + osc.bit_levels(osc.ENABLE, 15, vdd)
                       + osc.bit_levels(osc.BITS, START_BAND, vdd))
    lines += osc.run_lines(corner.netlist, f"swing_{SWING_CODE}") + [".endc", ".end", ""]
    return "\n".join(lines)


def swing_run(corner):
    """Swing a side of the capacitance-only view at the swing code, in volts."""
    folder = Path(corner.dir) / "swing"
    print(f"# c view: transient at band {START_BAND}, code {SWING_CODE} starts", flush=True)
    run_deck(dataclasses.replace(corner, dir=folder), "swing", swing_deck(corner), minutes=30)
    run = osc.analyse(folder / f"swing_{SWING_CODE}.txt", dying=True)
    if run["f"] is None:
        raise BenchError(f"the capacitance-only view does not oscillate at code {SWING_CODE}")
    print(f"# c view: {run['amp'] * 1e3:.1f} mV a side at {run['f'] / 1e9:.4f} GHz", flush=True)
    return run["amp"]


def narrow(f0):
    points = int(round(2 * NARROW / NARROW_STEP)) + 1
    return (f0 * (1 - NARROW), f0 * (1 + NARROW), points)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(group=None, step="settled"):
    corner = Corner.from_env()
    res = wiring.corner_res(corner.name)
    limit = trip(corner.name)
    series, inductance = coil_values((ROOT / "circuits/vco.spice").read_text())
    print(f"# {corner.name}: res {res}, {corner.temp:g} C, coil half {series:g} Ohm, {inductance * 1e9:g} nH")

    wide = {name: WIDE for name in ["fon"] + [f"fb{band}" for band in BANDS]}
    tables, tails_c = simulate(corner, "c", corner.netlist, wide, series)
    c = analyse(tables, series, inductance)

    print("# rc view: Magic's resistive extraction at the corner", flush=True)
    path, summary, _ = tank_view.settled_view(res, corner.temp, Path(corner.dir) / "view", corner.netlist,
                                              group=group, step=step)
    if group:
        print(f"# only the {group} group's resistors kept, every other one's nodes merged")
    if step != "settled":
        print(f"# resistive view at step {step} of its settling, not the settled view")
    print(f"# settled view: {summary['resistors']} resistors, {summary['fingers']} gate fingers settled, "
          f"{summary['grounded']} vss nodes on the buses, poly {summary['sheet']:.2f} Ohm/sq, "
          f"metal 5 x{summary['metal5_factor']:.3f}", flush=True)
    windows = {"fon": narrow(c["on"]["f"])} | {f"fb{band}": narrow(c[band]["f"]) for band in BANDS}
    tables, tails_rc = simulate(corner, "rc", path, windows, series)
    rc = analyse(tables, series, inductance)

    print("\n# view band  f (GHz)   Rp a half (Ohm)  loss over the coils' (%)")
    for name, view in (("c", c), ("rc", rc)):
        for band in BANDS:
            print(f"# {name:4s} {band:4d}  {view[band]['f'] / 1e9:8.4f}  {1 / view[band]['g']:10.1f}  "
                  f"{view[band]['share']:10.2f}")
    print(f"# tails on, band {START_BAND}, code {START_CODE}: conductance a half {c['on']['g'] * 1e3:.3f} mS "
          f"(c), {rc['on']['g'] * 1e3:.3f} mS (rc)")
    print("# tail currents (mA): c " + " ".join(f"{tail * 1e3:.3f}" for tail in tails_c)
          + ", rc " + " ".join(f"{tail * 1e3:.3f}" for tail in tails_rc) + "\n")

    added = {band: rc[band]["share"] - c[band]["share"] for band in BANDS}
    band, largest = worst(added)
    for item in BANDS:
        figure(f"f_c_b{item}_ghz", c[item]["f"] / 1e9)
        figure(f"f_rc_b{item}_ghz", rc[item]["f"] / 1e9)
        figure(f"rp_c_b{item}_ohm", 1 / c[item]["g"])
        figure(f"rp_rc_b{item}_ohm", 1 / rc[item]["g"])
        figure(f"share_c_b{item}_pct", c[item]["share"])
        figure(f"added_b{item}_pct", added[item])
    figure("added_loss_pct", largest)
    figure("added_loss_band", band)
    figure("share_c_pct", c[band]["share"])
    figure("startup_margin", startup_margin(rc[START_BAND]["g"], rc["on"]["g"]))
    figure("startup_margin_c", startup_margin(c[START_BAND]["g"], c["on"]["g"]))
    figure("gneg_ms", (rc[START_BAND]["g"] - rc["on"]["g"]) * 1e3)
    figure("tail_ma_c", np.mean(tails_c) * 1e3)
    figure("tail_ma_rc", np.mean(tails_rc) * 1e3)
    figure("tail_min_ma_rc", min(tails_rc) * 1e3)
    figure("tail_mismatch_pct", tail_mismatch(tails_c, tails_rc))

    # The group and step runs share the capacitance-only view, so they skip
    # its transient.
    if group or step != "settled":
        return
    swing_c = swing_run(corner)
    swing_rc = scaled_swing(swing_c, 1 / c[START_BAND]["g"], 1 / rc[START_BAND]["g"], np.mean(tails_c), np.mean(tails_rc))
    figure(f"swing_c_{SWING_CODE}_mv", swing_c * 1e3)
    figure(f"swing_rc_{SWING_CODE}_mv", swing_rc * 1e3)
    figure("trip_mv", limit * 1e3)
    figure(f"swing_{SWING_CODE}_over_trip_mv", (swing_rc - limit) * 1e3)


if __name__ == "__main__":
    # --group NAME keeps one net group's resistors and --step NAME stops the
    # view's settling at a step, both for tools/tank_groups.py
    arguments = sys.argv[1:]
    options = dict(zip(arguments[::2], arguments[1::2]))
    if len(arguments) % 2 or not set(options) <= {"--group", "--step"}:
        sys.exit("usage: tank.py [--group NAME] [--step NAME]")
    try:
        main(options.get("--group"), options.get("--step", "settled"))
        time_figures()
    except (BenchError, MeasureError, tank_view.ViewError, wiring.WiringError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
