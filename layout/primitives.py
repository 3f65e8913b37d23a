# ---------------------------------------------------------------------------
# primitives.py  SKY130 transistor rows, guard rings, vias and pins
# ---------------------------------------------------------------------------
"""Drawn SKY130 primitives for klayout.db, in integer nanometres.

Layer numbers are those of sky130A.lyp. Spacings follow the kit's KLayout
deck and Magic's full rules (rule names in the comments).

A row is a line of contacted strips ("nodes") with a gate between each
pair, or a break: the diffusion stops there and the next strip starts a new
one, so that a row may hold single-finger units and dummies each in its own
diffusion. Every node carries a met1 line at its centre and every gate a
met1 pad on its poly head, so that all vertical met1 in a row sits on a
fixed comb; the block script runs those lines out to horizontal met2
tracks or to a ring's met1 and drops a via where the nets agree. A guard
ring carries met1 all round, so a line that leaves its ring crosses it in
met2 (a bridge) and comes back to met1 outside.
"""

from dataclasses import dataclass, field

import klayout.db as db

# layer: (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# rules, nm
CUT = 170          # licon.1, mcon.1
LICON_SP = 170     # licon.2
MCON_SP = 190      # ct.2
SD = 420           # node strip: licon 0.17 and 0.125 to each gate (licon.11: 0.055)
DIFF_CUT = 100     # diff over licon along the strip (licon.5a/c: 0.04/0.06)
HEAD_GAP = 250     # diff to gate licon (licon.9 + psdm.5a: 0.235)
HEAD = HEAD_GAP + CUT + 80   # poly past diff on the contacted side (licon.8a)
ENDCAP = 130       # poly.8
POLY_CUT = 60      # poly over gate licon across the gate (licon.8: 0.05)
IMPLANT = 125      # nsdm/psdm over diff and tap
NW_OVER = 180      # n-well over p+ diff and n+ tap (diff/tap.8, .10)
LVTN_OVER = 180    # lvtn over the channel
LINE = 260         # met1 line that lands a via1 (via.4a/5a: 0.055/0.085)
TRACK = 300        # met2 track
TAP_W = 410        # ring: licon with 0.12 of tap each side (licon.7)
BREAK = 270        # diffusion to diffusion across a break (diff/tap.3)
PAD_Y = HEAD_GAP + CUT // 2   # diffusion edge to the centre of the gate pads
BRIDGE_OUT = 300   # ring's outer edge to the bridge's outer via (0.14 of met1 past a 0.32 landing)
GRID = 5

KINDS = {  # implant, threshold marker; a p-row's n-well comes with its ring
    "nfet": (NSDM, None),
    "nfet_lvt": (NSDM, LVTN),
    "pfet_lvt": (PSDM, LVTN),
}


def rect(cell, layer, x0, y0, x1, y1):
    """One box; corners in any order."""
    box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(cell.layout().layer(*layer)).insert(box)
    return box


def region(cell, layer, shapes):
    cell.shapes(cell.layout().layer(*layer)).insert(shapes)


def cuts(lo, hi, size, space, margin):
    """Lower edges of as many cuts as fit in [lo + margin, hi - margin], centred."""
    room = hi - lo - 2 * margin
    count = max(1, (room - size) // (size + space) + 1)
    span = count * size + (count - 1) * space
    start = lo + (hi - lo - span) // 2
    start -= start % GRID
    return [start + n * (size + space) for n in range(count)]


@dataclass
class Gate:
    device: str
    net: str
    head: str        # "t" or "b": side of the poly contact
    x0: int
    x1: int
    pad: db.Box      # met1 over the gate contacts
    left: int = 0    # index of the node on its left; the right one follows

    @property
    def x(self):
        return (self.x0 + self.x1) // 2


@dataclass
class Row:
    kind: str
    w: int
    l: int
    y0: int          # diffusion bottom
    y1: int          # diffusion top
    diff: db.Box
    nodes: list      # nets, one per strip
    node_x: list     # strip centres
    gates: list
    well: db.Box = None          # extent of implant and marker
    stripes: list = field(default_factory=list)  # met1 over each strip

    def side(self, y):
        return "t" if y > self.y1 else "b"

    def devices(self, drains):
        """{device: dict(nf, ad, as, pd, ps)} in um and um2, shared strips split evenly."""
        share = [0] * len(self.nodes)
        for gate in self.gates:
            share[gate.left] += 1
            share[gate.left + 1] += 1
        area = [self.w * SD / 1e6 / max(k, 1) for k in share]
        perimeter = [2 * (self.w + SD) / 1e3 / max(k, 1) for k in share]
        found = {}
        for gate in self.gates:
            n = gate.left
            one = found.setdefault(gate.device, {"nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "nets": set()})
            left, right = self.nodes[n], self.nodes[n + 1]
            drain_left = left == drains.get(gate.device, left)
            d, s = (n, n + 1) if drain_left else (n + 1, n)
            one["nf"] += 1
            one["ad"] += area[d]
            one["as"] += area[s]
            one["pd"] += perimeter[d]
            one["ps"] += perimeter[s]
            one["nets"].add((frozenset((left, right)), gate.net))
        for name, one in found.items():
            assert len(one.pop("nets")) == 1, f"{name}'s fingers are wired differently"
        return found


def mos_row(cell, kind, w, l, x, y, gates, nodes):
    """A row of gates at (x, y), the diffusion's lower left corner.

    gates: (device, gate net, "t" or "b") for each gate, left to right, or
    None for a break in the diffusion; nodes: the net of each strip, one
    more than the entries of gates.
    """
    assert len(nodes) == len(gates) + 1
    implant, marker = KINDS[kind]
    centres = [x + SD // 2]
    for one in gates:
        centres.append(centres[-1] + SD + (l if one else BREAK))
    right = centres[-1] + SD // 2
    start = x
    for n, one in enumerate(gates):
        if one is None:
            rect(cell, DIFF, start, y, centres[n] + SD // 2, y + w)
            start = centres[n + 1] - SD // 2
    rect(cell, DIFF, start, y, right, y + w)
    diff = db.Box(x, y, right, y + w)   # the row's extent, breaks included
    row = Row(kind, w, l, y, y + w, diff, list(nodes), [], [])

    # strips: licon column, li, mcon column, met1 stripe
    for n, cx in enumerate(centres):
        row.node_x.append(cx)
        ys = cuts(y, y + w, CUT, LICON_SP, DIFF_CUT)
        for c in ys:
            rect(cell, LICON, cx - CUT // 2, c, cx + CUT // 2, c + CUT)
        li0, li1 = ys[0] - 80, ys[-1] + CUT + 80           # li.5
        rect(cell, LI, cx - CUT // 2, li0, cx + CUT // 2, li1)
        ms = cuts(li0, li1, CUT, MCON_SP, 0)
        for c in ms:
            rect(cell, MCON, cx - CUT // 2, c, cx + CUT // 2, c + CUT)
        row.stripes.append(rect(cell, MET1, cx - LINE // 2, min(y, ms[0] - 60), cx + LINE // 2, max(y + w, ms[-1] + CUT + 60)))

    # gates: poly, head contacts, npc over each side's heads
    npc = {"t": [], "b": []}
    for n, one in enumerate(gates):
        if one is None:
            continue
        device, net, head = one
        g0 = centres[n] + SD // 2
        g1 = g0 + l
        bottom = y - (HEAD if head == "b" else ENDCAP)
        top = y + w + (HEAD if head == "t" else ENDCAP)
        rect(cell, POLY, g0, bottom, g1, top)
        band = (y + w + HEAD_GAP) if head == "t" else (y - HEAD_GAP - CUT)
        xs = cuts(g0, g1, CUT, LICON_SP, POLY_CUT)
        for c in xs:
            rect(cell, LICON, c, band, c + CUT, band + CUT)
        lx0, lx1 = xs[0], xs[-1] + CUT
        grow = max(0, 230 - (lx1 - lx0)) // 2 // GRID * GRID   # li.6 on a one-cut head
        rect(cell, LI, lx0 - grow, band - 80, lx1 + grow, band + CUT + 80)  # li.5
        ms = cuts(lx0, lx1, CUT, MCON_SP, 60)  # keeps the pad 0.14 off the strips' met1
        for c in ms:
            rect(cell, MCON, c, band, c + CUT, band + CUT)
        pad = rect(cell, MET1, ms[0] - 60, band - 60, ms[-1] + CUT + 60, band + CUT + 60)
        npc[head].append((lx0 - 100, band - 100, lx1 + 100, band + CUT + 100))
        row.gates.append(Gate(device, net, head, g0, g1, pad, n))
    for boxes in npc.values():
        if boxes:
            rect(cell, NPC, min(b[0] for b in boxes), boxes[0][1], max(b[2] for b in boxes), boxes[0][3])

    row.well = diff.enlarged(IMPLANT, IMPLANT)
    rect(cell, implant, *box_tuple(row.well))
    if marker:
        rect(cell, marker, *box_tuple(diff.enlarged(LVTN_OVER, LVTN_OVER)))
    return row


def box_tuple(box):
    return box.left, box.bottom, box.right, box.top


_VIAS = {}  # (cell, y): x of each via1 on that track


def via1(cell, x, y):
    """via1 with its met1 and met2 landings (via.4a/5a, met2.4/5).

    On a track that rows on both sides share, two lines of the net may land
    close together: their landings are then joined in met1, and the second
    via is left out where it would crowd the first (via.2).
    """
    near = [x0 for x0 in _VIAS.setdefault((cell.cell_index(), y), []) if abs(x0 - x) < LINE + 140]
    for x0 in near:
        rect(cell, MET1, min(x0, x) - LINE // 2, y - 160, max(x0, x) + LINE // 2, y + 160)
    rect(cell, MET1, x - LINE // 2, y - 160, x + LINE // 2, y + 160)
    if any(abs(x0 - x) < 150 + 170 for x0 in near):
        return
    _VIAS[cell.cell_index(), y].append(x)
    rect(cell, VIA1, x - 75, y - 75, x + 75, y + 75)
    rect(cell, MET2, x - 160, y - TRACK // 2, x + 160, y + TRACK // 2)


def via2(cell, x, y):
    """via2 with its met2 and met3 landings (via2.4/4a, met3.4, met3.6)."""
    rect(cell, VIA2, x - 100, y - 100, x + 100, y + 100)
    rect(cell, MET2, x - 185, y - 150, x + 185, y + 150)
    rect(cell, MET3, x - 200, y - 310, x + 200, y + 310)


def vias_on(cell, y):
    """x of each via1 on the track at y."""
    return list(_VIAS.get((cell.cell_index(), y), []))


def line(cell, x, ya, yb, width=LINE):
    """Vertical met1."""
    return rect(cell, MET1, x - width // 2, ya, x + width // 2, yb)


def track(cell, y, x0, x1, layer=MET2, width=TRACK):
    """Horizontal met2."""
    return rect(cell, layer, x0, y - width // 2, x1, y + width // 2)


def bridge(cell, x, y0, y1):
    """A line's crossing of a ring in met2: a via1 at each end, met2 between."""
    for yc in (y0, y1):
        rect(cell, MET1, x - LINE // 2, yc - 160, x + LINE // 2, yc + 160)
        rect(cell, VIA1, x - 75, yc - 75, x + 75, yc + 75)
    rect(cell, MET2, x - 160, min(y0, y1) - 150, x + 160, max(y0, y1) + 150)


def run(cell, row, net, y, via=True, ring=None, inner=None):
    """Every strip and gate of net in row, out to y on the side of the row that y lies.

    ring: the outer box of the guard ring that the lines leave on the way;
    each crosses its met1 on a bridge from the row's pad level to just
    outside it, or from inner where a track inside the ring lies between.
    """
    side = row.side(y)
    edge = row.y1 if side == "t" else row.y0
    places = [x for n, x in enumerate(row.node_x) if row.nodes[n] == net]
    for gate in row.gates:
        if gate.net == net:
            assert gate.head == side, f"{gate.device}'s gate is contacted on the other side"
            places.append(gate.x)
    outer = None
    if ring is not None and inner is None:
        inner = edge + PAD_Y if side == "t" else edge - PAD_Y
    if ring is not None:
        outer = ring.top + BRIDGE_OUT if side == "t" else ring.bottom - BRIDGE_OUT
    for x in places:
        if ring is None:
            line(cell, x, min(edge, y), max(edge, y))
        else:
            line(cell, x, min(edge, inner), max(edge, inner))
            bridge(cell, x, inner, outer)
            line(cell, x, min(outer, y), max(outer, y))
        if via:
            via1(cell, x, y)


def ring(cell, kind, inner):
    """A guard ring of tap outside inner: "p" (p+ in the substrate) or "n" (n+ in an n-well).

    Licons, li, mcons and met1 go all round, so the ring is strapped in
    metal along its whole length; lines that leave it cross in met2 (run's
    bridges). Returns (outer box, {side: met1 box of that side}).
    """
    outer = inner.enlarged(TAP_W, TAP_W)
    band = db.Region(outer) - db.Region(inner)
    region(cell, TAP, band)
    implant = PSDM if kind == "p" else NSDM
    region(cell, implant, db.Region(outer.enlarged(IMPLANT, IMPLANT)) - db.Region(inner.enlarged(-IMPLANT, -IMPLANT)))
    half = TAP_W // 2
    region(cell, LI, db.Region(outer.enlarged(-120, -120)) - db.Region(inner.enlarged(120, 120)))
    region(cell, MET1, band)
    for yc in (inner.top + half, inner.bottom - half):
        for c in cuts(outer.left, outer.right, CUT, LICON_SP, 200):  # li.5 at the corners
            rect(cell, LICON, c, yc - CUT // 2, c + CUT, yc + CUT // 2)
        for c in cuts(outer.left, outer.right, CUT, MCON_SP, 200):
            rect(cell, MCON, c, yc - CUT // 2, c + CUT, yc + CUT // 2)
    for xc in (inner.left - half, inner.right + half):
        for c in cuts(inner.bottom, inner.top, CUT, LICON_SP, 60):
            rect(cell, LICON, xc - CUT // 2, c, xc + CUT // 2, c + CUT)
        for c in cuts(inner.bottom, inner.top, CUT, MCON_SP, 100):    # ct.2 against the corners' cuts
            rect(cell, MCON, xc - CUT // 2, c, xc + CUT // 2, c + CUT)
    straps = {"t": db.Box(outer.left, inner.top, outer.right, outer.top),
              "b": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
              "l": db.Box(outer.left, inner.bottom, inner.left, inner.top),
              "r": db.Box(inner.right, inner.bottom, outer.right, inner.top)}
    if kind == "n":
        rect(cell, NWELL, *box_tuple(outer.enlarged(NW_OVER, NW_OVER)))
    return outer, straps


def bar(cell, x0, x1, y):
    """A p-tap bar from x0 to x1 with its lower edge at y, drawn as a ring's side
    (tap, implant, licons, li, mcons and met1 along it): a VSS rail between two
    rows inside a p-ring, whose sides it joins at x0 and x1. Returns its box."""
    box = db.Box(x0, y, x1, y + TAP_W)
    rect(cell, TAP, *box_tuple(box))
    rect(cell, PSDM, *box_tuple(box.enlarged(IMPLANT, IMPLANT)))
    rect(cell, LI, x0 - 120, y + 120, x1 + 120, y + TAP_W - 120)   # meets the ring's li
    yc = y + TAP_W // 2
    for c in cuts(x0, x1, CUT, LICON_SP, 200):
        rect(cell, LICON, c, yc - CUT // 2, c + CUT, yc + CUT // 2)
    for c in cuts(x0, x1, CUT, MCON_SP, 200):
        rect(cell, MCON, c, yc - CUT // 2, c + CUT, yc + CUT // 2)
    return rect(cell, MET1, *box_tuple(box))


def pin(cell, layer, text, x, y):
    """A port's label on its metal, in the block's own cell."""
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.Text(text, db.Trans(x, y)))
