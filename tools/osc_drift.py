# ==============================================================================
# osc_drift.py         fixed-band drift from -40 to 125 C at tt
# ==============================================================================
# Runs the oscillator bench at tt and 1.80 V, cold and hot, and reports how far
# the band chosen at 27 C moves at vmid against the reach of its varactor
# between the vctl flag thresholds.

import csv
import os
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
CELLS = ["osc_core", "cml_buf", "peak_det", "bias"]
TEMPERATURES = (-40, 27, 125)


def run(folder, temp):
    folder = folder.resolve() / f"t{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    kit = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")
    (folder / "header.spice").write_text(f".lib {kit} tt\n.temp {temp}\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS))
    environment = {**os.environ, "SIGNOFF_CORNER": f"tt_{temp}C_1v80", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_TEMP": str(temp), "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/osc.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"osc_drift: oscillator bench failed at {temp} C: {done.stderr.strip()}")
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    with open(folder / "osc_bands.csv") as handle:
        rows = [(int(row["code"]), float(row["vctl"]), float(row["f_ghz"]) * 1e9) for row in csv.DictReader(handle)]
    return figures, rows


def main(folder):
    folder = Path(folder)
    results = {temp: run(folder, temp) for temp in TEMPERATURES}
    band = int(float(results[27][0]["band_4g"]))
    reach_up = float(results[27][0]["reach_up_pct"]) / 100
    reach_down = float(results[27][0]["reach_down_pct"]) / 100
    vmid = float(results[27][0]["vmid_v"])
    centre = {}
    for temp in TEMPERATURES:
        found = [f for code, v, f in results[temp][1] if code == band and abs(v - vmid) < 1e-6]
        if len(found) != 1:
            sys.exit(f"osc_drift: no run of band {band} at vmid at {temp} C")
        centre[temp] = found[0]
    print(f"band = {band}")
    for temp in TEMPERATURES:
        print(f"f_centre_{temp}c_ghz = {centre[temp] / 1e9:.5f}")
    print(f"drift_cold_pct = {(centre[-40] / centre[27] - 1) * 100:.3f}")
    print(f"drift_hot_pct = {(centre[125] / centre[27] - 1) * 100:.3f}")
    print(f"reach_up_pct = {reach_up * 100:.3f}")
    print(f"reach_down_pct = {reach_down * 100:.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: osc_drift.py FOLDER")
    main(sys.argv[1])
