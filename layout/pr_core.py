# ---------------------------------------------------------------------------
# pr_core.py  Control core layout, drawn block by block
# ---------------------------------------------------------------------------
"""Draws the cell pr_core and its blocks with klayout.db.

usage: $PYTHON_EXE layout/pr_core.py OUT.gds [--sizes | --spice]

A block is one function that draws its own cell: rows of fingers
(primitives.mos_row), a guard ring round each kind, horizontal met2
tracks in the channels between rows and met1 lines from each strip and
gate out to its track. Ports are labelled on their metal in the block's
cell: supplies on their ring's met1, signals on met2 tracks that run from
their first via to their last, with room beyond for pr_core's risers.

Each device's W, L and nf are read from its block's netlist in ip/ when
the script runs; the rows, the order of their fingers and the wiring are
drawn here by hand. A device of nf > 1 is drawn in nf fingers of W/nf; one
written with nf = 1 may be drawn in several fingers of W/fingers. The
script stops when a netlist no longer fits the drawing (another topology,
finger count or kind, or a size that the rows cannot take), and when the
finished layout breaks a width or spacing rule that it checks itself.

Within a channel the row above takes the upper tracks and the row below
the lower ones, so their met1 lines never meet. One net that both rows use
takes the track between the two levels; any other gets a track on each
level, joined by an outer strip of the wider row run on from one to the
other, or by a jumper in a column that no row's line takes.

pr_core places the blocks side by side on a common VSS rail (met1, the
p-rings' straps) and joins them on a bus of met2 tracks above them, one a
net: met3 risers from the blocks' tracks, met1 lines from their n-rings'
straps. Every port of pr_core is labelled on its bus track or the rail.

--sizes prints each device's fingers and junctions, in the form of the
schematics' ad, as, pd and ps; --spice prints them as instance lines.
"""

import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import primitives as p  # noqa: E402

IP = Path(__file__).resolve().parent.parent / "ip"

CLEAR = 800   # diffusion to the first track, and to the inside of its ring
PITCH = 500   # met2 tracks: 0.3 wide, 0.2 apart
APART = 700   # either side of VC, against VSET coupling
GAP = 400     # ring inside a row's uncontacted ends
ROWS_APART = 1000                          # diffusions of one ring
WELLS_APART = 2 * (GAP + p.TAP_W + p.NW_OVER) + 1270 + 200   # diffusions in two n-wells (nwell.2a)
JUMP = 700    # jumper columns, from the last line and from each other

MIN_L = 330   # gate contact across the poly (licon.8); strips that pass the pads need more, which check() finds
MIN_W = 420   # nfet_01v8_lvt's smallest bin; a licon column with its diff enclosure


class Misfit(Exception):
    """The netlists ask for something that the drawing cannot give."""


# netlists ---------------------------------------------------------------------
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__nfet_01v8_lvt": "nfet_lvt",
          "sky130_fd_pr__pfet_01v8_lvt": "pfet_lvt"}


@dataclass
class Device:
    name: str
    nets: tuple      # drain, gate, source, body
    model: str
    w: int           # nm, all fingers
    l: int
    nf: int

    @property
    def kind(self):
        return MODELS[self.model]


def microns(block, name, key, text):
    """A size in um as nm; plain numbers only."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(u?)", text.lower())
    if not match:
        raise Misfit(f"{block}: {name} has {key}={text}; the layout reads plain numbers in um")
    value = float(match[1]) * 1e3
    if abs(value - round(value)) > 1e-6 or round(value) % p.GRID:
        raise Misfit(f"{block}: {name} has {key}={text}, off the {p.GRID} nm grid")
    return round(value)


def netlist(block):
    """{name: Device}: the MOS instances of .subckt BLOCK in ip/BLOCK.sp."""
    lines = []
    for raw in (IP / f"{block}.sp").read_text().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    found, inside = {}, False
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1] == block
        elif first == ".ends":
            inside = False
        elif inside and first[0] in "xm":
            model = next((word for word in words if "=" not in word and word.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            if model not in MODELS:
                raise Misfit(f"{block}: {words[0]} is a {model}, which the rows do not draw")
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            name = words[0].upper()
            sizes = [microns(block, name, key, values.get(key, "")) for key in "wl"]
            nf = int(float(values.get("nf", "1")))
            found[name] = Device(name, tuple(words[1:5]), model, *sizes, nf)
    if not found:
        raise Misfit(f"ip/{block}.sp holds no transistor of .subckt {block}")
    return found


# rows -------------------------------------------------------------------------
def gates(spec, head):
    """'DEVICE NET [SIDE]' strings as mos_row's tuples; SIDE defaults to head."""
    return [tuple(words) if len(words) == 3 else (*words, head) for words in (one.split() for one in spec)]


@dataclass
class Plan:
    """A row's fingers at the sizes of its block's netlist, before it is placed."""
    kind: str
    w: int
    l: int
    gates: list
    nodes: list

    @property
    def width(self):
        return len(self.gates) * (p.SD + self.l) + p.SD

    def draw(self, cell, x, y):
        return p.mos_row(cell, self.kind, self.w, self.l, x, y, self.gates, self.nodes)


def plan(block, devices, spec, nodes, head, body, drawn):
    """The row that spec and nodes describe, checked against the netlist.

    A device of the netlist must be wired in each of its fingers as it is
    written, with its body on the ring or well that the row sits in; a
    name the netlist lacks is a dummy, shorted to the strips either side.
    drawn collects the names, so that the block can find any device left out.
    """
    row_gates, row_nodes = gates(spec, head), nodes.split()
    assert len(row_nodes) == len(row_gates) + 1
    count = Counter(name for name, *_ in row_gates)
    shapes = set()
    for n, (name, net, _) in enumerate(row_gates):
        left, right = row_nodes[n], row_nodes[n + 1]
        one = devices.get(name)
        if one is None:
            if not name.startswith("XMD") or left != net or right != net:
                raise Misfit(f"{block}: {name} is drawn but not in ip/{block}.sp, and is not a shorted dummy")
            continue
        drain, gate, source, bulk = one.nets
        if {left, right} != {drain, source} or net != gate or bulk != body:
            raise Misfit(f"{block}: {name} is drawn {left} {net} {right} in {body}, but written {' '.join(one.nets)}")
        if one.nf > 1 and one.nf != count[name]:
            raise Misfit(f"{block}: {name} is written with nf={one.nf} and drawn in {count[name]} fingers")
        finger = one.w // count[name]
        if finger * count[name] != one.w or finger % p.GRID:
            raise Misfit(f"{block}: {name}'s W of {one.w / 1e3:g} um does not split into {count[name]} fingers on the grid")
        shapes.add((one.kind, finger, one.l))
        drawn.add(name)
    if len(shapes) != 1:
        raise Misfit(f"{block}: one row needs one kind, finger width and length, and {' '.join(count)} ask for {sorted(shapes)}")
    kind, w, l = shapes.pop()
    if l < MIN_L or w < MIN_W:
        raise Misfit(f"{block}: fingers of {w / 1e3:g}/{l / 1e3:g} um in {' '.join(count)}: the rows need L >= {MIN_L / 1e3:g} and W >= {MIN_W / 1e3:g} um")
    return Plan(kind, w, l, row_gates, row_nodes)


def all_drawn(block, devices, drawn):
    if missing := sorted(set(devices) - drawn):
        raise Misfit(f"{block}: {' '.join(missing)} of ip/{block}.sp is not drawn")


def tracks(y, names):
    """Track centres from y upwards, one PITCH apart."""
    return {name: y + n * PITCH for n, name in enumerate(names)}


def via_run(cell, x, y0, y1):
    """A strip's line run on from the track at y0 to another at y1."""
    p.line(cell, x, min(y0, y1), max(y0, y1))
    p.via1(cell, x, y1)


def jumper(cell, x, y0, y1):
    """A met1 line in a free column, joining two tracks of one net."""
    p.line(cell, x, min(y0, y1) - 160, max(y0, y1) + 160)
    p.via1(cell, x, y0)
    p.via1(cell, x, y1)


def served(cell, y, left, right, room=1500):
    """A port's track from its first via to its last, with room for a riser beyond each."""
    vias = p.vias_on(cell, y)
    if not vias:
        raise Misfit(f"{cell.name}: nothing lands on the track at y = {y / 1e3:g} um")
    return p.track(cell, y, max(left, min(vias) - room), min(right, max(vias) + room))


def lines_x(rows):
    """Every strip and gate centre of the rows: where met1 lines may run."""
    return [x for row in rows for x in [*row.node_x, *(gate.x for gate in row.gates)]]


def column(rows, net, taken=()):
    """A free x for a jumper of net: clear of every line of the rows, nearest the net's own."""
    lines, own = lines_x(rows), [x for row in rows for x, n in zip(row.node_x, row.nodes) if n == net] + \
        [gate.x for row in rows for gate in row.gates if gate.net == net]
    target = sum(own) // len(own)
    free = [x for x in range(min(lines) - JUMP, max(lines) + JUMP + 1, 50)
            if all(abs(x - line) >= JUMP for line in lines) and all(abs(x - t) >= JUMP for t in taken)]
    if not free:
        raise Misfit(f"no column is free for the jumper of {net}")
    return min(free, key=lambda x: abs(x - target))


@dataclass
class Block:
    """A drawn block and what pr_core joins to it, in the block's own coordinates."""
    cell: db.Cell
    rows: list                                   # (Row, {device: drain net})
    tracks: dict = field(default_factory=dict)   # net: met2 track box that a riser reaches
    straps: dict = field(default_factory=dict)   # net: [n-ring met1 straps on top]
    vss: db.Box = None                           # the p-ring's met1 strap at the bottom


def drains(devices):
    return {name: one.nets[0] for name, one in devices.items()}


# pr_ea ------------------------------------------------------------------------
# diode loads (4 fingers) and cross-coupled pair (3 fingers), 2.25/2.5 each:
# beta = 3/4 by count. Drains pair up VSET, VC alternately; the row is its own
# mirror with VSET and VC exchanged, so each side sees the same neighbours.
EA_LOAD_GATES = ["XMD3 VSET", "XM3 VC", "XM4 VSET", "XM6 VC", "XM5 VSET", "XM5 VSET", "XM6 VC", "XM4 VSET",
                 "XM3 VC", "XM5 VSET", "XM6 VC", "XM6 VC", "XM5 VSET", "XM3 VC", "XM4 VSET", "XMD4 VC"]
EA_LOAD_NODES = "VSET VSET VDDEA VC VDDEA VSET VDDEA VC VDDEA VSET VDDEA VC VDDEA VSET VDDEA VC VC"
# input pair, 4 fingers of 1.25/1 each: D AA BBBB AA D, common centroid
EA_PAIR_GATES = ["XMD1 TAIL b", "XM1 VFB", "XM1 VFB", "XM2 VREF", "XM2 VREF", "XM2 VREF", "XM2 VREF",
                 "XM1 VFB", "XM1 VFB", "XMD2 TAIL b"]
EA_PAIR_NODES = "TAIL TAIL VSET TAIL VC TAIL VC TAIL VSET TAIL TAIL"
# tail, three 2/4 units
EA_TAIL_GATES = ["XMD5 TAIL", "XMT1 NB", "XMT2 NB", "XMT3 NB", "XMD6 VSS b"]
EA_TAIL_NODES = "TAIL TAIL VSS TAIL VSS VSS"


def draw_ea(layout):
    cell = layout.create_cell("pr_ea")
    devices, drawn = netlist("pr_ea"), set()
    loads = plan("pr_ea", devices, EA_LOAD_GATES, EA_LOAD_NODES, "b", "VDDEA", drawn)
    inputs = plan("pr_ea", devices, EA_PAIR_GATES, EA_PAIR_NODES, "t", "VSS", drawn)
    tails = plan("pr_ea", devices, EA_TAIL_GATES, EA_TAIL_NODES, "t", "VSS", drawn)
    all_drawn("pr_ea", devices, drawn)
    pair_x = (loads.width - inputs.width) // 2
    tail_x = (loads.width - tails.width) // 2

    tail = tails.draw(cell, tail_x, CLEAR)
    low = tracks(tail.y1 + CLEAR, ["NB", "TAIL"])
    pair = inputs.draw(cell, pair_x, low["TAIL"] + CLEAR)
    # VFB beside VREF only; VC between the two VSET levels, shared by both rows
    up = tracks(pair.y1 + CLEAR, ["VFB", "VREF", "VSET_n"])
    up["VC"] = up["VSET_n"] + APART
    up["VSET_p"] = up["VC"] + APART
    load = loads.draw(cell, 0, up["VSET_p"] + CLEAR)

    # n+ ring in the VDDEA n-well, met1 on top only: the loads' lines cross its foot
    nring, nstrap = p.ring(cell, "n", db.Box(load.diff.left - GAP, load.y0 - CLEAR, load.diff.right + GAP, load.y1 + GAP), "t")
    nmos = tail.diff + pair.diff
    pring, pstrap = p.ring(cell, "p", db.Box(nmos.left - GAP, tail.y0 - CLEAR, nmos.right + GAP, pair.y1 + CLEAR), "b")
    left, right = min(nring.left - p.NW_OVER, pring.left), max(nring.right + p.NW_OVER, pring.right)

    p.run(cell, load, "VDDEA", nstrap["t"].center().y, via=False)
    p.run(cell, load, "VSET", up["VSET_p"])
    p.run(cell, load, "VC", up["VC"])
    via_run(cell, load.node_x[0], up["VSET_p"], up["VSET_n"])
    for net, name in (("VSET", "VSET_n"), ("VC", "VC"), ("VFB", "VFB"), ("VREF", "VREF")):
        p.run(cell, pair, net, up[name])
    p.run(cell, pair, "TAIL", low["TAIL"])
    p.run(cell, tail, "TAIL", low["TAIL"])
    p.run(cell, tail, "NB", low["NB"])
    p.run(cell, tail, "VSS", pstrap["b"].center().y, via=False)

    block = Block(cell, [(row, drains(devices)) for row in (load, pair, tail)], straps={"VDDEA": [nstrap["t"]]}, vss=pstrap["b"])
    for net, name in (("VFB", "VFB"), ("VREF", "VREF"), ("VC", "VC"), ("VSET", "VSET_p")):
        block.tracks[net] = served(cell, up[name], left, right)
    last = max(x for x, net in zip(pair.node_x, pair.nodes) if net == "VSET")
    p.track(cell, up["VSET_n"], load.node_x[0] - 160, last + 160)
    block.tracks["NB"] = served(cell, low["NB"], left, right)
    p.track(cell, low["TAIL"], min(tail.node_x) - 160, max(tail.node_x[3], pair.node_x[-1]) + 160)

    for net, box in block.tracks.items():
        p.pin(cell, p.MET2, net, box.left + 200, box.center().y)
    p.pin(cell, p.MET1, "VDDEA", nstrap["t"].center().x, nstrap["t"].center().y)
    p.pin(cell, p.MET1, "VSS", pstrap["b"].center().x, pstrap["b"].center().y)
    return block


# pr_bias ----------------------------------------------------------------------
# single-finger units of the shapes that the other blocks mirror (2/4 NMOS,
# 4/2 PMOS), each pair sharing its source between end dummies
BIAS_P_GATES = ["XMD1 PB", "XMP1 PB", "XMP2 PB", "XMD2 NB"]
BIAS_P_NODES = "PB PB VIN NB NB"
BIAS_N_GATES = ["XMD3 IBIAS", "XMN0 IBIAS", "XMN1 IBIAS", "XMD4 PB"]
BIAS_N_NODES = "IBIAS IBIAS VSS PB PB"
BIAS_NB_GATES = ["XMD5 NB", "XMN2 NB", "XMD6 VSS b"]
BIAS_NB_NODES = "NB NB VSS VSS"


def draw_bias(layout):
    cell = layout.create_cell("pr_bias")
    devices, drawn = netlist("pr_bias"), set()
    mirrors = plan("pr_bias", devices, BIAS_N_GATES, BIAS_N_NODES, "t", "VSS", drawn)
    diodes = plan("pr_bias", devices, BIAS_NB_GATES, BIAS_NB_NODES, "t", "VSS", drawn)
    pmoses = plan("pr_bias", devices, BIAS_P_GATES, BIAS_P_NODES, "b", "VIN", drawn)
    all_drawn("pr_bias", devices, drawn)

    mirror = mirrors.draw(cell, 0, CLEAR)
    diode = diodes.draw(cell, mirror.diff.right + ROWS_APART, CLEAR)
    # PB between the two levels, shared by both rows
    up = tracks(max(mirror.y1, diode.y1) + CLEAR, ["IBIAS", "NB_n", "PB", "NB_p"])
    pmos = pmoses.draw(cell, 0, up["NB_p"] + CLEAR)

    nring, nstrap = p.ring(cell, "n", db.Box(pmos.diff.left - GAP, pmos.y0 - CLEAR, pmos.diff.right + GAP, pmos.y1 + GAP), "t")
    nmos = mirror.diff + diode.diff
    pring, pstrap = p.ring(cell, "p", db.Box(nmos.left - GAP, nmos.bottom - CLEAR, nmos.right + GAP, nmos.top + CLEAR), "b")
    left, right = nring.left - p.NW_OVER, max(pring.right, nring.right + p.NW_OVER)
    # the PMOS row sits over the mirror's left part; NB climbs past it
    if not nring.right + p.NW_OVER < diode.node_x[0] - 500:
        raise Misfit("pr_bias: the PMOS row has grown over the NB diode, where NB climbs to its upper track")

    p.run(cell, pmos, "VIN", nstrap["t"].center().y, via=False)
    p.run(cell, pmos, "PB", up["PB"])
    p.run(cell, pmos, "NB", up["NB_p"])
    p.run(cell, mirror, "IBIAS", up["IBIAS"])
    p.run(cell, mirror, "PB", up["PB"])
    p.run(cell, diode, "NB", up["NB_n"])
    for row in (mirror, diode):
        p.run(cell, row, "VSS", pstrap["b"].center().y, via=False)
    via_run(cell, diode.node_x[0], up["NB_n"], up["NB_p"])

    block = Block(cell, [(row, drains(devices)) for row in (pmos, mirror, diode)], straps={"VIN": [nstrap["t"]]}, vss=pstrap["b"])
    for net, name in (("IBIAS", "IBIAS"), ("NB", "NB_n"), ("PB", "PB")):
        block.tracks[net] = served(cell, up[name], left, right)
    p.track(cell, up["NB_p"], pmos.node_x[3] - 160, diode.node_x[0] + 160)

    for net, box in block.tracks.items():
        p.pin(cell, p.MET2, net, box.right - 200, box.center().y)
    p.pin(cell, p.MET1, "VIN", nstrap["t"].center().x, nstrap["t"].center().y)
    p.pin(cell, p.MET1, "VSS", pstrap["b"].center().x, pstrap["b"].center().y)
    return block


# pr_fvf -----------------------------------------------------------------------
# three n-wells on top: M8 at VSNS, M7 at VDDEA beside the EA loads that it
# copies, MTP at VIN; the sinks below in one p-ring
FVF_SET_GATES = ["XM8 VSET", "XM8 VSET"]
FVF_SET_NODES = "VSNS VB VSNS"
FVF_COPY_GATES = ["XM7 VC"]
FVF_COPY_NODES = "VDDEA VBN"
FVF_PULL_GATES = ["XMTP PB"]
FVF_PULL_NODES = "VIN ND"
# 2/4 units: MB5's drain, alone on VBN, ends the row; its two copies beside
# it, then the three from NB
FVF_SINK_GATES = ["XMB5 VBN", "XMB4A1 VBN", "XMB4A2 VBN", "XMB4B1 NB", "XMB4B2 NB", "XMB4B3 NB"]
FVF_SINK_NODES = "VBN VSS VB VSS VB VSS VB"
# transient sink and its diode share their source
FVF_TRANS_GATES = ["XMTD ND", "XMTS GT"]
FVF_TRANS_NODES = "ND VSS VB"


def draw_fvf(layout):
    cell = layout.create_cell("pr_fvf")
    devices, drawn = netlist("pr_fvf"), set()
    sets = plan("pr_fvf", devices, FVF_SET_GATES, FVF_SET_NODES, "b", "VSNS", drawn)
    copies = plan("pr_fvf", devices, FVF_COPY_GATES, FVF_COPY_NODES, "b", "VDDEA", drawn)
    pulls = plan("pr_fvf", devices, FVF_PULL_GATES, FVF_PULL_NODES, "b", "VIN", drawn)
    sinks = plan("pr_fvf", devices, FVF_SINK_GATES, FVF_SINK_NODES, "t", "VSS", drawn)
    trans = plan("pr_fvf", devices, FVF_TRANS_GATES, FVF_TRANS_NODES, "t", "VSS", drawn)
    all_drawn("pr_fvf", devices, drawn)

    sink = sinks.draw(cell, 0, CLEAR)
    tran = trans.draw(cell, sink.diff.right + ROWS_APART, CLEAR)
    # VB between the levels; VBN and ND on both, each pair joined by a jumper
    up = tracks(max(sink.y1, tran.y1) + CLEAR, ["GT", "NB", "VBN_n", "ND_n", "VB", "VBN_p", "ND_p", "VSET", "PB", "VC"])
    y = up["VC"] + CLEAR
    upper = [sets.draw(cell, 0, y)]
    for one in (copies, pulls):
        upper.append(one.draw(cell, upper[-1].diff.right + WELLS_APART, y))
    setr, copy, pull = upper

    straps = {}
    for row, net in ((setr, "VSNS"), (copy, "VDDEA"), (pull, "VIN")):
        _, strap = p.ring(cell, "n", db.Box(row.diff.left - GAP, row.y0 - CLEAR, row.diff.right + GAP, row.y1 + GAP), "t")
        straps[net] = [strap["t"]]
        p.run(cell, row, net, strap["t"].center().y, via=False)
    nmos = sink.diff + tran.diff
    pring, pstrap = p.ring(cell, "p", db.Box(nmos.left - GAP, nmos.bottom - CLEAR, nmos.right + GAP, nmos.top + CLEAR), "b")

    p.run(cell, setr, "VB", up["VB"])
    p.run(cell, setr, "VSET", up["VSET"])
    p.run(cell, copy, "VBN", up["VBN_p"])
    p.run(cell, copy, "VC", up["VC"])
    p.run(cell, pull, "ND", up["ND_p"])
    p.run(cell, pull, "PB", up["PB"])
    p.run(cell, sink, "VBN", up["VBN_n"])
    p.run(cell, sink, "VB", up["VB"])
    p.run(cell, sink, "NB", up["NB"])
    p.run(cell, tran, "ND", up["ND_n"])
    p.run(cell, tran, "GT", up["GT"])
    p.run(cell, tran, "VB", up["VB"])
    for row in (sink, tran):
        p.run(cell, row, "VSS", pstrap["b"].center().y, via=False)

    vbn = column([sink, tran, *upper], "VBN")
    nd = column([sink, tran, *upper], "ND", [vbn])
    jumper(cell, vbn, up["VBN_n"], up["VBN_p"])
    jumper(cell, nd, up["ND_n"], up["ND_p"])
    wells = [box for net in straps for box in straps[net]]
    left = min(pring.left, min(box.left for box in wells) - p.NW_OVER)
    right = max(pring.right, max(box.right for box in wells) + p.NW_OVER)

    block = Block(cell, [(row, drains(devices)) for row in (setr, copy, pull, sink, tran)], straps=straps, vss=pstrap["b"])
    for net, name in (("GT", "GT"), ("NB", "NB"), ("ND", "ND_p"), ("VB", "VB"), ("VSET", "VSET"), ("PB", "PB"), ("VC", "VC")):
        block.tracks[net] = served(cell, up[name], left, right)
    for name in ("VBN_n", "VBN_p", "ND_n"):
        served(cell, up[name], left, right, 160)

    for net, box in block.tracks.items():
        p.pin(cell, p.MET2, net, box.left + 200, box.center().y)
    for net, boxes in straps.items():
        p.pin(cell, p.MET1, net, boxes[0].center().x, boxes[0].center().y)
    p.pin(cell, p.MET1, "VSS", pstrap["b"].center().x, pstrap["b"].center().y)
    return block


# pr_ssf -----------------------------------------------------------------------
# five MB3 pull-ups in the VIN n-well between dummies, one shorted to VIN
# and contacted on top, the other to VG
SSF_PULL_GATES = ["XMD1 VIN t", "XMB31 PB", "XMB32 PB", "XMB33 PB", "XMB34 PB", "XMB35 PB", "XMD2 VG"]
SSF_PULL_NODES = "VIN VIN VG VIN VG VIN VG VG"
# follower in its own n-well at VG: sources on the outside
SSF_FOLLOW_GATES = ["XM10 VB"] * 8
SSF_FOLLOW_NODES = "VG XD VG XD VG XD VG XD VG"
# shunt, sources on the outside
SSF_SHUNT_GATES = ["XM11 XG"] * 4
SSF_SHUNT_NODES = "VSS VG VSS VG VSS"
# slice diode and its 1:4 copy, one finger each at their own widths
SSF_SLICE_GATES = ["XMSD SLICE"]
SSF_SLICE_NODES = "SLICE VSS"
SSF_COPY_GATES = ["XMBXF SLICE"]
SSF_COPY_NODES = "VSS XD"
# follower sinks sharing XD between dummies at VSS
SSF_SINK_GATES = ["XMD3 VSS b", "XMBX1 NB", "XMBX2 NB", "XMD4 VSS b"]
SSF_SINK_NODES = "VSS VSS XD VSS VSS"


def draw_ssf(layout):
    cell = layout.create_cell("pr_ssf")
    devices, drawn = netlist("pr_ssf"), set()
    pulls = plan("pr_ssf", devices, SSF_PULL_GATES, SSF_PULL_NODES, "b", "VIN", drawn)
    follows = plan("pr_ssf", devices, SSF_FOLLOW_GATES, SSF_FOLLOW_NODES, "b", "VG", drawn)
    lower = [plan("pr_ssf", devices, spec, nodes, "t", "VSS", drawn) for spec, nodes in
             ((SSF_SHUNT_GATES, SSF_SHUNT_NODES), (SSF_SLICE_GATES, SSF_SLICE_NODES),
              (SSF_COPY_GATES, SSF_COPY_NODES), (SSF_SINK_GATES, SSF_SINK_NODES))]
    all_drawn("pr_ssf", devices, drawn)

    rows, x = [], 0
    for one in lower:
        rows.append(one.draw(cell, x, CLEAR))
        x = rows[-1].diff.right + ROWS_APART
    shunt, slice_, copy, sink = rows
    # VG between the levels; XD on both, joined by a jumper
    up = tracks(max(row.y1 for row in rows) + CLEAR, ["XG", "SLICE", "NB", "XD_n", "VG", "XD_p", "PB", "VB"])
    y = up["VB"] + CLEAR
    pull = pulls.draw(cell, 0, y)
    follow = follows.draw(cell, pull.diff.right + WELLS_APART, y)

    # the pull-ups' VIN dummy is contacted on top, under the strap
    _, vin = p.ring(cell, "n", db.Box(pull.diff.left - GAP, pull.y0 - CLEAR, pull.diff.right + GAP, pull.y1 + CLEAR), "t")
    _, vg = p.ring(cell, "n", db.Box(follow.diff.left - GAP, follow.y0 - CLEAR, follow.diff.right + GAP, follow.y1 + GAP), "t")
    nmos = rows[0].diff
    for row in rows[1:]:
        nmos += row.diff
    pring, pstrap = p.ring(cell, "p", db.Box(nmos.left - GAP, nmos.bottom - CLEAR, nmos.right + GAP, nmos.top + CLEAR), "b")

    p.run(cell, pull, "VIN", vin["t"].center().y, via=False)
    p.run(cell, pull, "VG", up["VG"])
    p.run(cell, pull, "PB", up["PB"])
    p.run(cell, follow, "VG", vg["t"].center().y, via=False)
    p.run(cell, follow, "VG", up["VG"])
    p.run(cell, follow, "XD", up["XD_p"])
    p.run(cell, follow, "VB", up["VB"])
    p.run(cell, shunt, "XG", up["XG"])
    p.run(cell, shunt, "VG", up["VG"])
    p.run(cell, slice_, "SLICE", up["SLICE"])
    p.run(cell, copy, "SLICE", up["SLICE"])
    p.run(cell, copy, "XD", up["XD_n"])
    p.run(cell, sink, "NB", up["NB"])
    p.run(cell, sink, "XD", up["XD_n"])
    for row in rows:
        p.run(cell, row, "VSS", pstrap["b"].center().y, via=False)

    xd = column([*rows, pull, follow], "XD")
    jumper(cell, xd, up["XD_n"], up["XD_p"])
    left = min(pring.left, vin["t"].left - p.NW_OVER)
    right = max(pring.right, vg["t"].right + p.NW_OVER)

    block = Block(cell, [(row, drains(devices)) for row in (pull, follow, *rows)], straps={"VIN": [vin["t"]], "VG": [vg["t"]]}, vss=pstrap["b"])
    for net, name in (("XG", "XG"), ("SLICE", "SLICE"), ("NB", "NB"), ("XD", "XD_p"), ("PB", "PB"), ("VB", "VB")):
        block.tracks[net] = served(cell, up[name], left, right)
    # pr_core reaches VG on its well's strap
    vg_track = served(cell, up["VG"], left, right, 160)
    served(cell, up["XD_n"], left, right, 160)

    for net, box in [*block.tracks.items(), ("VG", vg_track)]:
        p.pin(cell, p.MET2, net, box.left + 200, box.center().y)
    p.pin(cell, p.MET1, "VIN", vin["t"].center().x, vin["t"].center().y)
    p.pin(cell, p.MET1, "VG", vg["t"].center().x, vg["t"].center().y)
    p.pin(cell, p.MET1, "VSS", pstrap["b"].center().x, pstrap["b"].center().y)
    return block


# pr_core ----------------------------------------------------------------------
BLOCKS = [draw_ea, draw_fvf, draw_ssf, draw_bias]   # left to right
APART_BLOCKS = 2000   # block outlines: n-wells of two nets 1.27 apart, with room
RISER = 400           # met3, as wide as via2's landing
RISERS_APART = 800    # met3 0.3 apart (m3.2)
OFF_VIA1 = 500        # a riser's via2 from the via1s on its track
BUS_CLEAR = 1500      # the highest block to the first bus track
# bus, from the blocks up: VC between supplies, VSET away from it, VB beside VSNS (CM)
BUS = ["VIN", "NB", "PB", "IBIAS", "VFB", "VREF", "VSET", "VDDEA", "VC", "VSNS", "VB", "VG", "XD", "XG", "SLICE", "ND", "GT"]
PORTS = "VIN VSNS VDDEA VSS VREF VFB IBIAS VG VC VB XD XG SLICE VSET ND GT".split()
STUB = 3000           # shortest bus track: room for a port's label and a via from above


def risers(block, shift, toward):
    """A column for each of the block's signal tracks, in pr_core's coordinates: {net: x}.

    Each takes the free place on its track nearest to toward[net], where
    the net's other blocks lie, so that its bus track stays short.
    """
    taken, found = [], {}
    for net, box in block.tracks.items():
        vias = p.vias_on(block.cell, box.center().y)
        places = range(box.left + RISER, box.right - RISER + 1, 50)
        free = [x for x in places if all(abs(x - v) >= OFF_VIA1 for v in vias) and all(abs(x - t) >= RISERS_APART for t in taken)]
        if not free:
            raise Misfit(f"{block.cell.name}: no room for the riser of {net} on its track")
        x = min(free, key=lambda x: abs(x + shift - toward.get(net, box.center().x + shift)))
        taken.append(x)
        found[net] = x + shift
    return found


def assemble(layout, blocks):
    core = layout.create_cell("pr_core")
    x, placed = 0, []
    for block in blocks:
        box = block.cell.bbox()
        shift = db.Vector(x - box.left, -block.vss.bottom)   # p-ring straps on one rail from y = 0
        core.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(shift)))
        placed.append((block, shift))
        x += box.width() + APART_BLOCKS
    top = max((block.cell.bbox().moved(shift)).top for block, shift in placed)
    bus = {net: top + BUS_CLEAR + n * PITCH for n, net in enumerate(BUS)}
    reach = {net: [] for net in BUS}

    def toward(block):
        """{net: the mean centre of the other blocks that use it}"""
        found = {}
        for net in [*block.tracks, *block.straps]:
            others = [b.cell.bbox().moved(s).center().x for b, s in placed if b is not block and (net in b.tracks or net in b.straps)]
            if others:
                found[net] = sum(others) // len(others)
        return found

    for block, shift in placed:
        for net, x in risers(block, shift.x, toward(block)).items():
            y = block.tracks[net].center().y + shift.y
            p.via2(core, x, y)
            p.rect(core, p.MET3, x - RISER // 2, y, x + RISER // 2, bus[net])
            p.via2(core, x, bus[net])
            reach[net].append(x)
        for net, boxes in block.straps.items():
            for box in boxes:
                strap = box.moved(shift)
                x = strap.center().x
                p.line(core, x, strap.center().y, bus[net])
                p.via1(core, x, bus[net])
                reach[net].append(x)
        strap = block.vss.moved(shift)
        reach.setdefault("VSS", []).extend([strap.left, strap.right])

    for net in BUS:
        if not reach[net]:
            raise Misfit(f"pr_core: nothing reaches the bus track of {net}")
        x0, x1 = min(reach[net]) - 200, max(reach[net]) + 200
        if x1 - x0 < STUB:
            x0, x1 = (x0 + x1 - STUB) // 2, (x0 + x1 + STUB) // 2
        p.track(core, bus[net], x0, x1)
        p.pin(core, p.MET2, net, (x0 + x1) // 2, bus[net])
    rail = p.rect(core, p.MET1, min(reach["VSS"]), 0, max(reach["VSS"]), p.TAP_W)
    p.pin(core, p.MET1, "VSS", rail.center().x, rail.center().y)
    assert sorted(PORTS) == sorted([net for net in BUS if net not in ("NB", "PB")] + ["VSS"])
    return core


# checks -----------------------------------------------------------------------
# (layer, min width, min space) as the kit's deck has them
RULES = [(p.NWELL, 840, 1270), ((p.DIFF, p.TAP), 150, 270), (p.POLY, 150, 210), (p.LICON, 170, 170), (p.LI, 170, 170),
         (p.MCON, 170, 190), (p.MET1, 140, 140), (p.VIA1, 150, 170), (p.MET2, 140, 140), (p.VIA2, 200, 200), (p.MET3, 300, 300)]


def check(layout, cell):
    """The widths and spaces that hand placement can break when the sizes move."""
    found = []
    for layers, least, space in RULES:
        shapes = db.Region()
        for layer in layers if isinstance(layers[0], tuple) else (layers,):
            shapes.insert(cell.begin_shapes_rec(layout.layer(*layer)))
        shapes.merge()
        for what, pairs in (("width", shapes.width_check(least)), ("space", shapes.space_check(space))):
            for pair in pairs.each():
                box = pair.bbox()
                found.append(f"{layers} {what} under {(least if what == 'width' else space) / 1e3:g} um at ({box.center().x / 1e3:g}, {box.center().y / 1e3:g})")
    if found:
        raise Misfit(f"{cell.name} breaks its own rule checks, {len(found)} places:\n  " + "\n  ".join(found[:20]))


def spice_lines(block):
    """Instance lines with the drawn fingers and junctions, in the netlist's order and form."""
    devices, out = netlist(block.cell.name), []
    sizes = {}
    for row, drain_nets in block.rows:
        for name, one in row.devices(drain_nets).items():
            sizes[name] = (row, one)
    for name in [*devices, *sorted(set(sizes) - set(devices))]:
        row, one = sizes[name]
        if name in devices:
            nets, model = " ".join(devices[name].nets), devices[name].model
        else:
            net = next(g.net for g in row.gates if g.device == name)
            body = devices[next(g.device for g in row.gates if g.device in devices)].nets[3]
            nets, model = f"{net} {net} {net} {body}", next(m for m, k in MODELS.items() if k == row.kind)
        out.append(f"{name} {nets} {model} w={row.w / 1e3 * one['nf']:g} l={row.l / 1e3:g} nf={one['nf']}\n"
                   f"+ ad={one['ad']:.4g} as={one['as']:.4g} pd={one['pd']:.4g} ps={one['ps']:.4g}")
    return out


def main(argv):
    if len(argv) < 2 or argv[1].startswith("-"):
        sys.exit(__doc__)
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        blocks = [draw(layout) for draw in BLOCKS]
        core = assemble(layout, blocks)
        for cell in [block.cell for block in blocks] + [core]:
            check(layout, cell)
    except Misfit as error:
        sys.exit(f"pr_core.py: {error}")
    Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_timestamp = False   # the same sources give the same file
    layout.write(argv[1], options)
    box = core.bbox()
    print(f"{argv[1]}: pr_core {box.width() / 1e3:.2f} x {box.height() / 1e3:.2f} um, {box.area() / 1e6:.0f} um2")
    if "--sizes" in argv:
        for block in blocks:
            box = block.cell.bbox()
            print(f"{block.cell.name}: {box.width() / 1e3:.2f} x {box.height() / 1e3:.2f} um, {box.area() / 1e6:.1f} um2")
            for row, drain_nets in block.rows:
                for name, one in row.devices(drain_nets).items():
                    print(f"  {name:6} {row.kind:8} w={row.w / 1e3 * one['nf']:g} l={row.l / 1e3:g} nf={one['nf']}"
                          f" ad={one['ad']:.4g} as={one['as']:.4g} pd={one['pd']:.4g} ps={one['ps']:.4g}")
    if "--spice" in argv:
        for block in blocks:
            print(f"* {block.cell.name}")
            print("\n".join(spice_lines(block)))


if __name__ == "__main__":
    main(sys.argv)
