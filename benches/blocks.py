#!/usr/bin/env python3
# ==============================================================================
# blocks.py            block fits, loop model and lock time
# ==============================================================================

import concurrent.futures
import importlib.util
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402
from measure import MeasureError  # noqa: E402
from osc import phase_step  # noqa: E402
from spicelib import (OPERATING_POINT, SHUNT, BenchError, Corner, check_operating_point, figure,  # noqa: E402
                      measures, read_operating_point, read_table, run_deck, time_figures)

# The loop model shares its file name with the loop bench, so it is loaded under its own name.
_spec = importlib.util.spec_from_file_location("loop_model", Path(__file__).resolve().parent.parent / "model" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
sys.modules["loop_model"] = loop
_spec.loader.exec_module(loop)

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_REF        = 125e6
F_REF_RANGE  = (121.875e6, 128.125e6)
REF_GRID     = np.linspace(*F_REF_RANGE, 51)
N_DIV        = 32
CODES        = range(16)
FORMULA      = (0, 8, 15)
START_CODE   = 15            # tail code before the trim
AMP_CODES    = (15, 13, 11, 9, 7, 5, 3, 1)
TUNING       = (0.3, 0.5, 0.7, 1.05, 1.15, 1.25, 1.4)
STEP         = 5e-12
STOP         = 6e-9
MEASURED     = (3e-9, 6e-9)
SETTLED      = 0.05
VCTL_AC      = (0.35, 0.6, 0.85, 1.1, 1.35)
SEED_VCTL    = (0.9, 0.6, 0.35, 1.35)  # levels tried in turn for the op that seeds the top deck
AC_FIT       = (1e5, 1e8)
SENSE        = (0.25, 1.45, 0.05)
PUMP_SWEEP   = (0.3, 1.4, 0.02)
DRIVE_AMP    = 0.3           # tank swing per side that drives the divider
DRIVE_F      = N_DIV * F_REF
EDGES_STOP   = 28e-9
TRIP_AMPS    = (0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45)
BENCH_R      = 50            # source resistance of bench drives
LOCK_F_REF   = (121.875e6, 125e6, 128.125e6)
MODEL        = Path(__file__).resolve().parent.parent / "build" / "model" / "kotep_model"
KIT_CELLS    = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WORKERS      = 2

BW_LIMITS    = (2e6, 6e6)     # the specification's bandwidth row, for the worst of the lock points

LOAD_AC      = 200e6          # .ac of the vctl load deck, on the pulse plateau's time scale

# clocked comparators of the vctl flags, the high one behind level-shifting followers
COMPARATORS  = ("amp_cmp", "shift_cmp")


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
# The decks are cut from the pll subcircuit in circuits/pll.spice, so every
# block is loaded and connected as it is there.

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: list

    def line(self, mapping=None, name=None):
        mapping = mapping or {}
        nodes = [mapping.get(node, node) for node in self.nodes]
        return " ".join([name or self.name, *nodes, self.model, *self.params])


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list

    def find(self, model):
        found = [item for item in self.instances if item.model.lower() == model]
        if not found:
            raise BenchError(f"subcircuit {self.name} holds no {model}")
        return found


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckts(text):
    """Every subcircuit of a SPICE text by lower-case name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1].lower(), ports, [])
            found[current.name] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            params = [word for word in words[1:] if "=" in word]
            if len(positional) < 2:
                raise BenchError(f"unparsed instance in {current.name}: {line}")
            current.instances.append(Instance(words[0], positional[:-1], positional[-1], params))
    return found


@dataclass
class Design:
    pll: Subckt
    vco: Subckt
    cells: dict

    def ports(self, model):
        if model.lower() not in self.cells:
            raise BenchError(f"no subcircuit {model}")
        return self.cells[model.lower()].ports

    def pins(self, instance):
        """Port name to net for one instance."""
        ports = self.ports(instance.model)
        if len(ports) != len(instance.nodes):
            raise BenchError(f"{instance.name}: {len(instance.nodes)} nodes for {len(ports)} ports of {instance.model}")
        return dict(zip(ports, instance.nodes))

    def one(self, model):
        found = self.pll.find(model)
        if len(found) != 1:
            raise BenchError(f"pll holds {len(found)} {model} instances, not one")
        return found[0]

    def tank(self):
        """Tank nets of the pll in the order xp0..xp3, xn0..xn3 of the vco's ports."""
        pins = self.pins(self.one("vco"))
        names = [f"xp{k}" for k in range(4)] + [f"xn{k}" for k in range(4)]
        missing = [name for name in names if name not in pins]
        if missing:
            raise BenchError(f"vco has no port {missing[0]}")
        return [pins[name] for name in names]


def read_design(corner):
    text = Path(corner.netlist).read_text()
    for name in ("circuits/vco.spice", "circuits/pll.spice"):
        path = corner.root / name
        if not path.is_file():
            raise BenchError(f"missing {path}")
        text += "\n" + path.read_text()
    cells = subckts(text)
    for name in ("pll", "vco"):
        if name not in cells:
            raise BenchError(f"no subcircuit {name}")
    return Design(cells["pll"], cells["vco"], cells)


def kit_cells(corner, design, folder):
    """The standard cells that the pll uses and the netlist lacks, cut from the kit's file."""
    path = Path(os.path.expandvars(KIT_CELLS))
    if not path.is_file():
        raise BenchError(f"missing {path}")
    wanted = {item.model.lower() for item in design.pll.instances if item.model.lower().startswith("sky130_fd_sc")}
    wanted -= set(design.cells)
    blocks, keep = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1].lower() in wanted
            if keep:
                wanted.discard(words[1].lower())
        if keep:
            blocks.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    if wanted:
        raise BenchError(f"the kit lacks {', '.join(sorted(wanted))}")
    target = Path(folder) / "kit_cells.spice"
    target.write_text("\n".join(blocks) + "\n")
    return target


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def ground_map(design):
    return {design.pll.ports[-1]: "0"}


def levels(prefix, code, vdd, bits=4):
    return [f"v{prefix}{bit:<6} {prefix}{bit:<6} 0 {vdd if code >> bit & 1 else 0}" for bit in range(bits)]


def controls(design, band, amp, vdd):
    ports = design.pll.ports
    for name in [f"band{bit}" for bit in range(4)] + [f"amp{bit}" for bit in range(4)] + [f"en{k}" for k in range(4)]:
        if name not in ports:
            raise BenchError(f"pll has no port {name}")
    lines = levels("band", band, vdd) + levels("amp", amp, vdd)
    return lines + [f"ven{k:<7} en{k:<7} 0 {vdd}" for k in range(4)]


def supplies(design, vdd):
    ports = design.pll.ports
    lines = [f"vdd       vdd       0 {vdd}"]
    for name in ports:
        if name != "vdd" and name.startswith("vdd"):
            lines.append(f"v{name:<8} {name:<9} 0 {vdd}")
    if "vdd" not in ports or "vctl" not in ports:
        raise BenchError("pll has no vdd or vctl port")
    return lines


def oscillator_part(design, coils=True):
    """The vco (or its core alone), the bias and every instance on a tank node, as the pll connects them."""
    tank = set(design.tank())
    vco = design.one("vco")
    lines = []
    for item in design.pll.instances:
        model = item.model.lower()
        if item is vco:
            if coils:
                lines.append(item.line(ground_map(design)))
                continue
            pins = design.pins(item)
            mapping = {**pins, design.vco.ports[-1]: "0"}
            for inner in design.vco.instances:
                if "osc_coil" == inner.model.lower():
                    continue
                nodes = {node: mapping.get(node, f"vco_{node}") for node in inner.nodes}
                lines.append(inner.line(nodes, f"{item.name}_{inner.name}"))
        elif model in ("bias", "spine_line") or tank & set(item.nodes):
            lines.append(item.line(ground_map(design)))
    return lines


def coil_part(design):
    """The coil of core 0 alone, driven differentially with its tap at AC ground."""
    coils = [item for item in design.vco.instances
             if item.model.lower() == "osc_coil" and {"xp0", "xn0"} <= set(item.nodes)]
    if len(coils) != 1:
        raise BenchError("the vco has no single coil on xp0 and xn0")
    mapping = {"xp0": "bench_coilp", "xn0": "bench_coiln", design.vco.ports[-1]: "0"}
    nodes = [mapping.get(node, "bench_coiltap") for node in coils[0].nodes]
    return ["xbench_coil " + " ".join(nodes) + f" {coils[0].model}",
            "vcoilp bench_coilp 0 dc 0 ac 1 0",
            "vcoiln bench_coiln 0 dc 0 ac 1 180",
            "vcoilt bench_coiltap 0 dc 0"]


def bias_net(design, port):
    pins = design.pins(design.one("bias"))
    if port not in pins:
        raise BenchError(f"bias has no port {port}")
    return pins[port]


def title(corner, text):
    return [f"* {text}, {corner.name}", corner.preamble("circuits/vco.spice", "circuits/pll.spice"),
            f".option method=trap {SHUNT}", ""]


# ------------------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    name: str
    band: int
    vctl: float          # None for the preset level vmid
    amp: int


def kicks(tank):
    # Staggered 45 degree kicks start the ring in a +-45 degree mode, about half way to
    # its final swing so that a weak core settles within the run.
    lines = []
    for k in range(4):
        delay = 100e-12 + k * 31.25e-12
        lines.append(f"ikick{k} {tank[k + 4]} {tank[k]} pulse(0 4m {delay:.4e} 20p 20p 40p 1)")
    return lines


def oscillator_deck(corner, design, runs):
    vdd = corner.vdd
    tank = design.tank()
    vmid = bias_net(design, "vmid")
    lines = title(corner, "oscillator runs")
    lines += supplies(design, vdd) + [f"vvctl     vctl      0 {vdd / 2}"]
    lines += controls(design, 8, START_CODE, vdd) + [""]
    lines += oscillator_part(design) + kicks(tank) + [""]
    lines += [".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames", "op", f"let vpreset = v({vmid})",
              "print vpreset", 'set vpreset = "$&vpreset"', "destroy all"]
    for run in runs:
        for prefix, code in (("band", run.band), ("amp", run.amp)):
            lines += [f"alter v{prefix}{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        lines.append("alter vvctl dc = $vpreset" if run.vctl is None else f"alter vvctl dc = {run.vctl:g}")
        lines += [f"tran {STEP:g} {STOP:g} 2n {STEP:g}",
                  f"wrdata {run.name}.txt v({tank[0]}) v({tank[4]}) v({tank[1]}) v({tank[5]}) v(vctl)",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def analyse_oscillation(path, dying=False):
    data = read_table(path)
    names = list(data)
    t = data["time"]
    p0, n0, p1, n1 = (data[name] for name in names[1:5])
    start, stop = MEASURED
    middle = (start + stop) / 2
    vd0 = p0 - n0

    def swing(a, b):
        inside = vd0[(t >= a) & (t <= b)]
        return (inside.max() - inside.min()) / 4

    early, late = swing(start, middle), swing(middle, stop)
    if late < 0.025 or (dying and late < 0.99 * early):
        return None
    if abs(early - late) > SETTLED * late:
        raise BenchError(f"{path.name}: swing still moving ({early:.3f} V then {late:.3f} V a side)")
    step = phase_step(t, vd0, p1 - n1, start, stop)
    if min(abs(step - 45), abs(step - 315)) > 15:
        raise BenchError(f"{path.name}: core 1 sits {step:.0f} degrees from core 0, not a 45 degree mode")
    frequency, _ = fit.oscillation(t, vd0, start, stop)
    amplitude = abs(fit.phasor(t, p0, frequency, start, start + math.floor((stop - start) * frequency) / frequency))
    return {"f": frequency, "amp": amplitude, "lag": 45 if step < 180 else -45,
            "vctl": float(np.mean(data[names[5]]))}


def load_deck(corner, design, band, tail):
    vdd = corner.vdd
    tank = design.tank()
    lines = title(corner, f"vctl load over the swing at band {band}")
    lines += supplies(design, vdd) + ["vvctl     vctl_base 0 dc 0.9 ac 1",
                                      f"vpulse    vctl      vctl_base dc 0 {fit.load_pulse()}"]
    lines += controls(design, band, tail, vdd) + [""]
    lines += oscillator_part(design) + kicks(tank) + [""]
    lines += [".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames"]
    for index, vctl in enumerate(VCTL_AC):
        lines += [f"alter vvctl dc = {vctl:g}", f"ac lin 1 {LOAD_AC:g} {LOAD_AC:g}",
                  f"let load_ac_{index} = imag(-i(vvctl)) / (2 * pi * {LOAD_AC:g})", f"print load_ac_{index}",
                  "destroy all", f"tran {STEP:g} {fit.LOAD_STOP:g} {fit.LOAD_WINDOWS[0][0] - 0.3e-9:g} {STEP:g}",
                  f"wrdata load_{index}.txt v({tank[0]}) v({tank[4]}) v(vctl) i(vpulse)", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def analyse_load(folder, log):
    """Oscillator load on vctl at each .ac level, over the swing and by .ac at the operating point."""
    values = measures(log)
    swing, small = [], []
    for index, vctl in enumerate(VCTL_AC):
        key = f"load_ac_{index}"
        if key not in values:
            raise BenchError(f"vctl_load: no {key} in the log")
        data = read_table(folder / f"load_{index}.txt")
        names = list(data)
        t = data["time"]
        frequency, amplitude = fit.oscillation(t, data[names[1]] - data[names[2]], *fit.LOAD_WINDOWS[0])
        if amplitude < 0.05:
            raise BenchError(f"vctl_load: no swing at vctl {vctl:g} V")
        # ngspice gives the current into the pulse source's + pin, which is vctl
        swing.append(fit.swing_capacitance(t, data[names[3]], -data[names[4]], 1 / frequency, fit.LOAD_WINDOWS))
        small.append(values[key])
    return {"swing": np.array(swing), "ac": np.array(small)}


# ------------------------------------------------------------------------------
# Tank drive and small-signal terms
# ------------------------------------------------------------------------------

# Terms of the frequency formula, each measured apart from the oscillator:
#   L      coil subcircuit alone in an .ac run, differential drive, tap at AC
#          ground. The parallel inductance -1/(w Im Y) keeps the series loss
#          (L (1 + 1/Q^2)) and the end capacitors, and is read at the
#          frequency that the formula solves for.
#   Ccp    all eight tank nodes driven in the 45 and then the 135 degree
#          pattern (.ac, coils removed). Only the coupling capacitors tell
#          the two apart, 2 Ccp (cos 45 - cos 135) per side.
#   Cside  the same eight nodes driven by sines at the oscillator's own
#          amplitude and frequency in a transient, coils removed. The
#          quadrature part of the fundamental current, less the coupling
#          load, is the average of pair, varactor and bank capacitance over
#          the swing. The oscillator's frequency sets only the drive.


def pattern(lag, step):
    """Phase in degrees of xp0..xp3, xn0..xn3 for a ring whose core k trails core 0 by k x step x sign."""
    sign = 1 if lag > 0 else -1
    phases = [-sign * step * k for k in range(4)]
    return phases + [phase + 180 for phase in phases]


def drive_deck(corner, design, band, run, tail):
    vdd = corner.vdd
    tank = design.tank()
    phases = pattern(run["lag"], 45)
    lines = title(corner, f"tank drive at band {band}")
    lines += supplies(design, vdd) + [f"vvctl     vctl      0 {run['vctl']:.6g}"]
    lines += controls(design, band, tail, vdd) + [""]
    lines += oscillator_part(design, coils=False)
    for index, (net, phase) in enumerate(zip(tank, phases)):
        lines.append(f"vdrive{index} {net} 0 dc {vdd} ac 1 {phase} "
                     f"sin({vdd} {run['amp']:.6g} {run['f']:.8g} 0 0 {phase + 90})")
    lines += [""] + coil_part(design) + ["", ".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames"]
    currents = " ".join(f"i(vdrive{index})" for index in range(8))
    lines += [f"tran {STEP:g} {STOP:g} 2n {STEP:g}", f"wrdata drive_{band}.txt {currents}", "destroy all"]
    for name, step in (("45", 45), ("135", 135)):
        lines += [f"alter @vdrive{index}[acphase] = {phase}" for index, phase in enumerate(pattern(run["lag"], step))]
        lines += [f"ac lin 3 {run['f'] * 0.999:.8g} {run['f'] * 1.001:.8g}",
                  f"wrdata ac{name}_{band}.txt " + " ".join(f"real(i(vdrive{k})) imag(i(vdrive{k}))" for k in range(8)),
                  "destroy all"]
    if band == FORMULA[0]:
        lines += ["ac lin 701 2.5e9 6e9", "wrdata coil.txt real(i(vcoilp)) imag(i(vcoilp))"]
    return "\n".join(lines + [".endc", ".end", ""])


def node_capacitance(values, phases, frequency):
    """Mean capacitance of the eight driven nodes from source currents (into each source's + pin)."""
    result = []
    for current, phase in zip(values, phases):
        voltage = np.exp(1j * math.radians(phase))
        result.append(fit.capacitance(voltage, -current, frequency))
    return float(np.mean(result)), float(np.ptp(result))


def analyse_drive(folder, band, run):
    data = read_table(folder / f"drive_{band}.txt")
    t = data["time"]
    f = run["f"]
    start, stop = MEASURED
    stop = start + math.floor((stop - start) * f) / f
    phases = pattern(run["lag"], 45)
    currents = [fit.phasor(t, data[f"i(vdrive{k})"], f, start, stop) for k in range(8)]
    # sin phase p is the phasor angle p; the drive's amplitude scales the voltage
    large, spread = node_capacitance([c / run["amp"] for c in currents], phases, f)
    small = {}
    for name, step in (("45", 45), ("135", 135)):
        table = read_table(folder / f"ac{name}_{band}.txt")
        values = [complex(table[f"real(i(vdrive{k}))"][1], table[f"imag(i(vdrive{k}))"][1]) for k in range(8)]
        small[step], _ = node_capacitance(values, pattern(run["lag"], step), f)
    return {"c_total": large, "spread": spread, "c45_ss": small[45], "c135_ss": small[135]}


# ------------------------------------------------------------------------------
# Whole top level: vctl impedance, preset, flags and comparator sensing
# ------------------------------------------------------------------------------

def pll_line(design):
    return "xpll " + " ".join("0" if port == design.pll.ports[-1] else port for port in design.pll.ports) + " pll"


def comparator_inputs(design):
    """The net that each vctl limit comparator senses, by the flag that it compares with."""
    flags = {bias_net(design, port): port for port in ("vlo", "vhi")}
    sensed = {}
    for item in design.pll.instances:
        if item.model.lower() not in COMPARATORS:
            continue
        pins = design.pins(item)
        inputs = {pins["inp"], pins["inn"]}
        for net, port in flags.items():
            if net in inputs and len(inputs) == 2:
                sensed[port] = (inputs - {net}).pop()
    if sorted(sensed) != ["vhi", "vlo"]:
        raise BenchError("no comparator on each vctl flag")
    return sensed


def filter_part(design):
    """The loop filter alone, with its vctl pin driven and its preset off."""
    item = design.one("lpf")
    vctl = "vctl"
    preset = "vctl_preset"
    vmid = bias_net(design, "vmid")
    if vctl not in item.nodes:
        raise BenchError("the loop filter does not sit on vctl")
    mapping = {node: f"f_{node}" for node in item.nodes}
    mapping[design.pll.ports[-1]] = "0"
    lines = [item.line(mapping, "xfilter_alone"), f"vfctl f_{vctl} 0 dc 0.9 ac 1"]
    if preset in item.nodes:
        lines.append(f"vfpre f_{preset} 0 0")
    if vmid in item.nodes:
        lines.append(f"vfmid f_{vmid} 0 0.9")
    return lines


def pump_part(design):
    """Two pumps on a bias of their own, connected as in the pll, one held in up and one in down.
    The inputs are the pump's own gate inputs, so its real switch drivers turn the switches on."""
    item = design.one("cpump")
    pins = design.pins(item)
    missing = [port for port in ("up", "upb", "dn", "dnb", "en", "out", "vbn", "vdd") if port not in pins]
    if missing:
        raise BenchError(f"cpump has no port {missing[0]}")
    ground = design.pll.ports[-1]
    bias = design.one("bias")
    bias_map = {node: f"bench_{node}" for node in bias.nodes}
    bias_map.update({"vdd": "vdd", ground: "0"})
    lines = [bias.line(bias_map, "xbench_bias")]
    held = {"up": {"up": "vdd", "upb": "0", "dn": "0", "dnb": "vdd"},
            "dn": {"up": "0", "upb": "vdd", "dn": "vdd", "dnb": "0"}}
    for side, inputs in held.items():
        fixed = {**inputs, "en": "vdd", "out": f"bench_out{side}", "vdd": "vdd"}
        nodes = []
        for port, net in pins.items():
            if port in fixed:
                nodes.append(fixed[port])
            elif net == ground:
                nodes.append("0")
            elif net in bias_map:
                nodes.append(bias_map[net])
            else:
                nodes.append(f"bench_{side}_{net}")
        lines += [f"xbench_pump_{side} " + " ".join(nodes) + f" {item.model}",
                  f"vam{side} bench_out{side} bench_win 0"]
    return lines + ["vpwin bench_win 0 0.85"]


def top_netlist(corner, design, kit, band, tail, text):
    vdd = corner.vdd
    lines = title(corner, text)
    lines.insert(2, f'.include "{kit}"')
    lines += supplies(design, vdd) + ["vvctl     vctl      0 dc 0.9 ac 1",
                                       "vref      bench_ref 0 0", f"rref      bench_ref ref_in {BENCH_R}",
                                       "vcpen     cp_en     0 0", "vpreset   vctl_preset 0 0"]
    lines += controls(design, band, tail, vdd) + ["", pll_line(design), ""]
    return lines + filter_part(design) + [""]


def seed_deck(corner, design, kit, band, vctl, tail=START_CODE):
    lines = top_netlist(corner, design, kit, band, tail, "operating point that seeds the top deck")
    lines += [".control", OPERATING_POINT, "set filetype=ascii", f"alter vvctl dc = {vctl}", "op",
              "write top_seed.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def seeded_nodes(design):
    """Prefixes and nets of the oscillator and its taps in the flat top deck."""
    tank = set(design.tank())
    vco = design.one("vco")
    prefixes, nets = [f"xpll.{vco.name.lower()}."], {f"xpll.{net.lower()}" for net in tank}
    for item in design.pll.instances:
        if item.model.lower() == "cml_buf" and tank & set(item.nodes):
            prefixes.append(f"xpll.{item.name.lower()}.")
            nets |= {f"xpll.{node.lower()}" for node in item.nodes[:4]}
    return tuple(prefixes), nets


def nodesets(values, design):
    prefixes, nets = seeded_nodes(design)
    chosen = sorted(name for name in values
                    if "#" not in name and (name in nets or name.startswith(prefixes)))
    missing = sorted(net for net in nets if net not in values)
    if missing:
        raise BenchError(f"top_seed: no voltage for {missing[0]}")
    return [f".nodeset v({name})={values[name]:.9g}" for name in chosen]


def top_deck(corner, design, kit, band, tail=START_CODE, seeds=()):
    lines = top_netlist(corner, design, kit, band, tail, "vctl impedance, preset, flags and pump currents")
    lines += list(seeds) + [""]
    vmid, vlo, vhi = (f"xpll.{bias_net(design, port)}" for port in ("vmid", "vlo", "vhi"))
    lines += [".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames", "op",
              f"let vmid_v = v({vmid})", f"let vlo_v = v({vlo})", f"let vhi_v = v({vhi})",
              "print vmid_v vlo_v vhi_v", "destroy all"]
    for index, vctl in enumerate(VCTL_AC):
        lines += [f"alter vvctl dc = {vctl}", "alter vfctl dc = {0}".format(vctl), "ac dec 20 1e3 1e9",
                  "let zr = real(-1/i(vvctl))", "let zi = imag(-1/i(vvctl))",
                  "let fr = real(-1/i(vfctl))", "let fi = imag(-1/i(vfctl))",
                  f"wrdata zvctl_{index}.txt zr zi fr fi", "destroy all"]
    lines += ["alter vvctl dc = 0.9", "alter vpreset dc = {0}".format(corner.vdd), "ac lin 3 90 110",
              "let preset_z = real(-1/i(vvctl))", "let r_preset = preset_z[1]", "print r_preset",
              ".endc", ".end", ""]
    return "\n".join(lines)


def sense_deck(corner, design, kit):
    """Everything on vctl and on the comparators' inputs but the oscillator, for the DC sweeps.
    The pump's inputs are held idle, so its currents flow into its replica node as between
    pulses in lock, and two more pumps held on give the up and down currents."""
    vdd = corner.vdd
    sensed = comparator_inputs(design)
    nets = {"vctl", *sensed.values()}
    ground = design.pll.ports[-1]
    pump = design.one("cpump")
    lines = title(corner, "comparator sensing and pump currents")
    lines.insert(2, f'.include "{kit}"')
    lines += supplies(design, vdd) + ["vvctl     vctl      0 0.9", "vpreset   vctl_preset 0 0",
                                       "vclk      clk_logic 0 0", "vcpen     cp_en     0 " + str(vdd)]
    for item in design.pll.instances:
        model = item.model.lower()
        if model == "bias" or (model not in ("vco", "cpump") and nets & set(item.nodes)):
            lines.append(item.line(ground_map(design)))
    pins = design.pins(pump)
    idle = {pins["up"]: "0", pins["upb"]: "vdd", pins["dn"]: "0", pins["dnb"]: "vdd", ground: "0"}
    lines += [pump.line(idle), ""] + pump_part(design) + [""]
    vlo, vhi = (bias_net(design, port) for port in ("vlo", "vhi"))
    lines += [".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames",
              f"dc vvctl {SENSE[0]} {SENSE[1]} {SENSE[2]}",
              f"wrdata sense.txt v(vctl) v({sensed['vlo']}) v({sensed['vhi']}) v({vlo}) v({vhi})",
              "destroy all",
              f"dc vpwin {PUMP_SWEEP[0]} {PUMP_SWEEP[1]} {PUMP_SWEEP[2]}",
              "let i_up = i(vamup)", "let i_dn = -i(vamdn)",
              "wrdata pump.txt i_up i_dn", ".endc", ".end", ""]
    return "\n".join(lines), sensed


# ------------------------------------------------------------------------------
# Divider, detector and reference buffer edges, and the amplitude trip
# ------------------------------------------------------------------------------

ROLES = {"div8": ("clk", ("q",)), "tspc_div2": ("clk", ("q", "qb")),
         "cml2cmos": ("inp", ("out",)), "cml_buf": ("inp", ("outp", "outn"))}


def divider_chain(design):
    """Stages from a tank net to the detector's feedback input, last first, as (instance, input, output)."""
    pfd = design.one("pfd")
    net = design.pins(pfd)["fb"]
    tank = set(design.tank())
    chain = []
    while net not in tank:
        drivers = []
        for item in design.pll.instances:
            role = ROLES.get(item.model.lower())
            if role and any(design.pins(item)[port] == net for port in role[1]):
                drivers.append(item)
        if len(drivers) != 1 or len(chain) > 8:
            raise BenchError(f"no single divider stage drives {net}")
        item = drivers[0]
        pins = design.pins(item)
        source = pins[ROLES[item.model.lower()][0]]
        output = net
        if item.model.lower() in ("cml2cmos", "cml_buf"):
            source = (pins["inp"], pins["inn"])
            if item.model.lower() == "cml_buf":
                output = (pins["outp"], pins["outn"])
        chain.append((item, source, output))
        net = source[0] if isinstance(source, tuple) else source
    return chain[::-1]


def edges_deck(corner, design, kit):
    vdd = corner.vdd
    chain = divider_chain(design)
    pfd = design.one("pfd")
    keep = {item.name for item, _, _ in chain} | {pfd.name, design.one("bias").name}
    pfd_nets = set(pfd.nodes) - {"vdd", design.pll.ports[-1]}
    for item in design.pll.instances:
        if item.model.lower() not in ("vco", "lpf") and set(item.nodes) & pfd_nets:
            keep.add(item.name)
    tank = design.tank()
    p, n = chain[0][1]
    lines = title(corner, "divider, detector and reference edges")
    lines.insert(2, f'.include "{kit}"')
    lines += supplies(design, vdd) + [f"vvctl     vctl      0 {vdd / 2}", "vcpen     cp_en     0 0",
                                       "vpreset   vctl_preset 0 0"]
    lines += [item.line(ground_map(design)) for item in design.pll.instances if item.name in keep]
    lines += [f"vtankp bench_tankp 0 sin({vdd} {DRIVE_AMP} {DRIVE_F:.8g} 0 0 0)",
              f"vtankn bench_tankn 0 sin({vdd} {DRIVE_AMP} {DRIVE_F:.8g} 0 0 180)",
              f"rtankp bench_tankp {p} {BENCH_R}", f"rtankn bench_tankn {n} {BENCH_R}",
              f"vref bench_ref 0 pulse(0 {vdd} 1.3n 100p 100p {0.5 / F_REF - 100e-12:.6g} {1 / F_REF:.6g})",
              f"rref bench_ref ref_in {BENCH_R}"]
    # Detector trip: one peak detector as the pll connects it for each drive amplitude
    detector = design.pll.find("peak_det")[0]
    pins = design.pins(detector)
    vbn = bias_net(design, "vbn")
    for index, amplitude in enumerate(TRIP_AMPS):
        mapping = {pins["in"]: f"bench_trip{index}", pins["pk"]: f"bench_pk{index}",
                   pins["rpk"]: f"bench_rpk{index}", pins["vbn"]: vbn, design.pll.ports[-1]: "0"}
        lines += [detector.line(mapping, f"xbench_trip{index}"),
                  f"vtrip{index} bench_src{index} 0 sin({vdd} {amplitude} {DRIVE_F:.8g} 0 0 0)",
                  f"rtrip{index} bench_src{index} bench_trip{index} {BENCH_R}"]
    probes = [f"v({tank[0]})", f"v({tank[4]})"]
    for item, source, output in chain:
        for net in (output if isinstance(output, tuple) else (output,)):
            probes.append(f"v({net})")
    ref = design.pins(pfd)["ref"]
    up, dn = design.pins(pfd)["up"], design.pins(pfd)["dn"]
    probes += [f"v({net})" for net in ("ref_in", ref, up, dn)]
    probes += [f"v(bench_pk{k}) v(bench_rpk{k})" for k in range(len(TRIP_AMPS))]
    lines += ["", ".control", OPERATING_POINT, "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:g} {EDGES_STOP:g} 0 {STEP:g}", "wrdata edges.txt " + " ".join(probes),
              "rusage everything", ".endc", ".end", ""]
    return "\n".join(lines), chain, (ref, up, dn)


def analyse_edges(folder, vdd, chain, nets):
    data = read_table(folder / "edges.txt")
    t = data["time"]
    half = vdd / 2
    settle = 10e-9

    def wave(net):
        if isinstance(net, tuple):
            return data[f"v({net[0]})"] - data[f"v({net[1]})"], 0.0
        return data[f"v({net})"], half

    total = 0.0
    for item, source, output in chain:
        (a, level_a), (b, level_b) = wave(source), wave(output)
        delay, _ = fit.stage_delay(t, a, b, level_a, level_b, settle)
        total += delay
    ref, up, dn = nets
    ref_delay, _ = fit.stage_delay(t, data["v(ref_in)"], data[f"v({ref})"], half, half, settle)
    widths = [fit.high_widths(t, data[f"v({net})"], half, settle / 2) for net in (up, dn)]
    if min(len(w) for w in widths) < 2:
        raise BenchError("the detector gave fewer than two up and down pulses")
    t_reset = float(min(np.median(w) for w in widths))
    stop = t[-1]
    differences = []
    for k in range(len(TRIP_AMPS)):
        keep = t > stop - 8e-9
        differences.append(float(np.mean(data[f"v(bench_pk{k})"][keep] - data[f"v(bench_rpk{k})"][keep])))
    trip = fit.level_at(TRIP_AMPS, differences, 0.0)
    return {"t_div": total, "t_ref_buf": ref_delay, "t_reset": t_reset, "amp_trip": trip}


# ------------------------------------------------------------------------------
# Pool of ngspice runs
# ------------------------------------------------------------------------------

def simulate(corner, name, deck, minutes=20):
    log = run_deck(corner, name, deck, minutes)
    check_operating_point(name, log)
    return log


def run_top(corner, design, kit, band):
    # Seed the oscillator and its taps from an op of the same deck. At ss_n40C_1v71
    # gmin and source stepping fail at some vctl levels although the operating point
    # exists, and the seeds only start the iteration, so every op still converges.
    # The seeded nodes do not move with vctl, so the first level whose op converges serves.
    for vctl in SEED_VCTL:
        try:
            simulate(corner, "top_seed", seed_deck(corner, design, kit, band, vctl))
            break
        except BenchError:
            if vctl == SEED_VCTL[-1]:
                raise
    seeds = nodesets(read_operating_point(Path(corner.dir) / "top_seed.raw"), design)
    return simulate(corner, "top", top_deck(corner, design, kit, band, seeds=seeds))


def parallel(jobs):
    """Run (function, args) pairs, two ngspice processes at most, and return their results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *args) for function, args in jobs]
        return [future.result() for future in futures]


def sequence(*steps):
    return [function(*args) for function, args in steps]


# ------------------------------------------------------------------------------
# Lock points and loop figures
# ------------------------------------------------------------------------------

def measured_impedance(filters, vctl):
    """The vctl impedance table at vctl, interpolated between the two nearest .ac runs."""
    axis = filters["vctl"]
    index = int(np.clip(np.searchsorted(axis, vctl) - 1, 0, len(axis) - 2))
    weight = float(np.clip((vctl - axis[index]) / (axis[index + 1] - axis[index]), 0, 1))
    table = (1 - weight) * filters["z"][index] + weight * filters["z"][index + 1]
    return loop.table_impedance(filters["f"], table)


def lock_points(f_vmid, curves, pump, filters, flags):
    """Loop figures at every lock point that the band search can leave over the reference range,
    from the fitted filter and, as a check of the fit, from the measured impedance. A target
    that its band cannot reach between the two vctl flags is returned apart, as no lock."""
    points, missed = [], []
    for f_ref in REF_GRID:
        target = N_DIV * f_ref
        for band in fit.bands_left(f_vmid, target):
            if band not in curves:
                raise BenchError(f"band {band} has no tuning curve")
            vctl, frequency = curves[band]
            try:
                point, kvco = fit.tuning_point(vctl, frequency, target)
            except MeasureError as error:
                missed.append({"f_ref": f_ref, "band": band, "why": str(error)})
                continue
            if not flags[0] < point < flags[1]:
                missed.append({"f_ref": f_ref, "band": band, "why": f"lock at {point:.3f} V is beyond a vctl flag"})
                continue
            icp = float(np.interp(point, pump["vctl"], (pump["up"] + pump["dn"]) / 2))
            r = float(np.interp(point, filters["vctl"], filters["r"]))
            c1 = float(np.interp(point, filters["vctl"], filters["c1"]))
            c2 = float(np.interp(point, filters["vctl"], filters["c2"]))
            result = loop.figures(icp, r, c1, c2, kvco, N_DIV, 0.5 / f_ref)
            check = loop.figures(icp, r, c1, c2, kvco, N_DIV, 0.5 / f_ref, measured_impedance(filters, point))
            points.append({"f_ref": f_ref, "band": band, "vctl": point, "kvco": kvco, "icp": icp,
                           "bw": result.bandwidth, "pm": result.margin, "crossover": result.crossover,
                           "bw_z": check.bandwidth, "pm_z": check.margin, "c2": c2,
                           "pole": third_pole(r, c1, c2)})
    if not points:
        raise BenchError("no lock point over the reference range")
    return points, missed


def third_pole(r, c1, c2):
    """Pole of the filter above its zero, (C1 + C2) / (2 pi R C1 C2)."""
    return (c1 + c2) / (2 * math.pi * r * c1 * c2)


def judged_load(filters, load):
    """The fitted C2 at each .ac level, raised wherever the oscillator's load over the swing
    exceeds its .ac figure at the operating point, so that the larger of the two is judged."""
    excess = np.maximum(np.asarray(load["swing"]) - np.asarray(load["ac"]), 0.0)
    if excess.shape != np.shape(filters["c2"]):
        raise BenchError("the load runs and the filter fits are not at the same vctl levels")
    return np.asarray(filters["c2"]) + excess


def c1_ratio(filters):
    """Least ratio of the fitted C1 to the judged C2 over the .ac levels."""
    c1, c2 = (np.asarray(filters[key], dtype=float) for key in ("c1", "c2"))
    if c1.shape != c2.shape or c1.size == 0:
        raise BenchError("C1 and C2 must be fitted at the same vctl levels")
    if not np.all(np.isfinite(c1)) or not np.all(np.isfinite(c2)) or np.any(c1 <= 0) or np.any(c2 <= 0):
        raise BenchError("C1 and C2 must be positive")
    return float(np.min(c1 / c2))


def run_model(params):
    """Lock time at each reference frequency, or the model's own limit with a flag where it never locks."""
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing; 'make model' builds it")
    results = []
    for f_ref in LOCK_F_REF:
        try:
            done = subprocess.run([str(MODEL), f"+params={params}", "+case=lock", f"+f_ref={f_ref:.6g}"],
                                  capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise BenchError(f"model at {f_ref / 1e6:.3f} MHz: no result after 10 minutes") from None
        text = done.stdout + done.stderr
        never = re.search(r"never locked in (\S+) us", text)
        found = re.search(r"(?m)^\s*lock_us\s*=\s*(\S+)", done.stdout)
        try:
            if never and done.returncode != 0:
                results.append((f_ref, float(never[1]), False))
                continue
            if done.returncode != 0 or not found:
                raise ValueError
            results.append((f_ref, float(found[1]), True))
        except ValueError:
            tail = text.strip().splitlines()[-3:]
            raise BenchError(f"model at {f_ref / 1e6:.3f} MHz failed: {' / '.join(tail)}") from None
        if not np.isfinite(results[-1][1]):
            raise BenchError(f"model at {f_ref / 1e6:.3f} MHz printed lock_us = {found[1]}")
    return results


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = Corner.from_env()
    folder = Path(corner.dir)
    folder.mkdir(parents=True, exist_ok=True)
    design = read_design(corner)
    kit = kit_cells(corner, design, folder)
    vdd = corner.vdd

    # amplitude against tail code at band 8, and the blocks around the oscillator
    amps = [Run(f"amp_{code}", 8, None, code) for code in AMP_CODES]
    sensing, sensed = sense_deck(corner, design, kit)
    edges, chain, nets = edges_deck(corner, design, kit)
    parallel([(simulate, (corner, "osc_amps", oscillator_deck(corner, design, amps))),
              (sequence, ((run_top, (corner, design, kit, 8)), (simulate, (corner, "sense", sensing)),
                          (simulate, (corner, "edges", edges))))])
    edge = analyse_edges(folder, vdd, chain, nets)
    amplitude = {}
    for code in AMP_CODES:
        run = analyse_oscillation(folder / f"amp_{code}.txt", dying=True)
        amplitude[code] = run["amp"] if run else 0.0
    measured = sorted(amplitude)
    amp_table = np.interp(list(CODES), measured, [amplitude[code] for code in measured])
    tail = fit.trim_code(amp_table, edge["amp_trip"], START_CODE)
    trim_failed = tail is None
    tail = START_CODE if trim_failed else tail

    # band table at the trimmed tail code
    table = [Run(f"band_{code}", code, None, tail) for code in CODES]
    parallel([(simulate, (corner, "osc_bands_a", oscillator_deck(corner, design, table[:8]))),
              (simulate, (corner, "osc_bands_b", oscillator_deck(corner, design, table[8:])))])
    bands = {code: analyse_oscillation(folder / f"band_{code}.txt") for code in CODES}
    if any(run is None for run in bands.values()):
        raise BenchError("a band run did not oscillate")
    f_vmid = np.array([bands[code]["f"] for code in CODES])
    vmid = bands[8]["vctl"]

    # tuning curves on the bands that the search can leave
    wanted = sorted({band for f_ref in REF_GRID for band in fit.bands_left(f_vmid, N_DIV * f_ref)})
    nominal = fit.bands_left(f_vmid, N_DIV * F_REF)[0]
    tuning = [Run(f"tune_{band}_{vctl:g}", band, vctl, tail) for band in wanted for vctl in TUNING]
    half = (len(tuning) + 1) // 2
    drive_runs = [(simulate, (corner, f"drive_{band}", drive_deck(corner, design, band, bands[band], tail)))
                  for band in FORMULA]
    parallel([(sequence, tuple(drive_runs) + ((simulate, (corner, "osc_tune_a", oscillator_deck(corner, design, tuning[:half]))),)),
              (sequence, ((simulate, (corner, "osc_tune_b", oscillator_deck(corner, design, tuning[half:]))),
                          (simulate, (corner, "vctl_load", load_deck(corner, design, nominal, tail)))))])
    load = analyse_load(folder, (folder / "vctl_load.log").read_text())

    curves = {}
    for band in wanted:
        points = [(bands[band]["vctl"], bands[band]["f"])]
        for vctl in TUNING:
            run = analyse_oscillation(folder / f"tune_{band}_{vctl:g}.txt")
            if run is None:
                raise BenchError(f"band {band} at vctl {vctl:g} V did not oscillate")
            points.append((vctl, run["f"]))
        curves[band] = tuple(np.array(column) for column in zip(*sorted(points)))

    # formula check
    coil = read_table(folder / "coil.txt")
    coil_f = coil["frequency"] if "frequency" in coil else coil[list(coil)[0]]
    inductance = fit.coil_inductance(coil_f, -(coil["real(i(vcoilp))"] + 1j * coil["imag(i(vcoilp))"]))
    formula, terms = {}, {}
    for band in FORMULA:
        drive = analyse_drive(folder, band, bands[band])
        c_ccp = fit.coupling_from_modes(drive["c45_ss"], drive["c135_ss"])
        c_side = drive["c_total"] - fit.coupling_load(c_ccp)
        c_side_ss = drive["c45_ss"] - fit.coupling_load(c_ccp)
        predicted = fit.formula_frequency(coil_f, inductance, c_side, c_ccp)
        small = fit.formula_frequency(coil_f, inductance, c_side_ss, c_ccp)
        formula[band] = fit.error_pct(predicted, bands[band]["f"])
        terms[band] = {"c_ccp": c_ccp, "c_side": c_side, "c_side_ss": c_side_ss,
                       "l": float(np.interp(predicted, coil_f, inductance)),
                       "err_ss": fit.error_pct(small, bands[band]["f"]), "spread": drive["spread"]}
    c_ccp = float(np.mean([terms[band]["c_ccp"] for band in FORMULA]))

    # filter, preset and flags
    log = (folder / "top.log").read_text()
    values = measures(log)
    for key in ("vmid_v", "vlo_v", "vhi_v", "r_preset"):
        if key not in values:
            raise BenchError(f"top: no {key} in the log")
    filters = {"vctl": np.array(VCTL_AC), "r": [], "c1": [], "c2": [], "rms": [], "drawn": [], "z": []}
    for index, _ in enumerate(VCTL_AC):
        data = read_table(folder / f"zvctl_{index}.txt")
        filters["f"] = data["frequency"]
        filters["z"].append(data["zr"] + 1j * data["zi"])
        keep = (data["frequency"] >= AC_FIT[0]) & (data["frequency"] <= AC_FIT[1])
        whole = fit.fit_filter(data["frequency"][keep], data["zr"][keep] + 1j * data["zi"][keep])
        alone = fit.fit_filter(data["frequency"][keep], data["fr"][keep] + 1j * data["fi"][keep])
        for key in ("r", "c1", "c2", "rms"):
            filters[key].append(whole[key])
        filters["drawn"].append(alone["c2"])
    filters = {key: np.array(value) for key, value in filters.items()}
    filters["c2_ac"] = filters["c2"]
    filters["c2"] = judged_load(filters, load)

    sense = read_table(folder / "sense.txt")
    vctl_axis = sense["v(vctl)"]
    seen = {port: sense[f"v({net})"] for port, net in sensed.items()}
    sense_err = max(float(np.max(np.abs(value - vctl_axis))) for value in seen.values())
    flags = {port: sense[f"v({bias_net(design, port)})"] for port in ("vlo", "vhi")}
    vlo = fit.level_at(vctl_axis, seen["vlo"] - flags["vlo"], 0.0)
    vhi = fit.level_at(vctl_axis, seen["vhi"] - flags["vhi"], 0.0)

    pump_data = read_table(folder / "pump.txt")
    pump = {"vctl": pump_data[list(pump_data)[0]], "up": pump_data["i_up"], "dn": pump_data["i_dn"]}

    # lock points and the loop
    points, missed = lock_points(f_vmid, curves, pump, filters, (vlo, vhi))
    nominal_point = [p for p in points if p["band"] == nominal and abs(p["f_ref"] - F_REF) < 1][0]
    vlock = nominal_point["vctl"]

    # parameter file
    l_coil = float(np.interp(f_vmid[8], coil_f, inductance))
    c_side_band = [fit.side_capacitance(bands[code]["f"], float(np.interp(bands[code]["f"], coil_f, inductance)), c_ccp)
                   for code in CODES]
    c_band = np.array(c_side_band) - c_side_band[0]
    if np.any(np.diff(c_band) <= 0):
        raise BenchError("bank capacitance does not rise with the code")
    v_curve, f_curve = curves[nominal]
    c_curve = np.array([fit.side_capacitance(f, float(np.interp(f, coil_f, inductance)), c_ccp) for f in f_curve])
    c_var = c_curve - c_curve.min()
    c_fixed = float(np.interp(vmid, v_curve, c_curve - c_band[nominal] - c_var))
    i_up = float(np.interp(vlock, pump["vctl"], pump["up"]))
    i_dn = float(np.interp(vlock, pump["vctl"], pump["dn"]))
    c2_total = float(np.interp(vlock, filters["vctl"], filters["c2"]))
    c2_drawn = float(np.mean(filters["drawn"]))
    params = {"f_ref": F_REF, "n_div": N_DIV, "l_coil": l_coil, "c_ccp": c_ccp, "c_fixed": c_fixed}
    params.update({f"c_band_{code}": float(c_band[code]) for code in CODES})
    params.update({f"vctl_{k}": float(v) for k, v in enumerate(v_curve)})
    params.update({f"c_var_{k}": float(c) for k, c in enumerate(c_var)})
    params.update({f"amp_code_{code}": float(amp_table[code]) for code in CODES})
    params.update({"amp_trip": edge["amp_trip"], "i_up": i_up, "i_dn": i_dn, "t_reset": edge["t_reset"],
                   "t_div": edge["t_div"], "t_ref_buf": edge["t_ref_buf"],
                   "r_filter": float(np.interp(vlock, filters["vctl"], filters["r"])),
                   "c1": float(np.interp(vlock, filters["vctl"], filters["c1"])),
                   "c2": c2_drawn, "c_vctl": c2_total - c2_drawn, "r_preset": values["r_preset"],
                   "vmid": values["vmid_v"], "vlo": vlo, "vhi": vhi, "vdd": vdd,
                   "kvco": nominal_point["kvco"], "vctl_lock": vlock, "band_lock": nominal})
    path = folder / "kotep_params.txt"
    loop.write_params(path, params, [f"kotep model parameters, {corner.name}, fitted by the blocks bench",
                                     "schematic blocks; oscillator with its tank-node loads, tail code "
                                     f"{tail}; c_band counted from code 0, c_var from its least value"])

    # figures
    figure("formula_err_pct", fit.largest_abs(formula.values()))
    figure("bw_mhz", fit.worst_in_window([p["bw"] for p in points], *BW_LIMITS) / 1e6)
    figure("pm_deg", fit.worst_low(p["pm"] for p in points))
    for band in FORMULA:
        figure(f"formula_err_band{band}_pct", formula[band])
        figure(f"formula_err_small_signal_band{band}_pct", terms[band]["err_ss"])
        figure(f"c_side_band{band}_ff", terms[band]["c_side"] * 1e15)
        figure(f"c_side_small_signal_band{band}_ff", terms[band]["c_side_ss"] * 1e15)
        figure(f"f_band{band}_ghz", bands[band]["f"] / 1e9)
    figure("bw_min_mhz", min(p["bw"] for p in points) / 1e6)
    figure("bw_max_mhz", max(p["bw"] for p in points) / 1e6)
    figure("pm_max_deg", max(p["pm"] for p in points))
    figure("bw_measured_z_mhz", fit.worst_in_window([p["bw_z"] for p in points], *BW_LIMITS) / 1e6)
    figure("pm_measured_z_deg", fit.worst_low(p["pm_z"] for p in points))
    figure("kvco_min_mhz_v", min(p["kvco"] for p in points) / 1e6)
    figure("kvco_max_mhz_v", max(p["kvco"] for p in points) / 1e6)
    figure("lock_points", len(points))
    figure("unreachable_lock_points", len(missed))
    for item in missed:
        print(f"note: no lock at {item['f_ref'] / 1e6:.3f} MHz on band {item['band']}: {item['why']}")
    figure("vctl_lock_min_v", min(p["vctl"] for p in points))
    figure("vctl_lock_max_v", max(p["vctl"] for p in points))
    figure("sense_err_mv", sense_err * 1e3)
    for key, scale, unit in (("l_coil", 1e9, "nh"), ("c_ccp", 1e15, "ff"), ("c_fixed", 1e15, "ff"),
                             ("i_up", 1e6, "ua"), ("i_dn", 1e6, "ua"), ("r_filter", 1e-3, "kohm"),
                             ("c1", 1e12, "pf"), ("c2", 1e12, "pf"), ("c_vctl", 1e12, "pf"),
                             ("r_preset", 1e-3, "kohm"), ("t_div", 1e12, "ps"), ("t_reset", 1e12, "ps"),
                             ("t_ref_buf", 1e12, "ps"), ("amp_trip", 1e3, "mv"), ("vmid", 1, "v"),
                             ("vlo", 1, "v"), ("vhi", 1, "v"), ("kvco", 1e-6, "mhz_v"), ("vctl_lock", 1, "v")):
        figure(f"{key}_{unit}", params[key] * scale)
    figure("band_lock", nominal)
    figure("tail_code", tail)
    figure("amp_trim_fails", int(trim_failed))
    figure("c_band_15_ff", c_band[15] * 1e15)
    figure("amp_code_15_mv", amp_table[15] * 1e3)
    figure("filter_fit_rms_pct", float(np.max(filters["rms"])) * 100)

    # vctl load and the third pole
    for index, vctl in enumerate(VCTL_AC):
        print(f"vctl load at {vctl:.2f} V on band {nominal}: {load['swing'][index] * 1e12:.3f} pF over the swing, "
              f"{load['ac'][index] * 1e12:.3f} pF by .ac at {LOAD_AC / 1e6:g} MHz, judged C2 "
              f"{filters['c2'][index] * 1e12:.3f} pF (fit {filters['c2_ac'][index] * 1e12:.3f} pF)")
    for p in points:
        print(f"third pole at {p['f_ref'] / 1e6:.3f} MHz, band {p['band']}, vctl {p['vctl']:.3f} V: "
              f"{p['pole'] / 1e6:.2f} MHz, {p['pole'] / p['crossover']:.2f} times the crossover "
              f"({p['crossover'] / 1e6:.2f} MHz), C2 {p['c2'] * 1e12:.3f} pF, margin {p['pm']:.2f} deg")
    figure("vctl_load_swing_max_pf", float(np.max(load["swing"])) * 1e12)
    figure("vctl_load_ac_max_pf", float(np.max(load["ac"])) * 1e12)
    figure("vctl_load_swing_pct", fit.largest_abs(100 * (load["swing"] / load["ac"] - 1)))
    figure("c1_over_c2_min", c1_ratio(filters))
    figure("third_pole_min_mhz", min(p["pole"] for p in points) / 1e6)
    figure("third_pole_max_mhz", max(p["pole"] for p in points) / 1e6)
    figure("third_pole_over_crossover_min", min(p["pole"] / p["crossover"] for p in points))

    with open(folder / "lock_points.csv", "w") as handle:
        handle.write("f_ref_mhz,band,vctl_v,kvco_mhz_v,icp_ua,bw_mhz,pm_deg,bw_measured_z_mhz,pm_measured_z_deg,"
                     "c2_pf,third_pole_mhz\n")
        for p in points:
            handle.write(f"{p['f_ref'] / 1e6:.4f},{p['band']},{p['vctl']:.4f},{p['kvco'] / 1e6:.2f},"
                         f"{p['icp'] * 1e6:.2f},{p['bw'] / 1e6:.4f},{p['pm']:.3f},{p['bw_z'] / 1e6:.4f},"
                         f"{p['pm_z']:.3f},{p['c2'] * 1e12:.4f},{p['pole'] / 1e6:.4f}\n")
        for item in missed:
            handle.write(f"{item['f_ref'] / 1e6:.4f},{item['band']},,,,,,,,,\n")

    # lock time from the model
    # Where the model never locks, lock_us is its own time limit, so the row fails with a figure.
    results = run_model(path)
    for f_ref, value, locked in results:
        if not locked:
            print(f"note: the model never locked at {f_ref / 1e6:.3f} MHz within {value:g} us")
    figure("model_never_locked", sum(not locked for _, _, locked in results))
    figure("lock_us", max(value for _, value, _ in results))


if __name__ == "__main__":
    try:
        main()
        time_figures()
    except (BenchError, MeasureError, loop.LoopError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
