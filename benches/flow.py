#!/usr/bin/env python3
# ==============================================================================
# flow.py              stock flow of the calibration logic and its reports
# ==============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spicelib import ROOT, BenchError, figure, time_figures  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CORNERS  = ("slow", "fast")
CHECKS   = {"setup": "max", "hold": "min"}
PLATFORM = "sky130hd"
DESIGN   = "kotep_cal"
VARIANT  = "base"
AGREE_NS = 0.001        # finish metrics against the corner report, which has four digits

CORNER_LINE  = re.compile(r"corner (\w+) (setup|hold) worst slack (max|min) (\S+)")
VIOLATIONS   = re.compile(r"Number of violations = (\d+)\.")
AREA_LINE    = re.compile(r"Design area (\S+) um?\^2 (\S+)% utilization\.")
POWER_CORNER = re.compile(r"Corner: (\w+)")


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number") from None


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------

def corner_slacks(text):
    """{(corner, check): ns} from 6_corners.rpt; every line must parse, each pair once."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = CORNER_LINE.fullmatch(line.strip())
        if not found:
            raise BenchError(f"corner report line not parsed: {line}")
        corner, check, side, value = found.groups()
        if CHECKS[check] != side:
            raise BenchError(f"corner report gives {check} as the {side} path: {line}")
        if (corner, check) in slacks:
            raise BenchError(f"corner report gives {corner} {check} twice")
        slacks[corner, check] = number(value, f"{corner} {check} slack")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise BenchError(f"corner report lacks {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def metric_worst(text):
    """{"setup": ns, "hold": ns}, the worst over both corners in the finish step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"finish metrics not parsed: {error}") from None
    values = {}
    for check in CHECKS:
        value = metrics.get(f"finish__timing__{check}__ws") if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise BenchError(f"finish metrics give no {check} slack")
        values[check] = float(value)
    return values


def route_violations(text):
    """Violations left by the detailed router: the last count that it printed."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise BenchError("route log gives no violation count")
    if "Design has unrouted nets" in text:
        raise BenchError("route log reports unrouted nets")
    return int(counts[-1])


def design_area(text):
    """Standard-cell area in um^2 that the finish step prints."""
    found = AREA_LINE.findall(text)
    if not found:
        raise BenchError("finish log gives no design area")
    return number(found[-1][0], "design area")


def corner_power(text):
    """{corner: W} from the Total rows of the report_power tables in 6_finish.rpt."""
    power = {}
    corner = None
    for line in text.splitlines():
        found = POWER_CORNER.fullmatch(line.strip())
        if found:
            corner = found[1]
            continue
        if corner and line.startswith("Total"):
            fields = line.split()
            if len(fields) < 5:
                raise BenchError(f"power line not parsed: {line}")
            power[corner] = number(fields[4], f"{corner} power")
            corner = None
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise BenchError(f"finish report has no power at {', '.join(missing)}")
    return power


# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(work):
    """Every figure of a finished flow run whose output lies in work."""
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    overall = metric_worst(read(logs / "6_report.json"))
    for check in CHECKS:
        if abs(worst(slacks, check) - overall[check]) > AGREE_NS:
            raise BenchError(f"worst {check} slack {worst(slacks, check)} over the corners, "
                             f"{overall[check]} in the finish metrics")
    power = corner_power(read(reports / "6_finish.rpt"))

    values = {
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
        "route_violations": route_violations(read(logs / "5_2_route.log")),
        "area_um2": design_area(read(logs / "6_report.log")),
        "power_mw": 1e3 * max(power.values()),
    }
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slacks[corner, "setup"]
        values[f"hold_slack_{corner}_ns"] = slacks[corner, "hold"]
        values[f"power_{corner}_mw"] = 1e3 * power[corner]
    return values


def run_flow(work):
    log = work.parent / "flow.log"
    with open(log, "w") as handle:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise BenchError("flow failed:\n" + "\n".join(tail))


def main():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow_helper"
    work = base / "flow"
    base.mkdir(parents=True, exist_ok=True)
    run_flow(work)
    for name, value in figures(work).items():
        figure(name, value)


if __name__ == "__main__":
    try:
        main()
        time_figures()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
