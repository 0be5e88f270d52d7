#!/usr/bin/env python3
# ==============================================================================
# pump.py              reference spur of the detector, pump and filter
# ==============================================================================
# The figure is the first sideband of narrow-band FM, 20 log10(beta / 2) with
# beta = Kvco x ripple / fref. The ripple is the 125 MHz component of vctl in
# a transistor run of the detector, pump, filter, bias and both limit
# comparators (with the flop that clocks them), loaded by the extracted
# oscillator running at its lock band. The clocks come from pulse sources
# through the kit's clock buffers, the feedback delayed so that the filter
# holds still, which is the loop's settled offset at this corner and lock
# point. A kit buffer stands in for the divider's last stage, which can move
# the offset read at the detector's inputs but not the net charge of zero
# that defines it. Kvco is the slope of the same oscillator's tuning curve at
# the lock point, at the band and tail code that the search and the trim
# leave, from short runs in this command.
#
# The figure includes charge sharing, switch injection, pump mismatch, the
# leakage of every device on vctl and vint, and the comparators' kickback, as
# far as they reach vctl at 125 MHz. It leaves out the higher harmonics of the
# ripple and the sidebands at half the reference that the 62.5 MHz comparator
# clock makes (half_spur_dbc prints the latter, unjudged), coupling through
# the supplies and the substrate, the divider's load on the oscillator, device
# mismatch and noise. The devices are nominal and noiseless.

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
from loop import FILTER_NET, holds  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicelib import OPERATING_POINT, BenchError, Corner, figure, read_table, time_figures  # noqa: E402
from trim import tail_code  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_REF        = 125e6
T_REF        = 1 / F_REF
N_DIV        = 32
FIRST_EDGE   = 2e-9          # first reference edge
HOLD         = 2             # reference cycles with both filter nodes held at the lock point
SETTLE       = 3             # cycles after release that are not measured
MEASURED     = 8             # whole cycles in the DFT, a multiple of four for the half-rate line
SEARCH       = 4             # cycles of the charge reading, and the window of the search runs
DELAYS       = (-20e-12, 20e-12)
SEARCH_RUNS  = 4
CLOSE        = 1e-12         # settled offset found to within this
STEP         = 5e-12
EDGE         = 100e-12
BENCH_R      = 50
SETTLED      = 0.1           # largest change of the ripple from the first to the second half
FLOOR        = 2e-6          # ripple below which that change is not judged
UNIT_DECKS   = ("pump_unit", "sense_unit")
KIT_CELLS    = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
HERE         = Path(__file__).resolve().parent

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def period_means(t, v, frequency, start, cycles, per_cycle=256):
    """Samples on a uniform grid over whole periods from start, and the mean of each period."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and value must be equal 1-D series of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("series holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    if not (frequency > 0 and int(cycles) == cycles and cycles >= 1):
        raise MeasureError("need a positive frequency and a whole number of cycles")
    cycles = int(cycles)
    stop = start + cycles / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasureError("DFT window lies outside the run")
    grid = start + np.arange(cycles * per_cycle) / (per_cycle * frequency)
    samples = np.interp(grid, t, v)
    return grid, samples, samples.reshape(cycles, per_cycle).mean(axis=1)


def fundamental(t, v, frequency, start, cycles, block=1):
    """Peak amplitude of the component of v at frequency over whole periods from start.

    A slow drift of vctl would leak into the fundamental, so the line through the
    means of the first and last block periods is removed first. Such means are free
    of the ripple, unlike a least-squares line. A block of two periods also keeps a
    line at half the frequency, from the comparators' clock, out of the drift."""
    grid, samples, _ = period_means(t, v, frequency, start, cycles)
    if cycles > block:
        samples = samples - drift(t, v, frequency, start, cycles, block) * (grid - start)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2 * abs(np.mean(samples * phasor)))


def drift(t, v, frequency, start, cycles, block=1):
    """Rate of change of v in V/s, from the means of the first and last block whole periods."""
    if not (int(block) == block and block >= 1 and cycles > block and cycles % block == 0):
        raise MeasureError("drift needs a whole number of blocks, two or more")
    _, _, means = period_means(t, v, frequency, start, cycles)
    means = means.reshape(-1, int(block)).mean(axis=1)
    return float((means[-1] - means[0]) * frequency / (cycles - block))


def spur_dbc(amplitude, kvco, fref):
    """Sideband of a narrow-band FM carrier whose control moves amplitude volts peak at fref."""
    if not (np.isfinite(amplitude) and amplitude > 0 and kvco > 0 and fref > 0):
        raise MeasureError("spur needs a positive amplitude, gain and reference frequency")
    return float(20 * np.log10(kvco * amplitude / (2 * fref)))


def next_delay(points):
    """Feedback delay at which the filter holds still, by the secant through the two runs
    nearest to it. A later feedback edge widens the up pulse, so the charge must rise with it."""
    if len(points) < 2:
        raise MeasureError("the secant needs two runs")
    values = np.asarray(points, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)):
        raise MeasureError("runs must be finite (delay, charge) pairs")
    (d1, r1), (d2, r2) = sorted(points, key=lambda point: abs(point[1]))[:2]
    if d1 == d2:
        raise MeasureError("two runs at one delay")
    slope = (r2 - r1) / (d2 - d1)
    if not slope > 0:
        raise MeasureError("the charge does not rise as the feedback comes later")
    return d1 - r1 / slope, slope


def settled(first, second):
    """True when the ripple of the two halves of the window agree."""
    if not (np.isfinite(first) and np.isfinite(second) and first >= 0 and second >= 0):
        raise MeasureError("ripple halves must be finite and not negative")
    return abs(second - first) <= max(SETTLED * max(first, second), FLOOR)


# ------------------------------------------------------------------------------
# Oscillator gain at the lock point
# ------------------------------------------------------------------------------

def oscillator_gain(corner, design, tail):
    """Band that the search leaves for 4 GHz at vmid, the lock point on its tuning curve and Kvco there."""
    folder = Path(corner.dir)
    table = [blocks.Run(f"band_{code}", code, None, tail) for code in blocks.CODES]
    blocks.parallel([(blocks.simulate, (corner, "osc_bands_a", blocks.oscillator_deck(corner, design, table[:8]))),
                     (blocks.simulate, (corner, "osc_bands_b", blocks.oscillator_deck(corner, design, table[8:])))])
    bands = {code: blocks.analyse_oscillation(folder / f"band_{code}.txt") for code in blocks.CODES}
    if any(run is None for run in bands.values()):
        raise BenchError("a band run did not oscillate")
    f_vmid = np.array([bands[code]["f"] for code in blocks.CODES])
    band = fit.bands_left(f_vmid, N_DIV * F_REF)[0]

    tuning = [blocks.Run(f"tune_{band}_{vctl:g}", band, vctl, tail) for vctl in blocks.TUNING]
    half = (len(tuning) + 1) // 2
    blocks.parallel([(blocks.simulate, (corner, "osc_tune_a", blocks.oscillator_deck(corner, design, tuning[:half]))),
                     (blocks.simulate, (corner, "osc_tune_b", blocks.oscillator_deck(corner, design, tuning[half:])))])
    points = [(bands[band]["vctl"], bands[band]["f"])]
    for vctl in blocks.TUNING:
        run = blocks.analyse_oscillation(folder / f"tune_{band}_{vctl:g}.txt")
        if run is None:
            raise BenchError(f"band {band} at vctl {vctl:g} V did not oscillate")
        points.append((vctl, run["f"]))
    vctl, frequency = (np.array(column) for column in zip(*sorted(points)))
    vlock, kvco = fit.tuning_point(vctl, frequency, N_DIV * F_REF)
    return {"band": band, "tail": tail, "vlock": vlock, "kvco": kvco}


# ------------------------------------------------------------------------------
# Spur deck
# ------------------------------------------------------------------------------

def loop_part(design):
    """Detector, pump, filter, limit comparators and their clocks as the pll connects them, with the
    stage that drives the detector's feedback input left out for the bench's own driver."""
    driver = blocks.divider_chain(design)[-1][0]
    pfd, pump, lpf = (design.one(model) for model in ("pfd", "cpump", "lpf"))
    sensed = blocks.comparator_inputs(design)
    if set(sensed.values()) != {FILTER_NET} or design.pins(lpf)["zero"] != FILTER_NET:
        raise BenchError(f"the limit comparators do not both sense the filter node {FILTER_NET}")
    pins = design.pins(pfd)
    if pins["fb"] != "fb" or design.pins(pump)["out"] != "vctl":
        raise BenchError("the detector's feedback net is not fb or the pump does not drive vctl")
    comparators = [item for item in design.pll.instances
                   if item.model.lower() in blocks.COMPARATORS and FILTER_NET in item.nodes]
    clocks = {design.pins(item)["clk"] for item in comparators} | {pins["ref"], pins["fb"]}
    chosen = [pfd, pump, lpf, *comparators]
    for item in design.pll.instances:
        if item is not driver and item not in chosen and item.model.lower() != "vco" and clocks & set(item.nodes):
            chosen.append(item)
    ground = blocks.ground_map(design)
    lines = [item.line({**ground, "vctl": "bench_pump_out"} if item is pump else ground) for item in chosen]
    return lines + ["vpumpout  bench_pump_out vctl 0"]


def spur_deck(corner, design, kit, gain, delay, measured, name):
    """Oscillator at the lock band with the detector, pump and filter on vctl, feedback delay seconds
    after the reference at the sources. Returns the deck and its measuring window."""
    vdd = corner.vdd
    release = FIRST_EDGE + (HOLD - 0.5) * T_REF
    start = release + SETTLE * T_REF
    stop = start + measured * T_REF + 0.2e-9
    width = T_REF / 2 - EDGE
    lines = blocks.title(corner, f"pump spur at {delay * 1e12:+.2f} ps")
    lines.insert(2, f'.include "{kit}"')
    lines += blocks.supplies(design, vdd)
    lines += blocks.controls(design, gain["band"], gain["tail"], vdd) + [""]
    lines += blocks.oscillator_part(design) + blocks.kicks(design.tank()) + [""]
    lines += [f"vref      bench_ref 0 pulse(0 {vdd} {FIRST_EDGE:.6g} {EDGE:g} {EDGE:g} {width:.6g} {T_REF:.6g})",
              f"rref      bench_ref ref_in {BENCH_R}",
              f"vfb       bench_fb  0 pulse(0 {vdd} {FIRST_EDGE + delay:.6g} {EDGE:g} {EDGE:g} {width:.6g} {T_REF:.6g})",
              f"rfb       bench_fb  bench_fb_in {BENCH_R}",
              "xbench_fb bench_fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2",
              f"vcpen     cp_en     0 {vdd}",
              "vpreset   vctl_preset 0 0", ""]
    lines += loop_part(design) + [""]
    lines += holds(gain["vlock"], gain["vlock"], release, "").splitlines() + [""]
    probes = f"v(ref) v(fb) v(vctl) v({FILTER_NET}) v(vctl_lo) v(vctl_hi) i(vpumpout) i(vhold) i(vholdint)"
    lines += [".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:g} {stop:.6g} 0 {STEP:g}", "rusage everything", f"wrdata {name}.txt {probes}",
              ".endc", ".end", ""]
    return "\n".join(lines), start


COLUMNS = ("time", "v(ref)", "v(fb)", "v(vctl)", f"v({FILTER_NET})", "v(vctl_lo)", "v(vctl_hi)", "i(vpumpout)",
           "i(vhold)", "i(vholdint)")


def analyse_spur(path, vdd, start, measured):
    """Ripple, offsets and the charge left on the filter each cycle, over measured whole reference
    periods from start.

    The charge is the pump's output charge less what the loads on vctl and vint leak, which the
    hold sources and the pump supply at the operating point. It is read from currents, because
    after release the filter shares charge between C2 and C1 for several cycles, which moves
    the drift of either node even where the net charge is zero."""
    data = read_table(path)
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise BenchError(f"{Path(path).name} has no {missing[0]}")
    t, vctl = data["time"], data["v(vctl)"]
    half = measured // 2
    reference = measure.crossings(t, data["v(ref)"], vdd / 2, "rise", start=start)
    feedback = measure.crossings(t, data["v(fb)"], vdd / 2, "rise", start=start - T_REF / 2)
    if len(reference) < measured or len(feedback) < measured:
        raise BenchError(f"{Path(path).name}: fewer than {measured} clock edges in the window")
    flags = [data[f"v({net})"][t >= start] for net in ("vctl_lo", "vctl_hi")]
    pump = data["i(vpumpout)"]
    leak = float(pump[0] - data["i(vhold)"][0] - data["i(vholdint)"][0])
    charge = measure.charge(t, pump, start, start + SEARCH * T_REF) / SEARCH - leak * T_REF
    return {"charge": charge, "leak": leak,
            "ripple": fundamental(t, vctl, F_REF, start, measured, 2),
            "first": fundamental(t, vctl, F_REF, start, half, 2),
            "second": fundamental(t, vctl, F_REF, start + half * T_REF, half, 2),
            "half_rate": fundamental(t, vctl, F_REF / 2, start, half),
            "offset": float(np.mean(measure.edge_offsets(reference[:measured], feedback))),
            "vctl": float(np.mean(vctl[t >= start])),
            "flags": [int(flag.max() > vdd / 2) for flag in flags]}


def spur_run(corner, design, kit, gain, delay, measured, name):
    deck, start = spur_deck(corner, design, kit, gain, delay, measured, name)
    blocks.simulate(corner, name, deck)
    return {"delay": delay, **analyse_spur(Path(corner.dir) / f"{name}.txt", corner.vdd, start, measured)}


def settled_offset(corner, design, kit, gain):
    """Runs from two feedback delays and the secant on the charge left each cycle, to a run where the filter holds still."""
    runs = blocks.parallel([(spur_run, (corner, design, kit, gain, delay, SEARCH, f"search_{index}"))
                            for index, delay in enumerate(DELAYS)])
    while True:
        delay, slope = next_delay([(run["delay"], run["charge"]) for run in runs])
        if len(runs) >= SEARCH_RUNS:
            raise BenchError(f"no settled offset after {len(runs)} runs, last charge {runs[-1]['charge'] * 1e15:.3g} fC")
        run = spur_run(corner, design, kit, gain, delay, MEASURED, f"spur_{len(runs)}")
        runs.append(run)
        if abs(run["charge"] / slope) <= CLOSE:
            return run, runs, slope


# ------------------------------------------------------------------------------
# Unit testbenches
# ------------------------------------------------------------------------------

def corner_file(corner, folder):
    """Model header, leaf netlist, kit cells, supply and temperature for the unit testbenches."""
    cells = Path(os.path.expandvars(KIT_CELLS))
    if not cells.is_file():
        raise BenchError(f"missing {cells}")
    path = Path(folder) / "corner.inc"
    path.write_text(f"* corner {corner.name}, written by pump.py\n"
                    f'.include "{corner.header}"\n.include "{corner.netlist}"\n.include "{cells}"\n'
                    f".param supply = {corner.vdd:g}\n.temp {corner.temp:g}\n")
    return path


def unit_runs(corner):
    """Both unit testbenches at this corner, side by side. Only the pump's counts its failed checks."""
    folder = Path(corner.dir)
    folder.mkdir(parents=True, exist_ok=True)
    corner_file(corner, folder)
    logs = blocks.parallel([(blocks.simulate, (corner, name, (HERE / f"{name}.sp").read_text()))
                            for name in UNIT_DECKS])
    found = re.findall(r"(?m)^fails\s*=\s*(\S+)", logs[0])
    if not found:
        raise BenchError("pump_unit: no fails in the log")
    figure("pump_unit_fails", float(found[-1]))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    corner = Corner.from_env()
    folder = Path(corner.dir)
    folder.mkdir(parents=True, exist_ok=True)
    design = blocks.read_design(corner)
    kit = blocks.kit_cells(corner, design, folder)

    gain = oscillator_gain(corner, design, tail_code(corner, design, kit))
    run, runs, slope = settled_offset(corner, design, kit, gain)
    if not settled(run["first"], run["second"]):
        raise BenchError(f"ripple still moving, {run['first'] * 1e6:.2f} then {run['second'] * 1e6:.2f} uV")
    if any(run["flags"]):
        raise BenchError(f"a vctl flag is set at the lock point {run['vctl']:.3f} V")

    figure("spur_dbc", spur_dbc(run["ripple"], gain["kvco"], F_REF))
    figure("half_spur_dbc", spur_dbc(run["half_rate"], gain["kvco"], F_REF))
    figure("ripple_uv", run["ripple"] * 1e6)
    figure("kvco_mhz_v", gain["kvco"] / 1e6)
    figure("vctl_lock_v", gain["vlock"])
    figure("vctl_run_v", run["vctl"])
    figure("band_lock", gain["band"])
    figure("tail_code", gain["tail"])
    figure("settled_offset_ps", run["offset"] * 1e12)
    figure("residual_offset_ps", run["charge"] / slope * 1e12)
    figure("detector_gain_ua", slope * 1e6)
    figure("leakage_na", run["leak"] * 1e9)
    figure("offset_runs", len(runs))


if __name__ == "__main__":
    try:
        if "--unit" in sys.argv[1:]:
            unit_runs(Corner.from_env())
        else:
            main()
        time_figures()
    except (BenchError, MeasureError, KeyError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
