# ---------------------------------------------------------------------------
# headroom.py  Vds - Vdsat of devices found by their nets
# ---------------------------------------------------------------------------
"""Saturation margin of chosen devices at an operating point.

usage: python3 benches/headroom.py SHOW --netlist DECK [FILE ...]
                                   --cell CELL --device NAME=T:D:G:S ...

SHOW is what ngspice's `show m : vds vdsat` writes with altshow set: each
device's full name, then its vds and vdsat.  DECK and the FILEs are the
netlist that ran, the deck first (its first line is the title).  Devices
are found inside the one instance of CELL by their nets there, so an
extracted cell, whose devices are renumbered and whose fingers may have
drain and source swapped, serves as well as its schematic.

Each --device is a role: T is n or p; D, G and S are the drain, gate and
source nets in CELL, and an empty G matches any gate.  A role prints
NAME_vds_margin_v, the least Vds - |Vdsat| over every device it matches,
with Vds taken from D to S for n and from S to D for p.  A role that
matches no device, a matched device missing from SHOW, and any line of
SHOW that is not a device, its model or a number all fail.
"""

import dataclasses
import math
import re

import wrdata
from wrdata import MeasureError

# Kit devices are subcircuits of the kit's own files, never in the netlist
KIT_PREFIX = "sky130_fd_pr__"
MOS_TYPE = re.compile(r"([np])fet")
GLOBAL_NETS = {"0", "gnd"}
NAME = re.compile(r"^[a-z][a-z0-9_]*$")


@dataclasses.dataclass
class Instance:
    name: str
    nodes: list
    model: str


@dataclasses.dataclass
class Subcircuit:
    ports: list
    elements: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Device:
    path: str
    kind: str
    drain: str
    gate: str
    source: str


@dataclasses.dataclass
class Role:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def read_text(path):
    full = wrdata.resolve(path)
    try:
        with open(full, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{full}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{full}: not a text file") from None


def logical_lines(text, title):
    """(line number, lower-case card) with continuations joined."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if title and number == 1:
            continue
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasureError(f"line {number}: continuation with no "
                                   "card before it")
            cards[-1] = (cards[-1][0], f"{cards[-1][1]} {line[1:]}")
            continue
        cards.append((number, line))
    return cards


def head_tokens(tokens):
    """Tokens before the first parameter (w=1, w = 1, params: ...)."""
    for i, token in enumerate(tokens):
        if token == "params:":
            return tokens[:i]
        if "=" in token:
            return tokens[:i - 1] if token.startswith("=") else tokens[:i]
    return tokens


def read_netlist(paths):
    """Top-level instances and subcircuits of the deck and its files."""
    top, subcircuits = [], {}
    for order, path in enumerate(paths):
        text = read_text(path)
        with wrdata.about(path):
            current, in_control = None, False
            for number, card in logical_lines(text, order == 0):
                tokens = card.split()
                word = tokens[0]
                if in_control:
                    in_control = word != ".endc"
                    continue
                if word == ".control":
                    in_control = True
                elif word == ".end":
                    break
                elif word == ".subckt":
                    head = head_tokens(tokens)
                    if current is not None:
                        raise MeasureError(f"line {number}: .subckt inside "
                                           ".subckt")
                    if len(head) < 2:
                        raise MeasureError(f"line {number}: .subckt with no "
                                           "name")
                    if head[1] in subcircuits:
                        raise MeasureError(f"line {number}: subcircuit "
                                           f"{head[1]} defined twice")
                    current = subcircuits[head[1]] = Subcircuit(head[2:])
                elif word == ".ends":
                    if current is None:
                        raise MeasureError(f"line {number}: .ends with no "
                                           ".subckt")
                    current = None
                elif word.startswith("x") or word.startswith("m"):
                    head = head_tokens(tokens)
                    if len(head) < 3:
                        raise MeasureError(f"line {number}: '{card}' names "
                                           "no nodes and model")
                    element = Instance(head[0], head[1:-1], head[-1])
                    (top if current is None else current.elements).append(
                        element)
            if current is not None:
                raise MeasureError("a .subckt has no .ends")
    return top, subcircuits


def cell_paths(top, subcircuits, cell):
    """Instance paths of cell from the top level, as ngspice names them."""
    found = []

    def walk(elements, path, above):
        for element in elements:
            if not element.name.startswith("x"):
                continue
            if element.model == cell:
                found.append(path + element.name)
            elif element.model in subcircuits:
                if element.model in above:
                    raise MeasureError(f"subcircuit {element.model} "
                                       "contains itself")
                walk(subcircuits[element.model].elements,
                     f"{path}{element.name}.", above | {element.model})

    walk(top, "", set())
    return found


def cell_devices(subcircuits, cell):
    """Every MOS inside cell, with its path and nets named as in cell."""
    if cell not in subcircuits:
        raise MeasureError(f"no .subckt {cell} in the netlist")
    devices = []

    def walk(name, nets, path):
        for element in subcircuits[name].elements:
            if element.name.startswith("m"):
                raise MeasureError(f"{path}{element.name}: a MOS card; "
                                   "kit devices are subcircuits")
            nodes = [nets.get(node, node if node in GLOBAL_NETS
                              else path + node)
                     for node in element.nodes]
            if element.model in subcircuits:
                ports = subcircuits[element.model].ports
                if len(ports) != len(nodes):
                    raise MeasureError(f"{path}{element.name}: {len(nodes)} "
                                       f"nodes for {element.model}'s "
                                       f"{len(ports)} ports")
                walk(element.model, dict(zip(ports, nodes)),
                     f"{path}{element.name}.")
            elif not element.model.startswith(KIT_PREFIX):
                raise MeasureError(f"{path}{element.name}: subcircuit "
                                   f"{element.model} is not defined")
            elif MOS_TYPE.search(element.model):
                if len(nodes) != 4:
                    raise MeasureError(f"{path}{element.name}: {len(nodes)} "
                                       "nodes on a MOS")
                kind = MOS_TYPE.search(element.model)[1]
                devices.append(Device(path + element.name, kind, nodes[0],
                                      nodes[1], nodes[2]))

    walk(cell, {port: port for port in subcircuits[cell].ports}, "")
    return devices


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

def read_show(path):
    """Device name -> {parameter: value} from a `show` with altshow set."""
    devices, current = {}, None
    text = read_text(path)
    with wrdata.about(path):
        for number, raw in enumerate(text.splitlines(), start=1):
            line = raw.rstrip()
            if not line:
                continue
            words = line.split()
            if not raw[0].isspace() and line.endswith(":") and len(words) == 1:
                current = line[:-1].lower()
                if current in devices:
                    raise MeasureError(f"line {number}: device {current} "
                                       "appears twice")
                devices[current] = {}
                continue
            if current is None:
                raise MeasureError(f"line {number}: '{line.strip()}' comes "
                                   "before any device")
            if len(words) >= 2 and words[0] == "model" and words[1] == "=":
                continue
            if len(words) != 2 or not raw[0].isspace():
                raise MeasureError(f"line {number}: '{line.strip()}' is not "
                                   "a parameter and its value")
            try:
                value = float(words[1])
            except ValueError:
                raise MeasureError(f"line {number}: {words[0]} of {current} "
                                   f"is '{words[1]}'") from None
            if not math.isfinite(value):
                raise MeasureError(f"line {number}: {words[0]} of {current} "
                                   f"is {value}")
            devices[current][words[0].lower()] = value
        if not devices:
            raise MeasureError("no device")
    return devices


def by_instance(show):
    """Show entries keyed by the instance that holds each: a kit device is
    a subcircuit, so m.xreg.xcore.x3.msky130_... belongs to xreg.xcore.x3."""
    held = {}
    for name in show:
        if name.startswith("m.") and "." in name[2:]:
            held.setdefault(name[2:].rsplit(".", 1)[0], []).append(name)
    return held


# ---------------------------------------------------------------------------
# Roles
# ---------------------------------------------------------------------------

def parse_role(text):
    match = re.match(r"^([^=]+)=([^:]*):([^:]*):([^:]*):([^:]*)$", text)
    if not match:
        raise MeasureError(f"device '{text}' is not NAME=T:D:G:S")
    name, kind, drain, gate, source = (part.strip().lower()
                                       for part in match.groups())
    if not NAME.match(name):
        raise MeasureError(f"device name '{name}' is not lower-case "
                           "letters, digits and underscores")
    if kind not in ("n", "p"):
        raise MeasureError(f"device {name}: type '{kind}' is not n or p")
    if not drain or not source or drain == source:
        raise MeasureError(f"device {name}: drain '{drain}' and source "
                           f"'{source}' must be two nets")
    return Role(name, kind, drain, gate, source)


def orientation(role, device):
    """+1 as drawn, -1 with drain and source swapped, 0 for no match."""
    if device.kind != role.kind or (role.gate and device.gate != role.gate):
        return 0
    if (device.drain, device.source) == (role.drain, role.source):
        return 1
    if (device.drain, device.source) == (role.source, role.drain):
        return -1
    return 0


def margins(roles, devices, prefix, show):
    """Figures and notes: the least Vds - |Vdsat| of each role.

    vds is what BSIM4 reports, type (Vd - Vs) in the instance's own node
    order, so it is positive in normal operation for n and p alike."""
    held = by_instance(show)
    figures, notes = {}, []
    for role in roles:
        found = []
        for device in devices:
            sign = orientation(role, device)
            if not sign:
                continue
            path = f"{prefix}.{device.path}"
            names = held.get(path, [])
            if len(names) != 1:
                raise MeasureError(f"{role.name}: {path} has {len(names)} "
                                   "entries in the show output, one needed")
            values = show[names[0]]
            for key in ("vds", "vdsat"):
                if key not in values:
                    raise MeasureError(f"{role.name}: no {key} for "
                                       f"{names[0]}")
            found.append((sign * values["vds"] - abs(values["vdsat"]),
                          path, device.gate))
        if not found:
            gate = role.gate or "any net"
            raise MeasureError(f"{role.name}: no {role.kind}MOS with drain "
                               f"{role.drain}, gate {gate} and source "
                               f"{role.source}")
        least, path, gate = min(found)
        figures[f"{role.name}_vds_margin_v"] = least
        notes.append(f"{role.name}: {len(found)} devices, least at {path} "
                     f"(gate {gate})")
    return figures, notes


def measure(show_path, netlist_paths, cell, roles):
    top, subcircuits = read_netlist(netlist_paths)
    with wrdata.about(*netlist_paths):
        paths = cell_paths(top, subcircuits, cell)
        if len(paths) != 1:
            raise MeasureError(f"{len(paths)} instances of {cell}, one "
                               "needed")
        devices = cell_devices(subcircuits, cell)
    show = read_show(show_path)
    with wrdata.about(show_path):
        return margins(roles, devices, paths[0], show)


def main(argv=None):
    parser = wrdata.Parser(prog="headroom.py",
                           description="Vds - Vdsat of devices found by their "
                                       "nets")
    parser.add_argument("show", metavar="SHOW",
                        help="ngspice `show m : vds vdsat` with altshow")
    parser.add_argument("--netlist", nargs="+", required=True,
                        metavar="FILE", help="the deck, then its netlists")
    parser.add_argument("--cell", required=True,
                        help="subcircuit whose nets name the devices")
    parser.add_argument("--device", action="append", required=True,
                        metavar="NAME=T:D:G:S",
                        help="a role: n or p, drain, gate (empty: any), "
                             "source")
    arguments = parser.parse_args(argv)
    roles = [parse_role(text) for text in arguments.device]
    names = [role.name for role in roles]
    if len(set(names)) != len(names):
        raise MeasureError(f"device names repeat: {' '.join(names)}")
    wrdata.report(*measure(arguments.show, arguments.netlist,
                           arguments.cell.lower(), roles))


if __name__ == "__main__":
    wrdata.run(main)
