#!/usr/bin/env python3
# ==============================================================================
# crossings.py         block benches at the corner crossings
# ==============================================================================
# Runs the oscillator, divider and mode benches at slow transistors and
# -40 C, and at fast transistors and 125 C, both at 1.71 V with the passives
# at the opposite corner. Outside CI, so nothing here is a sign-off figure.

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined"))

CROSSINGS = {
    "ss_n40C_1v71": ("ss", -40, 1.71, "low"),
    "ff_125C_1v71": ("ff", 125, 1.71, "high"),
}
BENCHES = {
    "osc":     ["osc_core", "cml_buf", "peak_det", "bias"],
    "divider": ["cml_buf", "cml2cmos", "tspc_div2", "div8"],
    "mode":    ["osc_core", "cml_buf", "cml_latch", "cml2cmos", "peak_det", "bias"],
}


def header(name, process, temp, vdd, passives):
    continuous = KIT / "continuous"
    lines = [f"* {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {continuous}/parameters_fet_{process}.spice",
             f".include {continuous}/parameters_res_{passives}.spice",
             f".include {continuous}/parameters_cap_{passives}.spice"]
    lines += [f".include {continuous}/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice",
              f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{passives}__cap_{passives}.spice",
              f".include {KIT}/rescap/res_{passives}__cap_{passives}__lin.spice",
              ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    for line in lines:
        path = line.split()[-1]
        if line.startswith(".include") and not Path(path).is_file():
            sys.exit(f"crossings: missing {path}")
    return "\n".join(lines) + "\n"


def run(folder, bench, name):
    process, temp, vdd, passives = CROSSINGS[name]
    folder = folder.resolve() / name / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(name, process, temp, vdd, passives))
    (folder / "cells.spice").write_text("\n".join((ROOT / "circuits" / f"{cell}.spice").read_text()
                                                  for cell in BENCHES[bench]))
    environment = {**os.environ, "SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": process, "SIGNOFF_VDD": str(vdd),
                   "SIGNOFF_TEMP": str(temp), "SIGNOFF_SEED": "1", "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}
    before = os.times()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    after = os.times()
    minutes = (after.children_user + after.children_system - before.children_user - before.children_system) / 60
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    print(f"# {bench} at {name}: exit {done.returncode}, {minutes:.1f} CPU minutes")
    for line in (done.stdout + done.stderr).splitlines():
        print(f"{bench}.{name}: {line}")
    return done.returncode


def main(folder, benches):
    failed = 0
    for bench in benches:
        if bench not in BENCHES:
            sys.exit(f"crossings: no bench {bench}")
        for name in CROSSINGS:
            failed += run(Path(folder), bench, name) != 0
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: crossings.py FOLDER [BENCH ...]")
    main(sys.argv[1], sys.argv[2:] or list(BENCHES))
