# ---------------------------------------------------------------------------
# pr_core.py  Control core layout, drawn block by block
# ---------------------------------------------------------------------------
"""Draws the cell pr_core and its blocks with klayout.db.

usage: $PYTHON_EXE layout/pr_core.py OUT.gds [--sizes | --spice]

A block is one function that draws its own cell: rows of fingers
(primitives.mos_row), a guard ring round each kind, strapped in met1 all
round, horizontal met2 tracks in the channels between rows and met1 lines
from each strip and gate out to its track, crossing their ring on a met2
bridge. Ports are labelled on their metal in the block's
cell: supplies on their ring's met1, signals on met2 tracks that run from
their first via to their last, with room beyond for pr_core's risers.

Each device's W, L and nf are read from its block's netlist in ip/ when
the script runs; the rows, the order of their fingers and the wiring are
drawn here by hand. A device of nf > 1 is drawn in nf fingers of W/nf; one
written with nf = 1 may be drawn in several fingers of W/fingers.

A current mirror is drawn in one row with its reference, in single-finger
units of one W and L, each unit in its own diffusion with its source on
the left: the units interdigitate freely, a ratio is a count of them, and
no strip is shared, so no junction is counted twice. A series chain is
drawn the same way, each unit's source on the left (on the right where a
chain is drawn as another's mirror), and its drain joined in met1 to the
next unit's source across the break. Dummies close every such row and
sit wholly on its rail (VSS, or the n-well's net): gate, source and
drain. A multi-finger row ends on its sources, where a dummy may share
the rail's strip, or stands apart from its dummies. The script stops
when a netlist no longer fits the drawing (another topology, finger
count or kind, or a size that the rows cannot take), and when the
finished layout breaks a width or spacing rule that it checks itself.

Within a channel the row above takes the upper tracks and the row below
the lower ones, so their met1 lines never meet. One net that both rows use
takes the track between the two levels; any other gets a track on each
level, joined by a jumper in a column that no row's line takes.

A row too long for the core is folded into stacked rows, each closed by
its own dummies. Series chains stack in one p-ring, each row over a p-tap
bar strapped like the ring, with a channel of tracks between them: a chain
that leaves a row at its right end enters the next at its left, its line
crossing the bar on a bridge down to the channel. A mirror's rows each hold
their share of the reference's units, so that each keeps the ratio. A
device of another block's netlist may stand in a row where it must match
one of the row's own (written BLOCK.NAME); its fingers and junctions are
that block's.

pr_core places the blocks in two tiers either side of a bus of met2 tracks,
one a net: the lower tier on a common VSS rail (met1, the p-rings' straps),
the upper one turned over onto a rail at the top, so that its tracks and
well straps face the bus too; columns of met1 beyond both ends join the two
rails. met3 risers join the blocks' tracks to the bus, met1 lines their
n-rings' straps. Every port of pr_core is labelled on its bus track or the
rail, except where a block carries a supply's current: the shunts' drains
(VSH and VOC) and their return (VSS) are labelled on met3 plates over
their bars, where the level above lands from met4.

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

CLEAR = 800   # diffusion to a track in its ring, and to the inside of its ring where gates are contacted
OUT = p.BRIDGE_OUT + 440                   # a ring's outer edge to the first track outside it (bridge via, 0.14 of met2)
UP_ROW = OUT + p.TAP_W + CLEAR             # the last track of a channel to the diffusion of a row above it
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
def dummy(name):
    """XMD and a number: a dummy's name (XMDT, the ceiling's detector, is none)."""
    return re.fullmatch(r"(\w+\.)?XMD[0-9]+", name) is not None


def owner(block, name):
    """(block, device) of a drawn name: BLOCK.NAME is a device of another block, drawn in this one's row."""
    return tuple(name.split(".", 1)) if "." in name else (block, name)


ELSEWHERE = set()   # (block, device): drawn in another block's cell


def gates(spec, head):
    """'DEVICE NET [SIDE]' strings as mos_row's tuples, SIDE defaulting to head; '|' is a break."""
    return [None if words == ["|"] else tuple(words) if len(words) == 3 else (*words, head)
            for words in (one.split() for one in spec)]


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
        return sum(p.SD + (self.l if one else p.BREAK) for one in self.gates) + p.SD

    def draw(self, cell, x, y):
        return p.mos_row(cell, self.kind, self.w, self.l, x, y, self.gates, self.nodes)


def plan(block, devices, spec, nodes, head, body, drawn, fingers=None):
    """The row that spec and nodes describe, checked against the netlist.

    A device of the netlist must be wired in each of its fingers as it is
    written, with its body on the ring or well that the row sits in; a
    name the netlist lacks is a dummy, wholly on the row's rail (its body).
    drawn collects the names, so that the block can find any device left out.
    A name BLOCK.NAME is a device of another block's netlist. fingers counts
    the fingers of a device drawn over several rows (all of them); by default
    each device is whole in this row.
    """
    row_gates, row_nodes = gates(spec, head), nodes.split()
    assert len(row_nodes) == len(row_gates) + 1
    count = Counter(one[0] for one in row_gates if one)
    if fingers:
        count.update({name: fingers[name] - count[name] for name in fingers if name in count})
    shapes = set()
    for n, one in enumerate(row_gates):
        if one is None:
            continue
        name, net, _ = one
        left, right = row_nodes[n], row_nodes[n + 1]
        home, base = owner(block, name)
        one = (devices if home == block else netlist(home)).get(base)
        if home != block:
            ELSEWHERE.add((home, base))
        if one is None:
            if not dummy(name) or not left == net == right == body:
                raise Misfit(f"{block}: {name} is drawn but not in ip/{block}.sp, and is not a dummy on {body}")
            continue
        if dummy(name) and not left == net == right == body:
            raise Misfit(f"{block}: dummy {name} is drawn {left} {net} {right}; a dummy sits wholly on its rail, {body}")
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
    if missing := sorted(set(devices) - drawn - {name for home, name in ELSEWHERE if home == block}):
        raise Misfit(f"{block}: {' '.join(missing)} of ip/{block}.sp is not drawn")


def tracks(y, names):
    """Track centres from y upwards, one PITCH apart."""
    return {name: y + n * PITCH for n, name in enumerate(names)}



def jumper(cell, x, *ys):
    """A met1 line in a free column, joining tracks of one net."""
    p.line(cell, x, min(ys) - 160, max(ys) + 160)
    for y in ys:
        p.via1(cell, x, y)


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
    near: dict = field(default_factory=dict)     # net: x where its riser should stand, if no other block uses it
    plates: dict = field(default_factory=dict)   # net: [met3 plates that the level above lands on]
    beyond: list = field(default_factory=list)   # (x, y0, y1): met1 lines past the straps, which theirs must clear


def drains(devices):
    """{device: its drain net}, for the names of another block too (BLOCK.NAME)."""
    found = {name: one.nets[0] for name, one in devices.items()}
    for home, name in ELSEWHERE:
        if name in (others := netlist(home)):
            found[f"{home}.{name}"] = others[name].nets[0]
    return found


def units(rail, order, head, dummy_head):
    """A row of single-finger units, each in its own diffusion with its source on
    the rail at its left, between dummies that sit wholly on the rail.

    order: 'DEVICE GATE DRAIN' for a unit, 'XMDn' for a dummy, left to right;
    every unit of a mirror is then the same island, and a ratio is a count.
    Returns plan()'s spec and nodes.
    """
    spec, nodes = [], [rail]
    for n, one in enumerate(order):
        words = one.split()
        if n:
            spec.append("|")
            nodes.append(rail)
        if len(words) == 1:
            spec.append(f"{words[0]} {rail} {dummy_head}")
            nodes.append(rail)
        else:
            spec.append(f"{words[0]} {words[1]} {head}")
            nodes.append(words[2])
    return spec, " ".join(nodes)


def series(rail, order, head, dummy_head):
    """A row of single-finger units in series chains, each in its own diffusion
    with its source on the left, between dummies that sit wholly on the rail.

    order: 'DEVICE GATE SOURCE DRAIN' for a unit, 'XMDn' for a dummy, left to
    right; a chain runs from its rail rightwards, and links() joins each
    drain to the next unit's source across the break. A chain drawn as the
    mirror of another runs leftwards to its rail, its units written
    'DEVICE GATE DRAIN SOURCE'. Returns plan()'s spec and nodes.
    """
    spec, nodes = [], []
    for n, one in enumerate(order):
        words = one.split()
        if n:
            spec.append("|")
        if len(words) == 1:
            spec.append(f"{words[0]} {rail} {dummy_head}")
            nodes += [rail, rail]
        else:
            spec.append(f"{words[0]} {words[1]} {head}")
            nodes += words[2:]
    return spec, " ".join(nodes)


def links(cell, row, rail):
    """met1 across each break whose two strips carry one net other than the rail:
    a chain's inner nodes, which reach no track."""
    gated = {gate.left for gate in row.gates}
    for n in range(len(row.nodes) - 1):
        if n not in gated and row.nodes[n] == row.nodes[n + 1] != rail:
            left, right = row.stripes[n], row.stripes[n + 1]
            p.rect(cell, p.MET1, left.left, max(left.bottom, right.bottom), right.right, min(left.top, right.top))


def plate(cell, box, cuts_of):
    """A met3 plate over box, joined to the metal under it by via arrays.

    cuts_of: the via layers to stack, from the bottom (p.VIA1 and p.VIA2, or
    p.VIA2 alone), each with its landings of met2 and met3.
    """
    inner = box.enlarged(-100, -100)
    for layer in cuts_of:
        size, space = (150, 170) if layer == p.VIA1 else (200, 200)
        for y in p.cuts(inner.bottom, inner.top, size, space, 0):
            for x in p.cuts(inner.left, inner.right, size, space, 0):
                p.rect(cell, layer, x, y, x + size, y + size)
    if p.VIA1 in cuts_of:
        p.rect(cell, p.MET2, *p.box_tuple(box))
    return p.rect(cell, p.MET3, *p.box_tuple(box))


def extent(rows):
    """The bounding box of the rows' diffusions."""
    box = db.Box()
    for row in rows:
        box += row.diff
    return box


def ring_round(cell, kind, rows, top=GAP, bottom=CLEAR):
    """A guard ring round the rows: CLEAR on a side with gate heads, GAP elsewhere."""
    box = extent(rows)
    return p.ring(cell, kind, db.Box(box.left - GAP, box.bottom - bottom, box.right + GAP, box.top + top))


# pr_ea ------------------------------------------------------------------------
# diode loads (4 fingers) and cross-coupled pair (3 fingers), 2.25/2.5 each:
# beta = 3/4 by count. Two diffusions of seven fingers meet at a break in the
# middle, each ending on VDDEA at its outer end, where the dummy shares the
# rail; counted from the break (+-1 .. +-7), XM3 sits at -7, +2, +5 and XM4 at
# -5, -2, +7, so that the two share one centroid at the row's centre, and so
# do XM5 and XM6. The row is its own mirror with VSET and VC exchanged.
EA_LOAD_GATES = ["XMD3 VDDEA t", "XM3 VC", "XM5 VSET", "XM4 VSET", "XM6 VC", "XM6 VC", "XM4 VSET", "XM5 VSET", "|",
                 "XM6 VC", "XM3 VC", "XM5 VSET", "XM5 VSET", "XM3 VC", "XM6 VC", "XM4 VSET", "XMD4 VDDEA t"]
EA_LOAD_NODES = "VDDEA VDDEA VSET VDDEA VC VDDEA VC VDDEA VSET VC VDDEA VSET VDDEA VSET VDDEA VC VDDEA VDDEA"
# input pair, 4 fingers of 1.25/1 each: AA BBBB AA, common centroid, sources
# (TAIL) outside; the dummies stand apart on VSS, each in its own diffusion
EA_PAIR_GATES = ["XMD1 VSS t", "|", "XM1 VFB", "XM1 VFB", "XM2 VREF", "XM2 VREF", "XM2 VREF", "XM2 VREF",
                 "XM1 VFB", "XM1 VFB", "|", "XMD2 VSS t"]
EA_PAIR_NODES = "VSS VSS TAIL VSET TAIL VC TAIL VC TAIL VSET TAIL VSS VSS"
# tail, three 2/4 units from NB
EA_TAIL = units("VSS", ["XMD5", "XMT1 NB TAIL", "XMT2 NB TAIL", "XMT3 NB TAIL", "XMD6"], "t", "b")
# bleed sinks, 0.42/8 units from NB in two chains of two, in a row of their
# own under the tail: D K1 K2 K4 K3 D, each unit in its own diffusion. VC's
# chain runs from VSS rightwards as series() draws a chain and VSET's is its
# mirror, so that the row is its own mirror with VSET and VC exchanged. The
# row is wider than the tail's, so the drains at its ends and K1's and K3's
# gates beside them rise past the tail to their tracks; K2's and K4's gates,
# under the tail, reach NB on a track of their own over the row, which K1's
# and K3's lines join to NB's over the tail
EA_BLEED = series("VSS", ["XMD7", "XMK1 NB VSET NK1", "XMK2 NB NK1 VSS", "XMK4 NB VSS NK2", "XMK3 NB NK2 VC", "XMD8"],
                  "t", "b")


def past(rows, x, what):
    """Stops unless a line at x keeps JUMP from every line of the rows that it passes."""
    if any(abs(x - line) < JUMP for line in lines_x(rows)):
        raise Misfit(f"pr_ea: {what} at x = {x / 1e3:g} um does not clear the rows over the bleed sinks")


def draw_ea(layout):
    cell = layout.create_cell("pr_ea")
    devices, drawn = netlist("pr_ea"), set()
    loads = plan("pr_ea", devices, EA_LOAD_GATES, EA_LOAD_NODES, "b", "VDDEA", drawn)
    inputs = plan("pr_ea", devices, EA_PAIR_GATES, EA_PAIR_NODES, "t", "VSS", drawn)
    tails = plan("pr_ea", devices, *EA_TAIL, "t", "VSS", drawn)
    bleeds = plan("pr_ea", devices, *EA_BLEED, "t", "VSS", drawn)
    all_drawn("pr_ea", devices, drawn)
    # every row on one centre line
    widest = max(one.width for one in (loads, inputs, tails, bleeds))

    def centred(one):
        return (widest - one.width) // 2

    # the bleed sinks at the bottom, their own NB track over them, then a p-tap
    # bar under the tail, whose sources fall into it
    bleed = bleeds.draw(cell, centred(bleeds), CLEAR)
    links(cell, bleed, "VSS")
    nb_bleed = bleed.y1 + CLEAR
    bar_y = nb_bleed + OUT
    tail = tails.draw(cell, centred(tails), bar_y + p.TAP_W + CLEAR)
    low = tracks(tail.y1 + CLEAR, ["NB", "TAIL"])
    pair = inputs.draw(cell, centred(inputs), low["TAIL"] + CLEAR)
    # one p-ring round the three rows; NB and TAIL run inside it
    pring, pstrap = ring_round(cell, "p", [bleed, tail, pair], top=CLEAR)
    inside = pring.enlarged(-p.TAP_W, -p.TAP_W)
    bar = p.bar(cell, inside.left, inside.right, bar_y)
    # VFB beside VREF only; VC between the two VSET levels, shared by both rows
    up = tracks(pring.top + OUT, ["VFB", "VREF", "VSET_n"])
    up["VC"] = up["VSET_n"] + APART
    up["VSET_p"] = up["VC"] + APART
    load = loads.draw(cell, centred(loads), up["VSET_p"] + UP_ROW)
    nring, nstrap = ring_round(cell, "n", [load], top=CLEAR)
    left, right = min(nring.left - p.NW_OVER, pring.left), max(nring.right + p.NW_OVER, pring.right)

    p.run(cell, load, "VDDEA", nstrap["t"].center().y, via=False)
    p.run(cell, load, "VSET", up["VSET_p"], ring=nring)
    p.run(cell, load, "VC", up["VC"], ring=nring)
    for net, name in (("VSET", "VSET_n"), ("VC", "VC"), ("VFB", "VFB"), ("VREF", "VREF")):
        p.run(cell, pair, net, up[name], ring=pring)
    p.run(cell, pair, "VSS", pstrap["t"].center().y, via=False)
    p.run(cell, pair, "TAIL", low["TAIL"])
    p.run(cell, tail, "TAIL", low["TAIL"])
    p.run(cell, tail, "NB", low["NB"])
    p.run(cell, tail, "VSS", bar.center().y, via=False)
    p.run(cell, bleed, "VSS", pstrap["b"].center().y, via=False)
    p.run(cell, bleed, "NB", nb_bleed)
    # the gates beside the tail: on over the bar to NB's track
    beside = [gate.x for gate in bleed.gates if gate.net == "NB" and not tail.diff.left < gate.x < tail.diff.right]
    if not beside:
        raise Misfit("pr_ea: no bleed sink's gate stands beside the tail row to join NB")
    for x in beside:
        past([tail], x, "NB's line")
        p.line(cell, x, nb_bleed, bar.bottom - p.BRIDGE_OUT)
        p.bridge(cell, x, bar.bottom - p.BRIDGE_OUT, bar.top + p.BRIDGE_OUT)
        p.line(cell, x, bar.top + p.BRIDGE_OUT, low["NB"])
        p.via1(cell, x, low["NB"])
    # the drains at the row's ends: over the bar, past the tail and the pair,
    # and over the ring to the pair's tracks of VSET and VC
    for net, name in (("VSET", "VSET_n"), ("VC", "VC")):
        x = bleed.node_x[bleed.nodes.index(net)]
        past([tail, pair], x, f"{net}'s line")
        inner = pair.y1 + p.PAD_Y
        p.run(cell, bleed, net, inner, via=False, ring=bar, inner=bar.bottom - p.BRIDGE_OUT)
        p.bridge(cell, x, inner, pring.top + p.BRIDGE_OUT)
        p.line(cell, x, pring.top + p.BRIDGE_OUT, up[name])
        p.via1(cell, x, up[name])
    jumper(cell, column([bleed, tail, pair, load], "VSET"), up["VSET_n"], up["VSET_p"])

    block = Block(cell, [(row, drains(devices)) for row in (load, pair, tail, bleed)], straps={"VDDEA": [nstrap["t"]]},
                  vss=pstrap["b"])
    for net, name in (("VFB", "VFB"), ("VREF", "VREF"), ("VC", "VC"), ("VSET", "VSET_p")):
        block.tracks[net] = served(cell, up[name], left, right)
    block.tracks["NB"] = served(cell, low["NB"], left, right)
    served(cell, up["VSET_n"], left, right, 160)
    served(cell, low["TAIL"], left, right, 160)
    served(cell, nb_bleed, left, right, 160)

    for net, box in block.tracks.items():
        p.pin(cell, p.MET2, net, box.left + 200, box.center().y)
    p.pin(cell, p.MET1, "VDDEA", nstrap["t"].center().x, nstrap["t"].center().y)
    p.pin(cell, p.MET1, "VSS", pstrap["b"].center().x, pstrap["b"].center().y)
    return block


# pr_bias ----------------------------------------------------------------------
# single-finger units of the shapes that the other blocks mirror (2/4 NMOS,
# 4/2 PMOS), each in its own diffusion: the input diode between its copy and
# the NB diode in one row, the PB diode beside its copy in another
BIAS_N = units("VSS", ["XMD3", "XMN1 IBIAS PB", "XMN0 IBIAS IBIAS", "XMN2 NB NB", "XMD4"], "t", "b")
BIAS_P = units("VIN", ["XMD1", "XMP1 PB PB", "XMP2 PB NB", "XMD2"], "b", "t")


def draw_bias(layout):
    cell = layout.create_cell("pr_bias")
    devices, drawn = netlist("pr_bias"), set()
    mirrors = plan("pr_bias", devices, *BIAS_N, "t", "VSS", drawn)
    pmoses = plan("pr_bias", devices, *BIAS_P, "b", "VIN", drawn)
    all_drawn("pr_bias", devices, drawn)

    mirror = mirrors.draw(cell, 0, CLEAR)
    pring, pstrap = ring_round(cell, "p", [mirror], top=CLEAR)
    # PB between the two levels, shared by both rows; NB on both, joined by a jumper
    up = tracks(pring.top + OUT, ["IBIAS", "NB_n", "PB", "NB_p"])
    pmos = pmoses.draw(cell, (mirrors.width - pmoses.width) // 2, up["NB_p"] + UP_ROW)
    nring, nstrap = ring_round(cell, "n", [pmos], top=CLEAR)
    left, right = min(nring.left - p.NW_OVER, pring.left), max(pring.right, nring.right + p.NW_OVER)

    p.run(cell, pmos, "VIN", nstrap["t"].center().y, via=False)
    p.run(cell, pmos, "PB", up["PB"], ring=nring)
    p.run(cell, pmos, "NB", up["NB_p"], ring=nring)
    p.run(cell, mirror, "IBIAS", up["IBIAS"], ring=pring)
    p.run(cell, mirror, "PB", up["PB"], ring=pring)
    p.run(cell, mirror, "NB", up["NB_n"], ring=pring)
    p.run(cell, mirror, "VSS", pstrap["b"].center().y, via=False)
    jumper(cell, column([mirror, pmos], "NB"), up["NB_n"], up["NB_p"])

    block = Block(cell, [(row, drains(devices)) for row in (pmos, mirror)], straps={"VIN": [nstrap["t"]]}, vss=pstrap["b"])
    for net, name in (("IBIAS", "IBIAS"), ("NB", "NB_n"), ("PB", "PB")):
        block.tracks[net] = served(cell, up[name], left, right)
    served(cell, up["NB_p"], left, right, 160)

    for net, box in block.tracks.items():
        p.pin(cell, p.MET2, net, box.right - 200, box.center().y)
    p.pin(cell, p.MET1, "VIN", nstrap["t"].center().x, nstrap["t"].center().y)
    p.pin(cell, p.MET1, "VSS", pstrap["b"].center().x, pstrap["b"].center().y)
    return block


# pr_fvf -----------------------------------------------------------------------
# n-wells on top by body: M8 at VSNS; M7, which copies the EA loads, and the
# CTEU's diode MEB with ME beside it, each row in its own diffusion, in the
# well of their body (one well where they share it); the sinks below in
# one p-ring. M8's row holds the release's two replicas of M8 (pr_release),
# a finger of its size each in its own diffusion, MR1 on the left and MR2 on
# the right, between dummies on VSNS
FVF_SET_GATES = ["pr_release.XMD1 VSNS t", "|", "pr_release.XMR1 RLG", "|", "XM8 VSET", "XM8 VSET", "|",
                 "pr_release.XMR2 VSET", "|", "pr_release.XMD2 VSNS t"]
FVF_SET_NODES = "VSNS VSNS VSNS RLA VSNS VB VSNS VSNS RLK VSNS VSNS"
FVF_COPY_GATES = ["XM7 VC"]
FVF_COPY_NODES = "VDDEA VBN"
FVF_DIODE_GATES = ["XMEB GB"] * 16
FVF_EDGE_GATES = ["XME GE"] * 2
FVF_EDGE_NODES = "ES EN ES"
# 2/4 units: MB5 between its two copies, then MEBN from NB
FVF_VBN = units("VSS", ["XMD1", "XMB4A1 VBN VB", "XMB5 VBN VBN", "XMB4A2 VBN VB", "XMEBN NB GB", "XMB4B1 NB VB", "XMB4B2 NB VB", "XMD2"], "t", "b")
# 1/0.5 units: MEN amid MES's sixteen, eight either side
FVF_EN = units("VSS", ["XMD3", *["XMES EN VB"] * 8, "XMEN EN EN", *["XMES EN VB"] * 8, "XMD4"], "t", "b")


def draw_fvf(layout):
    cell = layout.create_cell("pr_fvf")
    devices, drawn = netlist("pr_fvf"), set()
    body = {name: devices[name].nets[3] for name in ("XM8", "XM7", "XMEB", "XME")}
    well = body["XMEB"]   # MEB's diode sits between GB and its body
    uppers = [plan("pr_fvf", devices, FVF_SET_GATES, FVF_SET_NODES, "b", body["XM8"], drawn),
              plan("pr_fvf", devices, FVF_COPY_GATES, FVF_COPY_NODES, "b", body["XM7"], drawn),
              plan("pr_fvf", devices, FVF_DIODE_GATES, " ".join([well, *["GB", well] * 8]), "b", well, drawn),
              plan("pr_fvf", devices, FVF_EDGE_GATES, FVF_EDGE_NODES, "b", body["XME"], drawn)]
    vbns = plan("pr_fvf", devices, *FVF_VBN, "t", "VSS", drawn)
    ens = plan("pr_fvf", devices, *FVF_EN, "t", "VSS", drawn)
    all_drawn("pr_fvf", devices, drawn)

    vbn = vbns.draw(cell, 0, CLEAR)
    en = ens.draw(cell, vbn.diff.right + ROWS_APART, CLEAR)
    pring, pstrap = ring_round(cell, "p", [vbn, en], top=CLEAR)
    # EN on a track inside the ring, just over the MES/MEN row, which is lower
    # than the MB4 row; ME stands over a free column at the row's end and drops
    # its drain to that track on a bridge. VB between the levels; VBN and GB
    # on both, each pair joined by a jumper
    en_y = en.y1 + CLEAR
    over_en = en_y + p.TRACK // 2 + 140 + 160   # MES's drains leave on bridges above EN (met2.2)
    up = tracks(pring.top + OUT, ["NB", "GB_n", "VBN_n", "VB", "VBN_p", "GB_p", "GE", "ES", "VSET", "VC", "RLG", "RLA"])
    y = up["RLA"] + UP_ROW
    nets = [body[name] for name in ("XM8", "XM7", "XMEB", "XME")]
    upper = []
    for n, one in enumerate(uppers):
        if n == 0:
            # the row ends where M8's two fingers alone did: the rows beside it
            # keep their places over the sinks, and the replicas grow it leftwards
            x = 3 * p.SD + 2 * one.l - one.width
        else:
            x = upper[-1].diff.right + (ROWS_APART if nets[n] == nets[n - 1] else WELLS_APART)
        if n == 3:
            # the free column between the MB4 row's end and the MES/MEN row's start
            low, high = vbn.node_x[-1] + JUMP, min([*en.node_x, *(gate.x for gate in en.gates)]) - JUMP
            if low > high:
                raise Misfit("pr_fvf: no free column between the MB4 row and the MES/MEN row for EN's drop")
            drop = (low + high) // 2 // p.GRID * p.GRID
            at = drop - p.SD // 2 - one.nodes.index("EN") * (p.SD + one.l)
            if at < x:
                raise Misfit("pr_fvf: ME does not fit over the free column beside the MES/MEN row")
            x = at
        upper.append(one.draw(cell, x, y))
    setr, copy, diode, edge = upper

    straps, rings = {}, {}
    for net in dict.fromkeys(nets):
        rows = [row for row, one in zip(upper, nets) if one == net]
        heads = any(gate.head == "t" for row in rows for gate in row.gates)   # M8's row: its dummies
        rings[net], strap = ring_round(cell, "n", rows, top=CLEAR if heads else GAP)
        straps[net] = [strap["t"]]
        for row in rows:
            if net in row.nodes:
                p.run(cell, row, net, strap["t"].center().y, via=False)

    p.run(cell, setr, "VB", up["VB"], ring=rings[nets[0]])
    p.run(cell, setr, "VSET", up["VSET"], ring=rings[nets[0]])
    for net in ("RLG", "RLA"):
        p.run(cell, setr, net, up[net], ring=rings[nets[0]])
    # RLK, the release's excess node, leaves over M8's well, on the side that
    # faces pr_core's bus, so that its riser stays short
    rlk = rings[nets[0]].top + OUT
    p.run(cell, setr, "RLK", rlk, ring=rings[nets[0]])
    p.run(cell, copy, "VBN", up["VBN_p"], ring=rings[nets[1]])
    p.run(cell, copy, "VC", up["VC"], ring=rings[nets[1]])
    p.run(cell, diode, "GB", up["GB_p"], ring=rings[nets[2]])
    for net in ("GE", "ES"):
        p.run(cell, edge, net, up[net], ring=rings[nets[3]])
    p.run(cell, edge, "EN", pring.top + p.BRIDGE_OUT, via=False, ring=rings[nets[3]])
    p.bridge(cell, drop, en_y, pring.top + p.BRIDGE_OUT)
    p.via1(cell, drop, en_y)
    for net, name in (("VB", "VB"), ("VBN", "VBN_n"), ("NB", "NB"), ("GB", "GB_n")):
        p.run(cell, vbn, net, up[name], ring=pring)
    p.run(cell, en, "VB", up["VB"], ring=pring, inner=over_en)
    p.run(cell, en, "EN", en_y)
    for row in (vbn, en):
        p.run(cell, row, "VSS", pstrap["b"].center().y, via=False)

    rows = [vbn, en, *upper]
    taken = [drop]
    for net in ("VBN", "GB"):
        taken.append(column(rows, net, taken))
        jumper(cell, taken[-1], up[f"{net}_n"], up[f"{net}_p"])
    wells = [box for net in straps for box in straps[net]]
    left = min(pring.left, min(box.left for box in wells) - p.NW_OVER)
    right = max(pring.right, max(box.right for box in wells) + p.NW_OVER)

    block = Block(cell, [(row, drains(devices)) for row in rows], straps=straps, vss=pstrap["b"])
    for net, name in (("NB", "NB"), ("GB", "GB_p"), ("VB", "VB"), ("GE", "GE"), ("ES", "ES"), ("VSET", "VSET"), ("VC", "VC"),
                      ("RLG", "RLG"), ("RLA", "RLA")):
        block.tracks[net] = served(cell, up[name], left, right)
    block.tracks["RLK"] = served(cell, rlk, left, right)
    block.beyond = [(x, rings[nets[0]].top, rlk + 160) for x in p.vias_on(cell, rlk)]
    for y in (up["GB_n"], up["VBN_n"], up["VBN_p"], en_y):
        served(cell, y, left, right, 160)

    for net, box in block.tracks.items():
        p.pin(cell, p.MET2, net, box.left + 200, box.center().y)
    for net, boxes in straps.items():
        p.pin(cell, p.MET1, net, boxes[0].center().x, boxes[0].center().y)
    p.pin(cell, p.MET1, "VSS", pstrap["b"].center().x, pstrap["b"].center().y)
    return block


# pr_ssf -----------------------------------------------------------------------
# five MB3 pull-ups, 4/2 units, in the VIN n-well between dummies on VIN
SSF_PULL = units("VIN", ["XMD1", *[f"XMB3{n} PB VG" for n in range(1, 6)], "XMD2"], "b", "t")
# follower in its own n-well at VG: sources on the outside
SSF_FOLLOW_GATES = ["XM10 VB"] * 8
SSF_FOLLOW_NODES = "VG XD VG XD VG XD VG XD VG"
# shunt, sources on the outside
SSF_SHUNT_GATES = ["XM11 XG"] * 4
SSF_SHUNT_NODES = "VSS VG VSS VG VSS"
# slice diode and its 1:8 copy in 1/1 units: four of MSD's either side of MBXF
SSF_SLICE = units("VSS", ["XMD5", *["XMSD SLICE SLICE"] * 4, "XMBXF SLICE XD", *["XMSD SLICE SLICE"] * 4, "XMD6"], "t", "b")
# follower sinks from NB, 2/4 units
SSF_SINK = units("VSS", ["XMD3", "XMBX1 NB XD", "XMBX2 NB XD", "XMD4"], "t", "b")


def draw_ssf(layout):
    cell = layout.create_cell("pr_ssf")
    devices, drawn = netlist("pr_ssf"), set()
    pulls = plan("pr_ssf", devices, *SSF_PULL, "b", "VIN", drawn)
    follows = plan("pr_ssf", devices, SSF_FOLLOW_GATES, SSF_FOLLOW_NODES, "b", "VG", drawn)
    lower = [plan("pr_ssf", devices, spec, nodes, "t", "VSS", drawn) for spec, nodes in
             ((SSF_SHUNT_GATES, SSF_SHUNT_NODES), SSF_SLICE, SSF_SINK)]
    all_drawn("pr_ssf", devices, drawn)

    rows, x = [], 0
    for one in lower:
        rows.append(one.draw(cell, x, CLEAR))
        x = rows[-1].diff.right + ROWS_APART
    shunt, slice_, sink = rows
    pring, pstrap = ring_round(cell, "p", rows, top=CLEAR)
    # VG between the levels; XD on both, joined by a jumper
    up = tracks(pring.top + OUT, ["XG", "SLICE", "NB", "XD_n", "VG", "XD_p", "PB", "VB"])
    y = up["VB"] + UP_ROW
    pull = pulls.draw(cell, 0, y)
    follow = follows.draw(cell, pull.diff.right + WELLS_APART, y)
    # the pull-ups' dummies are contacted on top, under the strap
    vinring, vin = ring_round(cell, "n", [pull], top=CLEAR)
    vgring, vg = ring_round(cell, "n", [follow])

    p.run(cell, pull, "VIN", vin["t"].center().y, via=False)
    p.run(cell, pull, "VG", up["VG"], ring=vinring)
    p.run(cell, pull, "PB", up["PB"], ring=vinring)
    p.run(cell, follow, "VG", vg["t"].center().y, via=False)
    p.run(cell, follow, "VG", up["VG"], ring=vgring)
    p.run(cell, follow, "XD", up["XD_p"], ring=vgring)
    p.run(cell, follow, "VB", up["VB"], ring=vgring)
    p.run(cell, shunt, "XG", up["XG"], ring=pring)
    p.run(cell, shunt, "VG", up["VG"], ring=pring)
    p.run(cell, slice_, "SLICE", up["SLICE"], ring=pring)
    p.run(cell, slice_, "XD", up["XD_n"], ring=pring)
    p.run(cell, sink, "NB", up["NB"], ring=pring)
    p.run(cell, sink, "XD", up["XD_n"], ring=pring)
    for row in rows:
        p.run(cell, row, "VSS", pstrap["b"].center().y, via=False)

    jumper(cell, column([*rows, pull, follow], "XD"), up["XD_n"], up["XD_p"])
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


# pr_ceiling -------------------------------------------------------------------
# MB4B's 2/4 units in three series chains, each running from VSS to the right:
# MCS to NSH, MF to NSH (its gates all NSH) and MRB to VR. One row of all 66
# was 350 um long, so the chains are folded into four rows between dummies,
# stacked in one p-ring on p-tap bars, the top one ending on VR beside the
# ring's top tracks. A chain that leaves a row at its right end enters the
# next row at its left end, from a track in the channel between them
CEIL_UNITS = [*[f"XMCS{n} NB {'VSS' if n == 40 else f'MCSN{n}'} {'NSH' if n == 1 else f'MCSN{n - 1}'}" for n in range(40, 0, -1)],
              *[f"XMF{n} NSH {'VSS' if n == 24 else f'MFN{n}'} {'NSH' if n == 1 else f'MFN{n - 1}'}" for n in range(24, 0, -1)],
              "XMRB2 NB VSS MRBN", "XMRB1 NB MRBN VR"]
CEIL_FOLDS = [17, 17, 16, 16]    # units in each row, from the bottom
CEIL_ENDS = [("XMD3", "XMD4"), ("XMD7", "XMD8"), ("XMD9", "XMD10"), ("XMD11", "XMD12")]


def folded(rail, order, folds, ends, head, dummy_head):
    """series() rows of the units of order, folds[n] in row n, between the dummies ends[n]."""
    rows, at = [], 0
    for size, (left, right) in zip(folds, ends):
        rows.append(series(rail, [left, *order[at:at + size], right], head, dummy_head))
        at += size
    assert at == len(order), "the folds do not hold every unit"
    return rows


CEIL_CHAINS = folded("VSS", CEIL_UNITS, CEIL_FOLDS, CEIL_ENDS, "t", "b")
# the shunt's 32 fingers end on VSS, its dummies apart in their own diffusions
CEIL_SHUNT_GATES = ["XMD5 VSS b", "|", *["XMSH NSH t"] * 32, "|", "XMD6 VSS b"]
CEIL_SHUNT_NODES = " ".join(["VSS", "VSS", *["VSS", "VOUT"] * 16, "VSS", "VSS", "VSS"])
# reference: M8's 6/1 fingers from VSNS down to VR, in an n-well on VSNS
CEIL_REF = series("VSNS", ["XMD1", *[f"XMR{n} VR {'VSNS' if n == 1 else f'MRN{n - 1}'} {'VR' if n == 8 else f'MRN{n}'}"
                                     for n in range(1, 9)], "XMD2"], "b", "t")
# detector, in an n-well of its own on VB
CEIL_DETECT = (["XMDT VR b"], "VB NSH")
# The shunt's 2.5 mA leaves by the shortest way: each drain line (2.5 mA / 16,
# 0.6 mA/um of met1) rises to a met2 bar under a met3 plate, each source line
# falls into a met1 sheet joined to the ring's strap, under another; both
# plates are ports that the level above lands on from met4. Both stay under
# 3 um, where the wide-metal spacings begin (m1.3, m2.3)
SINK = 2000       # under the shunt: the VSS sheet is 2.8 um with the ring's strap
BAR = 2800        # over the shunt: the VOUT bar
BAR_OFF = 500     # the shunt's diffusion to its bar


def outlets(one, rail):
    """The nets that leave a planned row for a track: its gates', and its strips' that
    no link joins within the row (one strip of the net), in the row's order."""
    strips = Counter(net for net in one.nodes if net != rail)
    nets = [gate[1] for gate in one.gates if gate and gate[1] != rail] + [net for net in one.nodes if strips.get(net) == 1]
    return list(dict.fromkeys(nets))


def fold_in(one, rail):
    """The net on which a folded row's chain enters it: its first unit's source, or None on the rail."""
    net = one.nodes[2]
    return None if net == rail else net


def draw_ceiling(layout):
    cell = layout.create_cell("pr_ceiling")
    devices, drawn = netlist("pr_ceiling"), set()
    chains = [plan("pr_ceiling", devices, *one, "t", "VSS", drawn) for one in CEIL_CHAINS]
    shunts = plan("pr_ceiling", devices, CEIL_SHUNT_GATES, CEIL_SHUNT_NODES, "t", "VSS", drawn)
    ref_well, detect_well = devices["XMR1"].nets[3], devices["XMDT"].nets[3]
    refs = plan("pr_ceiling", devices, *CEIL_REF, "b", ref_well, drawn)
    detects = plan("pr_ceiling", devices, *CEIL_DETECT, "b", detect_well, drawn)
    all_drawn("pr_ceiling", devices, drawn)

    # the chain's rows from the bottom, each over a channel of its outlets and a
    # p-tap bar; the next row's chain comes in on the channel's top track
    rows, channels, bars, y = [], [], [], CLEAR
    for n, one in enumerate(chains):
        if n:
            entry = fold_in(one, "VSS")
            nets = [net for net in outlets(chains[n - 1], "VSS") if net not in (fold_in(chains[n - 1], "VSS"), entry)]
            channels.append(tracks(rows[-1].y1 + CLEAR, [*nets, entry]))
            bars.append(max(channels[-1].values()) + OUT)
            y = bars[-1] + p.TAP_W + CLEAR
        rows.append(one.draw(cell, 0, y))
        links(cell, rows[-1], "VSS")
    chain_right = max(row.diff.right for row in rows)
    shunt = shunts.draw(cell, chain_right + ROWS_APART, CLEAR + SINK)
    sink = p.rect(cell, p.MET1, shunt.diff.left, 0, shunt.diff.right, shunt.y0 - 400)
    drain_x = [x for x, net in zip(shunt.node_x, shunt.nodes) if net == "VOUT"]
    bar = p.rect(cell, p.MET2, drain_x[0] - 600, shunt.y1 + BAR_OFF, drain_x[-1] + 600, shunt.y1 + BAR_OFF + BAR)
    pring, pstrap = ring_round(cell, "p", [*rows, shunt], top=CLEAR)
    inside = pring.enlarged(-p.TAP_W, -p.TAP_W)
    bars = [p.bar(cell, inside.left, chain_right + GAP, y) for y in bars]
    # VR and NSH on both levels over the ring, NSH between them; VR_n joined to
    # VR_p by a jumper, the inner channels' NB and NSH by jumpers at the ring's left
    up = tracks(pring.top + OUT, ["VR_n", "NB", "NSH", "VR_p"])
    y = up["VR_p"] + UP_ROW
    x = chain_right - refs.width
    ref = refs.draw(cell, x, y)
    links(cell, ref, ref_well)
    detect = detects.draw(cell, ref.diff.right + WELLS_APART, y)
    refring, refstrap = ring_round(cell, "n", [ref], top=CLEAR)
    detring, detstrap = ring_round(cell, "n", [detect])

    p.run(cell, ref, ref_well, refstrap["t"].center().y, via=False)
    p.run(cell, ref, "VR", up["VR_p"], ring=refring)
    p.run(cell, detect, detect_well, detstrap["t"].center().y, via=False)
    p.run(cell, detect, "VR", up["VR_p"], ring=detring)
    p.run(cell, detect, "NSH", up["NSH"], ring=detring)
    for n, row in enumerate(rows):
        p.run(cell, row, "VSS", (bars[n - 1] if n else pstrap["b"]).center().y, via=False)
        if n:
            p.run(cell, row, fold_in(chains[n], "VSS"), channels[n - 1][fold_in(chains[n], "VSS")], ring=bars[n - 1])
        entry = fold_in(chains[n], "VSS")
        for net in outlets(chains[n], "VSS"):
            if net == entry:
                continue
            if n < len(channels):
                p.run(cell, row, net, channels[n][net])
            else:
                p.run(cell, row, net, up["VR_n" if net == "VR" else net], ring=pring)
    p.run(cell, shunt, "NSH", up["NSH"], ring=pring, inner=inside.top - 300)
    for x in drain_x:
        p.line(cell, x, shunt.y1, bar.top - 60)
        for y in p.cuts(bar.bottom, bar.top, 150, 170, 200):
            p.rect(cell, p.VIA1, x - 75, y, x + 75, y + 150)
    p.run(cell, shunt, "VSS", pstrap["b"].center().y, via=False)

    joins = {}
    for channel in channels:
        for net in ("NB", "NSH"):
            if net in channel:
                joins.setdefault(net, []).append(channel[net])
    taken = []
    for net, ys in joins.items():
        taken.append(pring.left - 500 - len(taken) * JUMP)
        jumper(cell, taken[-1], *ys, up[net])
    taken.append(column([*rows, shunt, ref, detect], "VR", taken))
    jumper(cell, taken[-1], up["VR_n"], up["VR_p"])
    left, right = min(taken) - 200, max(pring.right, detstrap["t"].right + p.NW_OVER)
    for channel in channels:
        for y in channel.values():
            served(cell, y, left, right, 160)

    block = Block(cell, [(row, drains(devices)) for row in (*rows, shunt, ref, detect)],
                  straps={ref_well: [refstrap["t"]], detect_well: [detstrap["t"]]}, vss=pstrap["b"])
    for net in ("NB", "NSH"):
        block.tracks[net] = served(cell, up[net], left, right)
    for name in ("VR_n", "VR_p"):
        served(cell, up[name], left, right, 160)
    block.near["NSH"] = shunt.diff.left - ROWS_APART      # NSH's port beside the shunt's gates
    # the shunt's drain is pr_core's VSH
    block.plates["VSH"] = [plate(cell, bar, [p.VIA2])]
    block.plates["VSS"] = [plate(cell, sink, [p.VIA1, p.VIA2])]

    for net, box in block.tracks.items():
        p.pin(cell, p.MET2, net, box.left + 200, box.center().y)
    for net, boxes in [*block.straps.items(), ("VSS", [pstrap["b"]])]:
        p.pin(cell, p.MET1, net, boxes[0].center().x, boxes[0].center().y)
    for net, boxes in (("VOUT", block.plates["VSH"]), ("VSS", block.plates["VSS"])):
        p.pin(cell, p.MET3, net, boxes[0].center().x, boxes[0].center().y)
    return block


# pr_release -------------------------------------------------------------------
# MR1 and MR2 stand in M8's row (pr_fvf). Here, in one p-ring: the shunt
# mirror in two rows of 0.5/0.6 units (MSH's 192 fingers in one row were
# 200 um), each row D MK [48 MSH] MK [48 MSH] MK D, MSH's diffusions ending on
# VSS; the rows' drains face the VOC bar between them, each row's gates reach
# an RLM track between it and the bar, and their sources fall into VSS sheets
# below and above.
# Over the upper sheet, the hold's 2/4 units (MNS MNA MNS MNA MNS on one
# centroid, then MKB) beside the excess's 0.5/1 mirror (MNG MNG MKD MNG MNG);
# the turn-round mirror (MPM MPM MPD MPM MPM), MPZ and MLH in an n-well on VIN above.
# MSH's 2 mA leaves as the ceiling shunt's does: each drain line (2 mA / 96,
# shared by the two rows) joins the 2.8 um met2 bar under VOC's met3 plate,
# each source line a met1 sheet under a VSS plate


def joined(*parts):
    """Diffusions side by side: (gates, nodes) parts, a break between each; plan()'s spec and nodes."""
    spec, nodes = [], []
    for n, (one, strips) in enumerate(parts):
        spec += ["|"] * bool(n) + one
        nodes += strips.split()
    return spec, " ".join(nodes)


def shunt_row(ends, head, dummy_head):
    """One of the release shunt's two rows: D MK [48 MSH] MK [48 MSH] MK D."""
    mk = ([f"XMK RLM {head}"], "VSS RLM")
    msh = ([f"XMSH RLM {head}"] * 48, " ".join(["VSS", *["VOC", "VSS"] * 24]))
    return joined(([f"{ends[0]} VSS {dummy_head}"], "VSS VSS"), mk, msh, mk, msh, mk, ([f"{ends[1]} VSS {dummy_head}"], "VSS VSS"))


REL_SHUNT = [shunt_row(("XMD9", "XMD10"), "t", "b"), shunt_row(("XMD11", "XMD12"), "b", "t")]
REL_SHUNT_FINGERS = {"XMSH": 192, "XMK": 6}
REL_HOLD = units("VSS", ["XMD3", "XMNS RLF RLK", "XMNA RLA RLA", "XMNS RLF RLK", "XMNA RLA RLA", "XMNS RLF RLK",
                         "XMKB NB RLM", "XMD4"], "t", "b")
REL_EXCESS = units("VSS", ["XMD5", "XMNG RLK RLP", "XMNG RLK RLP", "XMKD RLK RLK", "XMNG RLK RLP", "XMNG RLK RLP", "XMD6"], "t", "b")
REL_TURN = units("VIN", ["XMD7", "XMPM RLP RLM", "XMPM RLP RLM", "XMPD RLP RLP", "XMPM RLP RLM", "XMPM RLP RLM", "XMD8"], "b", "t")
REL_HOLDOFF = (["XMPZ RLZ"], "VIN RLF")
REL_LIFT = (["XMLH RLP"], "VIN RLF")
RLM_OFF = 500     # the VOC bar to each RLM track beside it, past met2.2's 0.14


def draw_release(layout):
    cell = layout.create_cell("pr_release")
    devices, drawn = netlist("pr_release"), set()
    # the shunt's drain, VOUT here, is pr_core's VOC
    shunts = [plan("pr_release", devices, spec, nodes.replace("VOC", devices["XMSH"].nets[0]), "t", "VSS", drawn,
                   REL_SHUNT_FINGERS) for spec, nodes in REL_SHUNT]
    holds = plan("pr_release", devices, *REL_HOLD, "t", "VSS", drawn)
    excesses = plan("pr_release", devices, *REL_EXCESS, "t", "VSS", drawn)
    well = devices["XMPD"].nets[3]
    turns = plan("pr_release", devices, *REL_TURN, "b", well, drawn)
    holdoffs = plan("pr_release", devices, *REL_HOLDOFF, "b", devices["XMPZ"].nets[3], drawn)
    lifts = plan("pr_release", devices, *REL_LIFT, "b", devices["XMLH"].nets[3], drawn)
    all_drawn("pr_release", devices, drawn)
    out = devices["XMSH"].nets[0]

    # each row's gates reach RLM on a track between the row and the bar, so
    # that no gate line runs under the bar, and the tracks keep RLM_OFF from
    # the bar: RLM would carry VOC's swing
    low = shunts[0].draw(cell, 0, CLEAR + SINK)
    rlm = [low.y1 + p.PAD_Y + 300]              # over the gate heads, clear of their mcons
    drain_x = [x for x, net in zip(low.node_x, low.nodes) if net == out]
    bottom = rlm[0] + p.TRACK // 2 + RLM_OFF
    bar = p.rect(cell, p.MET2, drain_x[0] - 600, bottom, drain_x[-1] + 600, bottom + BAR)
    rlm.append(bar.top + RLM_OFF + p.TRACK // 2)
    high = shunts[1].draw(cell, 0, rlm[1] + p.PAD_Y + 300)
    sheet = high.y1 + 400                       # the VSS sheet between the upper shunt row and the hold
    y = sheet + CLEAR + SINK                    # a sheet as high as the lower one under it
    hold = holds.draw(cell, 0, y)
    excess = excesses.draw(cell, hold.diff.right + ROWS_APART, y)
    # RLK, the excess's node, on a track inside the ring just over the two rows,
    # so that its lines stay short and cross no ring; the others' lines bridge
    # the ring above it (met2.2)
    rlk = hold.y1 + CLEAR
    over = rlk + p.TRACK // 2 + 140 + 160
    pring, pstrap = ring_round(cell, "p", [low, high, hold, excess], top=over + 300 - hold.y1, bottom=CLEAR + SINK)
    inside = pring.enlarged(-p.TAP_W, -p.TAP_W)
    sink = p.rect(cell, p.MET1, low.diff.left, 0, low.diff.right, low.y0 - 400)
    middle = p.rect(cell, p.MET1, inside.left, sheet, inside.right, y - 400)
    # RLF and RLM on both levels, each joined by a jumper at the ring's left, RLM's
    # with the shunt rows' tracks inside the ring; RLP between the levels
    up = tracks(pring.top + OUT, ["NB", "RLA", "RLF_n", "RLM_n", "RLP", "RLM_p", "RLF_p", "RLZ"])
    y = up["RLZ"] + UP_ROW
    turn = turns.draw(cell, excess.diff.left, y)
    holdoff = holdoffs.draw(cell, turn.diff.right + ROWS_APART, y)
    lift = lifts.draw(cell, holdoff.diff.right + ROWS_APART, y)
    nring, nstrap = ring_round(cell, "n", [turn, holdoff, lift], top=CLEAR)

    for x in drain_x:
        p.line(cell, x, low.y1, high.y0)
        for y in p.cuts(bar.bottom, bar.top, 150, 170, 200):
            p.rect(cell, p.VIA1, x - 75, y, x + 75, y + 150)
    p.run(cell, low, "VSS", pstrap["b"].center().y, via=False)
    p.run(cell, low, "RLM", rlm[0])
    p.run(cell, high, "RLM", rlm[1])
    for row in (high, hold, excess):
        p.run(cell, row, "VSS", middle.center().y, via=False)
    for net, name in (("NB", "NB"), ("RLA", "RLA"), ("RLF", "RLF_n"), ("RLM", "RLM_n")):
        p.run(cell, hold, net, up[name], ring=pring, inner=over)
    p.run(cell, excess, "RLP", up["RLP"], ring=pring, inner=over)
    for row in (hold, excess):
        p.run(cell, row, "RLK", rlk)
    p.run(cell, turn, well, nstrap["t"].center().y, via=False)
    p.run(cell, turn, "RLP", up["RLP"], ring=nring)
    p.run(cell, turn, "RLM", up["RLM_p"], ring=nring)
    p.run(cell, holdoff, well, nstrap["t"].center().y, via=False)
    p.run(cell, holdoff, "RLF", up["RLF_p"], ring=nring)
    p.run(cell, holdoff, "RLZ", up["RLZ"], ring=nring)
    p.run(cell, lift, well, nstrap["t"].center().y, via=False)
    p.run(cell, lift, "RLF", up["RLF_p"], ring=nring)
    p.run(cell, lift, "RLP", up["RLP"], ring=nring)
    taken = [pring.left - 500, pring.left - 500 - JUMP]
    jumper(cell, taken[0], *rlm, up["RLM_n"], up["RLM_p"])
    jumper(cell, taken[1], up["RLF_n"], up["RLF_p"])
    left, right = min(taken) - 200, max(pring.right, nring.right + p.NW_OVER)

    block = Block(cell, [(row, drains(devices)) for row in (low, high, hold, excess, turn, holdoff, lift)],
                  straps={well: [nstrap["t"]]}, vss=pstrap["b"])
    for net, name in (("NB", "NB"), ("RLA", "RLA"), ("RLF", "RLF_p"), ("RLZ", "RLZ")):
        block.tracks[net] = served(cell, up[name], left, right)
    block.tracks["RLK"] = served(cell, rlk, left, right)
    for y in (*rlm, up["RLF_n"], up["RLM_n"], up["RLP"], up["RLM_p"]):
        served(cell, y, left, right, 160)
    block.plates["VOC"] = [plate(cell, bar, [p.VIA2])]
    block.plates["VSS"] = [plate(cell, sink, [p.VIA1, p.VIA2]), plate(cell, middle, [p.VIA1, p.VIA2])]

    for net, box in block.tracks.items():
        p.pin(cell, p.MET2, net, box.left + 200, box.center().y)
    p.pin(cell, p.MET1, well, nstrap["t"].center().x, nstrap["t"].center().y)
    p.pin(cell, p.MET1, "VSS", pstrap["b"].center().x, pstrap["b"].center().y)
    for net, boxes in ((out, block.plates["VOC"]), ("VSS", block.plates["VSS"])):
        p.pin(cell, p.MET3, net, boxes[0].center().x, boxes[0].center().y)
    return block


# pr_core ----------------------------------------------------------------------
# two tiers either side of the bus, each left to right: the shunts' blocks
# below, their plates where the level above lands; the control blocks above,
# turned over so that their tracks and well straps face the bus. pr_fvf
# stands over pr_release, which its replicas of M8 feed, and beside pr_ea,
# whose VSET and VC it takes
LOWER = ["pr_release", "pr_ceiling"]
UPPER = ["pr_fvf", "pr_ea", "pr_ssf", "pr_bias"]
DRAWN_FIRST = [draw_ea, draw_fvf, draw_ssf, draw_bias, draw_ceiling, draw_release]   # pr_fvf draws pr_release's replicas
APART_BLOCKS = 2000   # block outlines: n-wells of two nets 1.27 apart, with room
RISER = 400           # met3, as wide as via2's landing
RISERS_APART = 800    # met3 0.3 apart (m3.2)
STRAPS_APART = 600    # met1 lines from the wells' straps, with their via1 landings
OFF_VIA1 = 500        # a riser's via2 from the via1s on its track
BUS_CLEAR = 1500      # the blocks of either tier to the nearest bus track
EDGE = 1500           # the outermost block to a VSS column joining the two tiers' rails
# bus, from the lower tier up: the release's nets by it, NSH with them; VC
# between supplies, VSET away from it, VB beside VSNS (CM); RLG by pr_fvf
BUS = ["NSH", "RLZ", "RLF", "RLA", "RLK", "VIN", "NB", "PB", "IBIAS", "VFB", "VREF", "VSET", "VDDEA", "VC", "VSNS", "VB",
       "VG", "XD", "XG", "SLICE", "GB", "GE", "ES", "RLG"]
INNER = ["NB", "PB", "RLK"]    # bus nets that are no ports
PORTS = "VIN VSNS VDDEA VSS VREF VFB IBIAS VG VC VB XD XG SLICE VSET GE GB ES NSH VSH RLA RLF RLZ RLG VOC".split()
STUB = 3000           # shortest bus track: room for a port's label and a via from above


def risers(block, t, toward, bus, avoid):
    """A column for each of the block's signal tracks, in pr_core's coordinates: {net: (x, y0, y1)}.

    Each takes the free place on its track nearest to toward[net], where
    the net's other blocks lie, so that its bus track stays short; avoid
    holds the other tier's columns, (net, x, y0, y1), that it may not meet
    (two of one net would land two via2s on one place of the bus).
    """
    taken, found, shift = [], {}, t.disp.x
    for net, box in block.tracks.items():
        vias = p.vias_on(block.cell, box.center().y)
        y = t.trans(box.center()).y
        y0, y1 = min(y, bus[net]) - 310, max(y, bus[net]) + 310
        places = range(box.left + RISER, box.right - RISER + 1, 50)
        free = [x for x in places if all(abs(x - v) >= OFF_VIA1 for v in vias) and all(abs(x - t) >= RISERS_APART for t in taken)
                and all(abs(x + shift - x1) >= RISERS_APART or b1 + 300 <= y0 or b0 - 300 >= y1 for _, x1, b0, b1 in avoid)]
        if not free:
            raise Misfit(f"{block.cell.name}: no room for the riser of {net} on its track")
        x = min(free, key=lambda x: abs(x + shift - toward.get(net, block.near.get(net, box.center().x) + shift)))
        taken.append(x)
        found[net] = (x + shift, y0, y1)
    return found


def strap_x(strap, y0, y1, lines):
    """A place on a well's strap for its line to the bus, clear of the met1 lines (x, y0, y1) already there."""
    places = sorted(range(strap.left + 300, strap.right - 299, 50), key=lambda x: abs(x - strap.center().x))
    for x in places:
        if all(abs(x - other) >= STRAPS_APART or b1 < y0 or b0 > y1 for other, b0, b1 in lines):
            return x
    raise Misfit(f"pr_core: no room on a strap at ({strap.center().x / 1e3:g}, {strap.center().y / 1e3:g}) for its line to the bus")


def assemble(layout, blocks):
    core = layout.create_cell("pr_core")
    tiers = [[blocks[name] for name in tier] for tier in (LOWER, UPPER)]
    widths = [sum(block.cell.bbox().width() for block in tier) + APART_BLOCKS * (len(tier) - 1) for tier in tiers]
    # the lower tier's p-ring straps on one rail from y = 0, the bus over it;
    # the upper tier turned over onto a rail above the bus, straps on top
    top = max(block.cell.bbox().top - block.vss.bottom for block in tiers[0])
    bus = {net: top + BUS_CLEAR + n * PITCH for n, net in enumerate(BUS)}
    rail = max(bus.values()) + BUS_CLEAR + max(block.cell.bbox().top - block.vss.bottom for block in tiers[1])
    placed = []   # (block, trans, tier)
    for n, tier in enumerate(tiers):
        x = (max(widths) - widths[n]) // 2 // p.GRID * p.GRID
        for block in tier:
            box = block.cell.bbox()
            t = db.Trans(x - box.left, -block.vss.bottom) if n == 0 else db.Trans(0, True, x - box.left, rail + block.vss.bottom)
            core.insert(db.CellInstArray(block.cell.cell_index(), t))
            placed.append((block, t, n))
            x += box.width() + APART_BLOCKS
    reach = {net: [] for net in BUS}

    def toward(block):
        """{net: the mean centre of the net's tracks in the other blocks that use it, or of those blocks}"""
        found = {}
        for net in [*block.tracks, *block.straps]:
            others = [(b.tracks[net] if net in b.tracks else b.cell.bbox()).transformed(t).center().x
                      for b, t, _ in placed if b is not block and (net in b.tracks or net in b.straps)]
            if others:
                found[net] = sum(others) // len(others)
        return found

    columns = {0: [], 1: []}
    lines = []   # met1 columns beyond the blocks: (x, y0, y1)
    for block, t, n in placed:
        for x, y0, y1 in block.beyond:
            a, b = t.trans(db.Point(x, y0)), t.trans(db.Point(x, y1))
            lines.append((a.x, min(a.y, b.y), max(a.y, b.y)))
    for block, t, n in sorted(placed, key=lambda one: -one[2]):   # the upper tier's short tracks first
        for net, (x, y0, y1) in risers(block, t, toward(block), bus, columns[1 - n]).items():
            y = t.trans(block.tracks[net].center()).y
            p.via2(core, x, y)
            p.rect(core, p.MET3, x - RISER // 2, y, x + RISER // 2, bus[net])
            p.via2(core, x, bus[net])
            reach[net].append(x)
            columns[n].append((net, x, y0, y1))
        for net, boxes in block.straps.items():
            for box in boxes:
                strap = box.transformed(t)
                y = strap.center().y
                x = strap_x(strap, min(y, bus[net]), max(y, bus[net]), lines)
                p.line(core, x, min(y, bus[net]), max(y, bus[net]))
                p.via1(core, x, bus[net])
                lines.append((x, min(y, bus[net]) - 160, max(y, bus[net]) + 160))
                reach[net].append(x)
        for net, boxes in block.plates.items():
            for box in boxes:
                p.pin(core, p.MET3, net, box.transformed(t).center().x, box.transformed(t).center().y)

    for net in BUS:
        if not reach[net]:
            raise Misfit(f"pr_core: nothing reaches the bus track of {net}")
        x0, x1 = min(reach[net]) - 200, max(reach[net]) + 200
        if x1 - x0 < STUB:
            x0 = (x0 + x1 - STUB) // 2 // p.GRID * p.GRID   # centred on the grid
            x1 = x0 + STUB
        p.track(core, bus[net], x0, x1)
        p.pin(core, p.MET2, net, (x0 + x1) // 2, bus[net])
    # VSS: a rail under each tier's p-ring straps, joined by a column beyond each end
    outline = db.Box()
    for block, t, n in placed:
        outline += block.cell.bbox().transformed(t)
    left, right = outline.left - EDGE, outline.right + EDGE
    low = p.rect(core, p.MET1, left - p.TAP_W, 0, right + p.TAP_W, p.TAP_W)
    p.rect(core, p.MET1, left - p.TAP_W, rail - p.TAP_W, right + p.TAP_W, rail)
    for x in (left - p.TAP_W, right):
        p.rect(core, p.MET1, x, 0, x + p.TAP_W, rail)
    p.pin(core, p.MET1, "VSS", low.center().x, low.center().y)
    plated = {net for block, _, _ in placed for net in block.plates}
    assert sorted(PORTS) == sorted({*[net for net in BUS if net not in INNER], "VSS", *plated})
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


def drawn_sizes(blocks):
    """{block: {device: its kind, finger W and L, rail, and fingers and junctions}}, summed over
    the rows that it is drawn in, whichever block's cell holds them."""
    found = {}
    for block in blocks:
        for row, drain_nets in block.rows:
            for name, one in row.devices(drain_nets).items():
                home, base = owner(block.cell.name, name)
                rail = next(g.net for g in row.gates if g.device == name)
                total = found.setdefault(home, {}).setdefault(base, {"kind": row.kind, "w": row.w, "l": row.l, "rail": rail,
                                                                      "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
                if (total["kind"], total["w"], total["l"]) != (row.kind, row.w, row.l):
                    raise Misfit(f"{home}: {base} is drawn in rows of different fingers")
                for key in ("nf", "ad", "as", "pd", "ps"):
                    total[key] += one[key]
    return found


def spice_lines(name, sizes):
    """Instance lines with the drawn fingers and junctions, in the netlist's order and form."""
    devices, out = netlist(name), []
    for device in [*devices, *sorted(set(sizes) - set(devices))]:
        one = sizes[device]
        if device in devices:
            nets, model = " ".join(devices[device].nets), devices[device].model
        else:
            nets, model = " ".join([one["rail"]] * 4), next(m for m, k in MODELS.items() if k == one["kind"])
        out.append(f"{device} {nets} {model} w={one['w'] / 1e3 * one['nf']:g} l={one['l'] / 1e3:g} nf={one['nf']}\n"
                   f"+ ad={one['ad']:.4g} as={one['as']:.4g} pd={one['pd']:.4g} ps={one['ps']:.4g}")
    return out


def main(argv):
    if len(argv) < 2 or argv[1].startswith("-"):
        sys.exit(__doc__)
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        blocks = [draw(layout) for draw in DRAWN_FIRST]
        core = assemble(layout, {block.cell.name: block for block in blocks})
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
    sizes = drawn_sizes(blocks)
    if "--sizes" in argv:
        for block in blocks:
            name, box = block.cell.name, block.cell.bbox()
            print(f"{name}: {box.width() / 1e3:.2f} x {box.height() / 1e3:.2f} um, {box.area() / 1e6:.1f} um2")
            for device in [*netlist(name), *sorted(set(sizes[name]) - set(netlist(name)))]:
                one = sizes[name][device]
                print(f"  {device:6} {one['kind']:8} w={one['w'] / 1e3 * one['nf']:g} l={one['l'] / 1e3:g} nf={one['nf']}"
                      f" ad={one['ad']:.4g} as={one['as']:.4g} pd={one['pd']:.4g} ps={one['ps']:.4g}")
    if "--spice" in argv:
        for block in blocks:
            print(f"* {block.cell.name}")
            print("\n".join(spice_lines(block.cell.name, sizes[block.cell.name])))

if __name__ == "__main__":
    main(sys.argv)
