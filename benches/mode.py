#!/usr/bin/env python3
# ==============================================================================
# mode.py              coupling-mode decode by the mode latches
# ==============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, crossings, frequency  # noqa: E402
from spicelib import (OPERATING_POINT, SHUNT, BenchError, Corner, check_operating_point,  # noqa: E402
                      figure, read_table, run_deck, time_figures)

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# Phase step is the lag of core k+1 behind core k, in degrees.
MODES = {
    "p45":  (45,   (0, 0)),
    "m45":  (-45,  (1, 1)),
    "p135": (135,  (1, 0)),
    "m135": (-135, (0, 1)),
}

KICK_FREQUENCY = {45: 4.0e9, 135: 2.65e9}
KICK_CURRENT   = 2e-3
KICK_DECAY     = 1e9         # 1 ns time constant
BAND           = 8
AMP_CODE       = 15
VMID           = 0.85
STEP           = 4e-12
STOP           = 8e-9
SAVE_FROM      = 3.5e-9

# The +-135 degree modes fade once the kick has decayed and give way to a
# +-45 degree mode near 9 ns at band 8, so every read is over by 8 ns.
CHECK          = (4e-9, 8e-9)
READS          = 6
STEP_TOLERANCE = 15.0
PARALLEL       = 2

ROT_NODE = "mode_rot"
ODD_NODE = "mode_odd"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def lag_degrees(t, lead, lag, start, stop):
    """Mean phase, -180 to 180 degrees, by which the rising zero crossings of lag follow those of lead."""
    first = crossings(t, lead, 0.0, "rise", start, stop)
    second = crossings(t, lag, 0.0, "rise", start, stop)
    if len(first) < 3 or len(second) < 2:
        raise MeasureError("too few rising crossings for a phase")
    period = np.mean(np.diff(first))
    angles = []
    for edge in second:
        before = first[first <= edge]
        if len(before):
            angles.append(2 * np.pi * (edge - before[-1]) / period)
    if not angles:
        raise MeasureError("no crossing of lag after one of lead")
    mean = np.angle(np.mean(np.exp(1j * np.array(angles))), deg=True)
    return float(mean)


def core_steps(t, tanks, start, stop):
    """Lag of core k+1 behind core k for k = 0 to 3, in degrees; core 0 enters the ring inverted after core 3."""
    if len(tanks) != 4:
        raise MeasureError(f"four tank voltages, not {len(tanks)}")
    ring = list(tanks) + [-np.asarray(tanks[0], dtype=float)]
    return [lag_degrees(t, ring[k], ring[k + 1], start, stop) for k in range(4)]


def identify(steps, tolerance=STEP_TOLERANCE):
    """Name of the mode whose phase step every measured step matches, or None."""
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or len(steps) == 0 or not np.all(np.isfinite(steps)):
        raise MeasureError("steps must be a finite 1-D series")
    for name, (step, _) in MODES.items():
        error = np.abs((steps - step + 180.0) % 360.0 - 180.0)
        if np.all(error <= tolerance):
            return name
    return None


def read_bits(t, v, times, vdd):
    """Logic level of v at each time, 0 or 1; a level within 30 % of vdd around vdd/2 is read as None."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("time and value must be equal finite 1-D series")
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    times = np.asarray(times, dtype=float)
    if len(times) == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("read times lie outside the run")
    levels = np.interp(times, t, v)
    return [1 if level > 0.65 * vdd else 0 if level < 0.35 * vdd else None for level in levels]


def misread(bits, expected):
    """True unless every read gives the expected bit."""
    if len(bits) == 0:
        raise MeasureError("no reads")
    if expected not in (0, 1):
        raise MeasureError(f"expected bit is 0 or 1, not {expected!r}")
    return any(bit != expected for bit in bits)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def controls(vdd):
    lines = [f"vdd      vdd      0 {vdd}", f"vctl     vctl     0 {VMID * vdd / 1.8:.4f}"]
    for bit in range(4):
        lines.append(f"vband{bit}   band{bit}    0 {vdd * (BAND >> bit & 1)}")
        lines.append(f"vamp{bit}    amp{bit}     0 {vdd * (AMP_CODE >> bit & 1)}")
        lines.append(f"ven{bit}     en{bit}      0 {vdd}")
    return lines


def tank_loads():
    lines = ["* spine on its lines",
             "xspine xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 " + " ".join(f"lp{k}" for k in range(8)) + " "
             + " ".join(f"ln{k}" for k in range(8)) + " vbn vdd 0 spine"]
    lines.append("* peak detector, real on xp0 and dummies elsewhere")
    for side in "pn":
        for core in range(4):
            node = f"x{side}{core}"
            lines.append(f"xpeak_{node} {node} pk_{node} rpk_{node} vbn vdd 0 peak_det")
    return lines


def samplers():
    return [
        "* taps, each with one mode buffer and one converter",
        *[f"xtap{k} xp{k} xn{k} tp{k} tn{k} vbn vdd 0 cml_buf units=2" for k in range(4)],
        *[f"xmode{k} tp{k} tn{k} mp{k} mn{k} vbn vdd 0 cml_buf units=1" for k in range(4)],
        "",
        "* MIM for the clock and data gates that a mode buffer lacks",
        "xcdat0p mp0 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1",
        "xcdat0n mn0 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1",
        *[f"xcclk{k}{side} m{side}{k} 0 sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93" for k in (1, 2) for side in "pn"],
        *[f"xcclk3{side} m{side}3 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1" for side in "pn"],
        "",
        "* flops, master open while phase 0 is low",
        "xmaster_rot mp2 mn2 mn0 mp0 mrp mrn vbn vdd 0 cml_latch",
        "xslave_rot  mrp mrn mp0 mn0 qrp qrn vbn vdd 0 cml_latch",
        "xmaster_odd mp1 mn1 mn0 mp0 mop mon vbn vdd 0 cml_latch",
        "xslave_odd  mop mon mp0 mn0 qop qon vbn vdd 0 cml_latch",
        "",
        "* converters, the divider input on tap 0 and dummies on the others",
        f"xconv_rot   qrp qrn {ROT_NODE} vdd 0 cml2cmos",
        f"xconv_odd   qop qon {ODD_NODE} vdd 0 cml2cmos",
        "xconv_div   tp0 tn0 div_in vdd 0 cml2cmos",
        *[f"xconv_dum{k} tp{k} tn{k} dum{k} vdd 0 cml2cmos" for k in (1, 2, 3)],
        f"cflop_rot   {ROT_NODE} 0 2f",
        f"cflop_odd   {ODD_NODE} 0 2f",
        "cdiv        div_in 0 2f",
    ]


def kicks(step):
    # A burst at the mode frequency, with each core at its phase of the mode.
    # It decays to under 2 % before the reads begin. At 2 mA a +-135 degree
    # mode still holds through the reads where the tail is weakest (ff at
    # 125 C with high resistors), and at 1 mA it had faded to 40 mV there.
    frequency_kick = KICK_FREQUENCY[abs(step)]
    lines = []
    for core in range(4):
        phase = -core * step
        lines.append(f"ikick{core} xn{core} xp{core} sin(0 {KICK_CURRENT:g} {frequency_kick:g} 0 "
                     f"{KICK_DECAY:g} {phase:g})")
    return lines



def deck(corner, name, step):
    probes = ("v(xp0) v(xn0) v(xp1) v(xn1) v(xp2) v(xn2) v(xp3) v(xn3) v(mp0) v(mn0) "
              f"v({ROT_NODE}) v({ODD_NODE})")
    lines = [f"* mode bench, {name}, {corner.name}",
             corner.preamble("circuits/vco.spice", "circuits/spine.spice"), ""]
    lines += controls(corner.vdd)
    lines += ["", "xbias vbn vbp vmid vgb vthr vlo vhi vdd 0 bias", "",
              "xvco xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3 "
              "amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbp vdd 0 vco", ""]
    lines += tank_loads() + [""] + samplers() + [""] + kicks(step)
    lines += ["", f".option method=trap {SHUNT}", f".save {probes}",
              f".tran {STEP:g} {STOP:g} {SAVE_FROM:g} {STEP:g}",
              ".control", "set wr_singlescale", "set wr_vecnames", OPERATING_POINT, "run",
              f"wrdata {name}.txt {probes}", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# One mode
# ------------------------------------------------------------------------------

def run_mode(corner, name):
    step, expected = MODES[name]
    log = run_deck(corner, f"mode_{name}", deck(corner, f"mode_{name}", step))
    check_operating_point(f"mode_{name}", log)
    data = read_table(Path(corner.dir) / f"mode_{name}.txt")
    t = data["time"]
    start, stop = CHECK
    tanks = [data[f"v(xp{k})"] - data[f"v(xn{k})"] for k in range(4)]
    steps = core_steps(t, tanks, start, stop)
    found = identify(steps)

    # read just before each sampling edge, which shows the previous sample
    clock = data["v(mp0)"] - data["v(mn0)"]
    edges = crossings(t, clock, 0.0, "rise", start, stop)
    if len(edges) < READS + 1:
        raise BenchError(f"mode_{name}: {len(edges)} sampling edges, fewer than {READS + 1}")
    times = edges[-READS:] - 10e-12
    rot = read_bits(t, data[f"v({ROT_NODE})"], times, corner.vdd)
    odd = read_bits(t, data[f"v({ODD_NODE})"], times, corner.vdd)
    inside = (t >= start) & (t <= stop)
    return {
        "frequency": frequency(t, tanks[0], 0.0, start, stop),
        "tank": float(np.ptp(data["v(xp0)"][inside])) / 2,
        "steps": steps,
        "collapsed": found != name,
        "rot": rot,
        "odd": odd,
        "wrong": found != name or misread(rot, expected[0]) or misread(odd, expected[1]),
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = Corner.from_env()
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(zip(MODES, pool.map(lambda name: run_mode(corner, name), MODES)))

    for name, result in results.items():
        steps = " ".join(f"{step:.1f}" for step in result["steps"])
        print(f"# mode {name}: {result['frequency'] / 1e9:.3f} GHz, steps {steps} deg, "
              f"rot {result['rot']}, odd {result['odd']}")
        figure(f"mode_{name}_ghz", result["frequency"] / 1e9)
        figure(f"mode_{name}_tank_mv", result["tank"] * 1e3)
        figure(f"mode_{name}_collapsed", int(result["collapsed"]))

    # phase steps of the wanted mode, core k to core k+1
    for k, step in enumerate(results["p45"]["steps"]):
        figure(f"step_{k}{(k + 1) % 4}_deg", step)
    figure("errors", sum(result["wrong"] for result in results.values()))


if __name__ == "__main__":
    try:
        main()
        time_figures()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
