#!/usr/bin/env python3
# ==============================================================================
# osc_drift.py         fixed-band drift from -40 to 125 C at tt
# ==============================================================================
# The oscillator bench measures the drift of its lock band itself, moving the
# temperature with option temp after a header at the corner's. Here it runs at
# tt and 1.80 V with headers at -40, 27 and 125 C, and the band of the 27 C run
# at vmid in the end runs must give the frequencies of its own drift runs.

import concurrent.futures
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossings import configuration, run  # noqa: E402

PROCESS      = "tt"
VDD          = 1.8
TEMPERATURES = {"cold": -40, "middle": 27, "hot": 125}
AGREEMENT    = 0.02         # largest difference of the two ways to set a temperature, %
SLOTS        = 2


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def figures(output):
    """Figures that a bench printed, name -> float; a line that names a figure twice fails."""
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or not name.isidentifier():
            continue
        if name in found:
            raise ValueError(f"figure {name} printed twice")
        found[name] = float(value)
    return found


def at_vmid(path, band, vmid):
    """Frequency of the band at vmid from a run's band table."""
    with open(path) as handle:
        found = [float(row["f_ghz"]) for row in csv.DictReader(handle)
                 if int(row["code"]) == band and abs(float(row["vctl"]) - vmid) < 1e-6]
    if len(found) != 1:
        raise ValueError(f"{path} holds {len(found)} runs of band {band} at vmid")
    return found[0]


def difference(first, second):
    return 100 * (first / second - 1)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(folder, slots=SLOTS):
    folder = Path(folder)
    configured, extracted = configuration()
    if "osc" not in configured:
        sys.exit("osc_drift: no bench osc in the sign-off configuration")

    names = {key: f"{PROCESS}_{'n' if temp < 0 else ''}{abs(temp)}C_1v80" for key, temp in TEMPERATURES.items()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=slots) as pool:
        futures = {key: pool.submit(run, folder, "osc", names[key], (PROCESS, temp, VDD, "typ"),
                                    configured["osc"], extracted)
                   for key, temp in TEMPERATURES.items()}
        results = {key: future.result() for key, future in futures.items()}

    failed = False
    for key, (code, minutes, output) in results.items():
        print(f"# osc at {names[key]}: exit {code}, {minutes:.1f} CPU minutes")
        failed |= code != 0
        if code != 0:
            print(output.strip())
    if failed:
        sys.exit("osc_drift: the oscillator bench failed")

    try:
        found = {key: figures(output) for key, (_, _, output) in results.items()}
        middle = found["middle"]
        band, vmid = int(middle["band_4g"]), middle["vmid_v"]
        header = {key: at_vmid(folder.resolve() / names[key] / "osc" / "osc_bands.csv", band, vmid)
                  for key in ("cold", "hot")}
    except (KeyError, ValueError) as error:
        sys.exit(f"osc_drift: {error}")

    print(f"band = {band}")
    print(f"f_vmid_27c_ghz = {middle['f_vmid_ghz']:.5f}")
    for key in ("cold", "hot"):
        temp = TEMPERATURES[key]
        label = f"{'n' if temp < 0 else ''}{abs(temp)}c"
        option = middle[f"f_{key}_ghz"]
        print(f"f_{label}_option_ghz = {option:.5f}")
        print(f"f_{label}_header_ghz = {header[key]:.5f}")
        print(f"option_against_header_{key}_pct = {difference(option, header[key]):.4f}")
    for name in ("drift_cold_pct", "drift_hot_pct", "drift_pct", "band_step_pct", "reach_down_pct", "reach_up_pct",
                 "drift_margin_down_pct", "drift_margin_up_pct", "drift_margin_pct"):
        print(f"{name} = {middle[name]:.3f}")
    for key in ("cold", "hot"):
        print(f"drift_margin_pct_{names[key]} = {found[key]['drift_margin_pct']:.3f} (band {int(found[key]['band_4g'])})")

    worst = max(abs(difference(middle[f"f_{key}_ghz"], header[key])) for key in ("cold", "hot"))
    if worst > AGREEMENT:
        sys.exit(f"osc_drift: option temp and a header at that temperature differ by {worst:.3f} %")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    slots = SLOTS
    if arguments[:1] == ["-j"] and len(arguments) > 1 and arguments[1] in ("1", "2"):
        slots, arguments = int(arguments[1]), arguments[2:]
    if len(arguments) != 1:
        sys.exit("usage: osc_drift.py [-j 1|2] FOLDER")
    main(arguments[0], slots)
