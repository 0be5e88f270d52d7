#!/usr/bin/env python3
# ==============================================================================
# osc.py               oscillator bands, gain, amplitude and stress
# ==============================================================================

import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, band_overlap, crossings, frequency  # noqa: E402
from spicelib import ROOT, BenchError, Corner, figure, measures, read_table, run_deck, time_figures  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CODES        = range(16)
SHAPE        = [0.6, 0.8, 1.0, 1.1]
KVCO_HALF    = 0.05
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
KICK         = 3.5e-3
NEIGHBOURS   = 2            # bands on each side of the window-end choice run at vmid
CORE         = "xvco.xcore.xcore0"

# The lock band is run again at the ends of the temperature range, with the
# corner's process and supply. The reach rule asks for half a band step, two
# counts of the band search (two of 2W = 384, 0.52 %, which the rule rounds up
# to 0.53 %) and that drift on each side of vmid.
DRIFT_TEMPS  = {"cold": -40, "hot": 125}
COUNTS_PCT   = 0.53
BIAS_MOVED   = 0.01         # least vbn shift from -40 to 125 C, V

# varactor gates of core 0 and the node that each one's source and drain sit on
GATES        = {"g1p": "vss", "g2p": "vss", "g3p": "vss", "g4p": "vctl", "g5p": "vctl", "g5n": "vctl"}

# switched nodes of core 0's bank, by bit
SWITCHES     = {bit: (f"b{bit}p", f"b{bit}n") for bit in range(4)}

# vmid and the vctl flags are taps of the bias ladder, in 36ths of VDD
LADDER_LOW   = 7 / 36
LADDER_MID   = 18 / 36
LADDER_HIGH  = 27 / 36

# device stress reading, and the deck's oscillator instance that it walks
STRESS_MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"}
STRESS_PAIRS  = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s")}
STRESS_CHUNK  = 16          # node columns a table
VCO_TOP       = ("xvco", "xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3 "
                 "amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbp vdd 0", "vco")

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


def off_switch_low(runs):
    """Lowest voltage on either node of a bank switch whose bit is off, over (band code, run) pairs."""
    lows = []
    for code, run in runs:
        if code not in CODES:
            raise MeasureError(f"no band code {code}")
        lows += [run["switch"][bit] for bit in SWITCHES if not code >> bit & 1]
    if not lows:
        raise MeasureError("no run with a switch off")
    return least(lows)


def largest(values):
    """Largest of the values, which must all be finite."""
    values = np.asarray(list(values), dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or one that is not finite")
    return float(values.max())


def least(values):
    """Smallest of the values, which must all be finite."""
    return -largest(-value for value in values)


def reach(f_low_flag, f_mid, f_high_flag):
    """Tuning from vmid down to the low flag and up to the high flag, in percent of the vmid frequency."""
    values = np.array([f_low_flag, f_mid, f_high_flag], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("three finite positive frequencies")
    if not f_low_flag < f_mid < f_high_flag:
        raise MeasureError("frequency must rise from the low flag through vmid to the high flag")
    return 100 * (1 - f_low_flag / f_mid), 100 * (f_high_flag / f_mid - 1)


def drift(frequencies):
    """Spread of one band's frequency over temperature, in percent of its lowest."""
    values = np.asarray(list(frequencies), dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("two finite positive frequencies or more")
    return 100 * (values.max() / values.min() - 1)


def drift_margins(reach_down, reach_up, step, spread):
    """Reach left below and above vmid after half a band step, two counts and the drift, in percent."""
    values = np.array([reach_down, reach_up, step, spread], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("reach, band step and drift must be finite")
    if reach_down <= 0 or reach_up <= 0 or step <= 0 or spread < 0:
        raise MeasureError("reach and band step must be positive, and the drift not negative")
    need = step / 2 + COUNTS_PCT + spread
    return reach_down - need, reach_up - need


def temperature_moved(values):
    """Shift of vbn between the cold and hot runs, which must show that the devices saw both."""
    names = [f"vbn_{name}" for name in DRIFT_TEMPS]
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the log")
    shift = abs(values["vbn_hot"] - values["vbn_cold"])
    if not np.isfinite(shift) or shift < BIAS_MOVED:
        raise BenchError(f"vbn moved {shift * 1e3:.2f} mV from -40 to 125 C, so the temperature did not reach the devices")
    return shift


def band_step(frequencies, code):
    """Larger step in percent from band code to either neighbour, with frequencies at one vctl."""
    if code not in frequencies:
        raise MeasureError(f"no frequency for band {code}")
    neighbours = [frequencies[other] for other in (code - 1, code + 1) if other in frequencies]
    if not neighbours:
        raise MeasureError(f"no neighbour of band {code}")
    return largest(100 * abs(other / frequencies[code] - 1) for other in neighbours)


def device_stress(series, devices):
    """Largest |Vgs|, |Vgd| or |Vds| over devices (name, model, d, g, s), with node voltages in series."""
    if not devices:
        raise MeasureError("no devices to read")
    length = None
    worst = None
    by_pair = {}
    for name, model, *terminals in devices:
        volts = {}
        for terminal, node in zip("dgs", terminals):
            if node == "0":
                continue
            if node not in series:
                raise MeasureError(f"no voltage for node {node} of {name}")
            values = np.asarray(series[node], dtype=float)
            if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
                raise MeasureError(f"node {node} has no finite series")
            if length is not None and len(values) != length:
                raise MeasureError(f"node {node} has {len(values)} points, not {length}")
            length = len(values)
            volts[terminal] = values
        if not volts:
            raise MeasureError(f"{name} has every terminal on ground")
        volts = {terminal: volts.get(terminal, np.zeros(length)) for terminal in "dgs"}
        for pair, (first, second) in STRESS_PAIRS.items():
            value = float(np.abs(volts[first] - volts[second]).max())
            by_pair[pair] = max(by_pair.get(pair, 0.0), value)
            if worst is None or value > worst["v"]:
                worst = {"v": value, "device": name, "model": model, "pair": pair,
                         "nodes": dict(zip("dgs", terminals))}
    return {**worst, "by_pair": by_pair}


def worst_stress(runs):
    """Most stressed of (label, device_stress result) pairs, with its label and each pair's largest."""
    runs = list(runs)
    if not runs:
        raise MeasureError("no run to read stress from")
    values = [stress["v"] for _, stress in runs]
    if not np.all(np.isfinite(values)):
        raise MeasureError("a stress value is not finite")
    label, stress = runs[int(np.argmax(values))]
    by_pair = {pair: largest(run["by_pair"][pair] for _, run in runs) for pair in STRESS_PAIRS}
    return {**stress, "run": label, "by_pair": by_pair}


def inside_window(vctl, vdd):
    """Whether vctl lies between the corner's flags, both included."""
    levels = ladder(vdd)
    return round(levels["low"], 4) - 1e-6 <= vctl <= round(levels["high"], 4) + 1e-6


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def ladder(vdd):
    """vmid and the two vctl flags at this supply."""
    return {"low": LADDER_LOW * vdd, "mid": LADDER_MID * vdd, "high": LADDER_HIGH * vdd}


def table_vctl(vdd):
    """vctl of the band table's two runs on every band, the low and high flag at this supply."""
    levels = ladder(vdd)
    return round(levels["low"], 4), round(levels["high"], 4)


def sweep_points(vdd):
    levels = ladder(vdd)
    points = SHAPE + [levels["low"], levels["mid"] - KVCO_HALF, levels["mid"] + KVCO_HALF, levels["high"]]
    return sorted({round(point, 4) for point in points})


def bit_levels(names, code, vdd):
    return [(name, vdd if code >> index & 1 else 0.0) for index, name in enumerate(names)]


def bias_part():
    return ["xbias vbn vbp vmid vgb vthr vlo vhi vdd 0 bias"]


def load_part():
    # Every tank node carries two spine inputs, one tap input and one
    # detector gate.
    lines = ["xspine xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 " + " ".join(f"php{k}" for k in range(8)) + " "
             + " ".join(f"phn{k}" for k in range(8)) + " vbn vdd 0 spine"]
    for index in range(4):
        p, n = f"xp{index}", f"xn{index}"
        lines += [f"xtap{index} {p} {n} tap{index}p tap{index}n vbn vdd 0 cml_buf units=2",
                  f"cl_tap{index}p tap{index}p 0 20f",
                  f"cl_tap{index}n tap{index}n 0 20f",
                  f"xpeak_{p} {p} pk_{p} rpk_{p} vbn vdd 0 peak_det",
                  f"xpeak_{n} {n} pk_{n} rpk_{n} vbn vdd 0 peak_det"]
    return lines


def sources(vdd):
    lines = [f"vdd vdd 0 {vdd}", f"vctl vctl 0 {ladder(vdd)['mid']:.4f}"]
    for name in BITS + AMPS + ENABLE:
        lines += [f"v{name} s{name} 0 0", f"r{name} s{name} {name} 1k"]
    return lines


def kicks():
    # Staggered 45 degree kicks start the ring in a +-45 degree mode. Each
    # leaves about 0.15 V per side, near the settled swing of the weakest band,
    # because at ss and 125 C a low band grows from a small kick for 10 ns.
    lines = []
    for index in range(4):
        delay = 100e-12 + index * 31.25e-12
        lines.append(f"ikick{index} xn{index} xp{index} pulse(0 {KICK:g} {delay:.4e} 20p 20p 40p 1)")
    return lines


def alter(levels):
    return [f"alter v{name} dc = {level:g}" for name, level in levels]


def core_node(netlist, node):
    """Name of a node inside core 0 of the vco, in the schematic or the flat extracted core."""
    text = Path(netlist).read_text().lower()
    match = re.search(r"^\.subckt\s+osc_core\s.*?^\.ends", text, re.M | re.S)
    if not match:
        raise BenchError(f"{netlist} defines no osc_core")
    flat = f"xcore0_{node}" in match.group(0)
    return f"{CORE}_{node}" if flat else f"{CORE}.{node}"


def spice_lines(text):
    """Lines of a SPICE netlist in lower case, continuations joined and comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.sub(r"\s*=\s*", "=", raw.split(" $")[0].split(";")[0]).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(texts):
    """Ports and instance lines of every .subckt in the texts, by name."""
    found, current = {}, None
    for text in texts:
        for line in spice_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise BenchError(f"garbled or nested .subckt: {line}")
                current = words[1]
                found[current] = ([word for word in words[2:] if "=" not in word and word != "params:"], [])
            elif words[0] == ".ends":
                if current is None:
                    raise BenchError(".ends without .subckt")
                current = None
            elif current is not None and words[0].startswith("x"):
                found[current][1].append(words)
        if current is not None:
            raise BenchError(f"no .ends for {current}")
    return found


def stress_devices(texts, top=VCO_TOP):
    """1.8 V devices below the deck's oscillator instance, as (name, model, d, g, s) in ngspice's node names."""
    definitions = subcircuits(texts)
    name, nodes, model = top
    devices = []

    def walk(cell, prefix, ports):
        if cell not in definitions:
            raise BenchError(f"no subcircuit {cell}")
        formal, instances = definitions[cell]
        if len(formal) != len(ports):
            raise BenchError(f"{prefix} gives {len(ports)} nodes to {cell}, which has {len(formal)} ports")
        local = dict(zip(formal, ports))

        def node(net):
            return "0" if net in ("0", "gnd") else local.get(net, f"{prefix}.{net}")

        for words in instances:
            plain = [word for word in words if "=" not in word]
            child, connections = plain[-1], plain[1:-1]
            if child in STRESS_MODELS:
                if len(connections) != 4:
                    raise BenchError(f"{words[0]} in {cell}: {child} needs four nodes, not {len(connections)}")
                devices.append((f"{prefix}.{words[0]}", child, *(node(net) for net in connections[:3])))
            elif child in definitions:
                walk(child, f"{prefix}.{words[0]}", [node(net) for net in connections])

    walk(model, name, nodes.split())
    if not devices:
        raise BenchError(f"no 1.8 V device below {name}")
    return devices


def stress_nodes(devices):
    """Nodes whose voltages the stress reading needs, ground left out."""
    return sorted({node for _, _, *terminals in devices for node in terminals if node != "0"})


def stress_tables(name, nodes):
    """Stress table names of one run, with the nodes that each one holds."""
    return [(f"{name}_stress{index}.txt", nodes[start:start + STRESS_CHUNK])
            for index, start in enumerate(range(0, len(nodes), STRESS_CHUNK))]


def coil_resistance():
    text = (ROOT / "circuits" / "vco.spice").read_text()
    match = re.search(r"^rhalf_p\s+\S+\s+\S+\s+(\S+)", text, re.M | re.I)
    if not match:
        raise BenchError("no series resistance in the coil model")
    return float(match.group(1))


def run_lines(netlist, name, stressed=()):
    stress = [f"wrdata {table} " + " ".join(f"v({node})" for node in chunk)
              for table, chunk in stress_tables(name, list(stressed))]
    return [
        f"tran {STEP:g} {STOP:g} {SAVE_FROM:g} {STEP:g}",
        "let vd0 = v(xp0) - v(xn0)",
        "let vd1 = v(xp1) - v(xn1)",
        f"let tail = v({core_node(netlist, 'tail')})",
    ] + [f"let {gate} = v({core_node(netlist, gate)})" for gate in GATES] + [
        f"let {node} = v({core_node(netlist, node)})" for pair in SWITCHES.values() for node in pair] + [
        "let ctl = v(vctl)",
        f"wrdata {name}.txt vd0 vd1 v(xp0) v(xn0) tail {' '.join(GATES)} "
        f"{' '.join(node for pair in SWITCHES.values() for node in pair)} ctl",
    ] + stress


def label(vctl):
    return f"{vctl:.4f}"


def select(code, vdd):
    return [f"if $bestcode = {code}"] + ["  " + line for line in alter(bit_levels(BITS, code, vdd))] + ["end"]


def opening(vdd):
    return [".control", "set wr_singlescale", "set wr_vecnames", "set besterr = 1e12", "set bestcode = -1"
            ] + alter(bit_levels(AMPS, START_CODE, vdd)) + alter(bit_levels(ENABLE, 15, vdd))


def band_control(vdd, netlist, stressed=()):
    """Tail currents and the band table at the flags; the table's middle names a candidate band."""
    lines = opening(vdd)

    # Tail currents at the start code, from the coil halves, because the
    # extracted core renumbers its devices.
    resistance = coil_resistance()
    lines += ["op"]
    lines += [f"let itail{core} = (2 * v(vdd) - v(xvco.xcoil{core}.midp) - v(xvco.xcoil{core}.midn)) / {resistance:g}"
              for core in range(4)]
    lines += ["let tail_total = itail0 + itail1 + itail2 + itail3", "print itail0 tail_total", "destroy all"]

    ends = table_vctl(vdd)
    for code in CODES:
        lines += ["", f"* code {code}"] + alter(bit_levels(BITS, code, vdd))
        for vctl in ends:
            nodes = stressed if inside_window(vctl, vdd) else ()
            lines += [f"alter vctl dc = {vctl:g}"] + run_lines(netlist, f"band_{code}_{vctl:g}", nodes)
            lines += [f"meas tran ta when vd0=0 td={WINDOW[0]:g} rise=1",
                      f"meas tran tb when vd0=0 td={WINDOW[0]:g} rise=9",
                      "let fm = 8 / (tb - ta)"]
            if vctl == ends[0]:
                lines.append("set flow = \"$&fm\"")
            else:
                lines += ["let err = abs(($flow + fm) / 2 - 4e9)",
                          "if err < $besterr",
                          "  set besterr = \"$&err\"",
                          f"  set bestcode = {code}",
                          "end"]
            lines.append("destroy all")
    return lines + ["echo band_ends = $bestcode", ".endc"]


def lock_control(vdd, netlist, candidate, stressed=()):
    """Runs on and around the lock band: vmid, gain sweep, amplitude and drift."""
    levels = ladder(vdd)
    mid = list(stressed) if inside_window(levels["mid"], vdd) else []

    # The mean of the end frequencies names the candidate, and the band
    # nearest 4 GHz at vmid is taken from it and two neighbours on each side,
    # because at 125 C that mean sits up to 0.8 % below the frequency at vmid.
    lines = opening(vdd) + ["", "* band nearest the target at vmid", f"alter vctl dc = {levels['mid']:.4f}"]
    for code in CODES:
        if abs(candidate - code) > NEIGHBOURS:
            continue
        lines += alter(bit_levels(BITS, code, vdd)) + run_lines(netlist, f"vmid_{code}", mid)
        lines += [f"meas tran ta when vd0=0 td={WINDOW[0]:g} rise=1",
                  f"meas tran tb when vd0=0 td={WINDOW[0]:g} rise=9",
                  "let err = abs(8 / (tb - ta) - 4e9)",
                  "if err < $besterr",
                  "  set besterr = \"$&err\"",
                  f"  set bestcode = {code}",
                  "end",
                  "destroy all"]

    # vctl sweep on that band
    lines += ["", "* gain sweep", "echo band_sweep = $bestcode"]
    for code in CODES:
        lines += select(code, vdd)
    for vctl in sweep_points(vdd):
        nodes = stressed if inside_window(vctl, vdd) else ()
        lines += [f"alter vctl dc = {vctl:.4f}"] + run_lines(netlist, f"sweep_{label(vctl)}", nodes) + ["destroy all"]

    # amplitude against tail code
    lines += ["", "* amplitude"] + alter(bit_levels(BITS, AMP_BAND, vdd)) + [f"alter vctl dc = {levels['mid']:.4f}"]
    for code in AMP_CODES:
        lines += alter(bit_levels(AMPS, code, vdd)) + run_lines(netlist, f"amp_{code}", mid) + ["destroy all"]

    # lock band at both ends of the temperature range
    # The header sets the corner's temperature, and option temp overrides it
    # for the analyses that follow, so these runs come last.
    lines += ["", "* drift of the lock band"] + alter(bit_levels(AMPS, START_CODE, vdd))
    lines += [f"alter vctl dc = {levels['mid']:.4f}"]
    for code in CODES:
        lines += select(code, vdd)
    for name, temp in DRIFT_TEMPS.items():
        lines += [f"option temp={temp}", "op", f"let vbn_{name} = v(vbn)", f"print vbn_{name}", "destroy all"]
        lines += run_lines(netlist, f"drift_{name}", mid) + ["destroy all"]
    return lines + [".endc"]


# The core bench writes the band deck with its own includes, and the two
# benches then share one run of it (runcache.py).
LEVELS = ("circuits/vco.spice", "circuits/spine.spice")


def deck(corner, control_lines, title, levels=LEVELS):
    lines = [title, corner.preamble(*levels), ".option method=trap", ""]
    lines += sources(corner.vdd) + bias_part() + [""]
    lines.append(" ".join(VCO_TOP))
    lines += load_part() + kicks() + [""] + control_lines + [".end", ""]
    return "\n".join(lines)


def bands_deck(corner, stressed=(), levels=LEVELS):
    return deck(corner, band_control(corner.vdd, corner.netlist, stressed),
                "* osc_bands.sp  tail currents and band table of the oscillator", levels)


def lock_deck(corner, candidate, stressed=()):
    return deck(corner, lock_control(corner.vdd, corner.netlist, candidate, stressed),
                "* osc.sp  lock band, gain, amplitude and drift of the oscillator")


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def stress_of(path, devices):
    """Stress reading of one run from its stress tables, over the measuring window."""
    nodes = stress_nodes(devices)
    series = {}
    for table, chunk in stress_tables(Path(path).stem, nodes):
        data = read_table(Path(path).with_name(table))
        inside = (data["time"] >= WINDOW[0]) & (data["time"] <= WINDOW[1])
        for node in chunk:
            column = f"v({node})"
            if column not in data:
                raise BenchError(f"{table} has no column {column}")
            series[node] = data[column][inside]
    return device_stress(series, devices)


def analyse(path, dying=False, devices=None):
    """Figures of one run. With dying set, a ring that decays reads as no oscillation."""
    data = read_table(path)
    t = data["time"]
    start, stop = WINDOW
    middle = (start + stop) / 2
    stress = stress_of(path, devices) if devices else None
    early, late = swing(t, data["vd0"], start, middle), swing(t, data["vd0"], middle, stop)
    if late < 0.05 or (dying and late < (1 - DYING) * early):
        return {"f": None, "amp": 0.0, **({"stress": stress} if stress else {})}
    if abs(early - late) > SETTLED * late:
        raise BenchError(f"{path.name}: amplitude still moving ({early:.3f} V then {late:.3f} V)")
    step = phase_step(t, data["vd0"], data["vd1"], start, stop)
    if min(abs(step - 45), abs(step - 315)) > 15:
        raise BenchError(f"{path.name}: core 1 sits {step:.0f} degrees from core 0, not a 45 degree mode")
    inside = (t >= start) & (t <= stop)
    pair = np.concatenate([data["v(xp0)"] - data["tail"], data["v(xn0)"] - data["tail"],
                           data["v(xp0)"] - data["v(xn0)"]])[np.tile(inside, 3)]
    # Each gate oxide faces the well on vctl, and where source and drain sit on
    # vss it faces them too at the channel ends.
    oxide = [data[gate] - data["ctl"] for gate in GATES]
    oxide += [data[gate] for gate, node in GATES.items() if node == "vss"]
    oxide = np.concatenate(oxide)[np.tile(inside, len(oxide))]
    switch = {bit: float(min(data[node][inside].min() for node in pair)) for bit, pair in SWITCHES.items()}
    return {
        "stress": stress,
        "switch": switch,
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
    devices = stress_devices([Path(corner.netlist).read_text(), (ROOT / "circuits" / "vco.spice").read_text()])
    print(f"osc: stress read on {len(devices)} devices", flush=True)
    nodes = stress_nodes(devices)
    values = measures(run_deck(corner, "osc_bands", bands_deck(corner, nodes)))
    candidate = int(values.get("band_ends", -1))
    if candidate not in CODES:
        raise BenchError("no band was named from the window ends")
    values.update(measures(run_deck(corner, "osc", lock_deck(corner, candidate, nodes))))
    folder = Path(corner.dir)
    levels = ladder(corner.vdd)
    points = sweep_points(corner.vdd)

    def read(vctl):
        return devices if inside_window(vctl, corner.vdd) else None

    ends = table_vctl(corner.vdd)
    bands = {(code, vctl): analyse(folder / f"band_{code}_{vctl:g}.txt", devices=read(vctl))
             for code in CODES for vctl in ends}
    sweep = {vctl: analyse(folder / f"sweep_{label(vctl)}.txt", devices=read(vctl)) for vctl in points}
    amps = {code: analyse(folder / f"amp_{code}.txt", dying=True, devices=read(levels["mid"])) for code in AMP_CODES}
    drifted = {name: analyse(folder / f"drift_{name}.txt", devices=read(levels["mid"])) for name in DRIFT_TEMPS}

    # band table
    if any(run["f"] is None for run in bands.values()):
        raise BenchError("a band run did not oscillate")
    f_low = np.array([bands[code, ends[0]]["f"] for code in CODES])
    f_high = np.array([bands[code, ends[1]]["f"] for code in CODES])
    middle = (f_low + f_high) / 2
    nearest = int(np.argmin(np.abs(middle - TARGET)))
    if abs(middle[candidate] - TARGET) - abs(middle[nearest] - TARGET) > 1e6:
        raise BenchError(f"band {candidate} was named from the window ends, nearest to 4 GHz is band {nearest}")

    # band nearest the target at vmid
    checked = [code for code in CODES if abs(code - candidate) <= NEIGHBOURS]
    at_mid = {code: analyse(folder / f"vmid_{code}.txt", devices=read(levels["mid"])) for code in checked}
    if any(run["f"] is None for run in at_mid.values()):
        raise BenchError("a vmid run did not oscillate")
    f_mid = {code: run["f"] for code, run in at_mid.items()}
    swept = min(checked, key=lambda code: abs(f_mid[code] - TARGET))
    if int(values.get("band_sweep", -1)) != swept:
        raise BenchError(f"gain sweep ran on band {values.get('band_sweep')}, nearest to 4 GHz at vmid is band {swept}")
    if swept in (checked[0], checked[-1]) and swept not in (CODES[0], CODES[-1]):
        raise BenchError(f"band {swept} is nearest to 4 GHz at vmid but its outer neighbour was not run")

    # gain and reach on that band
    if any(run["f"] is None for run in sweep.values()):
        raise BenchError("a sweep run did not oscillate")
    # Only the flag window counts, because at ss and 125 C the frequency
    # falls again between the high flag and 1.4 V.
    curve = sorted([(vctl, run["f"]) for vctl, run in sweep.items()] + [(round(levels["mid"], 4), f_mid[swept])])
    vctl_axis, f_axis = np.array(curve).T
    middle_point, low_point, high_point = (round(levels[key], 4) for key in ("mid", "low", "high"))
    below, above = round(levels["mid"] - KVCO_HALF, 4), round(levels["mid"] + KVCO_HALF, 4)
    kvco = (sweep[above]["f"] - sweep[below]["f"]) / (above - below)
    down, up = reach(sweep[low_point]["f"], f_mid[swept], sweep[high_point]["f"])
    step = band_step(f_mid, swept)

    # drift of the lock band against the reach
    if any(run["f"] is None for run in drifted.values()):
        raise BenchError("a drift run did not oscillate")
    temperature_moved(values)
    spread = drift([drifted["cold"]["f"], f_mid[swept], drifted["hot"]["f"]])
    margin_down, margin_up = drift_margins(down, up, step, spread)

    if "itail0" not in values or "tail_total" not in values:
        raise BenchError("no tail current in the log")
    figure("tail_ma_core", values["itail0"] * 1e3)
    figure("tail_ma_total", values["tail_total"] * 1e3)
    figure("f_low_ghz", f_low.min() / 1e9)
    figure("f_high_ghz", f_high.max() / 1e9)
    figure("overlap_min_mhz", band_overlap(f_low, f_high) / 1e6)
    figure("kvco_mhz_v", kvco / 1e6)
    figure("band_4g", swept)
    figure("f_vmid_ghz", f_mid[swept] / 1e9)
    figure("vctl_4g", level_crossing(vctl_axis, f_axis, TARGET))
    figure("vmid_v", middle_point)
    figure("flag_low_v", low_point)
    figure("flag_high_v", high_point)
    figure("reach_down_pct", down)
    figure("reach_up_pct", up)
    figure("band_step_pct", step)
    figure("f_cold_ghz", drifted["cold"]["f"] / 1e9)
    figure("f_hot_ghz", drifted["hot"]["f"] / 1e9)
    figure("drift_cold_pct", 100 * (drifted["cold"]["f"] / f_mid[swept] - 1))
    figure("drift_hot_pct", 100 * (drifted["hot"]["f"] / f_mid[swept] - 1))
    figure("drift_pct", spread)
    figure("drift_margin_down_pct", margin_down)
    figure("drift_margin_up_pct", margin_up)
    figure("drift_margin_pct", least([margin_down, margin_up]))
    for code in AMP_CODES:
        figure(f"amp_mv_code{code}", amps[code]["amp"] * 1e3)
    stressed = (list(bands.values()) + list(at_mid.values()) + list(sweep.values()) + list(drifted.values())
                + [run for run in amps.values() if run["f"] is not None])
    figure("tank_peak_v", largest(run["peak"] for run in stressed))
    figure("vmax_pair_v", largest(run["pair"] for run in stressed))
    figure("vmax_var_v", largest(run["oxide"] for run in stressed))
    # An off switch has its gate at 0 V, so its lowest node is minus its
    # largest gate-source voltage.
    switched = [(code, bands[code, vctl]) for code, vctl in bands] + list(at_mid.items())
    switched += [(AMP_BAND, run) for run in amps.values() if run["f"] is not None]
    figure("off_switch_low_v", off_switch_low(switched))

    # device stress over the runs inside the flags
    window = [(f"band_{code}_{vctl:g}", run) for (code, vctl), run in bands.items() if read(vctl)]
    window += [(f"vmid_{code}", run) for code, run in at_mid.items()]
    window += [(f"sweep_{label(vctl)}", run) for vctl, run in sweep.items() if read(vctl)]
    window += [(f"amp_{code}", run) for code, run in amps.items()]
    window += [(f"drift_{name}", run) for name, run in drifted.items()]
    missing = [name for name, run in window if not run.get("stress")]
    if missing:
        raise BenchError(f"no stress reading in {', '.join(missing)}")
    worst = worst_stress((name, run["stress"]) for name, run in window)
    figure("stress_v", worst["v"])
    for pair in STRESS_PAIRS:
        figure(f"stress_{pair}_v", worst["by_pair"][pair])
    figure("stress_runs", len(window))
    nodes = " ".join(f"{terminal}={node}" for terminal, node in worst["nodes"].items())
    print(f"stress set by {worst['device']} ({worst['model'].replace('sky130_fd_pr__', '')}), "
          f"|{worst['pair']}| in run {worst['run']}, {nodes}")

    with open(folder / "osc_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctl", "f_ghz"])
        rows = [(code, vctl, run["f"]) for (code, vctl), run in bands.items()]
        rows += [(code, middle_point, run["f"]) for code, run in at_mid.items()]
        rows += [(swept, vctl, run["f"]) for vctl, run in sweep.items()]
        for code, vctl, frequency in sorted(rows):
            writer.writerow([code, vctl, f"{frequency / 1e9:.5f}"])



if __name__ == "__main__":
    try:
        main()
        time_figures()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
