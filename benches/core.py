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
# Main
# ------------------------------------------------------------------------------

def main():
    corner = Corner.from_env()

    # The oscillator bench of the PLL writes the same band deck, with the
    # stress tables that it reads, and the two share one run of it.
    texts = [Path(corner.netlist).read_text()] + [(osc.ROOT / level).read_text() for level in LEVELS]
    nodes = osc.stress_nodes(osc.stress_devices(texts))
    run_deck(corner, "core", osc.bands_deck(corner, nodes, LEVELS))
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
