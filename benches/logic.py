#!/usr/bin/env python3
# ==============================================================================
# logic.py             calibration logic closed around the model
# ==============================================================================

import importlib.util
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from spicelib import time_figures

ROOT   = Path(__file__).resolve().parent.parent

# model/loop.py shares its name with benches/loop.py, so it is loaded by path.
_spec = importlib.util.spec_from_file_location("loop_model", ROOT / "model" / "loop.py")
loop_model = importlib.util.module_from_spec(_spec)
sys.modules["loop_model"] = loop_model
_spec.loader.exec_module(loop_model)
MODEL  = ROOT / "build" / "model" / "kotep_model"
CASES  = ROOT / "tests" / "cases" / "logic"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

N_DIV        = 32
WINDOW_EDGES = 384       # both fb_half edges over the 192-cycle band window
KEEP         = 382       # a band bit is kept from this count up
LOCK_LIMIT   = 30.0      # us from reset release, the specification's lock time
SETTLED_PS   = 2.0       # phase error over the last 2 us of a run
SECONDS      = 60        # one model run
PRESET_COUNT = 0.25      # count error left by the preset at the first band count
SEARCH_BAND  = 8
REQUIRED = ("f_ref", "n_div", "l_coil", "c_ccp", "c_fixed", "amp_trip", "vmid", "vlo", "vhi", "vdd")


class LogicError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Parameter file and expected outcomes
# ------------------------------------------------------------------------------

def read_params(path):
    """Parameter file as the model reads it, with the tables the cases need."""
    try:
        values = loop_model.read_params(path)
    except loop_model.LoopError as error:
        raise LogicError(f"parameter file not parsed: {error}") from None
    missing = [key for key in REQUIRED + tuple(f"c_band_{k}" for k in range(16))
               + tuple(f"amp_code_{k}" for k in range(16)) + ("vctl_0", "c_var_0") if key not in values]
    if missing:
        raise LogicError(f"{Path(path).name} lacks {', '.join(missing)}")
    return values


def varactor(params, vctl):
    """Varactor capacitance per side, linear between the table's points and flat beyond."""
    points = []
    while f"vctl_{len(points)}" in params:
        points.append((params[f"vctl_{len(points)}"], params[f"c_var_{len(points)}"]))
    if vctl <= points[0][0]:
        return points[0][1]
    for (v0, c0), (v1, c1) in zip(points, points[1:]):
        if vctl < v1:
            return c0 + (c1 - c0) * (vctl - v0) / (v1 - v0)
    return points[-1][1]


def frequency(params, band, vctl, step_degrees=45):
    """omega^2 = 1 / (L (Cside + 2 Ccp (1 - cos step)))."""
    side = params["c_fixed"] + params[f"c_band_{band}"] + varactor(params, vctl)
    coupling = 2 * params["c_ccp"] * (1 - math.cos(math.radians(step_degrees)))
    return 1 / (2 * math.pi * math.sqrt(params["l_coil"] * (side + coupling)))


def band_count(params, band, f_ref, vctl=None):
    """Band-search count before quantisation, at vmid unless vctl is given."""
    vctl = params["vmid"] if vctl is None else vctl
    return WINDOW_EDGES * frequency(params, band, vctl) / (N_DIV * f_ref)


def preset_error(params, offset, f_ref):
    """Counts by which vctl, offset from vmid at the first band count, moves that count."""
    return abs(band_count(params, SEARCH_BAND, f_ref, params["vmid"] + offset)
               - band_count(params, SEARCH_BAND, f_ref))


def expected_bands(params, f_ref):
    """Bands that the search can leave: the slowest band whose count reaches KEEP, and a
    slower one whose count lies within one count below KEEP, which either rounding keeps."""
    counts = [band_count(params, band, f_ref) for band in range(16)]
    kept = [band for band in range(16) if counts[band] >= KEEP]
    bands = {max(kept)} if kept else {0}
    bands |= {band for band in range(16) if KEEP - 1 <= counts[band] < KEEP and band > max(kept, default=-1)}
    return bands


def boundary_reference(params, band):
    """Reference at which the band's count sits half a count below KEEP."""
    return WINDOW_EDGES * frequency(params, band, params["vmid"]) / (N_DIV * (KEEP - 0.5))


def trimmed_amp(params):
    """Tail code that the trim leaves: two above the first code from 15 down whose swing fails."""
    trip = params["amp_trip"]
    for code in range(15, -1, -1):
        if params[f"amp_code_{code}"] <= trip:
            return None if code == 15 else min(code + 2, 15)
    return 1


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def parse_figures(text):
    """name = value lines of a model run; a value is a number or nan."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        try:
            figures[found[1]] = float(found[2])
        except ValueError:
            raise LogicError(f"figure line not parsed: {line}") from None
    return figures


def unknown_outputs(text):
    """The count that the reset test prints; a missing or garbled line fails."""
    found = re.findall(r"(?m)^unknown_outputs = (.*)$", text)
    if len(found) != 1:
        raise LogicError(f"reset test printed {len(found)} unknown_outputs lines, not one")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise LogicError(f"unknown_outputs line not parsed: {found[0]}")
    return int(found[0])


@dataclass
class Run:
    code: int
    figures: dict
    text: str

    def __getitem__(self, name):
        if name not in self.figures:
            raise LogicError(f"model printed no {name}")
        return self.figures[name]

    @property
    def assertion(self):
        """Message of a model assertion, or of a stop on an error of the run."""
        found = re.search(r"%(Error|Fatal): .*?Assertion failed in [^:]*: (.*)", self.text)
        if not found:
            return None
        return ("assertion: " if found[1] == "Error" else "stopped: ") + found[2].strip()


def run_model(params_path, arguments, model=MODEL):
    command = [str(model), f"+params={params_path}"] + list(arguments)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"model run took over {SECONDS} s") from None
    text = result.stdout + result.stderr
    return Run(result.returncode, parse_figures(result.stdout), text)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def clean(run):
    """The run ended without an assertion or another error."""
    if run.assertion:
        return [run.assertion]
    if run.code != 0:
        return [f"model exited with {run.code}"]
    return []


def cold_lock(run, params, f_ref):
    reasons = clean(run)
    if reasons:
        return reasons
    bands = expected_bands(params, f_ref)
    if run["locked"] != 1 or not run["lock_us"] <= LOCK_LIMIT:
        reasons.append(f"lock at {run['lock_us']} us, limit {LOCK_LIMIT}")
    if run["band"] not in bands:
        reasons.append(f"band {run['band']:.0f}, expected {sorted(bands)}")
    if run["amp"] != trimmed_amp(params):
        reasons.append(f"amp {run['amp']:.0f}, expected {trimmed_amp(params)}")
    if not run["phase_error_ps"] <= SETTLED_PS:
        reasons.append(f"phase error {run['phase_error_ps']} ps at the end")
    if run["mode"] != 45 or run["restarts"] != 0 or run["lock_lost"] != 0:
        reasons.append(f"mode {run['mode']:.0f}, {run['restarts']:.0f} restarts, lock_lost {run['lock_lost']:.0f}")
    if not preset_error(params, run["count_offset_first"], f_ref) <= PRESET_COUNT:
        reasons.append(f"vctl {run['count_offset_first']} V from vmid at the first band count")
    return reasons


def relocked(run):
    """Lock lost after the first lock, then locked again in +45."""
    reasons = clean(run)
    if reasons:
        return reasons
    if run["lock_lost"] != 1 or not run["lost_us"] > run["lock_us"]:
        reasons.append(f"lock_lost {run['lock_lost']:.0f} at {run['lost_us']} us")
    if run["locked"] != 1 or run["locks"] < 2:
        reasons.append(f"locked {run['locked']:.0f} after {run['locks']:.0f} locks")
    if run["mode"] != 45:
        reasons.append(f"ends in mode {run['mode']:.0f}")
    return reasons


@dataclass
class Case:
    name: str
    arguments: list
    check: Callable
    params: str = "typical.params"


def cases():
    typical = read_params(CASES / "typical.params")
    slow = read_params(CASES / "slow.params")
    run40 = ["+case=run", "+stop_us=40"]
    run60 = ["+case=run", "+stop_us=60"]
    run300 = ["+case=run", "+stop_us=300"]

    def cold(f_ref):
        return lambda run: cold_lock(run, typical, f_ref)

    def wrong_start(run):
        reasons = clean(run)
        if not reasons and (run["locked"] != 1 or run["mode"] != 45 or run["restarts"] < 1):
            reasons.append(f"locked {run['locked']:.0f} in mode {run['mode']:.0f} after {run['restarts']:.0f} restarts")
        return reasons

    def forced_restart(run):
        reasons = clean(run)
        if reasons:
            return reasons
        if not run["lock_us"] <= LOCK_LIMIT or run["restarts"] != 1:
            reasons.append(f"lock at {run['lock_us']} us after {run['restarts']:.0f} restarts")
        if run["band"] not in expected_bands(typical, typical["f_ref"]):
            reasons.append(f"band {run['band']:.0f}")
        return reasons

    def mode_fail(run):
        reasons = clean(run)
        if not reasons and (run["mode_fail"] != 1 or run["locks"] != 0 or run["restarts"] != 3):
            reasons.append(f"mode_fail {run['mode_fail']:.0f}, {run['locks']:.0f} locks, "
                           f"{run['restarts']:.0f} restarts")
        return reasons

    def band_fail(run):
        reasons = clean(run)
        if not reasons and (run["band_fail"] != 1 or run["locks"] != 0):
            reasons.append(f"band_fail {run['band_fail']:.0f}, {run['locks']:.0f} locks")
        return reasons

    def amp_fail(run):
        reasons = clean(run)
        if not reasons and (run["amp_fail"] != 1 or run["locks"] != 0):
            reasons.append(f"amp_fail {run['amp_fail']:.0f}, {run['locks']:.0f} locks")
        return reasons

    boundary = boundary_reference(slow, 6)

    def slow_boundary(run):
        reasons = clean(run)
        if reasons:
            return reasons
        bands = expected_bands(slow, boundary)
        if run["locked"] != 1 or not run["lock_us"] <= LOCK_LIMIT:
            reasons.append(f"lock at {run['lock_us']} us")
        if run["band"] not in bands:
            reasons.append(f"band {run['band']:.0f}, expected {sorted(bands)}")
        for name in ("vctl_lock", "vctl_final"):
            if not slow["vlo"] < run[name] < slow["vhi"]:
                reasons.append(f"{name} {run[name]} V outside the flags")
        return reasons

    def railed(run):
        reasons = clean(run)
        if not reasons and run["locks"] != 0 and not (run["locked"] == 0 and run["lock_lost"] == 1):
            reasons.append(f"locked {run['locked']:.0f} after {run['locks']:.0f} locks, never dropped")
        return reasons

    # The drift runs on past the varactor's reach, so a flag must drop the lock
    # and the search must then find the neighbouring band.
    def drift(run):
        reasons = relocked(run)
        if not reasons and run["band_relock"] == run["band"]:
            reasons.append(f"relocked in band {run['band_relock']:.0f} again")
        return reasons

    def oscillation_lost(run):
        reasons = relocked(run)
        if not reasons and run["restarts"] < 1:
            reasons.append("the wrong mode after the restart was not caught")
        return reasons

    def vctl_at_limit(low):
        def check(run):
            reasons = relocked(run)
            if reasons:
                return reasons
            at = run["vctl_at_preset"]
            if (low and not at < typical["vlo"]) or (not low and not at > typical["vhi"]):
                reasons.append(f"vctl {at} V when the preset closed, not at the limit")
            if run["band_relock"] != run["band"]:
                reasons.append(f"relocked in band {run['band_relock']:.0f}, cold start gave {run['band']:.0f}")
            if not preset_error(typical, run["count_offset_relock"], typical["f_ref"]) <= PRESET_COUNT:
                reasons.append(f"vctl {run['count_offset_relock']} V from vmid at the first band count")
            return reasons
        return check

    def slips_kept_codes(run):
        reasons = relocked(run)
        if not reasons and run["starts"] != 1:
            reasons.append(f"cores started {run['starts']:.0f} times without auto_relock")
        return reasons

    trim = trimmed_amp(typical)
    amp_scale = 2 * typical["amp_trip"] / (typical[f"amp_code_{trim}"] + typical[f"amp_code_{min(trim + 1, 15)}"])

    def amp_drift(run):
        reasons = clean(run)
        if reasons:
            return reasons
        if run["lock_lost"] != 0 or run["locked"] != 1 or run["locks"] != 1:
            reasons.append(f"lock_lost {run['lock_lost']:.0f}, locked {run['locked']:.0f}")
        if run["amp_final"] != run["amp"] + 1:
            reasons.append(f"amp {run['amp']:.0f} to {run['amp_final']:.0f}, expected one up")
        return reasons

    low_reference = 0.97 * frequency(typical, 15, typical["vctl_0"]) / N_DIV
    high_reference = 1.03 * frequency(typical, 0, typical["vdd"]) / N_DIV
    dead_scale = 0.9 * typical["amp_trip"] / typical["amp_code_15"]

    return [
        Case("cold_121m875", run40 + ["+f_ref=121.875e6"], cold(121.875e6)),
        Case("cold_125m", run40 + ["+f_ref=125e6"], cold(125e6)),
        Case("cold_128m125", run40 + ["+f_ref=128.125e6"], cold(128.125e6)),
        Case("forced_restart", ["+case=lock", "+mode_start=-45"], forced_restart),
        Case("start_m45", run40 + ["+mode_start=-45"], wrong_start),
        Case("start_p135", run40 + ["+mode_start=135"], wrong_start),
        Case("start_m135", run40 + ["+mode_start=-135"], wrong_start),
        Case("mode_fail", run40 + ["+mode_start=-45", "+mode_restart=-45"], mode_fail),
        Case("band_fail_low", run40 + [f"+f_ref={low_reference:.6e}"], band_fail),
        Case("band_fail_high", run40 + [f"+f_ref={high_reference:.6e}"], band_fail),
        Case("amp_fail", run40 + [f"+amp_scale={dead_scale:.4f}"], amp_fail),
        Case("slow_boundary_seed1", run40 + [f"+f_ref={boundary:.6e}", "+seed=1"], slow_boundary, "slow.params"),
        Case("slow_boundary_seed3", run40 + [f"+f_ref={boundary:.6e}", "+seed=3"], slow_boundary, "slow.params"),
        Case("railed_fast", run60 + ["+rail_fast=0.002"], railed),
        Case("drift_down_after_lock", run300 + ["+drift_ppm_us=-100", "+drift_ppm=-25000"], drift),
        Case("drift_up_after_lock", run300 + ["+drift_ppm_us=100", "+drift_ppm=25000"], drift),
        Case("oscillation_lost", run60 + ["+lose_us=2", "+lose_ns=5", "+lose_mode=-45"], oscillation_lost),
        Case("relock_vctl_low", run60 + ["+kick_v=0", "+kick_us=2"], vctl_at_limit(True)),
        Case("cycle_slips", run60 + ["+slip_us=2", "+slips=3"], lambda run: relocked(run)),
        Case("cycle_slips_no_relock", run40 + ["+slip_us=2", "+slips=3", "+ctrl=01"], slips_kept_codes),
        Case("amp_drift", run40 + [f"+amp_drift={amp_scale:.4f}", "+amp_drift_us=2"], amp_drift),
        Case("relock_vctl_high", run60 + [f"+kick_v={typical['vdd']}", "+kick_us=2"], vctl_at_limit(False)),
    ]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def reset_test():
    if subprocess.run(["make", "-n", "reset-test"], cwd=ROOT, capture_output=True).returncode != 0:
        raise LogicError("no reset-test target in the Makefile")
    result = subprocess.run(["make", "-s", "reset-test"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise LogicError(f"reset test failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return unknown_outputs(result.stdout)


def summary(run):
    """Lock time, codes and restarts of a run, for the log."""
    parts = []
    for name, label, form in (("lock_us", "lock", "{:.2f} us"), ("band", "band", "{:.0f}"),
                              ("amp", "amp", "{:.0f}"), ("restarts", "restarts", "{:.0f}"),
                              ("relock_us", "relock", "{:.2f} us")):
        value = run.figures.get(name)
        if value is not None and math.isfinite(value) and value >= 0:
            parts.append(f"{label} " + form.format(value))
    return ", ".join(parts)


def main():
    if not MODEL.is_file():
        raise LogicError(f"{MODEL} is missing; make model builds it")
    failures = 0
    for case in cases():
        began = time.monotonic()
        try:
            run = run_model(CASES / case.params, case.arguments)
            reasons = case.check(run)
            detail = "; ".join(reasons) if reasons else summary(run)
        except LogicError as error:
            reasons = [str(error)]
            detail = reasons[0]
        failures += bool(reasons)
        print(f"{case.name:<24} {'FAIL' if reasons else 'PASS'}  {detail} ({time.monotonic() - began:.1f} s)")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset_test()}")


if __name__ == "__main__":
    try:
        main()
        time_figures()
    except (LogicError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
