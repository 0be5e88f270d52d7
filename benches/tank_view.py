#!/usr/bin/env python3
# ==============================================================================
# tank_view.py         resistive view of the drawn core for silicon
# ==============================================================================

import dataclasses
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import wiring  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


class ViewError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

GDS       = ROOT / "build/layout/osc_core.gds"
NAMED     = ROOT / "build/extracted/osc_core.spice"
CELL      = "osc_core"

# The kit's models hold the source and drain resistance (RDSW, fitted on
# contacted devices, so with the diffusion contacts) and the body network
# (rbodymod = 1), so Magic's diffusion, well and diffusion-contact classes
# are given no resistance. Poly, its contacts, local interconnect, metal and
# vias stay, since the models leave them out (rgatemod = 0).
MODEL_HELD = {
    "(pwell,isosub)/well", "(dnwell)/dwell", "(nwell)/well", "(rpw)/well",
    "(*ndiff,nsd)/active", "(*pdiff,*psd)/active", "(*mvndiff,mvnsd)/active", "(*mvpdiff,*mvpsd)/active",
    "ndc,nsc", "ndic,ndilvtc,nndic", "pdc,psc", "pdic,pdilvtc,pdihvtc", "mvndc,mvnsc,mvndic", "mvpdc,mvpsc,mvpdic",
}

# Resistors under a milliohm are what is left of the classes above, and ngspice
# crawls through an operating point with them, so their nodes are merged.
TINY      = 1e-3

# Each net's capacitance goes to this many of its nodes, spread by Magic's own
# node capacitance.
PIECES    = 4

# A vss node on a metal-2 or metal-4 shape at least this wide and long is a
# bus node, which the chip's grid holds at ground.
BUS_LAYERS = [(69, 20), (71, 20)]
BUS_WIDTH  = 3.0
BUS_LENGTH = 20.0
MAGIC_UNIT = 0.005          # um, Magic's internal unit in sky130A (5 nm)

MOS       = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX    = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(f"({NUMBER})(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ViewError(f"unparsed number {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    def line(self):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{self.name} {' '.join(self.nodes)} {self.model} {values}".rstrip()


@dataclasses.dataclass
class Netlist:
    ports: list
    devices: list
    resistors: list        # [name, a, b, ohm]
    capacitors: list       # [name, a, b, farad]


def parse(text, source="netlist", scale=1.0):
    """The first subcircuit of an extracted netlist; any unknown line is an error."""
    lines = []
    for row, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ViewError(f"{source}:{row}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((row, line))
    netlist, inside, done = Netlist([], [], [], []), False, False
    for place, line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or done:
            continue
        head = words[0].lower()
        if head == ".subckt" and not inside:
            inside, netlist.ports = True, words[2:]
        elif head == ".ends" and inside:
            done = True
        elif not inside:
            raise ViewError(f"{source}:{place}: line outside the subcircuit")
        elif head[0] in "rc" and len(words) == 4:
            value = number(words[3])
            if value < 0:
                raise ViewError(f"{source}:{place}: negative value {words[3]}")
            item = [words[0], words[1], words[2], value / scale if head[0] == "r" else value]
            (netlist.resistors if head[0] == "r" else netlist.capacitors).append(item)
        elif head[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            named = [word.split("=", 1) for word in words[1:] if "=" in word]
            if len(positional) < 3 or words[1:len(positional) + 1] != positional:
                raise ViewError(f"{source}:{place}: unparsed device line")
            params = {key.lower(): value for key, value in named}
            for value in params.values():
                number(value)
            netlist.devices.append(Device(words[0], positional[:-1], positional[-1], params))
        else:
            raise ViewError(f"{source}:{place}: unparsed line: {line.strip()[:80]}")
    if not done:
        raise ViewError(f"{source}: no complete subcircuit")
    if not netlist.devices:
        raise ViewError(f"{source}: no devices")
    return netlist


def read(path, scale=1.0):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"missing {path}")
    return parse(path.read_text(), path.name, scale)


def base(node):
    """Magic's net of a node piece (a_1_2.n5 -> a_1_2)."""
    return re.sub(r"\.[nt]\d+$", "", node)


def net_names(resistive, named):
    """Magic's net name -> the schematic's, from the two extractions' devices in the same order."""
    if len(resistive.devices) != len(named.devices):
        raise ViewError(f"{len(resistive.devices)} devices against {len(named.devices)} in the named extraction")
    names = {}
    for mine, theirs in zip(resistive.devices, named.devices):
        same = (mine.model == theirs.model and len(mine.nodes) == len(theirs.nodes)
                and all(number(mine.params.get(key, "0")) == number(theirs.params.get(key, "0")) for key in ("w", "l")))
        if not same:
            raise ViewError(f"device {mine.name} is not {theirs.name} of the named extraction")
        for node, name in zip(mine.nodes, theirs.nodes):
            if names.setdefault(base(node), name) != name:
                raise ViewError(f"{base(node)} is both {names[base(node)]} and {name}")
    return names


def read_rnodes(path):
    """Magic's resistive nodes, name -> (capacitance, x, y) in Magic's units."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"missing {path}")
    nodes = {}
    for line in path.read_text().splitlines():
        if line.startswith("rnode"):
            match = re.fullmatch(rf'rnode "([^"]+)" ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) \d+', line.strip())
            if not match:
                raise ViewError(f"{path.name}: unparsed rnode line {line.strip()[:60]}")
            nodes[match[1]] = (float(match[3]), float(match[4]), float(match[5]))
    if not nodes:
        raise ViewError(f"{path.name}: no rnode lines")
    return nodes


# ------------------------------------------------------------------------------
# Gate fingers
# ------------------------------------------------------------------------------

def distributed(ohm, channel, ends):
    """A finger's lead resistor with its half channel taken at the distributed value.

    Magic ends a finger's poly at a gate terminal in the middle of the channel,
    so each resistor from that terminal holds its lead and half the channel.
    With one contacted end the distributed finger is the lead plus a third of
    the channel, and with two each half is a one-end line of half the
    channel, a sixth each."""
    if ends not in (1, 2):
        raise ViewError(f"gate contacted at {ends} ends")
    left = ohm - (channel / 6 if ends == 1 else channel / 3)
    if left <= 0 or ohm < 0.95 * channel / 2:
        raise ViewError(f"{ohm:.1f} Ohm from mid-channel is less than half of a {channel:.1f} Ohm channel")
    return left


def settle_gates(netlist, sheet):
    """Every gate finger's lead at its distributed value, in place; returns (device, ends, before, after)."""
    touching = defaultdict(list)
    for index, (_, a, b, _) in enumerate(netlist.resistors):
        touching[a].append(index)
        touching[b].append(index)
    gates = defaultdict(list)
    for device in netlist.devices:
        if MOS.match(device.model):
            gates[device.nodes[1]].append(device)
    changed = []
    for node, devices in gates.items():
        leads = touching.get(node, [])
        if not leads:
            continue
        if len(devices) != 1:
            raise ViewError(f"gate terminal {node} is shared by {len(devices)} fingers")
        device = devices[0]
        channel = sheet * number(device.params["w"]) / number(device.params["l"])
        before = [netlist.resistors[index][3] for index in leads]
        for index in leads:
            netlist.resistors[index][3] = distributed(netlist.resistors[index][3], channel, len(leads))
        changed.append((device, len(leads), before, [netlist.resistors[index][3] for index in leads]))
    if not changed:
        raise ViewError("no gate finger with poly resistance")
    return changed


# ------------------------------------------------------------------------------
# vss buses
# ------------------------------------------------------------------------------

def bus_shapes(gds, cell=CELL):
    """Parts of the metal-2 and metal-4 shapes of a layout that are wide and long, as klayout polygons in um."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise ViewError(f"missing {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ViewError(f"{gds.name} has no cell {cell}")
    half = round(BUS_WIDTH / 2 / layout.dbu)
    shapes = []
    for layer, datatype in BUS_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        wide = region.sized(-half).sized(half) & region
        for polygon in wide.merged().each():
            box = polygon.bbox()
            if max(box.width(), box.height()) * layout.dbu >= BUS_LENGTH:
                shapes.append(polygon.to_dtype(layout.dbu))
    return shapes


def on_bus(net, nets, rnodes, shapes, unit=MAGIC_UNIT):
    """Nodes of a net that lie inside the shapes where most of the nodes are that net's.

    nets maps each node to its net. A wide shape of another net (a tank plate
    over a vss tap) holds few of the net's nodes, so it is passed over."""
    import klayout.db as db

    inside = defaultdict(list)
    for node, owner in nets.items():
        if node in rnodes:
            _, x, y = rnodes[node]
            point = db.DPoint(x * unit, y * unit)
            for index, shape in enumerate(shapes):
                if shape.inside(point):
                    inside[index].append((node, owner))
    found = set()
    for members in inside.values():
        own = [node for node, owner in members if owner == net]
        if 2 * len(own) > len(members):
            found.update(own)
    return found


# ------------------------------------------------------------------------------
# View
# ------------------------------------------------------------------------------

class Merger:
    """Node merging in which a port always names its group."""

    def __init__(self, ports):
        self.ports = set(ports)
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def union(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in self.ports and second in self.ports:
            raise ViewError(f"ports {first} and {second} would be merged")
        if second in self.ports:
            first, second = second, first
        self.parent[second] = first


def spread(nodes, weights, count=PIECES):
    """count nodes of a net, drawn by their share of its capacitance, repeats allowed."""
    nodes = sorted(nodes)
    total = sum(weights.get(node, 0.0) for node in nodes)
    if total <= 0:
        return [nodes[index * len(nodes) // count] for index in range(count)]
    picked, so_far = [], 0.0
    for node in nodes:
        so_far += weights.get(node, 0.0)
        picked += [node] * (round(count * so_far / total) - len(picked))
    return picked


def build(resistive, names, capacitive, rnodes, grounded=(), keep=None, ports=None):
    """Text of the settled resistive view as a subcircuit with the capacitance-only view's ports.

    resistive has Magic's node names and settled resistors, names maps its nets
    to the schematic's, capacitive is the capacitance-only view, whose
    capacitors are spread over each net's nodes, and grounded holds the nodes
    merged into vss. keep, a set of resistor names, keeps those resistors and
    merges every other resistor's nodes."""
    def rename(node):
        net = base(node)
        if net not in names:
            raise ViewError(f"node {node} of a net that no device names")
        return names[net] + node[len(net):]

    ports = list(ports or capacitive.ports)
    merger = Merger(ports)
    for node in grounded:
        merger.union("vss", rename(node))
    kept = []
    for name, a, b, ohm in resistive.resistors:
        a, b = rename(a), rename(b)
        net = base(a)
        if base(b) != net:
            raise ViewError(f"resistor {name} joins {a} and {b}")
        if ohm < TINY or (keep is not None and name not in keep):
            merger.union(a, b)
        else:
            kept.append((name, a, b, ohm))

    devices = []
    for device in resistive.devices:
        devices.append(dataclasses.replace(device, nodes=[merger.find(rename(node)) for node in device.nodes]))
    lines = [f".subckt {CELL} {' '.join(ports)}"]
    lines += [device.line() for device in devices]
    resistors = [(name, merger.find(a), merger.find(b), ohm) for name, a, b, ohm in kept]
    lines += [f"{name} {a} {b} {ohm:.6g}" for name, a, b, ohm in resistors if a != b]

    # capacitors of the capacitance-only view over each net's nodes
    pieces = defaultdict(set)
    weights = defaultdict(float)
    for node in {merger.find(node) for item in resistors for node in item[1:3]} | \
            {node for device in devices for node in device.nodes}:
        pieces[base(node)].add(node)
    for name in rnodes:
        net = base(name)
        if net in names:
            weights[merger.find(rename(name))] += rnodes[name][0]
    absent = sorted({net for _, a, b, _ in capacitive.capacitors for net in (a, b)} - set(pieces))
    if absent:
        raise ViewError(f"capacitors on nets that the resistive view lacks: {', '.join(absent[:4])}")
    count = 0
    for name, a, b, farad in capacitive.capacitors:
        for first, second in zip(spread(pieces[a], weights), spread(pieces[b], weights)):
            if first != second:
                count += 1
                lines.append(f"C{count} {first} {second} {farad / PIECES:.6g}")

    missing = [port for port in ports if port not in pieces[port]]
    if missing:
        raise ViewError(f"ports that no element reaches: {', '.join(missing)}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Extraction at a corner
# ------------------------------------------------------------------------------

def magic_script(gds, cell, output, tech):
    # Every net is split, however small its resistance against its drivers,
    # since a bank switch's gate line or a varactor's bias path is loss here.
    # A net that only reaches gates has no driver unless its label is a port.
    return "\n".join([
        f"tech load {tech} -noprompt", "gds readonly true", "gds flatten true", f"gds read {gds}",
        f"load {cell}", f"flatten {cell}_flat", f"load {cell}_flat", "select top cell",
        "port makeall", "extract do resistance", "extract all", "ext2sim labels on", "ext2sim",
        "extresist threshold 0", "extresist tolerance 1e-6", "extresist all",
        "ext2spice lvs", "ext2spice cthresh infinite", "ext2spice extresist on",
        f"ext2spice -o {output}", "quit -noprompt"]) + "\n"


def extract(factors, folder, gds=GDS, held=MODEL_HELD, minutes=10):
    """Magic's resistive extraction at a corner's values, with the classes in held left out."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ViewError(f"missing {gds}")
    tech = wiring.pdk_root() / wiring.MAGIC_DIR / "sky130A.tech"
    if not tech.is_file():
        raise ViewError(f"missing {tech}")
    (folder / "settled.tech").write_text(wiring.corner_tech(tech.read_text(), factors, held))
    output = f"{CELL}_settled.spice"
    wiring.run_magic(folder, "settled", magic_script(gds, CELL, output, folder / "settled.tech"), minutes)
    return read(folder / output, wiring.SCALE), read_rnodes(folder / f"{CELL}_flat.res.ext")


# ------------------------------------------------------------------------------
# Net groups
# ------------------------------------------------------------------------------

TANKS = [f"x{side}{core}" for side in "pn" for core in range(4)]
MIM   = "sky130_fd_pr__cap_mim_m3_1"
GROUPS = {
    "bank":     re.compile(r"xcore\d_b\d[pn]$|band\d$|bandb\d$"),
    "varactor": re.compile(r"xcore\d_g\d[pn]$|vctl$|var\d$|vgb$|tankcm$"),
    "tank":     re.compile(r"x[pn]\d$"),
    "vss_tail": re.compile(r"vss$|xcore\d_(tail|dac|bit\d)$|en\d$|amp\d$|ibn\d$"),
}


def shortest_edges(edges, start, targets):
    """Resistors on the least-resistance paths from start to each target."""
    import heapq

    adjacent = defaultdict(list)
    for name, a, b, ohm in edges:
        adjacent[a].append((b, ohm, name))
        adjacent[b].append((a, ohm, name))
    distance, came = {start: 0.0}, {}
    queue = [(0.0, start)]
    while queue:
        length, node = heapq.heappop(queue)
        if length > distance[node]:
            continue
        for other, ohm, name in adjacent[node]:
            if length + ohm < distance.get(other, float("inf")):
                distance[other] = length + ohm
                came[other] = (node, name)
                heapq.heappush(queue, (length + ohm, other))
    used = set()
    for target in targets:
        if target not in distance:
            raise ViewError(f"no path from {start} to {target}")
        while target != start:
            target, name = came[target]
            used.add(name)
    return used


def net_groups(resistive, names):
    """Resistor names of each net group. Links are the tank-net resistors that
    only the paths from a port to its coupling MIM plates use."""
    net = {item[0]: names.get(base(item[1])) for item in resistive.resistors}
    found = {group: {name for name, value in net.items() if value and pattern.match(value)}
             for group, pattern in GROUPS.items()}
    links = set()
    for tank in TANKS:
        edges = [item for item in resistive.resistors if net[item[0]] == tank]
        plates, others = [], []
        for device in resistive.devices:
            nets = [names.get(base(node)) for node in device.nodes]
            for node, value in zip(device.nodes, nets):
                if value == tank:
                    coupling = device.model == MIM and all(other in TANKS for other in nets)
                    (plates if coupling else others).append(node)
        if not plates:
            raise ViewError(f"no coupling MIM on {tank}")
        port = next((node for item in edges for node in item[1:3] if node == tank), None)
        if port is None:
            raise ViewError(f"no port node on {tank}")
        links |= shortest_edges(edges, port, plates) - shortest_edges(edges, port, others)
    found["tank"] -= links
    found["links"] = links
    return found


def poly_sheet(kit, coefficients, temp):
    delta = temp - wiring.TNOM
    return kit["rp1"] * (1 + coefficients["tc1rsgpu"] * delta + coefficients["tc2rsgpu"] * delta ** 2)


# Steps from Magic's own resistive view to the settled one, for the record of
# how the view was settled: every class with lumped gates and vss joined to
# ground at its label, then the classes that the models hold left out, then
# vss on its buses, then the distributed gates.
STEPS = {
    "magic":    {"held": set(), "bus": False, "gates": False},
    "held":     {"held": MODEL_HELD, "bus": False, "gates": False},
    "bus":      {"held": MODEL_HELD, "bus": True, "gates": False},
    "settled":  {"held": MODEL_HELD, "bus": True, "gates": True},
}


def settled_view(res, temp, folder, capacitive_path, gds=GDS, named=NAMED, group=None, step="settled"):
    """The settled resistive view at a corner, written to folder; returns its path and a summary."""
    if step not in STEPS:
        raise ViewError(f"no step {step}")
    factors, kit, coefficients = wiring.corner_factors(res, temp)
    sheet = poly_sheet(kit, coefficients, temp)
    resistive, rnodes = extract(factors, Path(folder) / "magic", gds, STEPS[step]["held"])
    named = read(named)
    names = net_names(resistive, named)

    # Both views hold the devices as signoff extracts them, so that they
    # differ in resistance alone.
    for mine, theirs in zip(resistive.devices, named.devices):
        mine.params = dict(theirs.params)
    fingers = settle_gates(resistive, sheet) if STEPS[step]["gates"] else []
    capacitive = read(capacitive_path)
    grounded = set()
    if STEPS[step]["bus"]:
        nets = {node: names.get(base(node)) for _, a, b, _ in resistive.resistors for node in (a, b)}
        grounded = on_bus("vss", nets, rnodes, bus_shapes(gds))
        if len(grounded) < 10:
            raise ViewError(f"only {len(grounded)} vss nodes on the buses")
    keep = None
    if group is not None:
        found = net_groups(resistive, names)
        if group not in found:
            raise ViewError(f"no net group {group}")
        keep = found[group]
    text = build(resistive, names, capacitive, rnodes, grounded, keep)
    path = Path(folder) / "settled.spice"
    path.write_text(f"* Generated by benches/tank_view.py: {step} resistive view of {CELL}\n" + text)
    summary = {"resistors": len(resistive.resistors), "fingers": len(fingers), "grounded": len(grounded),
               "sheet": sheet, "poly_factor": factors["(allpolynonres)/active"],
               "metal5_factor": factors["(allm5)/metal5"]}
    return path, summary, (resistive, names, capacitive, rnodes, grounded, fingers)


# ------------------------------------------------------------------------------
# Finger check: lumped equivalents against a segmented gate
# ------------------------------------------------------------------------------

# One device of each kind, picked from the extraction by model and gate net,
# with its bias (gate, drain, source, body in VDD fractions) and the terminal
# whose admittance is compared. A bank switch is on and driven at its drain.
KINDS = {
    "pair device":      {"model": "sky130_fd_pr__nfet_01v8_lvt", "gate": "xp0", "channel": "xn0",
                         "port": "gate", "bias": (1.0, 1.0, 0.53, 0.0)},
    "bank switch":      {"model": "sky130_fd_pr__nfet_01v8_lvt", "gate": "band3", "channel": "xcore0_b3p",
                         "port": "drain", "bias": (1.0, 0.0, 0.0, 0.0)},
    "varactor section": {"model": "sky130_fd_pr__pfet_01v8", "gate": "xcore0_g4p", "channel": "vctl",
                         "port": "gate", "bias": (0.72, 0.5, 0.5, 0.5)},
}
SEGMENTS  = (8, 16)
CHECK_AT  = 4e9
CHECK_VDD = 1.8


def device_fingers(fingers, names, kind):
    """Extracted fingers of the first device of a kind: (device, ends, Magic's lead resistors)."""
    spec = KINDS[kind]
    found = [(device, ends, before) for device, ends, before, _ in fingers
             if device.model == spec["model"] and names.get(base(device.nodes[1])) == spec["gate"]
             and spec["channel"] in (names.get(base(device.nodes[0])), names.get(base(device.nodes[2])))]
    if not found:
        raise ViewError(f"no {kind} finger in the extraction")
    return found


def finger_circuit(name, device, ends, lead, sheet, view):
    """One finger between the gate contact (port) and d, s, b in a view: c (no gate
    resistance), magic (Magic's lead), settled (its distributed equivalent) or
    segN (the channel split into N devices and poly pieces)."""
    w, l = number(device.params["w"]), number(device.params["l"])
    channel = sheet * w / l
    if view == "c":
        return [f"X{name} d port s b {device.model} w={w:g} l={l:g}"]
    if view in ("magic", "settled"):
        value = lead if view == "magic" else distributed(lead, channel, ends)
        return [f"R{name} port {name}_g {value / ends:.6g}", f"X{name} d {name}_g s b {device.model} w={w:g} l={l:g}"]
    # Each segment is drawn at the finger's own width with its resistances
    # divided by N, which scales the finger's admittance by exactly N and
    # keeps every device inside the finger's own width bin (W/N is below the
    # kit's narrowest for the pair). check_table divides by N.
    segments = int(view[3:])
    outside = lead - channel / 2
    if outside < 0:
        raise ViewError(f"{name}: lead of {lead:.1f} Ohm under half of a {channel:.1f} Ohm channel")
    piece = channel / segments / segments
    outside /= segments
    nodes = [f"{name}_s{k}" for k in range(segments)]
    lines = [f"R{name}_a port {name}_ea {outside:.6g}", f"R{name}_a0 {name}_ea {nodes[0]} {piece / 2:.6g}"]
    lines += [f"R{name}_c{k} {nodes[k]} {nodes[k + 1]} {piece:.6g}" for k in range(segments - 1)]
    if ends == 2:
        lines += [f"R{name}_b0 {nodes[-1]} {name}_eb {piece / 2:.6g}", f"R{name}_b port {name}_eb {outside:.6g}"]
    lines += [f"X{name}_{k} d {node} s b {device.model} w={w:g} l={l:g}" for k, node in enumerate(nodes)]
    return lines


def scale_of(view):
    return int(view[3:]) if view.startswith("seg") else 1


VIEWS = ["c", "magic", "settled"] + [f"seg{count}" for count in SEGMENTS]


def check_deck(picked, sheet, header):
    """Deck of every kind in every view, each on its own nodes and AC source."""
    lines = [f"* finger check of the settled gate resistance at {CHECK_AT / 1e9:g} GHz", header]
    order = []
    for index_kind, (kind, fingers) in enumerate(picked.items()):
        spec = KINDS[kind]
        for view in VIEWS:
            tag = f"k{index_kind}{view}"
            sub = []
            for index, (device, ends, before) in enumerate(fingers):
                sub += finger_circuit(f"f{index}", device, ends, float(np.mean(before)), sheet, view)
            lines += [f".subckt {tag}_sub port d s b"] + sub + [f".ends {tag}_sub"]
            nodes = [f"{tag}_{role}" for role in "gdsb"]
            driven = 0 if spec["port"] == "gate" else 1
            for place, (node, level) in enumerate(zip(nodes, spec["bias"])):
                lines.append(f"v{tag}_{'gdsb'[place]} {node} 0 dc {level * CHECK_VDD:g}" + (" ac 1" if place == driven else ""))
            lines.append(f"x{tag} {' '.join(nodes)} {tag}_sub")
            order.append((kind, view, f"v{tag}_{'gdsb'[driven]}"))
    lines += [".control", f"ac lin 1 {CHECK_AT:g} {CHECK_AT:g}"]
    for index, (_, _, source) in enumerate(order):
        lines += [f"let yr{index} = -real(i({source}))", f"let yi{index} = -imag(i({source}))",
                  f"print yr{index} yi{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), order


def check(folder, gds=GDS, named=NAMED):
    """The finger check at tt_27C_1v80; returns the table's text."""
    import subprocess

    folder = Path(folder).resolve()
    factors, kit, coefficients = wiring.corner_factors("typical", 27.0)
    resistive, _ = extract(factors, folder / "magic", gds)
    names = net_names(resistive, read(named))
    sheet = poly_sheet(kit, coefficients, 27.0)
    fingers = settle_gates(resistive, sheet)
    picked = {kind: device_fingers(fingers, names, kind) for kind in KINDS}
    library = wiring.pdk_root() / wiring.NGSPICE_DIR / "sky130.lib.spice"
    if not library.is_file():
        raise ViewError(f"missing {library}")
    deck, order = check_deck(picked, sheet, f'.lib "{library}" tt')
    (folder / "fingers.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "fingers.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "fingers.log").write_text(log)
    values = {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(y[ri]\d+)\s*=\s*({NUMBER})", log)}
    if done.returncode or len(values) != 2 * len(order):
        raise ViewError(f"finger check: ngspice gave {len(values)} of {2 * len(order)} values (see {folder / 'fingers.log'})")
    return check_table(picked, order, values, sheet)


def check_table(picked, order, values, sheet):
    admittance = {(kind, view): complex(values[f"yr{index}"], values[f"yi{index}"]) / scale_of(view)
                  for index, (kind, view, _) in enumerate(order)}
    lines = ["| Device | Fingers (W/L um, ends) | Magic's lead an end | Settled lead | View | Re Y (mS) | Im Y (mS) "
             "| Added Re Y (uS) | Against seg16 |", "|---|---|---|---|---|---|---|---|---|"]
    for kind, fingers in picked.items():
        device, ends, _ = fingers[0]
        w, l = number(device.params["w"]), number(device.params["l"])
        leads = [float(np.mean(before)) for _, _, before in fingers]
        lead = f"{min(leads):.0f} to {max(leads):.0f} Ohm"
        settled = (f"{distributed(min(leads), sheet * w / l, ends):.0f} to "
                   f"{distributed(max(leads), sheet * w / l, ends):.0f} Ohm")
        reference = admittance[kind, f"seg{SEGMENTS[-1]}"].real - admittance[kind, "c"].real
        for view in VIEWS:
            value = admittance[kind, view]
            added = value.real - admittance[kind, "c"].real
            against = "" if view == "c" else f"{100 * (added / reference - 1):+.1f} %"
            lines.append(f"| {kind} | {len(fingers)} x {w:g}/{l:g}, {ends} | {lead} | {settled} | {view} "
                         f"| {value.real * 1e3:.4f} | {value.imag * 1e3:.4f} | {added * 1e6:.2f} | {against} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "fingers":
        sys.exit("usage: tank_view.py fingers FOLDER")
    try:
        table = check(sys.argv[2])
    except (ViewError, wiring.WiringError, OSError) as error:
        sys.exit(f"error: {error}")
    (Path(sys.argv[2]) / "fingers.md").write_text(table)
    print(table)
