#!/usr/bin/env python3
# ==============================================================================
# core.py              tuning cover of the drawn oscillator core
# ==============================================================================

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicelib import BenchError, Corner, figure, run_deck, time_figures  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

COVER_LOW   = 3.9e9
COVER_HIGH  = 4.1e9

# osc_core.toml lists the core alone, so the loads and the bias come in here
# as schematics.
LEVELS      = ["circuits/cml_buf.spice", "circuits/peak_det.spice", "circuits/bias.spice",
               "circuits/osc_steer.spice", "circuits/vco.spice", "circuits/spine.spice"]


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def cover_margin(frequencies):
    """Smaller of COVER_LOW less the slowest run and the fastest run less COVER_HIGH, in Hz."""
    values = np.asarray(list(frequencies), dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("two positive frequencies or more are needed")
    return float(min(COVER_LOW - values.min(), values.max() - COVER_HIGH))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def control(vdd, netlist):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += osc.alter(osc.bit_levels(osc.AMPS, osc.START_CODE, vdd))
    lines += osc.alter(osc.bit_levels(osc.ENABLE, 15, vdd))
    for code in osc.CODES:
        lines += ["", f"* code {code}"] + osc.alter(osc.bit_levels(osc.BITS, code, vdd))
        for vctl in osc.table_vctl(vdd):
            lines += [f"alter vctl dc = {vctl:g}"] + osc.run_lines(netlist, f"band_{code}_{vctl:g}") + ["destroy all"]
    return lines + [".endc"]


def deck(corner):
    lines = ["* core.sp  tuning cover of the drawn oscillator core",
             corner.preamble(*LEVELS),
             ".option method=trap",
             ""]
    lines += osc.sources(corner.vdd) + osc.bias_part() + [""]
    lines.append("xvco xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3 "
                 "amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbp vdd 0 vco")
    lines += osc.load_part() + osc.kicks() + [""] + control(corner.vdd, corner.netlist) + [".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = Corner.from_env()
    run_deck(corner, "core", deck(corner))
    folder = Path(corner.dir)

    runs = {(code, vctl): osc.analyse(folder / f"band_{code}_{vctl:g}.txt")
            for code in osc.CODES for vctl in osc.table_vctl(corner.vdd)}
    if any(run["f"] is None for run in runs.values()):
        raise BenchError("a band run did not oscillate")
    frequencies = [run["f"] for run in runs.values()]

    figure("cover_margin_mhz", cover_margin(frequencies) / 1e6)
    figure("f_low_ghz", min(frequencies) / 1e9)
    figure("f_high_ghz", max(frequencies) / 1e9)

    with open(folder / "core_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctl", "f_ghz"])
        for (code, vctl), run in sorted(runs.items()):
            writer.writerow([code, vctl, f"{run['f'] / 1e9:.5f}"])


if __name__ == "__main__":
    try:
        main()
        time_figures()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
