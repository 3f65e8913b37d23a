# ---------------------------------------------------------------------------
# loop.py  Small-signal model of the regulator's loops
# ---------------------------------------------------------------------------
"""Nodal small-signal model of pr_ldo, block by block.

Each transistor is gm, gds, gmbs, the kit's charge matrix, overlaps and
junctions, taken from its operating point (extract.py).  The blocks are
written out below as the equations they stand for; the loop gain is taken
by Tian's double injection at the same breaks as the loop bench, so the
two compare one for one.  A design variant is a dictionary of changes to
the passives.

usage: python3 model/loop.py [--corner tt] [--vdd V] [--ip DIR] [--iload 3e-3 ...]
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extract  # noqa: E402


# ---------------------------------------------------------------------------
# Nodal equations
# ---------------------------------------------------------------------------

class Network:
    """Y(s) v = i over named nodes, with ideal voltage sources as branches.

    Node "0" is ground.  Every element adds to the current leaving a node.
    """

    def __init__(self):
        self.nodes = {}
        self.conductances = []        # (a, b, g)
        self.capacitances = []        # (a, b, c)
        self.transconductances = []   # (out_from, out_to, ctrl_p, ctrl_n, gm)
        self.transcapacitances = []   # (node, ctrl, c): s c v(ctrl) leaves node
        self.sources = []             # (name, p, n, ac)
        self.injections = []          # (node, ac): current into node

    def node(self, name):
        if name != "0" and name not in self.nodes:
            self.nodes[name] = len(self.nodes)
        return name

    def g(self, a, b, value):
        self.conductances.append((self.node(a), self.node(b), value))

    def c(self, a, b, value):
        self.capacitances.append((self.node(a), self.node(b), value))

    def gm(self, out_from, out_to, ctrl_p, ctrl_n, value):
        """Current gm (v(ctrl_p) - v(ctrl_n)) from out_from to out_to."""
        for name in (out_from, out_to, ctrl_p, ctrl_n):
            self.node(name)
        self.transconductances.append((out_from, out_to, ctrl_p, ctrl_n,
                                       value))

    def source(self, name, p, n, ac=0.0):
        self.node(p)
        self.node(n)
        self.sources.append([name, p, n, ac])

    def set_source(self, name, ac):
        for entry in self.sources:
            if entry[0] == name:
                entry[3] = ac
                return
        raise KeyError(name)

    def mos(self, d, g, s, b, dev):
        """A transistor in the small-signal form of its operating point.

        The intrinsic charge is the kit's 4 x 4 matrix of dQ/dV, whose rows
        and columns each sum to zero; overlaps and junctions are added as
        plain capacitors.
        """
        self.gm(d, s, g, s, dev["gm"])
        self.gm(d, s, b, s, dev["gmbs"])
        self.g(d, s, dev["gds"])
        terminals = {"g": g, "d": d, "s": s, "b": b}
        for (row, col), value in dev["charge"].items():
            self.node(terminals[row])
            self.node(terminals[col])
            self.transcapacitances.append((terminals[row], terminals[col],
                                           value))
        self.c(g, s, dev["cgso"])
        self.c(g, d, dev["cgdo"])
        self.c(d, b, dev["capbd"])
        self.c(s, b, dev["capbs"])

    def solve(self, frequency):
        """Node voltages and source currents at each frequency."""
        size = len(self.nodes)
        total = size + len(self.sources)
        results = []
        for f in np.atleast_1d(frequency):
            s = 2j * math.pi * f
            y = np.zeros((total, total), dtype=complex)
            rhs = np.zeros(total, dtype=complex)

            def add(a, b, value):
                ia = self.nodes.get(a)
                ib = self.nodes.get(b)
                if ia is not None:
                    y[ia, ia] += value
                    if ib is not None:
                        y[ia, ib] -= value
                if ib is not None:
                    y[ib, ib] += value
                    if ia is not None:
                        y[ib, ia] -= value

            for a, b, value in self.conductances:
                add(a, b, value)
            for a, b, value in self.capacitances:
                add(a, b, s * value)
            for out_from, out_to, cp, cn, value in self.transconductances:
                for row, sign in ((out_from, 1), (out_to, -1)):
                    i = self.nodes.get(row)
                    if i is None:
                        continue
                    for col, polarity in ((cp, 1), (cn, -1)):
                        j = self.nodes.get(col)
                        if j is not None:
                            y[i, j] += sign * polarity * value
            for node, ctrl, value in self.transcapacitances:
                i = self.nodes.get(node)
                j = self.nodes.get(ctrl)
                if i is not None and j is not None:
                    y[i, j] += s * value
            for k, (_, p, n, ac) in enumerate(self.sources):
                row = size + k
                for node, sign in ((p, 1), (n, -1)):
                    i = self.nodes.get(node)
                    if i is not None:
                        y[i, row] += sign
                        y[row, i] += sign
                rhs[row] = ac
            for node, ac in self.injections:
                i = self.nodes.get(node)
                if i is not None:
                    rhs[i] += ac
            results.append(np.linalg.solve(y, rhs))
        results = np.array(results)
        voltages = {name: results[:, i] for name, i in self.nodes.items()}
        currents = {entry[0]: results[:, size + k]
                    for k, entry in enumerate(self.sources)}
        return voltages, currents


# ---------------------------------------------------------------------------
# Devices from the operating point
# ---------------------------------------------------------------------------

def lumped(raw):
    """gm, gds, gmbs, the charge matrix, overlaps and junctions."""
    charge = {}
    for row in "gdb":
        for col in "gdsb":
            charge[(row, col)] = raw[f"c{row}{col}"]
    for col in "gdsb":
        charge[("s", col)] = -sum(charge[(row, col)] for row in "gdb")
    device = {name: raw[name] for name in
              ("gm", "gds", "gmbs", "cgso", "cgdo", "capbd", "capbs", "id")}
    device["charge"] = charge
    return device


class Devices:
    """Lumped devices of one operating point, by instance path."""

    def __init__(self, op):
        self.op = op

    def __getitem__(self, path):
        value = self.op.get("xldo." + path, None)
        if value is None:
            raise KeyError(path)
        return lumped(value) if isinstance(value, dict) else value

    def resistance(self, prefix):
        total = sum(v for k, v in self.op.items()
                    if k.startswith("xldo." + prefix) and
                    not isinstance(v, dict))
        if not total:
            raise KeyError(prefix)
        return total


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------
# Bias nodes are quiet: NB is referred to ground, PB to VIN (a PMOS diode
# from VIN), so a ripple on VIN moves PB with it.

def scaled(device, factor):
    """The device at factor times its current in weak inversion: gm, gmbs
    and gds follow the current, the charges stay."""
    device = dict(device)
    for name in ("gm", "gmbs", "gds", "id"):
        device[name] = device[name] * factor
    return device


class ScaledDevices:
    """Devices with some currents moved, by "block.instance": factor."""

    def __init__(self, devices, factors):
        self.devices = devices
        self.factors = factors

    def __getitem__(self, path):
        device = self.devices[path]
        name = ".".join(path.split(".")[-2:])
        if name in self.factors:
            return scaled(device, self.factors[name])
        return device

    def resistance(self, prefix):
        return self.devices.resistance(prefix)


def regulator(dev, design=None):
    """pr_ldo block by block; design overrides capacitors and resistors,
    and its "scale" entry, {block.instance: factor}, moves devices'
    currents (factor 0 cuts a device off and leaves its capacitances)."""
    design = dict(design or {})
    dev = ScaledDevices(dev, design.get("scale", {}))
    net = Network()
    nb, pb = "0", "vin"

    # pass array and its two slices, gate VGP; the core drives VGC
    net.mos("vout", "vgp", "vin", "vin", dev["xreg.xpass.xmp"])
    net.mos("slice", "vgp", "vin", "vin", dev["xreg.xpass.xms1"])
    net.mos("vgp", "vgp", "vin", "vin", dev["xreg.xpass.xms2"])
    net.c("vgp", "vin", 300e-15)                     # gate line estimate
    net.c("vout", "0", 200e-15)                      # pass array's output wire
    net.source("vbreak_g", "vgp", "vgc")

    # follower: M10 VB to VGC, shunt M11, pull-ups MB3, sinks MBX + MBXF
    ssf = "xreg.xcore.xssf."
    net.mos("xd", "vbs", "vgc", "vgc", dev[ssf + "xm10"])
    net.mos("vgc", "xg", "0", "0", dev[ssf + "xm11"])
    for unit in range(1, 6):
        net.mos("vgc", pb, "vin", "vin", dev[ssf + f"xmb3{unit}"])
    for unit in (1, 2):
        net.mos("xd", nb, "0", "0", dev[ssf + f"xmbx{unit}"])
    net.mos("slice", "slice", "0", "0", dev[ssf + "xmsd"])
    net.mos("xd", "slice", "0", "0", dev[ssf + "xmbxf"])
    net.c("xd", "0", 10e-15 + 20e-15                 # node, route to CX
          + design.get("cx", dev["xreg.xcx"]))
    net.c("vgc", "0", 20e-15)
    net.c("slice", "0", 10e-15)
    net.source("vbreak_x", "xg", "xd")              # follower break (0 V)

    # FVF stage
    fvf = "xreg.xcore.xfvf."
    net.mos("vb", "vset", "vsns", "vsns", dev[fvf + "xm8"])
    for unit in (1, 2):
        net.mos("vb", "vbn", "0", "0", dev[fvf + f"xmb4a{unit}"])
    net.mos("vbn", "vc", "vddea", "vddea", dev[fvf + "xm7"])
    net.mos("vbn", "vbn", "0", "0", dev[fvf + "xmb5"])
    for unit in (1, 2):                                     # fixed sink
        net.mos("vb", nb, "0", "0", dev[fvf + f"xmb4b{unit}"])
    net.c("vb", "0", 30e-15 + 40e-15)               # node, route to RZ

    net.c("vbn", "0", 10e-15)

    # CTEU: GE coupled from VSNS, biased from the GB diode; ME degenerated
    # by RS into the EN diode, mirrored by MES into VB
    net.mos("gb", "gb", "vddea", "vddea", dev[fvf + "xmeb"])
    net.mos("gb", nb, "0", "0", dev[fvf + "xmebn"])
    net.mos("en", "ge", "es", "vddea", dev[fvf + "xme"])
    net.mos("en", "en", "0", "0", dev[fvf + "xmen"])
    net.mos("vb", "en", "0", "0", dev[fvf + "xmes"])
    net.c("vsns", "ge", design.get("ce", dev["xreg.xce"]))
    net.g("gb", "ge", 1 / design.get("re", dev["xreg.xre"]))
    net.g("vddea", "es", 1 / design.get("rs", dev["xreg.xrs"]))
    net.c("ge", "0", 10e-15)
    net.c("en", "0", 10e-15)

    # release shunt: replicas of M8 (VSET, VSNS) into the level diode MNA and
    # against the held sink MNS at RLK; RLK's diode MKD mirrored by MNG into
    # the PMOS diode MPD, by MPM into MK, and by MSH at the output side of
    # the sense break; MKB from NB at RLM; RR CR hold RLF, RG isolates MR1's
    # gate from VSET, RY CY lag RLZ; MPZ on RLZ and MLH on RLP lift RLF
    rel = "xreg.xcore.xrel."
    net.mos("rla", "rlg", "vsns", "vsns", dev[rel + "xmr1"])
    net.g("vset", "rlg", 1 / dev["xreg.xrg"])
    net.mos("rlk", "vset", "vsns", "vsns", dev[rel + "xmr2"])
    net.mos("rla", "rla", "0", "0", dev[rel + "xmna"])
    net.mos("rlk", "rlf", "0", "0", dev[rel + "xmns"])
    net.mos("rlk", "rlk", "0", "0", dev[rel + "xmkd"])
    net.mos("rlp", "rlk", "0", "0", dev[rel + "xmng"])
    net.mos("rlp", "rlp", "vin", "vin", dev[rel + "xmpd"])
    net.mos("rlm", "rlp", "vin", "vin", dev[rel + "xmpm"])
    net.mos("rlm", "rlm", "0", "0", dev[rel + "xmk"])
    net.mos("rlm", nb, "0", "0", dev[rel + "xmkb"])
    net.mos("vout", "rlm", "0", "0", dev[rel + "xmsh"])
    net.mos("rlf", "rlz", "vin", "vin", dev[rel + "xmpz"])
    net.mos("rlf", "rlp", "vin", "vin", dev[rel + "xmlh"])
    net.g("rla", "rlf", 1 / dev["xreg.xrr"])
    net.c("rlf", "0", dev["xreg.xcr"])
    net.g("vin", "rlz", 1 / dev["xreg.xry"])
    net.c("rlz", "0", dev["xreg.xcy"])
    for node in ("rla", "rlf", "vset", "rlg", "rlz"):  # routes out of the core
        net.c(node, "0", 30e-15)
    net.c("vout", "0", 60e-15)                       # the shunt's drain route
    for node in ("rlk", "rlp", "rlm"):
        net.c(node, "0", 10e-15)

    # gain-boost amplifier
    ea = "xreg.xcore.xea."
    net.mos("vset", "vfb", "tail", "0", dev[ea + "xm1"])
    net.mos("vc", "0", "tail", "0", dev[ea + "xm2"])
    for unit in (1, 2, 3):
        net.mos("tail", nb, "0", "0", dev[ea + f"xmt{unit}"])
    net.mos("vset", "vset", "vddea", "vddea", dev[ea + "xm5"])
    net.mos("vc", "vc", "vddea", "vddea", dev[ea + "xm6"])
    net.mos("vset", "vc", "vddea", "vddea", dev[ea + "xm3"])
    net.mos("vc", "vset", "vddea", "vddea", dev[ea + "xm4"])
    # bleeds from NB: MK1 over MK2 at VSET, MK3 over MK4 at VC
    net.mos("vset", nb, "nk1", "0", dev[ea + "xmk1"])
    net.mos("nk1", nb, "0", "0", dev[ea + "xmk2"])
    net.mos("vc", nb, "nk2", "0", dev[ea + "xmk3"])
    net.mos("nk2", nb, "0", "0", dev[ea + "xmk4"])
    net.c("vset", "0", 20e-15)
    net.c("vc", "0", 20e-15)
    net.c("tail", "0", 10e-15)

    # filter, divider, capacitors, VB shunt to VIN
    net.g("vsns", "vddea", 1 / dev["xreg.xfilt.xrf"])
    net.c("vddea", "0", dev["xreg.xfilt.xcf"])
    net.g("vsns", "vfb", 1 / dev.resistance("xreg.xfb.xru"))
    net.c("vsns", "vfb", design.get("cff", dev["xreg.xcff"]))
    net.g("vfb", "0", 1 / dev.resistance("xreg.xfb.xrl"))
    net.c("vfb", "0", 20e-15)
    net.c("vsns", "vc", design.get("cc", dev["xreg.xcc"]))
    net.c("vsns", "0", 70e-15 + 50e-15)             # CC's bottom plate, route
    net.g("vbs", "rz", 1 / design.get("rz", dev["xreg.xrz"]))
    net.source("vbreak_b", "vbs", "vb")             # VB break (0 V)
    net.c("rz", "vin", design.get("cz", dev["xreg.xcz"]))
    net.c("vout", "0", dev["xreg.xcout"])

    # ceiling shunt: the VR diode (MR, eight fingers in series) from VSNS,
    # the detector MDT from VB into NSH against its reference sink (MCS) and
    # the droop diode (MF), and the shunt MSH at VOUT; NSH carries CSH
    cl = "xreg.xcore.xceil."
    chain = ["vsns"] + [f"mrn{k}" for k in range(1, 8)] + ["vr"]
    for k in range(8):
        net.mos(chain[k + 1], "vr", chain[k], "vsns", dev[cl + f"xmr{k + 1}"])
    net.mos("vr", nb, "mrbn", "0", dev[cl + "xmrb1"])
    net.mos("mrbn", nb, "0", "0", dev[cl + "xmrb2"])
    net.mos("nsh", "vr", "vb", "vb", dev[cl + "xmdt"])
    chain = ["nsh"] + [f"mcsn{k}" for k in range(1, 40)] + ["0"]
    for k in range(40):
        net.mos(chain[k], nb, chain[k + 1], "0", dev[cl + f"xmcs{k + 1}"])
    chain = ["nsh"] + [f"mfn{k}" for k in range(1, 24)] + ["0"]
    for k in range(24):
        net.mos(chain[k], "nsh", chain[k + 1], "0", dev[cl + f"xmf{k + 1}"])
    net.mos("vout", "nshg", "0", "0", dev[cl + "xmsh"])
    net.source("vbreak_h", "nshg", "nsh")           # shunt break (0 V)
    net.c("nsh", "0", 10e-15 + design.get("csh", dev["xreg.xcsh"]))
    net.c("vr", "0", 10e-15)

    net.source("vsup", "vin", "0")
    net.source("vbreak_s", "vsns", "vout")
    return net


# ---------------------------------------------------------------------------
# Analyses
# ---------------------------------------------------------------------------

def tian(net, frequency, source, forward, back):
    """Loop gain by Tian's injection, exactly as the loop bench forms it.

    source is the 0 V break from node forward (+) to node back (-); the
    current test signal goes into back.
    """
    net.set_source(source, 1.0)
    voltages, _ = net.solve(frequency)
    tv = -voltages[back] / voltages[forward]
    net.set_source(source, 0.0)
    net.injections = [(back, 1.0)]
    _, currents = net.solve(frequency)
    net.injections = []
    ib = -currents[source]
    ti = (1 - ib) / ib
    return (tv * ti - 1) / (tv + ti + 2)


def supply_rejection(net, frequency):
    """VOUT over VIN with the loop closed."""
    net.set_source("vsup", 1.0)
    voltages, _ = net.solve(frequency)
    net.set_source("vsup", 0.0)
    return voltages["vout"]


def margins(frequency, loop):
    """DC gain (dB), and the worst phase margin (deg) with its crossing."""
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    worst = (180.0, None)
    for i in np.flatnonzero((gain[:-1] >= 0) != (gain[1:] >= 0)):
        share = gain[i] / (gain[i] - gain[i + 1])
        margin = 180 + phase[i] + share * (phase[i + 1] - phase[i])
        while margin > 180:
            margin -= 360
        crossing = frequency[i] * (frequency[i + 1] / frequency[i]) ** share
        worst = min(worst, (margin, crossing), key=lambda pair: pair[0])
    return gain[0], worst[0], worst[1]


FREQUENCY = np.logspace(0, 10, 401)

# the CTEU's loop while it conducts in a dip: M8 cut off from its source
# side, the amplifier's input device M1 off, the CTEU's three devices at
# these multiples of their rest current
CTEU_FACTORS = (10, 25)


def last_crossing(frequency, loop):
    """Margin (deg) and frequency of the highest unity-gain crossing."""
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise ValueError("the loop gain has a zero or non-finite point")
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    found = np.flatnonzero((gain[:-1] >= 0) != (gain[1:] >= 0))
    if not len(found):
        return 180.0, None
    i = found[-1]
    share = gain[i] / (gain[i] - gain[i + 1])
    margin = 180 + phase[i] + share * (phase[i + 1] - phase[i])
    margin = (margin + 180) % 360 - 180
    return margin, frequency[i] * (frequency[i + 1] / frequency[i]) ** share


def cteu_loop(dev, factor, design=None):
    """Margin of the loop through the CTEU alone, at the VSNS break, which
    it passes.  With M8 and M1 off the circuit has no DC operating point
    of its own and its low-frequency return ratio means nothing; the CTEU
    couples through CE above RE CE's corner (about 0.3 MHz), so only the
    loop's last unity crossing is read."""
    design = dict(design or {})
    scale = dict(design.get("scale", {}))
    scale.update({"xfvf.xm8": 0.0, "xea.xm1": 0.0, "xfvf.xme": factor,
                  "xfvf.xmen": factor, "xfvf.xmes": factor})
    design["scale"] = scale
    net = regulator(dev, design)
    loop = tian(net, FREQUENCY, *BREAKS["vsns"])
    return last_crossing(FREQUENCY, loop)


BREAKS = {
    "gate": ("vbreak_g", "vgp", "vgc"),
    "vb":   ("vbreak_b", "vbs", "vb"),
    "vsns": ("vbreak_s", "vsns", "vout"),
    "ssf":  ("vbreak_x", "xg", "xd"),
    "shunt": ("vbreak_h", "nshg", "nsh"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt",
                        choices=sorted(extract.CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--ip", help="netlist folder (default: ip/)")
    parser.add_argument("--iload", type=float, nargs="+",
                        default=[1e-5, 3e-4, 3e-3])
    arguments = parser.parse_args(argv)
    for iload in arguments.iload:
        dev = Devices(extract.operating_point(arguments.corner, iload,
                                              arguments.vdd, arguments.ip))
        net = regulator(dev)
        line = [f"{arguments.corner} {iload:g} A:"]
        loops = {name: tian(net, FREQUENCY, *where)
                 for name, where in BREAKS.items()}
        # the regulator's breaks, judged as the loop bench judges them: one
        # whose |T| at DC is below one while another's is above is held at
        # DC by a loop that does not pass it
        main_breaks = ("gate", "vb", "vsns")
        above = any(abs(loops[name][0]) > 1 for name in main_breaks)
        for name, loop in loops.items():
            dc, pm, ugb = margins(FREQUENCY, loop)
            sign = "" if loop[0].real > 0 else "-"
            held = (above and name in main_breaks and abs(loop[0]) < 1)
            line.append(f"{name} T0 {sign}{dc:.1f} dB pm {pm:.1f} deg "
                        f"at {ugb or 0:.3g} Hz"
                        f"{' (not passed by every loop)' if held else ''};")
        psr = np.abs(supply_rejection(net, FREQUENCY))
        at = [-20 * np.log10(np.interp(f, FREQUENCY, psr)) for f in (1.0, 1e5)]
        line.append(f"psr {at[0]:.1f} dB dc, {at[1]:.1f} dB at 100 kHz;")
        for factor in CTEU_FACTORS:
            pm, ugb = cteu_loop(dev, factor)
            line.append(f"cteu x{factor} pm {pm:.1f} deg at {ugb or 0:.3g} Hz")
        print(" ".join(line))


if __name__ == "__main__":
    main()
