#!/usr/bin/env python3
# ==============================================================================
# bench_times.py       wall and CPU minutes of each bench run
# ==============================================================================

import re
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
RUNS    = [ROOT / "build/signoff/kotep/spec", ROOT / "build/signoff/osc_core/spec",
           *sorted(ROOT.glob("build/signoff/*/faults/*/run/spec"))]
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ("cpu_min", "wall_min")


class TimesError(RuntimeError):
    pass


def read_times(log):
    """cpu_min and wall_min of one bench run, from the last lines that print them."""
    log = Path(log)
    if not log.is_file():
        raise TimesError(f"missing {log}")
    found = {}
    for line in log.read_text().splitlines():
        words = re.fullmatch(rf"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if words and words[1] in FIGURES:
            if not re.fullmatch(NUMBER, words[2]) or float(words[2]) < 0:
                raise TimesError(f"{log}: garbled {words[1]} ({words[2]})")
            found[words[1]] = float(words[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise TimesError(f"{log}: no {' or '.join(missing)}")
    return found


def collect(folders):
    """{(bench, corner): (cpu, wall)} over every run folder, samples summed into their corner.

    A fault's rerun (faults/NAME/run/spec) is kept apart as "bench, fault NAME"."""
    table = {}
    for folder in folders:
        folder = Path(folder)
        fault = folder.parent.parent.name if folder.parent.name == "run" and folder.parent.parent.parent.name == "faults" else None
        for log in sorted(folder.glob("*/*/command.log")):
            bench, point = log.parent.parent.name, log.parent.name
            if fault:
                bench = f"{bench}, fault {fault}"
            corner = re.sub(r"_sample_\d+$", "", point)
            times = read_times(log)
            cpu, wall = table.get((bench, corner), (0.0, 0.0))
            table[bench, corner] = (cpu + times["cpu_min"], wall + times["wall_min"])
    if not table:
        raise TimesError("no bench runs found")
    return table


def markdown(table):
    corners = sorted({corner for _, corner in table})
    lines = ["| Bench | " + " | ".join(corners) + " | CPU in all |", "|---" * (len(corners) + 2) + "|"]
    for bench in sorted({bench for bench, _ in table}):
        cells = []
        for corner in corners:
            cpu, wall = table.get((bench, corner), (None, None))
            cells.append("-" if cpu is None else f"{cpu:.1f} / {wall:.1f}")
        total = sum(cpu for (name, _), (cpu, _) in table.items() if name == bench)
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {total:.1f} |")
    lines.append(f"| all benches | " + " | ".join("" for _ in corners) + f" | {sum(cpu for cpu, _ in table.values()):.1f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(markdown(collect([Path(arg) for arg in sys.argv[1:]] or RUNS)))
    except TimesError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
