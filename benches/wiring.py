#!/usr/bin/env python3
# ==============================================================================
# wiring.py            wiring resistance of the drawn core at DC
# ==============================================================================

import dataclasses
import hashlib
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from spicelib import time_figures

ROOT = Path(__file__).resolve().parent.parent


class WiringError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

GDS         = ROOT / "build/layout/osc_core.gds"
CELL        = "osc_core"
LIMITS      = ROOT / "signoff/osc_core.limits.toml"
MAGIC_DIR   = "sky130A/libs.tech/magic"
NGSPICE_DIR = "sky130A/libs.tech/ngspice"
CORNER_FILE = {"typical": "res_typical__cap_typical.spice", "high": "res_high__cap_high.spice",
               "low": "res_low__cap_low.spice"}
TNOM        = 30.0

TANKS  = ["xp0", "xp1", "xp2", "xp3", "xn0", "xn1", "xn2", "xn3"]
LINKS  = [("xp0", "xp1"), ("xp1", "xp2"), ("xp2", "xp3"), ("xn0", "xn1"),
          ("xn1", "xn2"), ("xn2", "xn3"), ("xp3", "xn0"), ("xn3", "xp0")]
PAIR   = "sky130_fd_pr__nfet_01v8_lvt"
MIM    = "sky130_fd_pr__cap_mim_m3_1"

# Magic's resistance classes of the default extraction style, with the kit's
# sheet or cut parameter and its temperature coefficients. The capm cuts are
# via3 and via4 drawn on the MIM plates, so they take those vias' values.
KIT = {
    "(*ndiff,nsd)/active":    ("rdn", "rsn"),
    "(*pdiff,*psd)/active":   ("rdp", "rsp"),
    "(allpolynonres)/active": ("rp1", "rsgpu"),
    "rmp/active":             ("rp1", "rsgpu"),
    "(allli)/locali":         ("rl1", "rl1"),
    "(allm1)/metal1":         ("rm1", "rm1"),
    "(allm2)/metal2":         ("rm2", "rm2"),
    "(allm3)/metal3":         ("rm3", "rm3"),
    "(allm4)/metal4":         ("rm4", "rm4"),
    "(allm5)/metal5":         ("rm5", "rm5"),
    "ndc,nsc":                ("rcn", "rcn"),
    "ndic,ndilvtc,nndic":     ("rcn", "rcn"),
    "pdc,psc":                ("rcp", "rcp"),
    "pdic,pdilvtc,pdihvtc":   ("rcp", "rcp"),
    "pc,xpc":                 ("rcp1", "rcgp"),
    "mcon":                   ("rcl1", "rcl1"),
    "m2c":                    ("rcvia", "rvia"),
    "m3c":                    ("rcvia2", "rvia2"),
    "via3":                   ("rcvia3", "rvia3"),
    "mimcc":                  ("rcvia3", "rvia3"),
    "via4":                   ("rcvia4", "rvia4"),
    "mim2cc":                 ("rcvia4", "rvia4"),
}

# Device side of a terminal: the diffusion, the poly and their contacts
# belong to the transistor or the resistor, not to the wiring.
DEVICE_SIDE = {"(*ndiff,nsd)/active", "(*pdiff,*psd)/active", "(*mvndiff,mvnsd)/active",
               "(*mvpdiff,*mvpsd)/active", "(allpolynonres)/active", "rmp/active", "ndc,nsc",
               "ndic,ndilvtc,nndic", "pdc,psc", "pdic,pdilvtc,pdihvtc", "mvndc,mvnsc,mvndic",
               "mvpdc,mvpsc,mvpdic", "pc,xpc"}

# Magic takes whole milliohms, so every copy of the technology holds its
# values times SCALE and the network is divided by SCALE when read.
SCALE = 100


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        raise WiringError("PDK_ROOT is unset or missing")
    return Path(root)


# ------------------------------------------------------------------------------
# Magic's technology values
# ------------------------------------------------------------------------------

VALUE_LINE = re.compile(r"^(\s*)(resist|contact)(\s+)(\S+)(\s+)(\d+(?:\.\d*)?)(.*)$")


def default_block(lines):
    """Line range of the default variant's resistance table in the extract section."""
    start = end = None
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["extract"]:
            inside = True
        elif inside and words[:1] == ["end"]:
            break
        elif inside and words[:1] == ["variants"]:
            if start is not None and end is None:
                end = index
            elif start is None and "".join(words[1:]).split(",")[0] == "()" and \
                    any(VALUE_LINE.match(other) for other in lines[index + 1:index + 40]):
                start = index + 1
    if start is None or end is None:
        raise WiringError("no default resistance table in the extract section")
    return start, end


def tech_values(text):
    """Magic's resistance classes, name -> milliohms a square or a cut."""
    lines = text.splitlines()
    start, end = default_block(lines)
    values = {}
    for line in lines[start:end]:
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(4)] = float(match.group(6))
    if not all(name in values for name in KIT):
        raise WiringError(f"extract section lacks {sorted(set(KIT) - set(values))}")
    return values


def corner_tech(text, factors, zero=()):
    """The technology with the default table at the corner, times SCALE.

    Classes in zero are given no resistance, and classes with no factor keep
    their typical value."""
    lines = text.splitlines()
    start, end = default_block(lines)
    for index in range(start, end):
        match = VALUE_LINE.match(lines[index])
        if match:
            name = match.group(4)
            value = 0 if name in zero else round(float(match.group(6)) * factors.get(name, 1.0) * SCALE)
            lines[index] = "".join(match.group(1, 2, 3, 4, 5)) + str(value) + match.group(7)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Magic run
# ------------------------------------------------------------------------------

def magic_script(gds, cell, output, tech=None):
    lines = [f"tech load {tech} -noprompt"] if tech else []
    lines += ["gds readonly true", "gds flatten true", f"gds read {gds}", f"load {cell}",
              f"flatten {cell}_flat", f"load {cell}_flat", "select top cell",
              "extract do resistance", "extract all", "ext2sim labels on", "ext2sim",
              "extresist tolerance 10", "extresist all",
              "ext2spice lvs", "ext2spice cthresh infinite", "ext2spice extresist on",
              f"ext2spice -o {output}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def run_magic(folder, name, script, minutes):
    rcfile = pdk_root() / MAGIC_DIR / "sky130A.magicrc"
    (folder / f"{name}.tcl").write_text(script)
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), f"{name}.tcl"],
                              cwd=folder, capture_output=True, text=True, timeout=minutes * 60,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise WiringError("magic is not installed") from None
    except subprocess.TimeoutExpired:
        raise WiringError(f"{name}: no result from Magic after {minutes} minutes") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise WiringError(f"{name}: Magic exit code {done.returncode} (see {folder / (name + '.log')})")


def extract(factors, gds=GDS, folder=".", cell=CELL, minutes=10):
    """Magic's resistive extractions of a cell at a corner's values.

    The wiring run gives the diffusion, the poly and their contacts no
    resistance, and the device run gives the wiring none, so each figure is
    solved on the part that it is about."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise WiringError(f"missing {gds}")
    tech = pdk_root() / MAGIC_DIR / "sky130A.tech"
    if not tech.is_file():
        raise WiringError(f"missing {tech}")
    text = tech.read_text()
    wiring = set(tech_values(text)) & (set(KIT) - DEVICE_SIDE)

    networks = {}
    for name, zero in (("wiring", DEVICE_SIDE), ("device", wiring)):
        run = folder / name
        run.mkdir(exist_ok=True)
        (run / f"{name}.tech").write_text(corner_tech(text, factors, zero))
        output = f"{cell}_{name}.spice"
        run_magic(run, name, magic_script(gds, cell, output, run / f"{name}.tech"), minutes)
        networks[name] = read_network(run / output, SCALE)
    return networks


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    ohm: float


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    params: dict


@dataclasses.dataclass
class Network:
    resistors: list
    devices: list
    ports: tuple = ()


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_network(path, scale=1.0):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"missing {path}")
    return parse_network(path.read_text(), path.name, scale)


def parse_network(text, source="network", scale=1.0):
    """Resistors and devices of an ext2spice netlist; any other line is an error."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise WiringError(f"{source}:{number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))

    network = Network([], [])
    subckt = ends = False
    for number, line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and not subckt and len(words) >= 2:
            subckt = True
            network.ports = tuple(words[2:])
        elif head == ".ends" and subckt and not ends:
            ends = True
        elif head.startswith("r") and len(words) == 4 and re.fullmatch(NUMBER, words[3]):
            ohm = float(words[3])
            if not np.isfinite(ohm) or ohm < 0:
                raise WiringError(f"{source}:{number}: resistor of {words[3]} ohm")
            network.resistors.append(Resistor(words[0], words[1], words[2], ohm / scale))
        elif head.startswith("x") and len(words) >= 3:
            positional = [word for word in words[1:] if "=" not in word]
            named = [word for word in words[1:] if "=" in word]
            if words[1:] != positional + named or len(positional) < 3:
                raise WiringError(f"{source}:{number}: unparsed device line")
            params = {}
            for word in named:
                key, value = word.split("=", 1)
                if not re.fullmatch(NUMBER, value):
                    raise WiringError(f"{source}:{number}: unparsed value {word}")
                params[key.lower()] = float(value)
            network.devices.append(Device(words[0], positional[-1], tuple(positional[:-1]), params))
        else:
            raise WiringError(f"{source}:{number}: unparsed line: {line.strip()[:80]}")
    if not network.resistors:
        raise WiringError(f"{source}: no resistors")
    return network


def net_of(node):
    return node.split(".", 1)[0]


# ------------------------------------------------------------------------------
# DC solve
# ------------------------------------------------------------------------------

def resistances(resistors, sources, targets):
    """Resistance from the source nodes, tied together, to each target node.

    resistors holds (a, b, ohm); a zero resistor ties its nodes."""
    sources, targets = set(sources), list(targets)
    if not sources:
        raise WiringError("no source node")
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def union(a, b):
        parent[find(a)] = find(b)

    ground = next(iter(sorted(sources)))
    for node in sources:
        union(node, ground)
    branches = []
    for a, b, ohm in resistors:
        if ohm < 0 or not np.isfinite(ohm):
            raise WiringError(f"resistor {a} {b} of {ohm} ohm")
        if ohm == 0:
            union(a, b)
        else:
            branches.append((a, b, ohm))

    # the part joined to the sources
    adjacent = {}
    for a, b, ohm in branches:
        a, b = find(a), find(b)
        if a != b:
            adjacent.setdefault(a, []).append(b)
            adjacent.setdefault(b, []).append(a)
    root = find(ground)
    seen, stack = {root}, [root]
    while stack:
        for other in adjacent.get(stack.pop(), []):
            if other not in seen:
                seen.add(other)
                stack.append(other)
    missing = [node for node in targets if find(node) not in seen]
    if missing:
        raise WiringError(f"no path from {ground} to {', '.join(sorted(missing)[:4])}")

    # nodal analysis with the sources grounded
    index = {node: number for number, node in enumerate(sorted(seen - {root}))}
    size = len(index)
    matrix = np.zeros((size, size))
    for a, b, ohm in branches:
        a, b = find(a), find(b)
        if a == b or a not in seen:
            continue
        conductance = 1.0 / ohm
        for node in (a, b):
            if node != root:
                matrix[index[node], index[node]] += conductance
        if a != root and b != root:
            matrix[index[a], index[b]] -= conductance
            matrix[index[b], index[a]] -= conductance
    columns = sorted({index[find(node)] for node in targets if find(node) != root})
    result = {node: 0.0 for node in targets if find(node) == root}
    if columns:
        currents = np.zeros((size, len(columns)))
        currents[columns, range(len(columns))] = 1.0
        try:
            voltages = np.linalg.solve(matrix, currents)
        except np.linalg.LinAlgError:
            raise WiringError("singular network") from None
        place = {column: number for number, column in enumerate(columns)}
        for node in targets:
            if find(node) != root:
                column = index[find(node)]
                result[node] = float(voltages[column, place[column]])
    return result


def farthest(values):
    """Name and value of the largest entry."""
    if not values:
        raise WiringError("nothing to compare")
    name = max(sorted(values), key=lambda key: values[key])
    return name, values[name]


def spread_pct(values):
    values = np.asarray(list(values), dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise WiringError("two positive link values or more are needed")
    return float(100.0 * (values.max() / values.min() - 1.0))


# ------------------------------------------------------------------------------
# Corner values
# ------------------------------------------------------------------------------

PARAM = re.compile(r"([A-Za-z_]\w*)\s*=\s*(" + NUMBER + r")(?![\w.])")


def read_params(path):
    """Numeric .param values of a kit file, continuation lines included."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"missing {path}")
    values, inside = {}, False
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".param"):
            inside, body = True, stripped[6:]
        elif stripped.startswith("+") and inside:
            body = stripped[1:]
        else:
            inside = False
            continue
        for name, value in PARAM.findall(body):
            values[name.lower()] = float(value)
    return values


def scale_factors(magic, kit, coefficients, temp):
    """Factor from Magic's typical value to the kit's corner value at temp, for each class."""
    factors = {}
    delta = temp - TNOM
    for name, (param, tc) in KIT.items():
        try:
            value = kit[param]
            tc1, tc2 = coefficients[f"tc1{tc}"], coefficients[f"tc2{tc}"]
        except KeyError as error:
            raise WiringError(f"kit value {error} missing") from None
        factors[name] = value * 1000.0 * (1.0 + tc1 * delta + tc2 * delta ** 2) / magic[name]
    return factors


def corner_res(name, limits=LIMITS):
    """res setting of a corner in the limits file: typical, high or low."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            res = corner.get("res", "typical")
            if res not in CORNER_FILE:
                raise WiringError(f"corner {name}: res {res!r}")
            return res
    raise WiringError(f"corner {name} is not in {limits}")


def corner_factors(res, temp):
    root = pdk_root()
    magic = tech_values((root / MAGIC_DIR / "sky130A.tech").read_text())
    kit = read_params(root / NGSPICE_DIR / "r+c" / CORNER_FILE[res])
    coefficients = read_params(root / NGSPICE_DIR / "sky130_fd_pr__model__r+c.model.spice")
    return scale_factors(magic, kit, coefficients, temp), kit, coefficients


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def branches_of(network, net):
    return [(item.a, item.b, item.ohm) for item in network.resistors if net_of(item.a) == net]


def port_node(branches, net):
    if not any(net in (a, b) for a, b, _ in branches):
        raise WiringError(f"no port node {net} in the network")
    return net


def terminals(network, net):
    """Terminals on a net of the devices of its half, device name -> its nodes there.

    The fingers of one transistor are one device, since they share its
    current. The poly resistors on a tank net are the 100 kOhm legs of the
    gate-bias ladder, where a few ohms cost nothing, and a MIM between two
    tank nets is a coupling link, which link_ohm measures, so both are left
    out."""
    found = {}
    for device in network.devices:
        nets = [net_of(node) for node in device.nodes]
        if "__res_" in device.model or (device.model == MIM and all(name in TANKS for name in nets)):
            continue
        for pin, node in enumerate(device.nodes):
            if net_of(node) != net or node == net:
                continue
            if len(device.nodes) == 4:
                role = "gate" if pin == 1 else "channel"
                name = f"{device.model.replace('sky130_fd_pr__', '')} {role}, gate {nets[1]}, channel {nets[0]} {nets[2]}"
            else:
                name = f"{device.name}:{pin}"
            found.setdefault(name, []).append(node)
    return found


def port_ohm(network, net):
    """Resistance from the port to every device of the half on a net, its terminals tied, name -> ohm."""
    branches = branches_of(network, net)
    port = port_node(branches, net)
    named = terminals(network, net)
    if not named:
        raise WiringError(f"no device on {net}")
    return {name: resistances(branches, set(nodes), [port])[port] for name, nodes in named.items()}


def link_ohm(network, first, second):
    """Port of one core to the coupling MIM's plate, and the other plate to the next port."""
    found = [device for device in network.devices if device.model == MIM and len(device.nodes) == 2
             and sorted(net_of(node) for node in device.nodes) == sorted([first, second])]
    if len(found) != 1:
        raise WiringError(f"{len(found)} coupling MIMs between {first} and {second}")
    total = 0.0
    for node in found[0].nodes:
        net = net_of(node)
        branches = branches_of(network, net)
        total += resistances(branches, {port_node(branches, net)}, [node])[node]
    return found[0].name, total


def pair_devices(network):
    pairs = []
    for device in network.devices:
        if device.model == PAIR and len(device.nodes) == 4:
            drain, gate, source = (net_of(node) for node in device.nodes[:3])
            if gate in TANKS and {drain, source} & set(TANKS):
                pairs.append(device)
    if not pairs:
        raise WiringError("no cross-coupled pair in the network")
    return pairs


def gate_ohm(network, sheet):
    """Effective gate resistance of each pair device, from its fingers on a network whose wiring has no resistance.

    Magic ends each finger's poly at a gate terminal in the middle of the
    channel, so the network gives the leads plus half the channel from one
    end, or half of that from two. A distributed gate has an effective
    resistance of a third of its channel from one end and a twelfth from two,
    so either way a finger's effective resistance is the network's figure less
    a sixth of its channel. The fingers of a device share its gate current, so
    they add in parallel. Returns (gate net, drain net) -> (ohm, fingers,
    largest finger, contacted ends)."""
    fingers = {}
    for device in pair_devices(network):
        node, net = device.nodes[1], net_of(device.nodes[1])
        branches = branches_of(network, net)
        port = port_node(branches, net)
        ends = 0
        for a, b, _ in branches:
            if node in (a, b):
                other = b if a == node else a
                rest = [branch for branch in branches if node not in branch[:2]]
                ends += port in reach(rest, other)
        if ends not in (1, 2):
            raise WiringError(f"{device.name}: gate contacted at {ends} ends")
        own = resistances(branches, {port}, [node])[node]
        channel = sheet * device.params["w"] / device.params["l"]
        effective = own - channel / 6
        if effective <= 0:
            raise WiringError(f"{device.name}: {own:.1f} Ohm to mid-channel is less than its channel allows")
        drain = sorted({net_of(item) for item in (device.nodes[0], device.nodes[2])} & set(TANKS))[0]
        fingers.setdefault((net, drain), []).append((effective, ends))
    values = {}
    for key, found in fingers.items():
        conductance = sum(1 / effective for effective, _ in found)
        values[key] = (1 / conductance, len(found), max(effective for effective, _ in found),
                       min(ends for _, ends in found))
    return values


def reach(branches, start):
    adjacent = {}
    for a, b, _ in branches:
        adjacent.setdefault(a, set()).add(b)
        adjacent.setdefault(b, set()).add(a)
    seen, stack = {start}, [start]
    while stack:
        for other in adjacent.get(stack.pop(), ()):
            if other not in seen:
                seen.add(other)
                stack.append(other)
    return seen


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

RES = {"typ": "typical", "typical": "typical", "high": "high", "low": "low"}


def corner_from_env(environ=None):
    """Name, res setting, temperature and run folder of the corner that signoff runs."""
    environ = os.environ if environ is None else environ
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_NETLIST")
               if not environ.get(name)]
    if missing:
        raise WiringError(f"not run by signoff: {', '.join(missing)} unset")
    name = environ["SIGNOFF_CORNER"]
    try:
        temp = float(environ["SIGNOFF_TEMP"])
    except ValueError:
        raise WiringError(f"garbled SIGNOFF_TEMP {environ['SIGNOFF_TEMP']!r}") from None
    res = corner_res(name)
    if environ.get("SIGNOFF_RES") and RES.get(environ["SIGNOFF_RES"]) != res:
        raise WiringError(f"SIGNOFF_RES {environ['SIGNOFF_RES']} against res {res} of {name} in {LIMITS.name}")
    return name, res, temp, Path(environ["SIGNOFF_DIR"]), Path(environ["SIGNOFF_NETLIST"])


def netlist_ports(path, cell=CELL):
    """Ports of a cell's .subckt line in a netlist."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"missing {path}")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise WiringError(f"no .subckt {cell} in {path}")


def figure(name, value):
    if value is None or not np.isfinite(value):
        raise WiringError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


def solve(networks, sheet):
    """Every figure of the check from the two networks of one corner."""
    ports = {}
    for net in TANKS:
        ports[net] = port_ohm(networks["wiring"], net)
    links = {f"{first}_{second}": link_ohm(networks["wiring"], first, second) for first, second in LINKS}
    gates = gate_ohm(networks["device"], sheet)
    return ports, links, gates


def main():
    print("environment: " + ", ".join(f"{key} {value}" for key, value in sorted(os.environ.items())
                                      if key.startswith("SIGNOFF_")))
    name, res, temp, folder, netlist = corner_from_env()
    absent = [net for net in TANKS if net not in netlist_ports(netlist)]
    if absent:
        raise WiringError(f"the netlist's {CELL} lacks the coil ports {', '.join(absent)}")
    factors, kit, coefficients = corner_factors(res, temp)
    if not GDS.is_file():
        raise WiringError(f"missing {GDS}")
    digest = hashlib.sha256(GDS.read_bytes()).hexdigest()[:16]
    print(f"layout {GDS.relative_to(ROOT)} sha256 {digest}")
    sheet = kit["rp1"] * (1 + coefficients["tc1rsgpu"] * (temp - TNOM) + coefficients["tc2rsgpu"] * (temp - TNOM) ** 2)
    print(f"corner {name}: res {res}, {temp:g} C, metal 5 {factors['(allm5)/metal5'] * 29:.2f} mOhm/sq, "
          f"poly {sheet:.2f} Ohm/sq")
    networks = extract(factors, GDS, folder / "magic")
    ports, links, gates = solve(networks, sheet)

    models = {device.name: device.model.replace("sky130_fd_pr__", "") for device in networks["wiring"].devices}
    print("\nport to farthest device terminal of each kind")
    for net in TANKS:
        kinds = {}
        for terminal, value in ports[net].items():
            kind = models.get(terminal.split(":")[0], terminal.split(" ")[0])
            if value > kinds.get(kind, ("", -1.0))[1]:
                kinds[kind] = (terminal, value)
        print(f"  {net:4s} " + ", ".join(f"{kind} {terminal} {value:.3f}"
                                        for kind, (terminal, value) in sorted(kinds.items())))
    print("\ncoupling links, port to plate to port")
    for key, (device, value) in links.items():
        print(f"  {key:8s} {value:8.3f} Ohm  {device}")
    print("\npair devices: effective gate resistance (Ohm), fingers, largest finger (Ohm), contacted ends")
    for (gate, drain), (total, count, finger, ends) in sorted(gates.items()):
        print(f"  gate {gate:4s} drain {drain:4s} {total:8.2f} {count:4d} {finger:8.1f} {ends}")
    print()

    figure("port_ohm", max(farthest(ports[net])[1] for net in TANKS))
    for net in TANKS:
        figure(f"port_ohm_{net}", farthest(ports[net])[1])
    for key, (_, value) in links.items():
        figure(f"link_ohm_{key}", value)
    figure("link_spread_pct", spread_pct(value for _, value in links.values()))
    figure("gate_ohm", max(item[0] for item in gates.values()))


if __name__ == "__main__":
    try:
        main()
        time_figures()
    except (WiringError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
