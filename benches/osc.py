#!/usr/bin/env python3
# ==============================================================================
# osc.py               oscillator bands, gain, amplitude and stress
# ==============================================================================

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, band_overlap, crossings, frequency  # noqa: E402
from spicelib import BenchError, Corner, figure, measures, read_table, run_deck  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CODES        = range(16)
VCTL_LOW     = 0.3
VCTL_HIGH    = 1.4
VMID         = 0.85
SWEEP        = [0.6, 0.7, 0.8, 0.85, 0.9, 1.0, 1.1]
KVCO_SPAN    = (0.8, 0.9)
TARGET       = 4.0e9
START_CODE   = 15
AMP_CODES    = [15, 13, 11, 7, 3]
AMP_BAND     = 8
STEP         = 5e-12
STOP         = 6e-9
SAVE_FROM    = 2e-9
WINDOW       = (3e-9, 6e-9)
SETTLED      = 0.05
DYING        = 0.01
LINEAR       = 0.003
PATH         = "xvco.xcore.xcore0"

BITS   = ["band0", "band1", "band2", "band3"]
AMPS   = ["amp0", "amp1", "amp2", "amp3"]
ENABLE = ["en0", "en1", "en2", "en3"]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def swing(t, v, start, stop):
    """Half the peak-to-peak of v in the window."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or not np.all(np.isfinite(v)):
        raise MeasureError("time and value must be equal finite 1-D series")
    inside = v[(t >= start) & (t <= stop)]
    if len(inside) < 2:
        raise MeasureError("fewer than two points in the window")
    return float(inside.max() - inside.min()) / 2


def phase_step(t, lead, lag, start, stop):
    """Mean phase in degrees, 0 to 360, by which the rising crossings of lag follow those of lead."""
    first = crossings(t, lead, 0.0, "rise", start, stop)
    second = crossings(t, lag, 0.0, "rise", start, stop)
    if len(first) < 3 or len(second) < 1:
        raise MeasureError("too few rising crossings for a phase")
    period = np.mean(np.diff(first))
    delays = []
    for edge in second:
        before = first[first <= edge]
        if len(before):
            delays.append((edge - before[-1]) / period)
    if not delays:
        raise MeasureError("no crossing of lag after one of lead")
    return float(np.mean(delays) * 360.0) % 360.0


def level_crossing(x, y, target):
    """x at which the piecewise-linear y(x) first reaches target; y must rise with x."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 2 or not np.all(np.isfinite(x + y)):
        raise MeasureError("equal finite series of two points or more")
    if np.any(np.diff(x) <= 0) or np.any(np.diff(y) <= 0):
        raise MeasureError("x and y must both rise")
    if not y[0] <= target <= y[-1]:
        raise MeasureError(f"target {target:g} outside {y[0]:g} to {y[-1]:g}")
    return float(np.interp(target, y, x))


def largest(values):
    """Largest of the values, which must all be finite."""
    values = np.asarray(list(values), dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or one that is not finite")
    return float(values.max())


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bit_levels(names, code, vdd):
    return [(name, vdd if code >> index & 1 else 0.0) for index, name in enumerate(names)]


def bias_part():
    return ["xbias vbn vbp vmid vgb vthr vlo vhi vdd 0 bias"]


def spine_line(node):
    # 150 ohm and 200 fF in five sections, then the sampler's 10 fF
    lines, near = [], node
    for section in range(5):
        far = f"{node}_{section}"
        lines += [f"rl_{far} {near} {far} 30", f"cl_{far} {far} 0 40f"]
        near = far
    return lines + [f"cs_{node} {near} 0 10f"]


def load_part():
    # Spine phases k and k+4 take core k both ways round, so every tank node
    # carries two spine inputs, one tap input and one detector gate.
    lines = []
    for index in range(4):
        p, n = f"xp{index}", f"xn{index}"
        for name, inp, inn in ((f"spine{index}", p, n), (f"spine{index + 4}", n, p)):
            lines.append(f"x{name} {inp} {inn} {name}p {name}n vbn vdd 0 cml_buf units=5")
            lines += spine_line(f"{name}p") + spine_line(f"{name}n")
        lines += [f"xtap{index} {p} {n} tap{index}p tap{index}n vbn vdd 0 cml_buf units=2",
                  f"cl_tap{index}p tap{index}p 0 20f",
                  f"cl_tap{index}n tap{index}n 0 20f",
                  f"xpeak_{p} {p} pk_{p} rpk_{p} vbn vdd 0 peak_det",
                  f"xpeak_{n} {n} pk_{n} rpk_{n} vbn vdd 0 peak_det"]
    return lines


def sources(vdd):
    lines = [f"vdd vdd 0 {vdd}", f"vctl vctl 0 {VMID}"]
    for name in BITS + AMPS + ENABLE:
        lines += [f"v{name} s{name} 0 0", f"r{name} s{name} {name} 1k"]
    return lines


def kicks():
    # Staggered 45 degree kicks start the ring in a +-45 degree mode.
    lines = []
    for index in range(4):
        delay = 100e-12 + index * 31.25e-12
        lines.append(f"ikick{index} xn{index} xp{index} pulse(0 1m {delay:.4e} 20p 20p 40p 1)")
    return lines


def alter(levels):
    return [f"alter v{name} dc = {level:g}" for name, level in levels]


def run_lines(name):
    return [
        f"tran {STEP:g} {STOP:g} {SAVE_FROM:g} {STEP:g}",
        "let vd0 = v(xp0) - v(xn0)",
        "let vd1 = v(xp1) - v(xn1)",
        f"let tail = v({PATH}.tail)",
        f"let glp = v({PATH}.glp)",
        f"let gp = v({PATH}.gp)",
        f"let ghp = v({PATH}.ghp)",
        f"let ghn = v({PATH}.ghn)",
        "let ctl = v(vctl)",
        f"wrdata {name}.txt vd0 vd1 v(xp0) v(xn0) tail glp gp ghp ghn ctl",
    ]


def control(vdd):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set besterr = 1e12", "set bestcode = -1"]
    lines += alter(bit_levels(AMPS, START_CODE, vdd)) + alter(bit_levels(ENABLE, 15, vdd))

    # tail currents at the start code
    lines += ["op"]
    lines += [f"let itail{core} = @m.xvco.xcore.xcore{core}.xenable.msky130_fd_pr__nfet_01v8_lvt[id]" for core in range(4)]
    lines += ["let tail_total = itail0 + itail1 + itail2 + itail3", "print itail0 tail_total", "destroy all"]

    # band table at the window ends
    # The band nearest 4 GHz is picked from the mean of the two end frequencies,
    # which the sectioned varactor keeps within 0.1 % of the frequency at vmid.
    for code in CODES:
        lines += ["", f"* code {code}"] + alter(bit_levels(BITS, code, vdd))
        for vctl in (VCTL_LOW, VCTL_HIGH):
            lines += [f"alter vctl dc = {vctl:g}"] + run_lines(f"band_{code}_{vctl:g}")
            lines += [f"meas tran ta when vd0=0 td={WINDOW[0]:g} rise=1",
                      f"meas tran tb when vd0=0 td={WINDOW[0]:g} rise=9",
                      "let fm = 8 / (tb - ta)"]
            if vctl == VCTL_LOW:
                lines.append("set flow = \"$&fm\"")
            else:
                lines += ["let err = abs(($flow + fm) / 2 - 4e9)",
                          "if err < $besterr",
                          "  set besterr = \"$&err\"",
                          f"  set bestcode = {code}",
                          "end"]
            lines.append("destroy all")

    # vctl sweep on the band nearest the target
    lines += ["", "* gain sweep", "echo band_sweep = $bestcode"]
    for code in CODES:
        lines += [f"if $bestcode = {code}"] + ["  " + line for line in alter(bit_levels(BITS, code, vdd))] + ["end"]
    for vctl in SWEEP:
        lines += [f"alter vctl dc = {vctl:g}"] + run_lines(f"sweep_{vctl:g}") + ["destroy all"]

    # amplitude against tail code
    lines += ["", "* amplitude"] + alter(bit_levels(BITS, AMP_BAND, vdd)) + [f"alter vctl dc = {VMID:g}"]
    for code in AMP_CODES:
        lines += alter(bit_levels(AMPS, code, vdd)) + run_lines(f"amp_{code}") + ["destroy all"]
    return lines + [".endc"]


def deck(corner):
    lines = ["* osc.sp  oscillator bands, gain, amplitude and stress",
             corner.preamble("circuits/vco.spice"),
             ".option method=trap",
             ""]
    lines += sources(corner.vdd) + bias_part() + [""]
    lines.append("xvco xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3 "
                 "amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbn vdd 0 vco")
    lines += load_part() + kicks() + [""] + control(corner.vdd) + [".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def analyse(path, dying=False):
    """Figures of one run. With dying set, a ring that decays reads as no oscillation."""
    data = read_table(path)
    t = data["time"]
    start, stop = WINDOW
    middle = (start + stop) / 2
    early, late = swing(t, data["vd0"], start, middle), swing(t, data["vd0"], middle, stop)
    if late < 0.05 or (dying and late < (1 - DYING) * early):
        return {"f": None, "amp": 0.0}
    if abs(early - late) > SETTLED * late:
        raise BenchError(f"{path.name}: amplitude still moving ({early:.3f} V then {late:.3f} V)")
    step = phase_step(t, data["vd0"], data["vd1"], start, stop)
    if min(abs(step - 45), abs(step - 315)) > 15:
        raise BenchError(f"{path.name}: core 1 sits {step:.0f} degrees from core 0, not a 45 degree mode")
    inside = (t >= start) & (t <= stop)
    pair = np.concatenate([data["v(xp0)"] - data["tail"], data["v(xn0)"] - data["tail"],
                           data["v(xp0)"] - data["v(xn0)"]])[np.tile(inside, 3)]
    oxide = np.concatenate([data[gate] - data["ctl"] for gate in ("glp", "gp", "ghp", "ghn")])[np.tile(inside, 4)]
    return {
        "f": frequency(t, data["vd0"], 0.0, start, stop),
        "amp": swing(t, data["v(xp0)"], start, stop),
        "peak": float(data["v(xp0)"][inside].max()),
        "pair": float(np.abs(pair).max()),
        "oxide": float(np.abs(oxide).max()),
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = Corner.from_env()
    log = run_deck(corner, "osc", deck(corner))
    values = measures(log)
    folder = Path(corner.dir)

    bands = {(code, vctl): analyse(folder / f"band_{code}_{vctl:g}.txt")
             for code in CODES for vctl in (VCTL_LOW, VCTL_HIGH)}
    sweep = {vctl: analyse(folder / f"sweep_{vctl:g}.txt") for vctl in SWEEP}
    amps = {code: analyse(folder / f"amp_{code}.txt", dying=True) for code in AMP_CODES}
    oscillating = list(bands.values()) + list(sweep.values())
    if any(run["f"] is None for run in oscillating):
        raise BenchError("a band or sweep run did not oscillate")

    # band table
    f_low = np.array([bands[code, VCTL_LOW]["f"] for code in CODES])
    f_high = np.array([bands[code, VCTL_HIGH]["f"] for code in CODES])
    middle = (f_low + f_high) / 2
    nearest = int(np.argmin(np.abs(middle - TARGET)))
    swept = int(values.get("band_sweep", -1))
    if swept not in CODES:
        raise BenchError("the gain sweep ran on no band")
    if abs(middle[swept] - TARGET) - abs(middle[nearest] - TARGET) > 1e6:
        raise BenchError(f"gain sweep ran on band {swept}, nearest to 4 GHz is band {nearest}")
    estimate = middle[swept]
    if abs(sweep[VMID]["f"] - estimate) > LINEAR * estimate:
        raise BenchError(f"band {swept} tunes too unevenly to pick bands from the window ends")

    # gain on that band
    curve = sorted([(VCTL_LOW, bands[swept, VCTL_LOW]["f"]), (VCTL_HIGH, bands[swept, VCTL_HIGH]["f"])]
                   + [(vctl, run["f"]) for vctl, run in sweep.items()])
    vctl_axis, f_axis = np.array(curve).T
    below, above = KVCO_SPAN
    kvco = (sweep[above]["f"] - sweep[below]["f"]) / (above - below)

    if "itail0" not in values or "tail_total" not in values:
        raise BenchError("no tail current in the log")
    figure("tail_ma_core", values["itail0"] * 1e3)
    figure("tail_ma_total", values["tail_total"] * 1e3)
    figure("f_low_ghz", f_low.min() / 1e9)
    figure("f_high_ghz", f_high.max() / 1e9)
    figure("overlap_min_mhz", band_overlap(f_low, f_high) / 1e6)
    figure("kvco_mhz_v", kvco / 1e6)
    figure("band_4g", swept)
    figure("vctl_4g", level_crossing(vctl_axis, f_axis, TARGET))
    for code in AMP_CODES:
        figure(f"amp_mv_code{code}", amps[code]["amp"] * 1e3)
    stressed = oscillating + [run for run in amps.values() if run["f"] is not None]
    figure("tank_peak_v", largest(run["peak"] for run in stressed))
    figure("vmax_pair_v", largest(run["pair"] for run in stressed))
    figure("vmax_var_v", largest(run["oxide"] for run in stressed))

    with open(folder / "osc_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctl", "f_ghz"])
        for (code, vctl), run in sorted(bands.items()):
            writer.writerow([code, vctl, f"{run['f'] / 1e9:.5f}"])
        for vctl, run in sorted(sweep.items()):
            writer.writerow([swept, vctl, f"{run['f'] / 1e9:.5f}"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
