#!/usr/bin/env python3
# ==============================================================================
# pump.py              reference spur of the PFD, pump and filter
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError  # noqa: E402
from spicelib import BenchError, Corner, figure, read_table, run_deck  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

FREF      = 125e6
KVCO      = 110e6        # Hz/V at the lock point, until the oscillator bench supplies it
VCO_LOAD  = 1e-12        # oscillator vctl load, farads
CYCLES    = 22
MEASURED  = 10           # last whole cycles taken into the DFT
PRESET    = 2            # cycles with vctl held at vmid
STEP      = 5e-12
EDGE      = 100e-12

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def fundamental(t, v, frequency, start, cycles):
    """Peak amplitude of the component of v at frequency over whole periods from start.

    A slow drift of vctl would leak into the fundamental, so the line through the
    means of the first and last periods is removed first. Period means are free of
    the ripple, unlike a least-squares line."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and value must be equal 1-D series of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("series holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    if not (frequency > 0 and int(cycles) == cycles and cycles >= 1):
        raise MeasureError("need a positive frequency and a whole number of cycles")
    stop = start + cycles / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasureError("DFT window lies outside the run")

    per_cycle = 256
    cycles = int(cycles)
    grid = start + np.arange(cycles * per_cycle) / (per_cycle * frequency)
    samples = np.interp(grid, t, v)

    if cycles > 1:
        means = samples.reshape(cycles, per_cycle).mean(axis=1)
        slope = (means[-1] - means[0]) * frequency / (cycles - 1)
        samples = samples - slope * (grid - start)

    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2 * abs(np.mean(samples * phasor)))


def spur_dbc(amplitude, kvco, fref):
    """Sideband of a narrow-band FM carrier whose control moves amplitude volts peak at fref."""
    if not (np.isfinite(amplitude) and amplitude > 0 and kvco > 0 and fref > 0):
        raise MeasureError("spur needs a positive amplitude, gain and reference frequency")
    return float(20 * np.log10(kvco * amplitude / (2 * fref)))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner, name):
    period = 1 / FREF
    stop = CYCLES * period
    side = (-0.6 + np.sqrt(0.36 + 8 * VCO_LOAD * 1e15)) / 4
    lines = [f"* pump spur bench, {corner.name}",
             corner.preamble(),
             f'.include "{os.path.expandvars(KIT_CELLS)}"', "",
             "* supply, bias and preset",
             f"vdd      vdd     0 {corner.vdd}",
             "xbias    vbn vbp vmid vgb vthr vlo vhi vdd 0 bias",
             f"vpre     preset  0 pwl(0 {corner.vdd} {PRESET * period:.6g} {corner.vdd} "
             f"{PRESET * period + EDGE:.6g} 0)",
             "", "* aligned clocks through kit buffers",
             f"vref     rs      0 pulse(0 {corner.vdd} {period / 2:.6g} {EDGE:g} {EDGE:g} "
             f"{period / 2 - EDGE:.6g} {period:.6g})",
             f"vfb      fs      0 pulse(0 {corner.vdd} {period / 2:.6g} {EDGE:g} {EDGE:g} "
             f"{period / 2 - EDGE:.6g} {period:.6g})",
             "xbref    rs      0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
             "xbfb     fs      0 0 vdd vdd fb  sky130_fd_sc_hd__buf_2",
             "", "* detector, pump and filter",
             "xpfd     ref fb up upb dn dnb vdd 0 pfd",
             "xcp      up upb dn dnb vdd vctl vbn vdd 0 cpump",
             "xlpf     vctl vint preset vmid 0 lpf",
             "", "* oscillator control load",
             f"xcvco    vctl    0 sky130_fd_pr__cap_mim_m3_1 w={side:.4g} l={side:.4g}",
             "", ".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {STEP:g} {stop:.6g} 0 {STEP:g}",
             f"wrdata {name}.txt v(vctl) v(up) v(dn)",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    corner = Corner.from_env()
    name = "pump"
    run_deck(corner, name, deck(corner, name))
    data = read_table(Path(corner.dir) / f"{name}.txt")
    start = (CYCLES - MEASURED) / FREF
    ripple = fundamental(data["time"], data["v(vctl)"], FREF, start, MEASURED)
    figure("spur_dbc", spur_dbc(ripple, KVCO, FREF))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
