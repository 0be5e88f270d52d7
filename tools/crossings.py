#!/usr/bin/env python3
# ==============================================================================
# crossings.py         block benches at the corner crossings
# ==============================================================================
# Outside CI, so nothing here is a sign-off figure. Each bench gets the cells
# that signoff/kotep.toml lists for it, with osc_core from its extracted
# netlist, and a header built from the kit's model files in the form of the
# sign-off corners.

import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "signoff" / "kotep.toml"
KIT      = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined"))
KIT_CELLS = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))

# Transistors against passives: the sign-off corners pair ss with high and ff
# with low resistors and capacitors, so the crossings take the other pairing.
CROSSINGS = {
    "ss_n40C_1v71": ("ss", -40, 1.71, "low"),
    "ff_125C_1v71": ("ff", 125, 1.71, "high"),
}
BENCHES = ["osc", "mode", "divider", "blocks", "spine", "pump"]

# blocks, mode and pump run two ngspice processes each, the others one
PROCESSES = {"blocks": 2, "mode": 2, "pump": 2}
SLOTS     = 2


# ------------------------------------------------------------------------------
# Header and netlist
# ------------------------------------------------------------------------------

def header(name, process, temp, vdd, passives, kit=KIT):
    """Models of the kit's process section with the passives at low, high or typ."""
    continuous = kit / "continuous"
    parameters = "nom" if passives == "typ" else passives
    rescap = "typical" if passives == "typ" else passives
    lines = [f"* {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {continuous}/parameters_fet_{process}.spice",
             f".include {continuous}/parameters_res_{parameters}.spice",
             f".include {continuous}/parameters_cap_{parameters}.spice"]
    lines += [f".include {continuous}/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {kit}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              ".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}"]
    missing = [line.split()[-1] for line in lines
               if line.startswith(".include") and not Path(line.split()[-1]).is_file()]
    if missing:
        raise FileNotFoundError(f"the kit lacks {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def configuration(path=CONFIG):
    """Cells of each bench and the extracted netlists of drawn cells, from the sign-off configuration."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    benches = {}
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        benches[bench["name"]] = [cells] if isinstance(cells, str) else list(cells)
    extracted = {cell["name"]: ROOT / cell["extracted"] for cell in config.get("cell", []) if "extracted" in cell}
    return benches, extracted


def kit_cells(text, kit_cells_path=KIT_CELLS):
    """Kit standard cells that text instantiates and does not define, cut from the kit's file."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    wanted = {name.lower() for name in re.findall(r"(?im)^\s*x\S*\s.*?\s(sky130_fd_sc_\w+)\b", text)} - defined
    if not wanted:
        return ""
    if not kit_cells_path.is_file():
        raise FileNotFoundError(f"missing {kit_cells_path}")
    blocks, keep = [], False
    for line in kit_cells_path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1].lower() in wanted
            wanted.discard(words[1].lower())
        if keep:
            blocks.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    if wanted:
        raise FileNotFoundError(f"the kit lacks {', '.join(sorted(wanted))}")
    return "\n".join(blocks) + "\n"


def netlist(cells, extracted):
    """The cells in the form that signoff hands a bench, drawn cells from their extracted netlists."""
    parts = []
    for cell in cells:
        path = extracted.get(cell, ROOT / "circuits" / f"{cell}.spice")
        if not path.is_file():
            raise FileNotFoundError(f"missing {path}")
        text = path.read_text()
        parts += [f"* {cell}", text, kit_cells(text)]
    return "\n".join(parts)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def prepare(folder, bench, name, corner, cells, extracted):
    """Run folder, header, netlist and environment of one bench at one corner."""
    process, temp, vdd, passives = corner
    folder = folder.resolve() / name / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(name, process, temp, vdd, passives))
    (folder / "cells.spice").write_text(netlist(cells, extracted))
    return folder, {**os.environ, "SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": process, "SIGNOFF_VDD": f"{vdd:g}",
                    "SIGNOFF_TEMP": f"{temp:g}", "SIGNOFF_SEED": "1", "SIGNOFF_DIR": str(folder),
                    "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}


def run(folder, bench, name, corner, cells, extracted):
    """One bench at one corner: exit code, CPU minutes and output."""
    try:
        folder, environment = prepare(folder, bench, name, corner, cells, extracted)
    except (FileNotFoundError, OSError) as error:
        return 1, 0.0, f"error: {error}\n"
    with open(folder / "bench.log", "w") as log:
        child = subprocess.Popen([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT, env=environment,
                                 stdout=log, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    return child.returncode, (usage.ru_utime + usage.ru_stime) / 60, (folder / "bench.log").read_text()


def report(bench, name, result):
    code, minutes, output = result
    print(f"# {bench} at {name}: exit {code}, {minutes:.1f} CPU minutes")
    for line in output.splitlines():
        print(f"{bench}.{name}: {line}")
    sys.stdout.flush()
    return code != 0


def main(folder, benches, slots=SLOTS):
    folder = Path(folder)
    configured, extracted = configuration()
    failed = 0
    jobs = []
    for bench in benches:
        if bench not in BENCHES:
            sys.exit(f"crossings: no bench {bench}")
        for name in CROSSINGS:
            if bench not in configured:
                failed += report(bench, name, (1, 0.0, f"error: no bench {bench} in {CONFIG.relative_to(ROOT)}\n"))
            else:
                jobs.append((bench, name))

    # Benches of one process share the slots, the others run alone.
    single = [job for job in jobs if PROCESSES.get(job[0], 1) == 1]
    double = [job for job in jobs if PROCESSES.get(job[0], 1) > 1]
    with concurrent.futures.ThreadPoolExecutor(max_workers=slots) as pool:
        futures = {job: pool.submit(run, folder, *job, CROSSINGS[job[1]], configured[job[0]], extracted)
                   for job in single}
        for job, future in futures.items():
            failed += report(*job, future.result())
    for job in double:
        failed += report(*job, run(folder, *job, CROSSINGS[job[1]], configured[job[0]], extracted))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    slots = SLOTS
    if arguments[:1] == ["-j"] and len(arguments) > 1 and arguments[1] in ("1", "2"):
        slots, arguments = int(arguments[1]), arguments[2:]
    if not arguments:
        sys.exit("usage: crossings.py [-j 1|2] FOLDER [BENCH ...]")
    main(arguments[0], arguments[1:] or BENCHES, slots)
