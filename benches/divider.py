#!/usr/bin/env python3
# ==============================================================================
# divider.py           divide-by-32 count from 3.0 to 5.0 GHz
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, charge, crossings, cycle_counts, duty  # noqa: E402
from spicelib import BenchError, Corner, figure, read_table, run_deck, time_figures  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

FREQUENCIES = (3.0e9, 3.5e9, 3.8e9, 3.9e9, 4.0e9, 4.1e9, 4.2e9, 4.3e9, 4.4e9, 4.5e9, 5.0e9)
RATIO       = 32
PERIODS     = 6             # output periods counted at each frequency
RAMP        = 1e-9
SETTLE      = 8e-9          # latest time by which the supply and tail reference must have settled
SETTLED_V   = 3e-3          # settled within this of the final level, above the tail reference ripple
TANK        = 0.35          # peak per side at the tap buffer input, volts
SOURCE_OHMS = 50
STEPS       = 50            # time points a cycle of the input
CURRENT_AT  = 4.0e9

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCKS    = ("conv", "div1", "div2", "div8")
PROBES    = "v(sp) v(sn) v(vdd) v(vbn) v(c0) v(q1) v(q2) v(fb) " + " ".join(f"i(v{block})" for block in BLOCKS)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def stop_time(frequency):
    return SETTLE + (PERIODS + 1.5) * RATIO / frequency


def settling_time(t, v, tolerance):
    """Time from which v stays within tolerance of its final level, the mean of the last quarter of the run."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(t + v)):
        raise MeasureError("time and value must be equal finite 1-D series")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise")
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    final = float(np.mean(v[t >= t[0] + 0.75 * (t[-1] - t[0])]))
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if len(outside) == 0:
        return float(t[0])
    if outside[-1] == len(t) - 1:
        raise MeasureError("never settles")
    return float(t[outside[-1] + 1])


def count_errors(input_edges, output_edges, ratio=RATIO, periods=PERIODS):
    """Wrong output periods and the counts, from the output's rising edges after the supply has settled.

    An output that never toggles counts as one error. Periods missing from the
    expected number count as wrong, so an output that stops is caught too."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if input_edges.ndim != 1 or output_edges.ndim != 1 or not np.all(np.isfinite(input_edges)):
        raise MeasureError("edges must be finite 1-D series")
    if len(input_edges) < 2 * ratio:
        raise MeasureError(f"only {len(input_edges)} input edges")
    if len(output_edges) < 2:
        return 1, np.array([], dtype=int)
    if output_edges[0] < input_edges[0] or output_edges[-1] > input_edges[-1]:
        raise MeasureError("output edges outside the span of the input edges")
    counts = cycle_counts(input_edges, output_edges)
    wrong = int(np.sum(counts != ratio)) + max(0, periods - len(counts))
    return wrong, counts


def label(frequency):
    return f"{frequency / 1e9:.1f}".replace(".", "p")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner, name):
    vdd = corner.vdd
    first = FREQUENCIES[0]
    lines = [f"* divider bench, {corner.name}",
             corner.preamble(),
             f'.include "{os.path.expandvars(KIT_CELLS)}"', "",
             f".param freq = {first:g}", "",
             "* supplies, ramped from zero so that every divider starts from its own state",
             f"vdd      vdd     0 pwl(0 0 {RAMP:g} {vdd})",
             *[f"v{block:<7} vdd     vdd_{block} 0" for block in BLOCKS],
             "", "* tail reference like the bias block's, 100 uA into four 4 um references",
             "ibias    vdd     vbn 100u",
             "xmref    vbn     vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32",
             "", "* tank-like source, vdd common mode",
             f"vsp      sp      0 sin({vdd} {TANK} {{freq}} 0 0 0)",
             f"vsn      sn      0 sin({vdd} {TANK} {{freq}} 0 0 180)",
             f"rsp      sp      tankp {SOURCE_OHMS}",
             f"rsn      sn      tankn {SOURCE_OHMS}",
             "", "* tap buffer and divider chain",
             "xtap     tankp   tankn tp tn vbn vdd 0 cml_buf units=2",
             "xconv    tp      tn    c0 vdd_conv 0 cml2cmos",
             "xdiv1    c0      q1    qb1 vdd_div1 0 tspc_div2",
             "xdiv2    q1      q2    qb2 vdd_div2 0 tspc_div2",
             "xdiv8    q2      fb    vdd_div8 0 div8",
             "", "* PFD feedback flop and feedback divide-by-2",
             "xpfd_fb  fb      vdd   vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1",
             "xfb_half fb      half_d 0 0 vdd vdd half sky130_fd_sc_hd__dfxtp_1",
             "xhalf_n  half    0 0 vdd vdd half_d sky130_fd_sc_hd__inv_1",
             "", ".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, frequency in enumerate(FREQUENCIES):
        lines += [f"alterparam freq = {frequency:g}", "reset",
                  f"tran {1 / frequency / STEPS:.4g} {stop_time(frequency):.4g} 0 {1 / frequency / STEPS:.4g}",
                  f"wrdata {name}_{label(frequency)}.txt {PROBES}"]
        if index < len(FREQUENCIES) - 1:
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    corner = Corner.from_env()
    name = "divider"
    run_deck(corner, name, deck(corner, name))
    level = corner.vdd / 2
    errors = 0
    for frequency in FREQUENCIES:
        data = read_table(Path(corner.dir) / f"{name}_{label(frequency)}.txt")
        t = data["time"]
        stop = stop_time(frequency)
        if t[-1] < 0.99 * stop:
            raise BenchError(f"run at {frequency / 1e9:.1f} GHz ended at {t[-1] * 1e9:.2f} ns")
        tag = label(frequency)

        # Counting starts at the first output edge after the supply and the
        # tail reference have settled, so every period from then on must be 32.
        start = max(settling_time(t, data["v(vdd)"], SETTLED_V), settling_time(t, data["v(vbn)"], SETTLED_V))
        if start > SETTLE:
            raise BenchError(f"supply or tail reference still moving at {start * 1e9:.2f} ns at {tag}")
        source = data["v(sp)"] - data["v(sn)"]
        wrong, counts = count_errors(crossings(t, source, 0.0, "rise"),
                                     crossings(t, data["v(fb)"], level, "rise", start))
        errors += wrong
        print(f"# {frequency / 1e9:.1f} GHz: settled at {start * 1e9:.2f} ns, "
              f"counts {' '.join(str(count) for count in counts) or 'none'}")
        if len(counts):
            figure(f"count_min_{tag}", int(counts.min()))
            figure(f"count_max_{tag}", int(counts.max()))
        try:
            figure(f"duty_pct_{tag}", 100 * duty(t, data["v(c0)"], level, start))
        except MeasureError as error:
            print(f"# {frequency / 1e9:.1f} GHz: no converter duty ({error})")
        if frequency == CURRENT_AT:
            currents = {block: abs(charge(t, data[f"i(v{block})"], start, t[-1])) / (t[-1] - start)
                        for block in BLOCKS}
            for block, current in currents.items():
                figure(f"idd_{block}_ma", current * 1e3)
            figure("idd_ma", sum(currents.values()) * 1e3)
    figure("errors", errors)


if __name__ == "__main__":
    try:
        main()
        time_figures()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
