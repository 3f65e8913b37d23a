# ---------------------------------------------------------------------------
# fit.py  Fit of the Verilog-A model from block simulations, and its check
# ---------------------------------------------------------------------------
"""Fits model/pr_ldo.va from block simulations, then steps model and circuit.

usage: python3 model/fit.py [--osdi build/model/pr_ldo.osdi]

Run by the sign-off's command bench "model" at one corner.  It reads
SIGNOFF_HEADER (kit and corner), SIGNOFF_NETLIST (the cells, pr_core
extracted), SIGNOFF_TEMP and SIGNOFF_DIR, and works in SIGNOFF_DIR:

1. the regulator's operating point at the light load of the step, which
   sets every block port where it sits in the regulator;
2. each block alone, its ports held there: DC sweeps of pr_core and
   pr_pass for the large-signal equations (the CTEU's over GE, GB and
   ES, with EN's voltage read inside the core), .ac runs for
   capacitances and the poles of the M7 mirror and of the CTEU's EN,
   .op and .ac of pr_filt and pr_fb (its halves, and VFB's capacitance
   with VSNS held); the passives and wire loads of pr_reg are read from
   the operating point;
   the two output shunts from pr_core with the same ports held: DC
   sweeps over NSH, VB, VSET (lowered until the release shunt fires),
   RLF, RLA, RLG and RLZ, each device of theirs read on its own
   terminals (found in the netlist by the nets it joins), NSH's
   capacitance along NSH, and the release's inner nodes' capacitances
   from the kit's charge matrices where its shunt takes 1 mA; what the
   shunts draw at VSNS and VB is taken out of M8's and VB's sinks' fits;
   in the same runs the amplifier's bleeds, read on their own terminals
   over VSET and over VC from 0 V, which the amplifier's fit takes out
   of its KCL at VSET and VC;
3. benches/load_step.sp twice, on the model and on the circuit, and the
   undershoot, settling and peak of each by benches/step.py; the model's
   deck leaves out what the bench reads of the regulator's inner nodes
   and devices, which the model does not have.

Prints undershoot_err_pct = 100 |model - circuit| / circuit, with both
undershoots, and beside them each one's settling to 5 mV (us) and step
peak (V, the highest output from the rise's minimum to the end of the
release).  Any failed simulation, missing value or failed fit exits 1;
a record that never settles prints a note in place of its settling.
The OSDI file is built from model/pr_ldo.va by
openvaf model/pr_ldo.va -o build/model/pr_ldo.osdi; the fit writes the
model card it steps to SIGNOFF_DIR/pr_ldo_fit.model.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import extract  # noqa: E402
import step  # noqa: E402
import waveform  # noqa: E402
import wrdata  # noqa: E402
from wrdata import MeasureError  # noqa: E402

ROOT = extract.ROOT
IP = os.path.join(ROOT, "ip")
BENCH = os.path.join(ROOT, "benches", "load_step.sp")
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333262e-5      # V/K

# pr_reg's passives as the model places them: instance, its two nets; the
# kit's capacitors and resistors, and the estimated wire loads (cw_*)
PASSIVES = {"cc": {"vsns", "vc"}, "cff": {"vsns", "vfb"},
            "rz": {"vb", "rz"}, "cz": {"rz", "vin"},
            "ce": {"ge", "vsns"}, "re": {"gb", "ge"}, "rs": {"vddea", "es"},
            "cx": {"xd", "vss"}, "cout": {"vout", "vss"},
            "cw_cc": {"vsns", "vss"}, "cw_vsns": {"vsns", "vss"},
            "cw_vb": {"vb", "vss"}, "cw_xd": {"xd", "vss"},
            "csh": {"nsh", "vss"}, "cw_nsh": {"nsh", "vss"},
            "cw_vsh": {"vsh", "vss"},
            "rr": {"rla", "rlf"}, "cr": {"rlf", "vss"},
            "rg": {"vset", "rlg"}, "ry": {"vin", "rlz"}, "cy": {"rlz", "vss"},
            "cw_rla": {"rla", "vss"}, "cw_rlf": {"rlf", "vss"},
            "cw_vset": {"vset", "vss"}, "cw_rlg": {"rlg", "vss"},
            "cw_rlz": {"rlz", "vss"}, "cw_voc": {"voc", "vss"}}


class FitError(Exception):
    """A simulation, a value or a fit that cannot give a model."""


# ---------------------------------------------------------------------------
# Device equations, exactly as model/pr_ldo.va writes them
# ---------------------------------------------------------------------------

def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.maximum(x, 0.0) + np.log1p(np.exp(-np.abs(x)))


def mos(vgs, vds, p, ut):
    """EKV drain current; p = (is, vt, n, lam, sig, th), trailing ones 0."""
    p = tuple(p) + (0.0,) * (6 - len(p))
    i_s, vt, n, lam, sig, th = p
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    xf = (vgs - vt + sig * vds) / (n * ut)
    xr = xf - vds / ut
    ff = softplus(0.5 * xf)
    fr = softplus(0.5 * xr)
    return i_s * (ff * ff - fr * fr) * (1 + lam * np.abs(vds)) / (
        1 + th * 2 * n * ut * ff)


def channel(vgs, vt, n, ut):
    """Charge of a gate's channel part per farad."""
    return 2 * n * ut * softplus(0.5 * (np.asarray(vgs, dtype=float) - vt)
                                 / (n * ut))


def channel_capacitance(vgs, vt, n, ut):
    """d channel / d vgs: 1 / (1 + exp(-xf/2)), xf = (vgs - vt) / (n Ut)."""
    return sigmoid(0.5 * (np.asarray(vgs, dtype=float) - vt) / (n * ut))


def knee(v, vk):
    return np.tanh(np.asarray(v, dtype=float) / vk)


def sigmoid(x):
    return 0.5 * (1 + np.tanh(0.5 * np.asarray(x, dtype=float)))


# ---------------------------------------------------------------------------
# Fitting
# ---------------------------------------------------------------------------

def least_squares(residual, start, iterations=300):
    """Levenberg-Marquardt on residual(p); returns p and the rms residual.
    A step whose residual overflows or is not finite fails as a step and
    prints nothing."""
    with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
        return levenberg_marquardt(residual, start, iterations)


def levenberg_marquardt(residual, start, iterations):
    p = np.array(start, dtype=float)
    r = residual(p)
    if not np.all(np.isfinite(r)):
        raise FitError("fit starts from a non-finite residual")
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, p.size))
        for k in range(p.size):
            dp = 1e-6 * max(abs(p[k]), 1e-6)
            q = p.copy()
            q[k] += dp
            jacobian[:, k] = (residual(q) - r) / dp
        a = jacobian.T @ jacobian
        g = jacobian.T @ r
        while True:
            try:
                move = np.linalg.solve(a + damping * np.diag(np.diag(a)
                                                             + 1e-30), -g)
            except np.linalg.LinAlgError:
                move = np.zeros_like(p)
            q = p + move
            try:
                rq = residual(q)
                cq = rq @ rq
            except OverflowError:
                # a step that overflows the model is one that failed
                cq = math.inf
            if np.isfinite(cq) and cq < cost:
                converged = cost - cq < 1e-12 * cost
                p, r, cost = q, rq, cq
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return p, math.sqrt(cost / r.size)
        if converged:
            break
    return p, math.sqrt(cost / r.size)


def unpacker(scale, logs=(), squares=()):
    """Parameters from a fit's variables q, each 1 at the start: q scales
    its entry; a log entry, scale e^(q-1), stays positive, and a squared
    one, scale q^2, never turns negative."""
    scale = np.array(scale, dtype=float)

    def unpack(q):
        p = np.array(q, dtype=float) * scale
        for k in logs:
            p[k] = scale[k] * math.exp(q[k] - 1)
        for k in squares:
            p[k] = scale[k] * q[k] ** 2
        return p

    return unpack


def fit_mos(vgs, vds, current, ut, start, floor, count=4, offset=False,
            limit=0.25):
    """EKV parameters of one device group from its drain current.

    Fits is, vt, n and, as count allows, lam, sig, th, by relative error
    above floor (A); is stays positive, lam and th are never negative.
    With offset, a constant current is fitted beside it and returned
    last.  An rms relative error above limit fails.
    """
    vgs, vds, current = (np.asarray(a, dtype=float) for a in
                         (vgs, vds, current))
    if not (vgs.size == vds.size == current.size) or vgs.size < count + 2:
        raise FitError(f"{vgs.size} points for a {count}-parameter device")
    weight = 1 / (np.abs(current) + floor)
    start = list(start)[:count] + ([floor] if offset else [])
    if any(value == 0 for value in start):
        raise FitError("device fit: every start value must be non-zero")
    unpack = unpacker(start, logs=(0,),
                      squares=[k for k in (3, 5) if k < count])

    def residual(q):
        p = unpack(q)
        model = mos(vgs, vds, p[:count], ut)
        if offset:
            model = model + p[-1]
        return (model - current) * weight

    q, rms = least_squares(residual, np.ones(len(start)))
    p = unpack(q)
    if not np.all(np.isfinite(p)) or rms > limit or p[2] <= 0:
        raise FitError(f"device fit failed: rms relative error {rms:.3g}, "
                       f"parameters {np.array2string(p, precision=4)}")
    return p


def fit_one_pole(frequency, response):
    """Gain (signed) and pole (Hz) of H = K / (1 + j f / fp).

    1/H = 1/K + j f /(K fp) is linear in its two coefficients, which are
    fitted to every point with equal relative weight.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 3 or frequency.size != response.size:
        raise FitError(f"{frequency.size} points for a one-pole fit")
    if np.any(frequency <= 0) or np.any(response == 0) or \
            not np.all(np.isfinite(response)):
        raise FitError("one-pole fit: frequencies must be positive and the "
                       "response finite and non-zero")
    inverse = 1 / response
    weight = np.abs(response)
    a = np.column_stack([np.ones_like(frequency), 1j * frequency])
    a = np.vstack([(a * weight[:, None]).real, (a * weight[:, None]).imag])
    b = np.concatenate([(inverse * weight).real, (inverse * weight).imag])
    (c0, c1), *_ = np.linalg.lstsq(a, b, rcond=None)
    if c0 == 0 or c1 == 0 or c1 / c0 <= 0:
        raise FitError("one-pole fit: no pole in the left half plane")
    gain = 1 / c0
    pole = c0 / c1
    model = gain / (1 + 1j * frequency / pole)
    error = np.max(np.abs(model - response) / np.abs(response))
    if error > 0.1:
        raise FitError(f"one-pole fit: the response departs {100 * error:.0f}"
                       " % from one pole")
    return gain, pole


def error_pct(model, circuit):
    """100 |model - circuit| / circuit, for a positive circuit figure."""
    if not (math.isfinite(model) and math.isfinite(circuit)) or circuit <= 0:
        raise FitError(f"undershoots {model} (model) and {circuit} "
                       "(circuit): the circuit's must be positive")
    return 100 * abs(model - circuit) / circuit


# ---------------------------------------------------------------------------
# Netlists, bench and ngspice
# ---------------------------------------------------------------------------

def subckt_ports(path, cell):
    """Port list of one .subckt in a netlist file, lower case."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})") from None
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*(?:\n\+[^\n]*)*)", text,
                      flags=re.M | re.I)
    if not match:
        raise FitError(f"{path}: no .subckt {cell}")
    return [w.lower() for w in match.group(1).replace("\n+", " ").split()
            if "=" not in w]


def mos_devices(path, cell="pr_core"):
    """Every MOS inside cell, through its subcircuits: a dict of its
    ngspice name below the cell's instance (xrel.xmkd in the schematic),
    its model, and its drain, gate, source and body nets, a port by its
    own name and an inner net by its path (xrel.rlk)."""
    try:
        cells = extract.read_netlist(path)
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})") from None
    if cell not in cells:
        raise FitError(f"{path}: no .subckt {cell}")
    found = []

    def walk(name, nets, prefix):
        for words in cells[name]["instances"]:
            here = pins(words)
            model = here[-1].lower()
            nodes = [nets.get(w.lower(), prefix + w.lower())
                     for w in here[1:-1]]
            if model in cells:
                inner = cells[model]["ports"]
                if len(inner) != len(nodes):
                    raise FitError(f"{path}: {words[0]} has {len(nodes)} "
                                   f"nets for {len(inner)} ports")
                walk(model, dict(zip(inner, nodes)),
                     f"{prefix}{words[0].lower()}.")
            elif "fet" in model and len(nodes) == 4:
                found.append(dict(zip("dgsb", nodes),
                                  name=prefix + words[0].lower(),
                                  model=model))

    top = cells[cell]["ports"]
    walk(cell, {p: p for p in top}, "")
    return found, top


def me_drain(path, cell="pr_core"):
    """Where the CTEU's EN sits inside cell, as ngspice names it below the
    cell's instance: the far end of ME, the MOS whose gate is the port GE
    and one of whose channel ends is the port ES, found through the cell's
    subcircuits (xfvf.en in the schematic, xfvf_en as extracted).  Every
    such device (fingers drawn apart) must end on one net inside the
    cell."""
    devices, top = mos_devices(path, cell)
    ends = set()
    for device in devices:
        drain, gate, source = device["d"], device["g"], device["s"]
        if gate == "ge" and "es" in (drain, source):
            ends.add(source if drain == "es" else drain)
    if len(ends) != 1 or ends & set(top):
        raise FitError(f"{path}: ME (gate GE, channel at ES) ends on "
                       f"{sorted(ends) or 'nothing'} in {cell}, not on one "
                       "inner net")
    return ends.pop()


def shunt_devices(path, cell="pr_core"):
    """The shunts' devices inside cell, found by the nets they join, each
    a list (fingers drawn apart), and the release's inner nets RLK, RLP
    and RLM.  Ceiling: MDT (VB to NSH), MSH (gate NSH, drain VSH), the top
    of VR's diode (from VSNS, gate MDT's); release: MR1 (gate RLG), MR2
    (gate VSET, VSNS to RLK), MNA (RLA's diode), MNS (gate RLF, at RLK),
    MKD (RLK's diode), MNG (gate RLK, into RLP), MPD (RLP's diode), MPM
    (gate RLP, into RLM), MLH (gate RLP, VIN to RLF), MKB (into RLM, gate
    elsewhere), MK (RLM's diode), MSH (gate RLM, drain VOC) and MPZ (gate
    RLZ).  MPM and MLH share a gate and are told apart by their channels.
    A role no device takes, or an inner net taken two ways, fails."""
    devices, top = mos_devices(path, cell)
    ports = set(top)

    def ends(d):
        return {d["d"], d["s"]}

    def other(d, net):
        rest = ends(d) - {net}
        return rest.pop() if rest else net

    def role(name, test):
        found = [d for d in devices if test(d)]
        if not found:
            raise FitError(f"{path}: no {name} in {cell}")
        return found

    def net(name, found, value):
        nets = {value(d) for d in found}
        if len(nets) != 1 or nets & ports:
            raise FitError(f"{path}: {name} is {sorted(nets)} in {cell}, "
                           "not one inner net")
        return nets.pop()

    def pmos(d):
        return "pfet" in d["model"]

    roles = {}
    roles["r2"] = role("MR2", lambda d: pmos(d) and d["g"] == "vset" and
                       "vsns" in ends(d) and
                       other(d, "vsns") not in ports)
    rlk = net("RLK", roles["r2"], lambda d: other(d, "vsns"))
    roles["kd"] = role("MKD", lambda d: d["g"] == rlk and rlk in ends(d))
    roles["ns"] = role("MNS", lambda d: d["g"] == "rlf" and rlk in ends(d))
    roles["ng"] = role("MNG", lambda d: d["g"] == rlk and
                       rlk not in ends(d))
    rlp = net("RLP", roles["ng"], lambda d: other(d, "vss"))
    roles["pd"] = role("MPD", lambda d: d["g"] == rlp and rlp in ends(d))
    roles["pm"] = role("MPM", lambda d: d["g"] == rlp and
                       not {rlp, "rlf"} & ends(d))
    roles["lh"] = role("MLH", lambda d: d["g"] == rlp and
                       ends(d) == {"vin", "rlf"})
    rlm = net("RLM", roles["pm"], lambda d: other(d, "vin"))
    roles["k"] = role("MK", lambda d: d["g"] == rlm and rlm in ends(d))
    roles["kb"] = role("MKB", lambda d: not pmos(d) and rlm in ends(d) and
                       d["g"] != rlm)
    roles["sr"] = role("the release's MSH", lambda d: d["g"] == rlm and
                       "voc" in ends(d))
    roles["na"] = role("MNA", lambda d: d["g"] == "rla" and
                       "rla" in ends(d))
    roles["r1"] = role("MR1", lambda d: d["g"] == "rlg")
    roles["pz"] = role("MPZ", lambda d: d["g"] == "rlz")
    roles["dt"] = role("MDT", lambda d: ends(d) == {"vb", "nsh"})
    vr = net("VR", roles["dt"], lambda d: d["g"])
    roles["vr"] = role("VR's diode", lambda d: pmos(d) and d["g"] == vr and
                       "vsns" in ends(d))
    roles["sc"] = role("the ceiling's MSH", lambda d: d["g"] == "nsh" and
                       "vsh" in ends(d))
    return roles, {"rlk": rlk, "rlp": rlp, "rlm": rlm}


BLEEDS = (("k1", "vset", "MK1"), ("k3", "vc", "MK3"))


def bleed_devices(path, cell="pr_core"):
    """The amplifier's bleeds inside cell, found by the nets they join, by
    role (BLEEDS), each a list (fingers drawn apart): at VSET, MK1, an NMOS
    from VSET to an inner net from which MK2 runs to VSS on MK1's own gate;
    at VC, MK3 over MK4 the same way.  M1 and M2 run from VSET and VC to
    the tail too, but the tail's gate is not theirs.  A port without its
    bleed fails."""
    devices, top = mos_devices(path, cell)
    ports = set(top)

    def nmos(d):
        return "nfet" in d["model"]

    def below(net, gate):
        return any(nmos(e) and {e["d"], e["s"]} == {net, "vss"} and
                   e["g"] == gate for e in devices)

    roles = {}
    for role, port, name in BLEEDS:
        found = []
        for d in devices:
            if not nmos(d) or port not in (d["d"], d["s"]):
                continue
            inner = d["s"] if d["d"] == port else d["d"]
            if inner not in ports and below(inner, d["g"]):
                found.append(d)
        if not found:
            raise FitError(f"{path}: no {name} (the bleed at "
                           f"{port.upper()}) in {cell}")
        roles[role] = found
    return roles


class Bench:
    """benches/load_step.sp: its element lines, load edges and the DUT."""

    def __init__(self, path=BENCH):
        try:
            with open(path, encoding="utf-8") as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise FitError(f"{path}: cannot read ({error.strerror})") \
                from None
        if not lines:
            raise FitError(f"{path}: empty")
        self.title = lines[0]
        body = []
        control = []
        inside = False
        for line in lines[1:]:
            word = line.split()[0].lower() if line.split() else ""
            if word == ".control":
                inside = True
            if inside:
                control.append(line)
            elif word and not word.startswith("*") and word not in (
                    ".include", ".end", ".lib"):
                body.append(line)
            if word == ".endc":
                inside = False
        self.body, self.control = body, control
        duts = [b for b in body if b.split()[-1].lower() == "pr_ldo"]
        loads = [b for b in body if b.split()[0].lower() == "iload"]
        if len(duts) != 1 or len(loads) != 1:
            raise FitError(f"{path}: expected one pr_ldo and one iload line")
        self.dut = duts[0]
        self.dut_name = self.dut.split()[0].lower()
        self.load = loads[0]
        self.nets = [w.lower() for w in self.dut.split()[1:-1]]
        match = re.search(r"pwl\s*\(([^)]*)\)", self.load, flags=re.I)
        if not match:
            raise FitError(f"{path}: the load is not a PWL")
        values = [spice_number(w) for w in match.group(1).split()]
        if len(values) < 4 or len(values) % 2:
            raise FitError(f"{path}: the load PWL has {len(values)} values")
        time, current = values[0::2], values[1::2]
        self.light, self.heavy = min(current), max(current)
        rises = [(time[k], time[k + 1]) for k in range(len(time) - 1)
                 if current[k] == self.light and current[k + 1] == self.heavy]
        falls = [(time[k], time[k + 1]) for k in range(len(time) - 1)
                 if current[k] == self.heavy and current[k + 1] == self.light]
        if len(rises) != 1 or len(falls) != 1:
            raise FitError(f"{path}: the load PWL needs one rise and one fall")
        self.rise, self.fall = rises[0], falls[0]
        outputs = [c for c in control if c.split()[:1] == ["wrdata"]]
        if len(outputs) != 1:
            raise FitError(f"{path}: expected one wrdata line")
        self.output = outputs[0].split()[1]

    def model_control(self):
        """The control section without what reads the regulator's inner
        nodes or devices (its instance's hierarchy, which the model does
        not have): such a line, and every line that uses a vector one of
        them defines, is left out, and a save keeps its other vectors.
        The step's wrdata line must remain."""
        inner = re.compile(rf"(?<!\w){re.escape(self.dut_name)}\.",
                           flags=re.I)
        dropped = set()
        kept = []
        for line in self.control:
            words = line.split()
            word = words[0].lower() if words else ""
            if word == "save":
                saved = [w for w in words[1:] if not inner.search(w)]
                if saved:
                    kept.append(" ".join(["save", *saved]))
                continue
            uses = inner.search(line) or any(
                re.search(rf"(?<![\w.@]){re.escape(name)}(?![\w.])", line,
                          flags=re.I) for name in dropped)
            if not uses:
                kept.append(line)
                continue
            if word in ("let", "meas", "measure") and len(words) > 2:
                name = words[1] if word == "let" else words[2]
                dropped.add(name.split("=")[0].lower())
            if word == "wrdata":
                raise FitError(f"the bench's wrdata line reads the "
                               f"regulator's inner nodes: {line.strip()}")
        return kept

    def deck(self, includes, dut=None, load=None, control=None, extra=""):
        """The bench with its includes, DUT, load or control replaced."""
        body = []
        for line in self.body:
            if line is self.dut and dut is not None:
                line = dut
            elif line is self.load and load is not None:
                line = load
            body.append(line)
        control = self.control if control is None else control
        return "\n".join([self.title, *includes, extra, *body, *control,
                          ".end", ""])


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*",
                         text.lower())
    try:
        return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    except (AttributeError, ValueError):
        raise FitError(f"'{text}' is not a SPICE number") from None


def pins(words):
    """An instance line's words without its parameters."""
    return [w for w in words if "=" not in w]


class Hierarchy:
    """Node names of pr_ldo's nets as ngspice prints them in the bench."""

    def __init__(self, bench):
        self.cells = extract.read_subcircuits(IP)
        for cell in ("pr_ldo", "pr_reg"):
            if cell not in self.cells:
                raise FitError(f"ip/: no {cell}")
        self.dut = bench.dut.split()[0].lower()
        self.top = bench.nets

    def instance(self, cell, model):
        found = [w for w in self.cells[cell]["instances"]
                 if pins(w)[-1].lower() == model]
        if len(found) != 1:
            raise FitError(f"{cell}: {len(found)} instances of {model}")
        return found[0]

    def reg_nets(self, model):
        """pr_reg nets on the ports of its one instance of model."""
        return [w.lower() for w in pins(self.instance("pr_reg", model))[1:-1]]

    def node(self, reg_net):
        """ngspice name of a pr_reg net in the bench."""
        reg = self.instance("pr_ldo", "pr_reg")
        reg_ports = self.cells["pr_reg"]["ports"]
        if reg_net not in reg_ports:
            return f"{self.dut}.{reg[0].lower()}.{reg_net}"
        ldo_net = pins(reg)[1:-1][reg_ports.index(reg_net)].lower()
        ldo_ports = self.cells["pr_ldo"]["ports"]
        if ldo_net not in ldo_ports:
            return f"{self.dut}.{ldo_net}"
        return self.top[ldo_ports.index(ldo_net)]


def run(deck, folder, osdi=None, outputs=()):
    """ngspice in batch mode in folder; stdout, or FitError on any failure."""
    os.makedirs(folder, exist_ok=True)
    init = extract.SPICEINIT + (f"osdi {osdi}\n" if osdi else "")
    with open(os.path.join(folder, ".spiceinit"), "w",
              encoding="utf-8") as handle:
        handle.write(init)
    path = os.path.join(folder, "run.sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(deck)
    for name in outputs:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True,
                            text=True, cwd=folder, env=environment,
                            check=False)
    with open(os.path.join(folder, "run.log"), "w",
              encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    check_run(result.returncode, result.stdout + result.stderr, folder)
    for name in outputs:
        if not os.path.exists(os.path.join(folder, name)):
            raise FitError(f"{folder}: ngspice wrote no {name}")
    return result.stdout


FAILURES = re.compile(r"^\s*(error|.*timestep too small|"
                      r".*simulation\(s\) aborted|.*could not find)",
                      flags=re.I | re.M)


def check_run(returncode, log, folder):
    found = FAILURES.search(log)
    if returncode != 0 or found:
        line = found.group(0).strip() if found else f"exit {returncode}"
        raise FitError(f"ngspice failed in {folder}: {line}")


PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+?)\s*(?:,\s*(\S+))?\s*$",
                     flags=re.M)


def printed(stdout, names):
    """Values printed as 'name = x' or 'name = re,im', in order, per name.

    Every name must appear, and each of its values must be a number; a
    name printed n times gives a list of n.
    """
    wanted = {n.lower() for n in names}
    found = {}
    for match in PRINTED.finditer(stdout):
        name = match.group(1).lower()
        if name not in wanted:
            continue
        try:
            value = float(match.group(2))
            if match.group(3) is not None:
                value = complex(value, float(match.group(3)))
        except ValueError:
            raise FitError(f"ngspice printed {match.group(0).strip()!r}, "
                           "not a number") from None
        found.setdefault(name, []).append(value)
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise FitError(f"ngspice printed no {', '.join(missing)}")
    return {n: found[n.lower()] for n in names}


def table(path, columns):
    table_ = wrdata.read_table(path, columns)
    return [table_[c] for c in columns]


# ---------------------------------------------------------------------------
# Simulations
# ---------------------------------------------------------------------------

class Setup:
    """Corner, files and folders of one run."""

    def __init__(self, folder, header, netlist, temp, bench):
        self.folder = folder
        self.includes = [f".include {header}", f".include {netlist}",
                         f".include {os.path.join(IP, 'pr_reg.sp')}",
                         f".include {os.path.join(IP, 'pr_ldo.sp')}"]
        self.blocks = [f".include {header}", f".include {netlist}"]
        self.header = header
        self.netlist = netlist
        self.ut = BOLTZMANN_OVER_Q * (temp + KELVIN)
        self.bench = bench
        self.hierarchy = Hierarchy(bench)
        self.core = subckt_ports(netlist, "pr_core")
        self.en = me_drain(netlist)
        # the amplifier's bleeds are read in the shunts' runs
        roles, inner = shunt_devices(netlist)
        roles.update(bleed_devices(netlist))
        self.shunts = roles, inner
        self.pass_ = subckt_ports(netlist, "pr_pass")
        self.filt = subckt_ports(netlist, "pr_filt")
        self.fb = subckt_ports(netlist, "pr_fb")

    def sub(self, name):
        return os.path.join(self.folder, name)


def reg_passives(instances):
    """pr_reg's capacitors and resistors as the model places them: the
    model parameter, instance name and kit device of each ("c" for a plain
    capacitor, a wire load).  A passive that PASSIVES does not name, one
    on other nets, or one missing fails."""
    found = {}
    for words in instances:
        name = words[0].lower()
        model = pins(words)[-1].lower()
        if name.startswith("c"):
            key, model = name, "c"
        elif "cap_mim" in model or "res_high_po" in model:
            key = name[1:]
        else:
            continue
        ends = {w.lower() for w in words[1:3]}
        if key not in PASSIVES or PASSIVES[key] != ends:
            raise FitError(f"pr_reg: {name} on {sorted(ends)} is not a "
                           "passive the model places")
        found[key] = (name, model)
    absent = sorted(set(PASSIVES) - set(found))
    if absent:
        raise FitError(f"pr_reg has no {', '.join(absent)}")
    return found


def operating_point(setup):
    """Every block port's voltage in the regulator at the light load, and
    pr_reg's passives."""
    h = setup.hierarchy
    nets = set()
    for model in ("pr_core", "pr_pass", "pr_filt", "pr_fb"):
        nets.update(h.reg_nets(model))
    nets.discard("vss")
    nodes = {net: h.node(net) for net in sorted(nets)}
    passives = {}
    prints = []
    reg = setup.hierarchy.cells["pr_reg"]
    placed = reg_passives(reg["instances"] + reg["capacitors"])
    for key, (name, model) in placed.items():
        path = ".".join([h.dut, h.instance("pr_ldo", "pr_reg")[0],
                         name]).lower()
        if model == "c":
            passives[key] = [f"@c.{path}[capacitance]"]
        elif "cap_mim" in model:
            passives[key] = [f"@c.{path}.c1[capacitance]"]
        else:
            passives[key] = [f"@r.{path}.rbody[r]", f"@r.{path}.rhead[r]"]
        prints += passives[key]
    load = re.sub(r"pwl\s*\([^)]*\)", f"dc {setup.bench.light}",
                  setup.bench.load, flags=re.I)
    voltages = [f"v({n})" for n in nodes.values()]
    control = [".control", "op"] + [f"print {p}" for p in voltages + prints] \
        + [".endc"]
    stdout = run(setup.bench.deck(setup.includes, load=load,
                                  control=control), setup.sub("op"))
    values = printed(stdout, voltages + prints)
    op = {net: values[f"v({node})"][0] for net, node in nodes.items()}
    op["vss"] = 0.0
    for key, names in passives.items():
        op[key] = sum(values[n][0] for n in names)
    return op


def port_sources(ports, nets, op, skip=()):
    """A source on each port of a block at its regulator voltage, AC off."""
    return [f"v_{port} n_{port} 0 dc {op[net]:.9g} ac 0"
            for port, net in zip(ports, nets)
            if net != "vss" and port not in skip]


def instance(name, ports, nets, cell):
    """The block on those sources, VSS on ground."""
    nodes = ["0" if net == "vss" else f"n_{port}"
             for port, net in zip(ports, nets)]
    return f"{name} {' '.join(nodes)} {cell}"


# the CTEU's GE sweeps: GE_RUNS at VB levels from 0.1 V to its own, ES at
# its own, for MES's triode; and ES_RUNS with ES lowered in ES_STEP steps,
# VB at its own, for ME's body effect.  A read is a port's current, or,
# for EN_READ, EN's voltage inside the core (me_drain)
GE_RUNS = 4
ES_RUNS = 2
ES_STEP = 0.15
EN_READ = "en"
GE_READS = ("vsns", "vb", "es", EN_READ)

# Spans and levels below are functions of the held port voltages (V, keyed
# by port): a sweep gives its source, low, high and step, a hold its
# source and level.


def ge_sweep(v):
    return "v_ge", max(v["gb"] - 0.8, 0.05), v["vddea"], 0.005


def vb_level(k):
    return lambda v: ("v_vb", 0.1 + k * (v["vb"] - 0.1) / (GE_RUNS - 1))


def es_level(k):
    return lambda v: ("v_es", v["es"] - ES_STEP * k)


# gate capacitances over one port's voltage: the port swept, the ports
# driven in turn at each point, and the sweep's span, (low, high); the
# loads' gates are at VSET and VC, M8's at VSET
GATE_SWEEPS = {"vset": (("vset", "vsns", "vddea"),
                        lambda v: (max(v["vset"] - 0.35, 0.2),
                                   v["vddea"] - 0.03)),
               "vc": (("vc", "vddea"),
                      lambda v: (max(v["vc"] - 0.4, 0.2), v["vddea"] - 0.03))}
GATE_POINTS = 12

CORE_SWEEPS = [
    # name, source held elsewhere for the run, sweep, currents read
    ("vset", None, lambda v: ("v_vset", 0.2, v["vddea"], 0.01),
     ("vsns", "vset", "vc", "vddea", "vb")),
    ("vc", None, lambda v: ("v_vc", 0.3, v["vddea"], 0.01),
     ("vsns", "vset", "vc", "vddea", "vb")),
    ("vfb", None,
     lambda v: ("v_vfb", v["vref"] - 0.15, v["vref"] + 0.15, 0.002),
     ("vset", "vc")),
    ("vb", None, lambda v: ("v_vb", 0.05, v["vsns"], 0.01),
     ("vsns", "vb", "xd", "vg", EN_READ)),
    *[(f"ge{k}", vb_level(k), ge_sweep, GE_READS) for k in range(GE_RUNS)],
    *[(f"es{k}", es_level(k), ge_sweep, GE_READS)
      for k in range(1, ES_RUNS + 1)],
    ("gb", None, lambda v: ("v_gb", v["gb"] - 0.3, v["vddea"], 0.005),
     ("gb",)),
    ("xg", None, lambda v: ("v_xg", 0.2, 1.2, 0.01), ("vg", "xd")),
    ("vg", None, lambda v: ("v_vg", v["vb"] + 0.1, v["vin"], 0.01),
     ("vg", "xd")),
    ("xd", None, lambda v: ("v_xd", 0.05, v["vg"], 0.01), ("vg", "xd")),
    ("slice", None, lambda v: ("v_slice", 0.3, 1.2, 0.01), ("slice", "xd")),
    ("ibias", None, lambda v: ("v_ibias", 0.3, 1.0, 0.01), ("ibias",)),
]


def column(read):
    """The column of a sweep's table that holds one read."""
    return "v_en" if read == EN_READ else f"i(v_{read})"


def sweep_line(sweep, volts):
    """A DC sweep's source, low, high and step as the deck writes them."""
    source, low, high, step = sweep(volts)
    return f"{source} {low:.6g} {high:.6g} {step:.6g}"


def held_level(hold, volts):
    """The source that a sweep holds elsewhere, and its level as the deck
    writes it (six figures)."""
    source, level = hold(volts)
    return source, float(f"{level:.6g}")


def core_block(setup, op):
    """pr_core alone, ports held at the regulator's: sweeps and .ac."""
    ports = setup.core
    for need in ("vin", "vsns", "vddea", "vss", "vref", "vfb", "ibias", "vg",
                 "vc", "vb", "xd", "xg", "slice", "vset", "ge", "gb", "es"):
        if need not in ports:
            raise FitError(f"pr_core has no port {need.upper()}")
    nets = setup.hierarchy.reg_nets("pr_core")
    if len(nets) != len(ports):
        raise FitError("pr_core's ports and pr_reg's instance differ")
    volts = {p: op[n] for p, n in zip(ports, nets)}
    held = [p for p, n in zip(ports, nets) if n != "vss"]
    sources = port_sources(ports, nets, op)
    lines = ["* pr_core alone, ports at the regulator's light-load values",
             *setup.blocks, *sources, instance("x1", ports, nets, "pr_core"),
             ".control", "set wr_singlescale", "set wr_vecnames", "op",
             "print " + " ".join(f"i(v_{p})" for p in held)]
    # capacitance matrix at 1 MHz, one port driven at a time, at the op
    for p in held:
        lines += [f"alter v_{q} acmag={1 if q == p else 0}" for q in held]
        lines += ["ac lin 1 1meg 1meg",
                  "print " + " ".join(f"i(v_{q})" for q in held)]
    lines += [f"alter v_{q} acmag=0" for q in held]
    # the same, at points along VSET and along VC, the ports that share a
    # gate with them
    spans = {}
    for port, (driven, span) in GATE_SWEEPS.items():
        low, high = span(volts)
        spans[port] = np.linspace(low, high, GATE_POINTS)
        for v in spans[port]:
            lines.append(f"alter v_{port} dc={v:.6g}")
            for d in driven:
                lines += [f"alter v_{d} acmag=1", "ac lin 1 1meg 1meg"]
                lines += [f"let g{port}_{q} = i(v_{q})" for q in driven]
                lines += ["print " + " ".join(f"g{port}_{q}" for q in driven),
                          f"alter v_{d} acmag=0"]
        lines.append(f"alter v_{port} dc={volts[port]:.9g}")
    # VC to VB through the M7 mirror, and GE to VB through the CTEU
    for port, name, top in (("vc", "mirror", "100meg"),
                            ("ge", "cteu", "1g")):
        lines += [f"alter v_{port} acmag=1", f"ac dec 10 1k {top}",
                  "let y_re = real(i(v_vb))", "let y_im = imag(i(v_vb))",
                  f"wrdata core_{name}.dat y_re y_im",
                  f"alter v_{port} acmag=0"]
    outputs = ["core_mirror.dat", "core_cteu.dat"]
    # DC sweeps, one port at a time
    for name, hold, sweep, reads in CORE_SWEEPS:
        if hold:
            source, level = held_level(hold, volts)
            lines.append(f"alter {source} dc={level:.6g}")
        lines.append(f"dc {sweep_line(sweep, volts)}")
        if EN_READ in reads:
            lines.append(f"let v_en = v(x1.{setup.en})")
        lines.append(f"wrdata core_{name}.dat "
                     + " ".join(column(r) for r in reads))
        if hold:
            lines.append(f"alter {source} dc={volts[source[2:]]:.9g}")
        outputs.append(f"core_{name}.dat")
    lines += [".endc", ".end", ""]
    folder = setup.sub("core")
    stdout = run("\n".join(lines), folder, outputs=outputs)
    names = [f"i(v_{p})" for p in held]
    values = printed(stdout, names)
    count = 1 + len(held)
    for name in names:
        if len(values[name]) != count:
            raise FitError(f"pr_core: {name} printed {len(values[name])} "
                           f"times, {count} expected")
    block = {"volts": volts, "folder": folder, "held": held}
    # currents into the core at each port
    block["op"] = {p: -values[f"i(v_{p})"][0] for p in held}
    n = len(held)
    y = np.zeros((n, n), dtype=complex)
    for j in range(n):
        for i, q in enumerate(held):
            value = values[f"i(v_{q})"][1 + j]
            if not isinstance(value, complex):
                raise FitError(f"pr_core: {q}'s ac current is not complex")
            y[i, j] = -value
    block["c"] = y.imag / (2 * math.pi * 1e6)
    block["gates"] = gate_matrices(stdout, spans)
    return block


def gate_matrices(stdout, spans):
    """Capacitance matrices along each gate sweep: for each swept port, its
    voltages and, at each, the matrix over the ports driven there, as
    {(port, driven): F}."""
    found = {}
    for port, (driven, _) in GATE_SWEEPS.items():
        names = [f"g{port}_{q}" for q in driven]
        values = printed(stdout, names)
        count = len(spans[port]) * len(driven)
        matrices = []
        for name in names:
            if len(values[name]) != count or not all(
                    isinstance(x, complex) for x in values[name]):
                raise FitError(f"pr_core: {name} printed "
                               f"{len(values[name])} ac values, {count} "
                               "expected")
        for k in range(len(spans[port])):
            matrices.append({
                (q, d): -values[f"g{port}_{q}"][k * len(driven) + j].imag
                / (2 * math.pi * 1e6)
                for j, d in enumerate(driven) for q in driven})
        found[port] = (np.asarray(spans[port]), matrices)
    return found


def core_sweep(block, name):
    """A sweep's voltage and its reads: currents into the core, and EN's
    voltage as it is."""
    sweep = dict((s[0], s) for s in CORE_SWEEPS)[name]
    columns = ["v-sweep"] + [column(r) for r in sweep[3]]
    data = table(os.path.join(block["folder"], f"core_{name}.dat"), columns)
    return [data[0]] + [d if r == EN_READ else -d
                        for r, d in zip(sweep[3], data[1:])]


# ---------------------------------------------------------------------------
# The shunts' block runs: pr_core, its ports held as for core_block
# ---------------------------------------------------------------------------
# A read is "i:PORT", the current into the core there, "id:ROLE", the drain
# current of a role's devices (shunt_devices, bleed_devices), summed,
# positive as each conducts, or "v:NET", the voltage of an inner net (RLK,
# RLP, RLM).

CORE_SPANS = {s[0]: s[2] for s in CORE_SWEEPS}
VSH_DROP = 0.4           # V, the ceiling's MSH swept again this much lower


def nsh_sweep(v):
    return "v_nsh", 0.0, 1.2, 0.01


SHUNT_SWEEPS = [
    # name, hold, sweep, reads
    # VSNS's currents beside M8, and MDT's from VB, along the core's own
    # VSET and VB sweeps, point for point
    ("vset", None, CORE_SPANS["vset"], ("id:r1", "id:r2", "id:vr")),
    ("vb", None, CORE_SPANS["vb"], ("id:r1", "id:r2", "id:vr", "id:dt",
                                    "i:nsh")),
    # the ceiling: NSH's sinks, MDT and MSH over NSH, MSH at two drains;
    # VB at VSNS, so that MDT's drain junction into its well (on VB) stays
    # shut over the sweep
    ("nsh", lambda v: ("v_vb", v["vsns"]), nsh_sweep,
     ("i:nsh", "id:dt", "id:sc")),
    ("nsh_low", lambda v: ("v_vsh", v["vsh"] - VSH_DROP), nsh_sweep,
     ("id:sc",)),
    # the release: VSET lowered until the shunt takes several mA, so that
    # each device of the excess's path, and MLH on RLP, is read on its own
    # terminals
    ("fire", None, lambda v: ("v_vset", max(v["vset"] - 0.25, 0.2),
                              min(v["vset"] + 0.03, v["vddea"]), 0.002),
     ("v:rlk", "v:rlp", "v:rlm", "id:r2", "id:ns", "id:kd", "id:ng",
      "id:pd", "id:pm", "id:kb", "id:k", "id:sr", "id:lh")),
    ("rlf", None, lambda v: ("v_rlf", max(v["rlf"] - 0.3, 0.05),
                             v["rlf"] + 0.2, 0.005), ("v:rlk", "id:ns")),
    ("rla", None, lambda v: ("v_rla", v["rla"] - 0.3, v["rla"] + 0.3,
                             0.005), ("id:na",)),
    ("rlg", None, lambda v: ("v_rlg", v["rlg"] - 0.25,
                             min(v["rlg"] + 0.3, v["vsns"]), 0.005),
     ("id:r1",)),
    ("rlz", None, lambda v: ("v_rlz", v["vin"] - 1.0, v["vin"], 0.01),
     ("id:pz",)),
    # the amplifier's bleeds MK1 (VSET) and MK3 (VC), each port from 0 V,
    # for their knee, to VDDEA: the core's VSET and VC sweeps are on the
    # same points, and the amplifier's KCL takes the bleeds out along them
    ("bleed_vset", None, lambda v: ("v_vset", 0.0, v["vddea"], 0.01),
     ("id:k1", "id:k3")),
    ("bleed_vc", None, lambda v: ("v_vc", 0.0, v["vddea"], 0.01),
     ("id:k1", "id:k3")),
]
NSH_POINTS = 12
FIRE_CURRENT = 1e-3      # A, the release's shunt where its nodes are read
CHARGE = ("cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb", "cbg",
          "cbd", "cbs", "cbb", "cgso", "cgdo", "capbd", "capbs")


def shunt_column(read):
    """The column of a shunt sweep's table that holds one read."""
    kind, name = read.split(":")
    return f"i(v_{name})" if kind == "i" else f"{kind}_{name}"


def device_vector(device, value="id"):
    return f"@m.x1.{device['name']}.m{device['model']}[{value}]"


def shunt_block(setup, op):
    """The shunts' sweeps, NSH's capacitance along NSH and the release's
    inner nodes' capacitances where its shunt takes FIRE_CURRENT."""
    ports = setup.core
    for need in ("nsh", "vsh", "rla", "rlf", "rlz", "rlg", "voc"):
        if need not in ports:
            raise FitError(f"pr_core has no port {need.upper()}")
    nets = setup.hierarchy.reg_nets("pr_core")
    volts = {p: op[n] for p, n in zip(ports, nets)}
    roles, inner = setup.shunts
    saved = [device_vector(d) for r in roles.values() for d in r]
    lines = ["* the shunts of pr_core, ports at the regulator's light-load "
             "values", *setup.blocks, *port_sources(ports, nets, op),
             instance("x1", ports, nets, "pr_core"), ".control",
             "set wr_singlescale", "set wr_vecnames",
             "save all " + " ".join(saved)]
    outputs = []
    for name, hold, sweep, reads in SHUNT_SWEEPS:
        if hold:
            source, level = held_level(hold, volts)
            lines.append(f"alter {source} dc={level:.6g}")
        lines.append(f"dc {sweep_line(sweep, volts)}")
        for read in reads:
            kind, what = read.split(":")
            if kind == "id":
                lines.append(f"let id_{what} = " + " + ".join(
                    device_vector(d) for d in roles[what]))
            elif kind == "v":
                lines.append(f"let v_{what} = v(x1.{inner[what]})")
        lines.append(f"wrdata sh_{name}.dat "
                     + " ".join(shunt_column(r) for r in reads))
        if hold:
            lines.append(f"alter {source} dc={volts[source[2:]]:.9g}")
        outputs.append(f"sh_{name}.dat")
    # NSH's own capacitance along NSH, every other port held
    _, low, high, _ = nsh_sweep(volts)
    points = np.linspace(max(low, 0.05), high, NSH_POINTS)
    lines.append("alter v_nsh acmag=1")
    for level in points:
        lines += [f"alter v_nsh dc={level:.6g}", "ac lin 1 1meg 1meg",
                  "let c_nsh = -imag(i(v_nsh)) / (2 * pi * 1meg)",
                  "print c_nsh"]
    lines += [".endc", ".end", ""]
    folder = setup.sub("shunts")
    stdout = run("\n".join(lines), folder, outputs=outputs)
    found = printed(stdout, ["c_nsh"])["c_nsh"]
    if len(found) != NSH_POINTS:
        raise FitError(f"shunts: NSH's capacitance printed {len(found)} "
                       f"times, {NSH_POINTS} expected")
    block = {"volts": volts, "folder": folder,
             "nsh_c": (points, np.array(found, dtype=float))}
    # the release's inner nodes where its shunt takes FIRE_CURRENT
    fire = shunt_sweep(block, "fire")
    reads = dict((s[0], s[3]) for s in SHUNT_SWEEPS)["fire"]
    x, shunt = fire[0], fire[1 + reads.index("id:sr")]
    block["fire_vset"] = fire_level(x, shunt)
    block["inner"] = inner_capacitances(setup, op, block["fire_vset"],
                                        roles, inner)
    return block


def fire_level(vset, shunt, current=FIRE_CURRENT):
    """The VSET at which the release's shunt takes current, from the fire
    sweep: the shunt must rise through it as VSET falls, once."""
    vset, shunt = (np.asarray(a, dtype=float) for a in (vset, shunt))
    order = np.argsort(vset)
    vset, shunt = vset[order], shunt[order]
    above = shunt >= current
    if vset.size < 2 or not above.any() or above.all() or \
            np.any(np.diff(above.astype(int)) > 0):
        raise FitError(f"release: the shunt does not rise once through "
                       f"{current:g} A as VSET falls")
    k = int(np.argmin(above))           # first point below the current
    return float(np.interp(current, [shunt[k], shunt[k - 1]],
                           [vset[k], vset[k - 1]]))


def inner_capacitances(setup, op, vset, roles, inner):
    """Capacitance of RLK, RLP and RLM to everything held, from the kit's
    charge matrices of the devices on each, at VSET = vset."""
    ports = setup.core
    nets = setup.hierarchy.reg_nets("pr_core")
    devices = {d["name"]: d for r in roles.values() for d in r}
    on = {name: d for name, d in devices.items()
          if set(inner.values()) & {d["d"], d["g"], d["s"], d["b"]}}
    prints = [device_vector(d, value) for d in on.values()
              for value in CHARGE]
    lines = ["* the release's inner nodes, its shunt on", *setup.blocks,
             *port_sources(ports, nets, op),
             instance("x1", ports, nets, "pr_core"), ".control",
             f"alter v_vset dc={vset:.9g}", "op",
             *[f"print {p}" for p in prints], ".endc", ".end", ""]
    stdout = run("\n".join(lines), setup.sub("inner"))
    values = printed(stdout, prints)
    reads = [(d, {value: values[device_vector(d, value)][0]
                  for value in CHARGE}) for d in on.values()]
    return {net: node_capacitance(path, reads)
            for net, path in inner.items()}


def node_capacitance(node, devices):
    """A node's capacitance with every other node held: for each device
    (its nets d, g, s, b and the kit's values), the intrinsic dQ/dV
    entries between terminals on the node, whose s row is what the g, d
    and b rows leave, and the overlaps and junctions that join the node to
    a terminal off it."""
    total = 0.0
    for nets, c in devices:
        on = [t for t in "gdsb" if nets[t] == node]
        for x in on:
            for y in on:
                if x == "s":
                    total -= sum(c[f"c{r}{y}"] for r in "gdb")
                else:
                    total += c[f"c{x}{y}"]
        for value, (a, b) in (("cgso", "gs"), ("cgdo", "gd"),
                              ("capbd", "db"), ("capbs", "sb")):
            if (nets[a] == node) != (nets[b] == node):
                total += c[value]
    if not total > 0:
        raise FitError(f"{node}: no capacitance ({total:.3g} F)")
    return total


def shunt_sweep(block, name):
    """A shunt sweep's voltage and its reads: currents into the core at a
    port, devices' currents and inner voltages as read."""
    sweep = dict((s[0], s) for s in SHUNT_SWEEPS)[name]
    columns = ["v-sweep"] + [shunt_column(r) for r in sweep[3]]
    data = table(os.path.join(block["folder"], f"sh_{name}.dat"), columns)
    return [data[0]] + [-d if r.startswith("i:") else d
                        for r, d in zip(sweep[3], data[1:])]



def pass_block(setup, op, points=7):
    """pr_pass alone: DC grid of VG and VOUT, and .ac along VG."""
    ports = setup.pass_
    for need in ("vin", "vg", "vout", "slice", "pull"):
        if need not in ports:
            raise FitError(f"pr_pass has no port {need.upper()}")
    nets = setup.hierarchy.reg_nets("pr_pass")
    volts = {p: op[n] for p, n in zip(ports, nets)}
    vin = volts["vin"]
    held = [p for p, n in zip(ports, nets) if n != "vss"]
    sources = port_sources(ports, nets, op)
    gates = np.linspace(volts["vg"], volts["vg"] - 0.6, points)
    lines = ["* pr_pass alone, ports at the regulator's light-load values",
             *setup.blocks, *sources, instance("x1", ports, nets, "pr_pass"),
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc v_vg {vin - 1.3:.6g} {vin - 0.2:.6g} 0.01 "
             f"v_vout {vin - 0.8:.6g} {vin - 0.01:.6g} 0.07",
             "wrdata pass_dc.dat i(v_vout) i(v_slice) i(v_pull)"]
    for k, vg in enumerate(gates):
        lines += [f"alter v_vg dc={vg:.6g}", f"alter v_pull dc={vg:.6g}",
                  "alter v_vg acmag=1", "ac lin 1 1meg 1meg",
                  "print i(v_vin) i(v_vout)"]
    lines += [f"alter v_vg dc={volts['vg']:.6g}",
              f"alter v_pull dc={volts['pull']:.6g}",
              "alter v_vg acmag=0", "alter v_vout acmag=1",
              "ac lin 1 1meg 1meg", "print i(v_vout)", ".endc", ".end", ""]
    folder = setup.sub("pass")
    stdout = run("\n".join(lines), folder, outputs=["pass_dc.dat"])
    values = printed(stdout, ["i(v_vin)", "i(v_vout)"])
    if len(values["i(v_vin)"]) != points or \
            len(values["i(v_vout)"]) != points + 1:
        raise FitError("pr_pass: .ac values missing")
    omega = 2 * math.pi * 1e6
    vg_data, i_out, i_slice, i_pull = table(
        os.path.join(folder, "pass_dc.dat"),
        ["v-sweep", "i(v_vout)", "i(v_slice)", "i(v_pull)"])
    count = len(vg_data)
    steps = int(round((0.79) / 0.07)) + 1
    if count % steps:
        raise FitError(f"pr_pass: {count} DC points, not a grid of {steps}")
    vout = np.repeat(np.linspace(vin - 0.8, vin - 0.8 + 0.07 * (steps - 1),
                                 steps), count // steps)
    return {"volts": volts, "vin": vin, "vg": vg_data, "vout": vout,
            "i_out": i_out, "i_slice": i_slice, "i_pull": i_pull,
            "gates": gates,
            "c_gs": np.array([v.imag for v in values["i(v_vin)"]]) / omega,
            "c_gd": np.array([v.imag for v in values["i(v_vout)"][:points]])
            / omega,
            "c_out": -values["i(v_vout)"][points].imag / omega}


AC_FREQUENCY = 1e6      # Hz, where the capacitances are read


def passive_blocks(setup, op):
    """pr_filt: RF from .op, CF from the one-pole .ac; pr_fb: its halves
    from .op with VFB open, and VFB's capacitance from .ac with VFB driven
    and VSNS held."""
    f_ports, f_nets = setup.filt, setup.hierarchy.reg_nets("pr_filt")
    b_ports, b_nets = setup.fb, setup.hierarchy.reg_nets("pr_fb")
    for ports, need in ((f_ports, ("vsns", "vddea")),
                        (b_ports, ("vsns", "vfb"))):
        for port in need:
            if port not in ports:
                raise FitError(f"no port {port.upper()} on a passive block")
    fv = {p: op[n] for p, n in zip(f_ports, f_nets)}
    bv = {p: op[n] for p, n in zip(b_ports, b_nets)}
    f_pins = ["0" if n == "vss" else f"f_{p}" for p, n in zip(f_ports,
                                                             f_nets)]
    b_pins = ["0" if n == "vss" else f"b_{p}" for p, n in zip(b_ports,
                                                             b_nets)]
    c_pins = [p.replace("b_", "c_", 1) for p in b_pins]
    lines = ["* pr_filt and pr_fb alone", *setup.blocks,
             f"vf_vsns f_vsns 0 dc {fv['vsns']:.9g} ac 1",
             f"vf_vddea f_vddea 0 dc {fv['vddea']:.9g}",
             f"xf {' '.join(f_pins)} pr_filt",
             f"vo_vsns o_vsns 0 dc {fv['vsns']:.9g} ac 1",
             "xo " + " ".join("0" if n == "vss" else
                              ("o_vsns" if p == "vsns" else f"o_{p}")
                              for p, n in zip(f_ports, f_nets)) + " pr_filt",
             f"vb_vsns b_vsns 0 dc {bv['vsns']:.9g}",
             f"xb {' '.join(b_pins)} pr_fb",
             f"vc_vsns c_vsns 0 dc {bv['vsns']:.9g} ac 0",
             f"vc_vfb c_vfb 0 dc {bv['vfb']:.9g} ac 0",
             f"xc {' '.join(c_pins)} pr_fb",
             ".control", "set wr_singlescale", "set wr_vecnames", "op",
             "print i(vf_vsns) i(vb_vsns) v(b_vfb)",
             "ac dec 20 100 1g", "let h_re = real(v(o_vddea))",
             "let h_im = imag(v(o_vddea))", "wrdata filt.dat h_re h_im",
             "alter vf_vsns acmag=0", "alter vo_vsns acmag=0",
             "alter vc_vfb acmag=1",
             f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
             "print i(vc_vfb)", ".endc", ".end", ""]
    folder = setup.sub("passives")
    stdout = run("\n".join(lines), folder, outputs=["filt.dat"])
    found = read_passives(stdout, fv, bv)
    found["filt"] = os.path.join(folder, "filt.dat")
    return found


def read_passives(stdout, fv, bv):
    """RF, pr_fb's halves and VFB's capacitance from what the passive
    blocks' deck prints; fv and bv hold the ports' voltages of pr_filt
    and pr_fb."""
    values = printed(stdout, ["i(vf_vsns)", "i(vb_vsns)", "v(b_vfb)",
                              "i(vc_vfb)"])
    for name, kind, count in (("i(vf_vsns)", float, 1),
                              ("i(vb_vsns)", float, 1),
                              ("v(b_vfb)", float, 1),
                              ("i(vc_vfb)", complex, 1)):
        if len(values[name]) != count or \
                not isinstance(values[name][0], kind):
            raise FitError(f"passive blocks: {name} printed "
                           f"{values[name]}, one {kind.__name__} expected")
    found = {"rf": (fv["vsns"] - fv["vddea"]) / -values["i(vf_vsns)"][0]}
    # currents into the blocks
    found.update(divider(bv["vsns"], values["v(b_vfb)"][0],
                         -values["i(vb_vsns)"][0], -values["i(vc_vfb)"][0]))
    return found


def divider(vsns, vfb, current, admittance, frequency=AC_FREQUENCY):
    """pr_fb's halves and VFB's own capacitance to ground.

    vsns and current (A, into VSNS) are the .op with VFB open, and vfb
    the voltage it takes; admittance (A/V, into VFB) is the .ac at
    frequency with VFB driven and VSNS held.  Its real part must be the
    two halves in parallel.
    """
    if not (current > 0 and 0 < vfb < vsns):
        raise FitError(f"divider: VFB {vfb:.4g} V from VSNS {vsns:.4g} V "
                       f"at {current:.4g} A into VSNS")
    r_ru = (vsns - vfb) / current
    r_rl = vfb / current
    conductance = 1 / r_ru + 1 / r_rl
    if abs(admittance.real / conductance - 1) > 0.02:
        raise FitError(f"divider: VFB's conductance reads "
                       f"{admittance.real:.4g} S at {frequency:g} Hz, its "
                       f"halves give {conductance:.4g} S")
    c_fb = admittance.imag / (2 * math.pi * frequency)
    if c_fb < 0:
        raise FitError(f"divider: VFB's capacitance reads {c_fb:.3g} F")
    return {"r_ru": r_ru, "r_rl": r_rl, "c_fb": c_fb}


# ---------------------------------------------------------------------------
# Fits of each block
# ---------------------------------------------------------------------------

def fit_pair(vfb, d_current, vref, ut):
    """Tail, slope factor and offset of the input pair from the VSET-VC
    current difference over VFB: i_tail tanh((VFB - VREF - vos)/(2 n Ut))."""
    scale = np.max(np.abs(d_current))
    if not scale > 0:
        raise FitError("pair: no current difference over the VFB sweep")
    start = [np.ptp(d_current) / 2, 0.0, 1.5, 0.0]

    def residual(p):
        return (p[0] * np.tanh((vfb - vref - p[1]) / (2 * p[2] * ut)) + p[3]
                - d_current) / scale

    p, rms = least_squares(residual, start)
    if rms > 0.05 or p[0] <= 0 or p[2] <= 0:
        raise FitError(f"pair fit failed: rms {rms:.3g}, {p}")
    return {"i_tail": p[0], "vos": p[1], "n_in": p[2]}


def ea_loads(p, vddea, vset, vc, ut):
    """Load currents into VSET and VC: diode plus BETA_X cross device."""
    device = p[:4]
    into_set = mos(vddea - vset, vddea - vset, device, ut) + \
        p[4] * mos(vddea - vc, vddea - vset, device, ut)
    into_c = mos(vddea - vc, vddea - vc, device, ut) + \
        p[4] * mos(vddea - vset, vddea - vc, device, ut)
    return into_set, into_c


def fit_core(block, ut, shunts=None):
    """Every pr_core parameter of the model; the shunts' and the
    amplifier's bleeds' from their own runs (shunt_block), where given."""
    # MEB draws from VDDEA beside the amplifier: its current at rest is
    # taken from what VDDEA supplies before M7 is read there
    cteu = fit_cteu_bias(block, ut)
    v = block["volts"]
    vsg = v["vddea"] - v["gb"]
    meb = float(mos(vsg, vsg, [cteu[k] for k in ("is_eb", "vt_eb", "n_eb")],
                    ut))
    f, i7_0 = fit_amplifier(block, ut, meb, shunts)
    f.update(cteu)
    beside = None if shunts is None else shunt_beside(shunts)
    f.update(fit_fvf(block, ut, f, i7_0, beside))
    f.update(fit_follower(block, ut, f))
    f.update(fit_bias(block, ut, f))
    f.update(fit_mirror(block, i7_0))
    f.update(fit_en(block, ut, f))
    f.update(core_capacitances(block["c"], block["held"]))
    # the loads' and M8's couplings follow their inversion: fitted along
    # VSET and VC in place of their values at the operating point
    f.update(gate_channels(block, ut, f))
    if shunts is not None:
        f.update(fit_ceiling(shunts, ut))
        f.update(fit_release(shunts, ut, f))
        f.update(shunt_capacitances(block["c"], block["held"]))
        # MR1's gate is placed between RLG and VSNS, not at VSNS
        f["c_vsns"] = max(f["c_vsns"] - f["c_rlgs"], 0.0)
    return f


def gate_capacitance(vgs, capacitance, vt, n, ut, name):
    """Fixed and channel parts of a gate's capacitance over its Vgs,
    C = c0 + c1 channel_capacitance(Vgs), with the device's vt and n;
    neither part may be negative."""
    vgs, capacitance = (np.asarray(a, dtype=float) for a in (vgs,
                                                             capacitance))
    if vgs.size < 3 or vgs.size != capacitance.size or \
            not np.all(np.isfinite(capacitance)):
        raise FitError(f"{name}: {capacitance.size} capacitances for "
                       f"{vgs.size} points")
    x = channel_capacitance(vgs, vt, n, ut)
    a = np.column_stack([np.ones_like(x), x])
    (c0, c1), *_ = np.linalg.lstsq(a, capacitance, rcond=None)
    if c0 < 0 or c1 < 0:
        raise FitError(f"{name}: {c0:.3g} F fixed and {c1:.3g} F channel")
    return float(c0), float(c1)


def gate_onset(vgs, capacitance, n, ut, name, step=0.0025, limit=0.1):
    """gate_capacitance with the channel's own threshold, the one inside
    the span of vgs that fits best by relative error; returns c0, c1 and
    that threshold.  An rms relative error above limit fails."""
    vgs, capacitance = (np.asarray(a, dtype=float) for a in (vgs,
                                                             capacitance))
    if vgs.size < 4 or vgs.size != capacitance.size or \
            not np.all(np.isfinite(vgs)) or \
            not np.all(np.isfinite(capacitance) & (capacitance > 0)):
        raise FitError(f"{name}: {capacitance.size} capacitances for "
                       f"{vgs.size} points; at least 4 are needed, each "
                       "finite and positive")
    weight = 1 / capacitance
    best = None
    for vt in np.arange(vgs.min(), vgs.max() + step / 2, step):
        x = channel_capacitance(vgs, vt, n, ut)
        a = np.column_stack([np.ones_like(x), x]) * weight[:, None]
        coefficients, *_ = np.linalg.lstsq(a, capacitance * weight,
                                           rcond=None)
        rms = math.sqrt(np.mean((a @ coefficients - 1) ** 2))
        if best is None or rms < best[0]:
            best = (rms, vt, coefficients)
    rms, vt, (c0, c1) = best
    if rms > limit or c0 < 0 or c1 < 0:
        raise FitError(f"{name}: {c0:.3g} F fixed, {c1:.3g} F channel from "
                       f"{vt:.3g} V, rms relative error {rms:.3g}")
    if vt - vgs.min() < 2 * step or vgs.max() - vt < 2 * step:
        raise FitError(f"{name}: the channel's onset {vt:.3g} V is at the "
                       "end of the sweep")
    return float(c0), float(c1), float(vt)


def gate_channels(block, ut, f):
    """Loads' gates (VSET and VC to VDDEA) and M8's (VSET to VSNS): fixed
    and channel parts and the channel's onset, from the matrices along
    VSET and along VC.  The onset is fitted, not the device's VT: with the
    loads' VT_LD the fit put VSET's coupling to VDDEA at the operating
    point 20 % above the matrix's, at tt."""
    v = block["volts"]
    vset, along_set = block["gates"]["vset"]
    vc, along_c = block["gates"]["vc"]

    def mutual(c, a, b):
        return -0.5 * (c[a, b] + c[b, a])

    c_ea, c_eai, vt_eai = gate_onset(
        np.concatenate([v["vddea"] - vset, v["vddea"] - vc]),
        [mutual(c, "vset", "vddea") for c in along_set]
        + [mutual(c, "vc", "vddea") for c in along_c],
        f["n_ld"], ut, "loads' gates")
    c_m8, c_m8i, vt_m8i = gate_onset(
        v["vsns"] - vset, [mutual(c, "vset", "vsns") for c in along_set],
        f["n_m8"], ut, "M8's gate")
    return {"c_ea": c_ea, "c_eai": c_eai, "vt_eai": vt_eai, "c_m8": c_m8,
            "c_m8i": c_m8i, "vt_m8i": vt_m8i}


def fit_bleeds(shunts):
    """I_BL and VK_BL of the amplifier's bleeds, one fixed sink on its knee
    at VSET (MK1-MK2) and one at VC (MK3-MK4), from each one's current over
    its own drain in the shunts' runs.  A bleed that sinks nothing fails."""
    xs, k1, _ = shunt_sweep(shunts, "bleed_vset")
    xc, _, k3 = shunt_sweep(shunts, "bleed_vc")
    for current, name in ((k1, "MK1, the bleed at VSET"),
                          (k3, "MK3, the bleed at VC")):
        if not np.max(current) > 0:
            raise FitError(f"{name}: sinks nothing")
    current = np.concatenate([k1, k3])
    i_bl, vk_bl = fit_knee(np.concatenate([xs, xc]), current,
                           0.05 * np.max(current), "the bleeds")
    return {"i_bl": i_bl, "vk_bl": vk_bl}


def bleeds_along(shunts, port, x):
    """The bleeds' currents at VSET and at VC along a core sweep over port
    ("vset" or "vc"), at its points x, from the shunts' bleed sweep over
    the same port; a core sweep beyond that sweep's span fails."""
    xb, k1, k3 = shunt_sweep(shunts, f"bleed_{port}")
    order = np.argsort(xb)
    xb, k1, k3 = xb[order], k1[order], k3[order]
    if xb.size < 2 or np.min(x) < xb[0] - 1e-6 or np.max(x) > xb[-1] + 1e-6:
        raise FitError(f"the bleeds' sweep over {port.upper()} spans "
                       f"{xb[0]:.3g} to {xb[-1]:.3g} V, the core's "
                       f"{np.min(x):.3g} to {np.max(x):.3g} V")
    return np.interp(x, xb, k1), np.interp(x, xb, k3)


def fit_amplifier(block, ut, beside=0.0, bleeds=None):
    """Pair, loads, bleeds and M7 of pr_ea, and M7's current at rest;
    beside (A) is what VDDEA supplies to other devices (the CTEU's MEB),
    held fixed over the sweeps; bleeds, the shunts' runs (shunt_block),
    where the bleeds are read: without them the amplifier is taken to
    have none."""
    v = block["volts"]
    f = {} if bleeds is None else fit_bleeds(bleeds)
    # pair
    x, i_set, i_c = core_sweep(block, "vfb")
    f.update(fit_pair(x, i_set - i_c, v["vref"], ut))
    i1 = f["i_tail"] * sigmoid((v["vfb"] - v["vref"] - f["vos"])
                               / (f["n_in"] * ut))
    i2 = f["i_tail"] - i1

    # loads, from the VSET and VC sweeps: each port's own current where
    # the pair is saturated, and everywhere the sum that VDDEA supplies
    # less M7, free of the pair.  By KCL at VSET the load there carries
    # the pair's side and the bleed less the port's current, at VC the
    # same, and the two the tail and both bleeds less both ports' currents
    s_set = core_sweep(block, "vset")
    s_c = core_sweep(block, "vc")
    low = v["vref"] - 0.1
    rows = []
    bled = {}
    for sweep, name in ((s_set, "vset"), (s_c, "vc")):
        x, i_sns, i_vset, i_vc, i_dd, i_vb = sweep
        vset = x if name == "vset" else np.full_like(x, v["vset"])
        vc = x if name == "vc" else np.full_like(x, v["vc"])
        b_set, b_c = (np.zeros_like(x), np.zeros_like(x)) \
            if bleeds is None else bleeds_along(bleeds, name, x)
        bled[name] = b_set + b_c
        rows.append((vset, vc, i1 + b_set - i_vset, i2 + b_c - i_vc,
                     f["i_tail"] + b_set + b_c - i_vset - i_vc, x > low))
    vset, vc, l_set, l_c, l_sum, saturated = (
        np.concatenate(r) for r in zip(*rows))
    floor = 0.05 * f["i_tail"]
    unpack = unpacker([f["i_tail"], 0.4, 1.5, 0.05, 0.75], logs=(0,),
                      squares=(3,))

    def residual(q):
        a, b = ea_loads(unpack(q), v["vddea"], vset, vc, ut)
        return np.concatenate([
            ((a - l_set) / (np.abs(l_set) + floor))[saturated],
            ((b - l_c) / (np.abs(l_c) + floor))[saturated],
            (a + b - l_sum) / (np.abs(l_sum) + floor)])

    q, rms = least_squares(residual, np.ones(5))
    p = unpack(q)
    if rms > 0.1 or p[2] <= 0:
        raise FitError(f"amplifier load fit failed: rms {rms:.3g}, {p}")
    f.update(is_ld=p[0], vt_ld=p[1], n_ld=p[2], lam_ld=p[3], beta_x=p[4])
    load = p[:4]

    # M7: what VDDEA supplies beyond the loads (the tail and the bleeds
    # less VSET's and VC's currents) and MEB, over VC, by relative error
    x, i_sns, i_vset, i_vc, i_dd, i_vb = s_c
    i7 = i_dd - f["i_tail"] - bled["vc"] + i_vset + i_vc - beside
    shape = mos(v["vddea"] - x, v["vddea"], load, ut)
    weight = 1 / (np.abs(i7) + 0.1 * f["i_tail"]) ** 2
    f["k_m7"] = float((weight * shape) @ i7 / ((weight * shape) @ shape))
    if f["k_m7"] <= 0:
        raise FitError(f"M7 fit: ratio {f['k_m7']:.3g} is not positive")
    i7_0 = float(f["k_m7"] * mos(v["vddea"] - v["vc"], v["vddea"], load,
                                 ut))
    return f, i7_0


def fit_fvf(block, ut, amplifier, i7_0, beside=None):
    """M8, MB4A's share of M7, MB4B and the CTEU of pr_fvf.

    beside holds what else the core draws at VSNS along its VSET and VB
    sweeps ("vset", "vb": the replicas and VR's diode, shunt_beside) and
    what else it sinks from VB along the VB sweep ("vb_sink": MDT); none
    without."""
    v = block["volts"]
    f = {}
    beside = checked_beside(block, beside)
    # MB4A over VC: its slope against the M7 current, at VB's own voltage
    load = [amplifier[k] for k in ("is_ld", "vt_ld", "n_ld", "lam_ld")]
    x, i_sns, i_vset, i_vc, i_dd, i_vb = core_sweep(block, "vc")
    keep = x > v["vref"] - 0.1
    i7 = amplifier["k_m7"] * mos(v["vddea"] - x[keep], v["vddea"], load, ut)
    slope, _ = np.polyfit(i7, (i_vb + i_sns)[keep], 1)
    if slope <= 0:
        raise FitError(f"MB4A: VB's sink falls as M7's current rises "
                       f"({slope:.3g})")

    # M8: VSNS's current less what the shunts draw there
    x, i_sns = core_sweep(block, "vset")[:2]
    xb, i_sns_b, i_vb_b = core_sweep(block, "vb")[:3]
    i_sns = i_sns - beside["vset"]
    i_sns_b = i_sns_b - beside["vb"]
    i_vb_b = i_vb_b - beside["vb_sink"]
    f8 = fit_mos(np.concatenate([v["vsns"] - x, np.full_like(xb, v["vsns"]
                                                             - v["vset"])]),
                 np.concatenate([np.full_like(x, v["vsns"] - v["vb"]),
                                 v["vsns"] - xb]),
                 np.concatenate([i_sns, i_sns_b]), ut,
                 [amplifier["i_tail"], 0.4, 1.5, 0.05],
                 floor=0.01 * amplifier["i_tail"])
    f.update(is_m8=f8[0], vt_m8=f8[1], n_m8=f8[2], lam_m8=f8[3])

    # CTEU: MEN, MES and ME with MB4A's knee over VB, GE and ES (MEB and
    # MEBN are fitted before the amplifier); MB4B is two of MEBN's units on
    # NB
    runs = cteu_runs(block, lambda level: np.interp(
        level, xb, beside["vb"] + beside["vb_sink"]))
    en_b = core_sweep(block, "vb")[5]
    f.update(fit_cteu(runs, (xb, block["op"]["es"], i_vb_b + i_sns_b, en_b),
                      slope * i7_0, v["vb"], v["vddea"], ut,
                      floor_b=0.05 * amplifier["i_tail"],
                      floor_e=0.01 * block["op"]["es"],
                      fixed=2 * amplifier["i_ebn"], gb=v["gb"]))
    f["k_mb4a"] = slope / float(knee(v["vb"], f["vk_b"])
                                * (1 + f["lam_b"] * v["vb"]))
    return f


def checked_beside(block, beside):
    """fit_fvf's beside, each read at the core sweep's own points; zeros
    where there is none."""
    lengths = {"vset": core_sweep(block, "vset")[0].size,
               "vb": core_sweep(block, "vb")[0].size}
    lengths["vb_sink"] = lengths["vb"]
    found = {}
    for key, size in lengths.items():
        value = np.zeros(size) if beside is None else \
            np.asarray(beside.get(key), dtype=float)
        if value.shape != (size,) or not np.all(np.isfinite(value)):
            raise FitError(f"beside M8, {key}: {value.size} values for "
                           f"the core's {size} points, or not finite")
        found[key] = value
    return found


def cteu_runs(block, beside=None):
    """The GE sweeps as arrays over every point: GE, ES and VB as held, the
    currents into the core at ES and into VB's sinks (VB's and VSNS's, so
    that M8 cancels, less beside(VB), what else the two draw), and EN's
    voltage."""
    v = block["volts"]
    ge, es, vb, i_es, sink, en = [], [], [], [], [], []
    for name, hold, _, _ in CORE_SWEEPS:
        if not re.fullmatch(r"(ge|es)\d+", name):
            continue
        x, i_sns, i_vb, i_e, v_en = core_sweep(block, name)
        level = {p: np.full_like(x, v[p]) for p in ("es", "vb")}
        source, held = held_level(hold, v)
        level[source[2:]] = np.full_like(x, held)
        ge.append(x)
        es.append(level["es"])
        vb.append(level["vb"])
        i_es.append(i_e)
        sink.append(i_vb + i_sns - (0.0 if beside is None else
                                    beside(level["vb"])))
        en.append(v_en)
    if not ge:
        raise FitError("pr_core: no GE sweep of the CTEU")
    return {k: np.concatenate(a) for k, a in (("ge", ge), ("es", es),
                                                ("vb", vb), ("i_es", i_es),
                                                ("sink", sink), ("en", en))}


def fit_cteu_bias(block, ut):
    """MEB and MEBN, from the current into GB over GB."""
    x, i_gb = core_sweep(block, "gb")
    return fit_gb(block["volts"]["vddea"] - x, i_gb, ut)


def fit_gb(vsg, into_gb, ut):
    """MEB, a diode from VDDEA at GB, and MEBN's fixed sink there, from the
    current into GB (A) over MEB's Vsg: I_EBN - I(MEB).  MEBN's knee is
    the VB sinks', far below where GB sits, and is left out here."""
    vsg, into_gb = (np.asarray(a, dtype=float) for a in (vsg, into_gb))
    if vsg.size < 6 or vsg.size != into_gb.size or \
            not np.all(np.isfinite(into_gb)):
        raise FitError(f"CTEU bias: {into_gb.size} currents for {vsg.size} "
                       "points")
    high = float(np.max(into_gb))
    if not high > 0:
        raise FitError("CTEU bias: MEBN sinks nothing at GB")
    unpack = unpacker([high, 0.4, 1.5, high], logs=(0,), squares=(3,))

    def residual(q):
        p = unpack(q)
        return (p[3] - mos(vsg, vsg, p[:3], ut) - into_gb) / (
            np.abs(into_gb) + 0.05 * high)

    q, rms = least_squares(residual, np.ones(4))
    p = unpack(q)
    if rms > 0.1 or p[2] <= 0:
        raise FitError(f"CTEU bias fit failed: rms {rms:.3g}, {p}")
    return {"is_eb": p[0], "vt_eb": p[1], "n_eb": p[2], "i_ebn": p[3]}


def diode_voltage(current, p, ut, low=-0.5, high=3.0, steps=40):
    """Voltage of a diode-connected device of the model's form (p = is,
    vt, n, lam) that carries current, by bisection; it must lie between
    low and high."""
    current = np.asarray(current, dtype=float)
    a = np.full_like(current, low)
    b = np.full_like(current, high)
    if np.any(mos(b, b, p, ut) < current) or np.any(current < 0):
        raise FitError("diode: a current out of its reach or negative")
    for _ in range(steps):
        m = 0.5 * (a + b)
        above = mos(m, m, p, ut) > current
        b = np.where(above, m, b)
        a = np.where(above, a, m)
    return 0.5 * (a + b)


# ME's fit spans its current from ME_FLOOR of its rest current to REACH of
# its highest: the range of the step's dips.  Below it ME's slope factor
# falls towards deep weak inversion, which the step never visits; fitted
# there, with a mobility loss, ME came out at IS 1.5 mA and TH 526 /V at
# tt, an effective shape far from the device's
ME_FLOOR = 0.1
REACH = 0.5


def fit_cteu(runs, rest, mb4a, vb0, vddea, ut, floor_b, floor_e, fixed=0.0,
             gb=0.0):
    """MEN, MES and ME, with MB4A's knee, from VB's sinks, the current ME
    draws at ES and EN's voltage, over VB, GE and ES.

    EN is read inside the core, so that each device is fitted on its own
    terminals.  MEN is a diode at EN that carries ME's current, and MES
    copies it at K_ES into VB from the same gate, in triode where VB is
    low; both are units of 1/0.5, short enough that their mobility loss
    TH_EN shapes EN above a few uA.  MB4A sinks mb4a (A) at VB's own
    voltage vb0, shaped by its knee and length modulation; MB4B, units
    like MEBN and MB4A's on NB, sinks fixed (A) where its drain is at GB's
    voltage gb, as MEBN's is, with the same knee and length modulation.
    These are fitted together, the diode's current over EN
    and the sinks over VB and EN.  ME's Vgs is taken from ES, its VT
    raised by BO_E per volt of ES below VDDEA, its body, and its Vds is
    ES less EN; it is fitted from ME_FLOOR of its rest current i_rest to
    REACH of its highest, the range of the step's dips, where it stays
    in weak and moderate inversion and no mobility loss shows.

    runs holds the GE sweeps (fit.cteu_runs) and rest the VB sweep at GE's
    own voltage: VB, ME's current there (A), the sink and EN's voltage.
    floor_b and floor_e (A) bound the relative errors of the sink and of
    ME's current from below.
    """
    xb, i_rest, sink_b, en_b = (np.asarray(a, dtype=float) for a in rest)
    keys = ("ge", "es", "vb", "i_es", "sink", "en")
    if any(k not in runs for k in keys) or \
            len({np.size(runs[k]) for k in keys}) != 1 or \
            not xb.size == sink_b.size == en_b.size or not all(
                np.all(np.isfinite(a)) for a in
                [runs[k] for k in keys] + [xb, i_rest, sink_b, en_b]):
        raise FitError("CTEU: sweeps missing, of unequal length or not "
                       "finite")
    i_e = runs["i_es"]
    if not (i_e.size and np.max(i_e) > 0 and i_rest > 0):
        raise FitError("CTEU: ME draws no current at ES")
    top = float(np.max(i_e))
    vb = np.concatenate([xb, runs["vb"]])
    v_en = np.concatenate([en_b, runs["en"]])
    sink = np.concatenate([sink_b, runs["sink"]])
    keep = vb > 0.02
    vb, v_en, sink = vb[keep], v_en[keep], sink[keep]
    on = i_e > 0
    if not np.all((runs["en"][on] > 0) & (runs["en"][on] < runs["es"][on])):
        raise FitError("CTEU: EN does not lie between ground and ES where "
                       "ME conducts")

    # MEN, MES and the sinks: vk_b, lam_b, and MEN's is, vt, n, lam, th,
    # then K_ES
    unpack_b = unpacker([0.05, 0.02, top / 50, 0.6, 1.5, 0.05, 16.0, 1.0],
                        logs=(0, 2), squares=(1, 5, 7))

    def men(p):
        return (p[2], p[3], p[4], p[5], 0.0, p[7])

    def residual_b(q):
        p = unpack_b(q)
        model = knee(vb, p[0]) * (1 + p[1] * vb) * (
            mb4a / (knee(vb0, p[0]) * (1 + p[1] * vb0))
            + fixed / (1 + p[1] * gb)) + p[6] * mos(v_en, vb, men(p), ut)
        diode = mos(runs["en"][on], runs["en"][on], men(p), ut)
        return np.concatenate([(model - sink) / (np.abs(sink) + floor_b),
                               (diode - i_e[on]) / (i_e[on] + floor_e)])

    # ME: is, vt, n and BO_E
    reach = (i_e >= ME_FLOOR * i_rest) & (i_e <= REACH * top)
    vgs = (runs["es"] - runs["ge"])[reach]
    vsb = (vddea - runs["es"])[reach]
    vds = (runs["es"] - runs["en"])[reach]
    unpack_e = unpacker([top, 0.5, 1.5, 0.1], logs=(0,), squares=(3,))

    def residual_e(q):
        p = unpack_e(q)
        model = mos(vgs - p[3] * vsb, vds, p[:3], ut)
        return (model - i_e[reach]) / (i_e[reach] + floor_e)

    found = []
    # the slope factors and thresholds from a few starts; the best fit of
    # each kind
    for residual, unpack, starts in (
            (residual_b, unpack_b, [(1.0, 1.0), (0.8, 0.9), (1.2, 1.1)]),
            (residual_e, unpack_e, [(1.0, 1.0), (1.4, 1.0), (0.8, 0.9)])):
        best = None
        for vt_start, n_start in starts:
            q0 = np.ones(8 if unpack is unpack_b else 4)
            index = (3, 4) if unpack is unpack_b else (1, 2)
            q0[index[0]], q0[index[1]] = vt_start, n_start
            q, rms = least_squares(residual, q0)
            if math.isfinite(rms) and (best is None or rms < best[0]):
                best = (rms, unpack(q))
        if best is None:
            raise FitError("CTEU fit: no start gave a finite fit")
        found.append(best)
    (rms_b, pb), (rms_e, pe) = found
    if not (rms_b < 0.1 and pb[0] > 0 and pb[4] > 1 and pb[6] > 0):
        raise FitError(f"CTEU fit of MEN and VB's sinks failed: rms "
                       f"{rms_b:.3g}, {np.array2string(pb, precision=4)}")
    if not (rms_e < 0.1 and pe[2] > 1):
        raise FitError(f"CTEU fit of ME failed: rms {rms_e:.3g}, "
                       f"{np.array2string(pe, precision=4)}")
    return {"vk_b": pb[0], "lam_b": pb[1], "is_en": pb[2], "vt_en": pb[3],
            "n_en": pb[4], "lam_en": pb[5], "k_es": pb[6], "th_en": pb[7],
            "is_e": pe[0], "vt_e": pe[1], "n_e": pe[2], "bo_e": pe[3]}


def fit_follower(block, ut, amplifier):
    """M10, M11, MB3, MBX, MSD and MBXF of pr_ssf."""
    v = block["volts"]
    tail = amplifier["i_tail"]
    f = {}
    # M10, from the XD current over VB and over VG
    xb, _, _, i_xd_b = core_sweep(block, "vb")[:4]
    xv, i_vg_v, i_xd_v = core_sweep(block, "vg")
    f10 = fit_mos(np.concatenate([v["vg"] - xb, xv - v["vb"]]),
                  np.concatenate([np.full_like(xb, v["vg"] - v["xd"]),
                                  xv - v["xd"]]),
                  np.concatenate([-i_xd_b, -i_xd_v]), ut,
                  [10 * tail, 0.4, 1.5, 0.05, 0.02], floor=0.3 * tail,
                  offset=True, count=5)
    f.update(is_m10=f10[0], vt_m10=f10[1], n_m10=f10[2], lam_m10=f10[3],
             sig_m10=f10[4])
    m10 = f10[:5]

    # MSD diode and the MBXF copy into XD
    xs, i_sl, i_xd_s = core_sweep(block, "slice")
    fsd = fit_mos(xs, xs, i_sl, ut, [tail, 0.6, 1.5], count=3,
                  floor=0.01 * tail)
    f.update(is_sd=fsd[0], vt_sd=fsd[1], n_sd=fsd[2])
    copy = mos(xs, v["xd"], fsd[:3], ut)
    k_bxf, _ = np.polyfit(copy, i_xd_s, 1)
    if k_bxf < 0:
        raise FitError(f"MBXF copies {k_bxf:.3g} of MSD")
    f["k_bxf"] = k_bxf

    # MBX knee from the XD sweep
    xx, i_vg_x, i_xd_x = core_sweep(block, "xd")
    i10 = mos(v["vg"] - v["vb"], v["vg"] - xx, m10, ut)
    fixed = i_xd_x + i10 - k_bxf * mos(v["slice"], xx, fsd[:3], ut)
    keep = xx > 0.02

    def residual_x(p):
        return (p[0] * knee(xx[keep], p[1]) - fixed[keep]) / (
            np.abs(fixed[keep]) + 0.05 * tail)

    px, rms = least_squares(residual_x, [np.median(fixed), 0.05])
    if rms > 0.2 or px[0] < 0 or px[1] <= 0:
        raise FitError(f"MBX fit failed: rms {rms:.3g}, {px}")
    f.update(i_mbx=px[0], vk_x=px[1])

    # M11 and the MB3 pull-up, from the VG and XD currents over XG and over
    # VG: M10's current leaves one port and enters the other, so their sum
    # is M11 less MB3, plus XD's fixed sinks
    xg, i_vg_g, i_xd_g = core_sweep(block, "xg")
    vg_all = np.concatenate([np.full_like(xg, v["vg"]), xv])
    xg_all = np.concatenate([xg, np.full_like(xv, v["xg"])])
    into_vg = np.concatenate([i_vg_g + i_xd_g, i_vg_v + i_xd_v])
    unpack_g = unpacker([10 * tail, 0.4, 1.5, 0.05, tail, 0.05, tail],
                        logs=(0,), squares=(3,))

    def residual_g(q):
        p = unpack_g(q)
        model = mos(xg_all, vg_all, p[:4], ut) - \
            p[4] * knee(v["vin"] - vg_all, p[5]) + p[6]
        return (model - into_vg) / (np.abs(into_vg) + 0.1 * tail)

    q, rms = least_squares(residual_g, np.append(np.ones(6), 0.0))
    p = unpack_g(q)
    if rms > 0.2 or p[2] <= 0 or p[4] < 0 or p[5] <= 0:
        raise FitError(f"M11 and MB3 fit failed: rms {rms:.3g}, {p}")
    f.update(is_m11=p[0], vt_m11=p[1], n_m11=p[2], lam_m11=p[3], i_mb3=p[4],
             vk_3=p[5])
    return f


def fit_bias(block, ut, follower):
    """pr_bias's input diode and the legs it feeds from VIN."""
    v = block["volts"]
    f = {}
    # input diode and the bias legs from VIN
    xi, i_bi = core_sweep(block, "ibias")
    fbi = fit_mos(xi, xi, i_bi, ut, [block["op"]["ibias"], 0.5, 1.5],
                  count=3, floor=0.01 * block["op"]["ibias"])
    f.update(is_bi=fbi[0], vt_bi=fbi[1], n_bi=fbi[2],
             i_bias0=float(mos(v["ibias"], v["ibias"], fbi[:3], ut)))
    f["i_vin"] = block["op"]["vin"] - follower["i_mb3"] * float(
        knee(v["vin"] - v["vg"], follower["vk_3"]))
    if f["i_vin"] < 0:
        raise FitError(f"bias legs draw {f['i_vin']:.3g} A from VIN")
    return f


def first_pole(path):
    """Pole (Hz) of a transadmittance into VB, from its phase up to 30 deg:
    the band runs from the first point to the first that lags further."""
    frequency, y_re, y_im = table(path, ["frequency", "y_re", "y_im"])
    y = -(y_re + 1j * y_im)
    lag = np.abs(np.angle(y / y[0])) >= math.radians(30)
    end = int(np.argmax(lag)) if lag.any() else y.size
    _, pole = fit_one_pole(frequency[:end], y[:end])
    return pole


def fit_mirror(block, i7_0):
    """The M7 mirror's lag, from the VC to VB transadmittance."""
    # the mirror has two poles close together (M7's drain and VBN); the
    # model's one lag takes their sum, the slope of the phase up to 30 deg
    pole = first_pole(os.path.join(block["folder"], "core_mirror.dat"))
    return {"q_mb5": i7_0 / (2 * math.pi * pole)}


def fit_en(block, ut, fvf):
    """EN's capacitance, from the GE to VB transadmittance: its one pole
    is MEN's conductance at ME's current at rest over C_EN."""
    pole = first_pole(os.path.join(block["folder"], "core_cteu.dat"))
    en = [fvf[k] for k in ("is_en", "vt_en", "n_en", "lam_en")] + \
        [0.0, fvf["th_en"]]
    i_e = block["op"]["es"]
    if not i_e > 0:
        raise FitError(f"CTEU: ME draws {i_e:.3g} A at ES at rest")
    v0 = float(diode_voltage(i_e, en, ut))
    dv = 1e-4
    g = float(mos(v0 + dv, v0 + dv, en, ut) - mos(v0 - dv, v0 - dv, en,
                                                    ut)) / (2 * dv)
    return {"c_en": g / (2 * math.pi * pole)}


def core_capacitances(c, held):
    """Node and coupling capacitors of the model from the port matrix.

    VFB's is its whole capacitance with every other port held, the input
    pair's gate; at tt about half of it went to VREF (through the tail)
    and a tenth to VSET (M1's drain).  The model places it all to ground.
    """
    index = {p: k for k, p in enumerate(held)}
    absent = [p.upper() for p in ("vsns", "vddea", "vfb", "vset", "vc", "vb",
                                  "vg", "xd", "xg", "ge", "gb", "es",
                                  "slice")
              if p not in index]
    if absent:
        raise FitError(f"pr_core's capacitances: no port {', '.join(absent)}")
    if np.shape(c) != (len(held), len(held)) or not np.all(np.isfinite(c)):
        raise FitError(f"pr_core's capacitances: a {np.shape(c)} matrix for "
                       f"{len(held)} ports, or not finite")

    def entry(a, b):
        return c[index[a], index[b]]

    def mutual(a, b):
        return -0.5 * (entry(a, b) + entry(b, a))

    f = {"c_m8": mutual("vset", "vsns"),
         "c_ea": 0.5 * (mutual("vset", "vddea") + mutual("vc", "vddea")),
         "c_x": mutual("vset", "vc"),
         "c_m10": mutual("vb", "vg"),
         "c_vgxd": mutual("vg", "xd") + mutual("vg", "xg"),
         "c_gees": mutual("ge", "es")}
    xd = entry("xd", "xd") + entry("xg", "xg") + entry("xd", "xg") + \
        entry("xg", "xd")
    f.update(c_vfb=entry("vfb", "vfb"),
             c_vset=entry("vset", "vset") - f["c_m8"] - f["c_ea"] - f["c_x"],
             c_vc=entry("vc", "vc") - f["c_ea"] - f["c_x"],
             c_vddea=entry("vddea", "vddea") - 2 * f["c_ea"],
             c_vsns=entry("vsns", "vsns") - f["c_m8"],
             c_vb=entry("vb", "vb") - f["c_m10"],
             c_vg=entry("vg", "vg") - f["c_m10"] - f["c_vgxd"],
             c_xd=xd - f["c_vgxd"],
             c_ge=entry("ge", "ge") - f["c_gees"],
             c_gb=entry("gb", "gb"),
             c_es=entry("es", "es") - f["c_gees"],
             c_slice=entry("slice", "slice"))
    # a coupling that reads negative is a transcapacitance, not a capacitor
    return {k: max(value, 0.0) for k, value in f.items()}


# ---------------------------------------------------------------------------
# The shunts
# ---------------------------------------------------------------------------

def shunt_beside(shunts):
    """What pr_core draws at VSNS beside M8 (MR1, MR2 and VR's diode) along
    its own VSET and VB sweeps, and what it sinks from VB beside VB's
    sinks along the VB sweep, as fit_fvf takes them.  The last is MDT's:
    its channel at VB's own voltage, and beyond it what NSH, held, then
    gives up, which holds MDT's drain junction into its well on VB too:
    with NSH held at 0.9 V at ff_hot it carried 0.26 mA at VB 0.05 V."""
    v = shunts["volts"]
    _, r1, r2, vr = shunt_sweep(shunts, "vset")
    xb, r1_b, r2_b, vr_b, dt_b, into_n = shunt_sweep(shunts, "vb")
    order = np.argsort(xb)
    at = float(np.interp(v["vb"], xb[order], (dt_b + into_n)[order]))
    return {"vset": r1 + r2 + vr, "vb": r1_b + r2_b + vr_b,
            "vb_sink": at - into_n}


def fit_ratio(current, shape, name, floor, limit=0.1):
    """K in current = K shape, a mirror's ratio over its diode's device
    evaluated at the mirror's own terminals, by relative error above
    floor (A).  A ratio that is not positive, or an rms relative error
    above limit, fails."""
    current, shape = (np.asarray(a, dtype=float) for a in (current, shape))
    if current.size < 3 or current.size != shape.size or not (
            np.all(np.isfinite(current)) and np.all(np.isfinite(shape))):
        raise FitError(f"{name}: {current.size} currents for {shape.size} "
                       "points")
    weight = 1 / (np.abs(current) + floor) ** 2
    ratio = float((weight * shape) @ current / ((weight * shape) @ shape))
    rms = math.sqrt(np.mean((ratio * shape - current) ** 2 * weight))
    if not ratio > 0 or rms > limit:
        raise FitError(f"{name}: ratio {ratio:.4g}, rms relative error "
                       f"{rms:.3g}")
    return ratio


def fit_diode(v, current, ut, floor, mobility=False, limit=0.1):
    """A diode-connected device of the model's form from its current over
    its voltage: is, vt and n, and with mobility th; as mos takes them
    (is, vt, n, 0, 0, th).  The start is read from the curve: is the
    current at its middle, vt 0.15 V below where that is drawn."""
    v, current = (np.asarray(a, dtype=float) for a in (v, current))
    if v.size < 6 or v.size != current.size or not (
            np.all(np.isfinite(v)) and np.all(np.isfinite(current))):
        raise FitError(f"diode: {current.size} currents for {v.size} points")
    if not np.max(current) > floor:
        raise FitError("diode: no current above the floor")
    middle = float(np.median(current[current > floor]))
    at = float(np.interp(middle, np.sort(current), v[np.argsort(current)]))
    start = [middle, at - 0.15, 1.4] + ([0.5] if mobility else [])
    unpack = unpacker(start, logs=(0,), squares=(3,) if mobility else ())

    def device(p):
        return (p[0], p[1], p[2], 0.0, 0.0, p[3] if mobility else 0.0)

    def residual(q):
        return (mos(v, v, device(unpack(q)), ut) - current) / (
            np.abs(current) + floor)

    best = None
    for n_start in (1.0, 0.8, 1.3):
        q0 = np.ones(len(start))
        q0[2] = n_start
        q, rms = least_squares(residual, q0)
        if math.isfinite(rms) and (best is None or rms < best[0]):
            best = (rms, unpack(q))
    rms, p = best
    if rms > limit or p[2] <= 0.5:
        raise FitError(f"diode fit failed: rms relative error {rms:.3g}, "
                       f"parameters {np.array2string(p, precision=4)}")
    return device(p)


def fit_copy(v_d, i_d, v_m, i_m, ut, floor, mobility=False, limit=0.1):
    """A diode-connected device and its mirror, K of it from the same
    gate: the device's is, vt, n and lam (and with mobility th), as mos
    takes them, and K, fitted together from the diode's current over its
    voltage v_d and the mirror's over its drain's v_m, each by relative
    error above floor (A).  The mirror's length modulation, and its triode
    where its drain runs low, come from the device's equation."""
    v_d, i_d, v_m, i_m = (np.asarray(a, dtype=float) for a in
                          (v_d, i_d, v_m, i_m))
    if not (v_d.size == i_d.size == v_m.size == i_m.size) or \
            v_d.size < 6 or not all(np.all(np.isfinite(a)) for a in
                                    (v_d, i_d, v_m, i_m)):
        raise FitError(f"mirror: {i_d.size} and {i_m.size} currents for "
                       f"{v_d.size} points")
    if not (np.max(i_d) > floor and np.max(i_m) > 0):
        raise FitError("mirror: no current above the floor")
    middle = float(np.median(i_d[i_d > floor]))
    at = float(np.interp(middle, np.sort(i_d), v_d[np.argsort(i_d)]))
    ratio = float(np.median(i_m[i_d > floor] / i_d[i_d > floor]))
    if not ratio > 0:
        raise FitError(f"mirror: copies {ratio:.3g} of its diode")
    start = [middle, at - 0.15, 1.4, 0.1, ratio] + ([0.5] if mobility
                                                    else [])
    unpack = unpacker(start, logs=(0, 4),
                      squares=(3, 5) if mobility else (3,))

    def device(p):
        return (p[0], p[1], p[2], p[3], 0.0, p[5] if mobility else 0.0)

    def residual(q):
        p = unpack(q)
        return np.concatenate([
            (mos(v_d, v_d, device(p), ut) - i_d) / (np.abs(i_d) + floor),
            (p[4] * mos(v_d, v_m, device(p), ut) - i_m)
            / (np.abs(i_m) + p[4] * floor)])

    best = None
    for n_start in (1.0, 0.8, 1.3):
        q0 = np.ones(len(start))
        q0[2] = n_start
        q, rms = least_squares(residual, q0)
        if math.isfinite(rms) and (best is None or rms < best[0]):
            best = (rms, unpack(q))
    rms, p = best
    if rms > limit or p[2] <= 0.5 or not p[4] > 0:
        raise FitError(f"mirror fit failed: rms relative error {rms:.3g}, "
                       f"parameters {np.array2string(p, precision=4)}")
    return device(p), float(p[4])


def fit_knee(v, current, floor, name):
    """I and VK of a fixed sink I tanh(V / VK) from its current over its
    drain's voltage."""
    v, current = (np.asarray(a, dtype=float) for a in (v, current))
    keep = v > 0.01
    if keep.sum() < 4 or v.size != current.size or \
            not np.all(np.isfinite(current)):
        raise FitError(f"{name}: {current.size} currents for {v.size} "
                       "points")
    high = float(np.max(current[keep]))
    if not high > 0:
        raise FitError(f"{name}: sinks nothing")
    unpack = unpacker([high, 0.05], logs=(0, 1))

    def residual(q):
        p = unpack(q)
        return (p[0] * knee(v[keep], p[1]) - current[keep]) / (
            np.abs(current[keep]) + floor)

    q, rms = least_squares(residual, np.ones(2))
    p = unpack(q)
    if rms > 0.1:
        raise FitError(f"{name} fit failed: rms {rms:.3g}, {p}")
    return float(p[0]), float(p[1])


def fit_detector(vb, vsns, nsh, current, ut, reach=1e-4):
    """MDT of the ceiling shunt: is, V_CE and n of
    I = mos(VB - VSNS + V_CE, VB - NSH), from its current over VB and
    over NSH, from reach of its highest current up, where it conducts
    forward."""
    vb, nsh, current = (np.asarray(a, dtype=float) for a in (vb, nsh,
                                                             current))
    high = float(np.max(current)) if current.size else 0.0
    if not high > 0:
        raise FitError("MDT: no current from VB into NSH")
    keep = (vb - nsh > 0.05) & (current > reach * high)
    p = fit_mos(vb[keep] - vsns, vb[keep] - nsh[keep], current[keep], ut,
                [high, -0.3, 1.4], floor=reach * high, count=3)
    return {"is_dt": p[0], "v_ce": -p[1], "n_dt": p[2]}


def fit_nsh_sinks(nsh, sink, ut, floor, vb):
    """MCS, a fixed sink with a knee, and MF, the droop diode, from what
    NSH sinks over its voltage (the port's current with MDT's added), up
    to 0.1 V below VB's held voltage vb: above it MDT's drain junction
    into its well, which is on VB, opens."""
    nsh, sink = (np.asarray(a, dtype=float) for a in (nsh, sink))
    keep = (nsh > 0.01) & (nsh < vb - 0.1)
    if keep.sum() < 8 or nsh.size != sink.size or \
            not np.all(np.isfinite(sink)):
        raise FitError(f"NSH's sinks: {sink.size} currents for {nsh.size} "
                       "points")
    low = (nsh > 0.1) & (nsh < 0.3)
    if not low.any() or not np.median(sink[low]) > 0:
        raise FitError("NSH's sinks: nothing sunk at 0.1-0.3 V")
    i_cs = float(np.median(sink[low]))
    unpack = unpacker([i_cs, 0.1, 1e-7, 0.8, 1.5], logs=(0, 1, 2))

    def residual(q):
        p = unpack(q)
        model = p[0] * knee(nsh[keep], p[1]) + mos(
            nsh[keep], nsh[keep], p[2:5], ut)
        return (model - sink[keep]) / (np.abs(sink[keep]) + floor)

    best = None
    for vt_start, n_start in ((1.0, 1.0), (0.8, 1.0), (1.2, 1.3)):
        q0 = np.ones(5)
        q0[3], q0[4] = vt_start, n_start
        q, rms = least_squares(residual, q0)
        if math.isfinite(rms) and (best is None or rms < best[0]):
            best = (rms, unpack(q))
    rms, p = best
    if rms > 0.1 or p[4] <= 0.5:
        raise FitError(f"NSH's sinks fit failed: rms {rms:.3g}, "
                       f"{np.array2string(p, precision=4)}")
    return {"i_cs": p[0], "vk_cs": p[1], "is_f": p[2], "vt_f": p[3],
            "n_f": p[4]}


def fit_ceiling(shunts, ut):
    """pr_ceiling: VR's diode current, MDT, NSH's sinks, MSH and NSH's
    capacitance along NSH."""
    v = shunts["volts"]
    xb, _, _, vr, dt_b, _ = shunt_sweep(shunts, "vb")
    xn, into_n, dt_n, sc_n = shunt_sweep(shunts, "nsh")
    _, sc_low = shunt_sweep(shunts, "nsh_low")
    f = {"i_r": float(np.median(vr))}
    if not f["i_r"] > 0:
        raise FitError(f"VR's diode draws {f['i_r']:.3g} A from VSNS")
    f.update(fit_detector(np.concatenate([xb, np.full_like(xn, v["vsns"])]),
                          v["vsns"],
                          np.concatenate([np.full_like(xb, v["nsh"]), xn]),
                          np.concatenate([dt_b, dt_n]), ut))
    sink = into_n + dt_n
    f.update(fit_nsh_sinks(xn, sink, ut, floor=0.05 * float(np.median(
        sink[(xn > 0.1) & (xn < 0.3)])), vb=v["vsns"]))
    # MSH at VSH's own voltage and VSH_DROP below, up to 10 mA
    vgs = np.concatenate([xn, xn])
    vds = np.concatenate([np.full_like(xn, v["vsh"]),
                          np.full_like(xn, v["vsh"] - VSH_DROP)])
    current = np.concatenate([sc_n, sc_low])
    keep = (current > 1e-6) & (current < 10e-3)
    p = fit_mos(vgs[keep], vds[keep], current[keep], ut,
                [1e-3, 0.5, 1.4, 0.05, 0.02, 0.5], floor=1e-6, count=6,
                limit=0.15)
    f.update(zip(("is_sc", "vt_sc", "n_sc", "lam_sc", "sig_sc", "th_sc"),
                 (float(x) for x in p)))
    points, c = shunts["nsh_c"]
    f["c_nsh"], f["c_nshi"], f["vt_nshi"] = gate_onset(points, c, f["n_sc"],
                                                       ut, "NSH")
    return f


def fit_release(shunts, ut, core):
    """pr_release: the replicas against M8 (core's fit), MNA and MNS, the
    excess's path MKD, MNG, MPD, MPM, MKB, MK and MSH, MPZ, MLH, and the
    capacitances of RLK, RLP and RLM."""
    v = shunts["volts"]
    m8 = [core[k] for k in ("is_m8", "vt_m8", "n_m8", "lam_m8")]
    xg, r1 = shunt_sweep(shunts, "rlg")
    (xf, rlk, rlp, rlm, r2, ns, kd, ng, pd, pm, kb, k, sr,
     lh) = shunt_sweep(shunts, "fire")
    xr, rlk_r, ns_r = shunt_sweep(shunts, "rlf")
    xa, na = shunt_sweep(shunts, "rla")
    xz, pz = shunt_sweep(shunts, "rlz")
    rest = float(np.interp(v["vset"], xf[::-1] if xf[0] > xf[-1] else xf,
                           r2[::-1] if xf[0] > xf[-1] else r2))
    f = {}
    # MR1 over RLG and MR2 along the fire sweep, each K_R of M8
    f["k_r"] = fit_ratio(
        np.concatenate([r1, r2]),
        np.concatenate([mos(v["vsns"] - xg, v["vsns"] - v["rla"], m8, ut),
                        mos(v["vsns"] - xf, v["vsns"] - rlk, m8, ut)]),
        "replicas", floor=0.01 * rest)
    # MNA, RLA's diode, and MNS at K_NS of it on RLF, at RLK
    p_na = fit_diode(xa, na, ut, floor=0.01 * rest)
    f.update(is_na=p_na[0], vt_na=p_na[1], n_na=p_na[2])
    f["k_ns"] = fit_ratio(
        np.concatenate([ns_r, ns]),
        np.concatenate([mos(xr, rlk_r, p_na, ut),
                        mos(np.full_like(xf, v["rlf"]), rlk, p_na, ut)]),
        "MNS", floor=0.01 * rest)
    # the excess's path, where it conducts, from a thousandth of its
    # highest current up and to 10 mA in the shunt: each diode with its
    # mirror
    on = (kd > 1e-3 * np.max(kd)) & (sr < 10e-3)
    p_kd, f["k_ng"] = fit_copy(rlk[on], kd[on], rlp[on], ng[on], ut,
                               floor=1e-3 * np.max(kd[on]))
    f.update(is_kd=p_kd[0], vt_kd=p_kd[1], n_kd=p_kd[2], lam_kd=p_kd[3])
    up = v["vin"] - rlp
    p_pd, f["k_pm"] = fit_copy(up[on], pd[on], v["vin"] - rlm[on], pm[on],
                               ut, floor=1e-3 * np.max(pd[on]))
    f.update(is_pd=p_pd[0], vt_pd=p_pd[1], n_pd=p_pd[2], lam_pd=p_pd[3])
    f["i_kb"], f["vk_kb"] = fit_knee(rlm, kb, 0.05 * np.max(kb), "MKB")
    p_k, f["k_sr"] = fit_copy(rlm[on], k[on], np.full_like(rlm[on],
                                                           v["voc"]),
                              sr[on], ut, floor=1e-3 * np.max(k[on]),
                              mobility=True)
    f.update(is_k=p_k[0], vt_k=p_k[1], n_k=p_k[2], lam_k=p_k[3],
             th_k=p_k[5])
    # MPZ, from VIN into the held RLF over RLZ, its leak at rest included
    p_pz = fit_mos(v["vin"] - xz, np.full_like(xz, v["vin"] - v["rlf"]),
                   pz, ut, [np.max(pz), 0.4, 1.5], floor=1e-12, count=3)
    f.update(is_pz=p_pz[0], vt_pz=p_pz[1], n_pz=p_pz[2])
    # MLH, from VIN into the held RLF over RLP along the fire sweep, its
    # leak at rest included
    if not np.max(lh) > 0:
        raise FitError("MLH: no current from VIN into RLF")
    p_lh = fit_mos(v["vin"] - rlp, np.full_like(rlp, v["vin"] - v["rlf"]),
                   lh, ut, [np.max(lh), 0.4, 1.5], floor=1e-12, count=3)
    f.update(is_lh=p_lh[0], vt_lh=p_lh[1], n_lh=p_lh[2])
    f.update({f"c_{net}": value
              for net, value in shunts["inner"].items()})
    return f


def shunt_capacitances(c, held):
    """The shunts' port capacitances from the core's matrix at 1 MHz: RLA,
    RLF, RLZ and VOC and VSH (the shunts' drains) to ground, and RLG's,
    split between VSNS (MR1's gate) and ground."""
    index = {p: k for k, p in enumerate(held)}
    absent = [p.upper() for p in ("vsns", "rla", "rlf", "rlz", "rlg", "voc",
                                  "vsh") if p not in index]
    if absent:
        raise FitError(f"the shunts' capacitances: no port "
                       f"{', '.join(absent)}")

    def entry(a, b):
        return c[index[a], index[b]]

    c_rlgs = -0.5 * (entry("rlg", "vsns") + entry("vsns", "rlg"))
    f = {"c_rla": entry("rla", "rla"), "c_rlf": entry("rlf", "rlf"),
         "c_rlz": entry("rlz", "rlz"), "c_voc": entry("voc", "voc"),
         "c_vsh": entry("vsh", "vsh"), "c_rlgs": c_rlgs,
         "c_rlg": entry("rlg", "rlg") - c_rlgs}
    return {k: max(float(value), 0.0) for k, value in f.items()}



def fit_pass(block, ut, light, heavy):
    """Pass array: EKV of XMP, the slices' share, the gate's capacitance."""
    vin = block["vin"]
    vsg = vin - block["vg"]
    vsd = vin - block["vout"]
    keep = (block["i_out"] > 0.3 * light) & (block["i_out"] < 5 * heavy)
    p = fit_mos(vsg[keep], vsd[keep], block["i_out"][keep], ut,
                [heavy * 30, 1.0, 2.0, 0.5, 0.05, 0.1], floor=0.1 * light,
                count=6, limit=0.15)
    f = dict(zip(("is_mp", "vt_mp", "n_mp", "lam_mp", "sig_mp", "th_mp"), p))
    v = block["volts"]
    for key, port in (("m_ms1", "slice"), ("m_ms2", "pull")):
        shape = mos(vsg[keep], vin - v[port], p, ut)
        f[key] = float(shape @ block[f"i_{port}"][keep] / (shape @ shape))
        if f[key] <= 0:
            raise FitError(f"pass slice {port.upper()}: share {f[key]:.3g}")
    for key, data in (("cgs", block["c_gs"]), ("cgd", block["c_gd"])):
        f[f"{key}_mp"], f[f"{key}i_mp"] = gate_capacitance(
            vin - block["gates"], data, p[1], p[2], ut, f"pass gate {key}")
    x0 = sigmoid(0.5 * (vin - v["vg"] - p[1]) / (p[2] * ut))
    f["c_vout"] = max(block["c_out"] - (f["cgd_mp"] + f["cgdi_mp"] * x0),
                      0.0)
    return f


def fit_passives(passives, op):
    """RF, CF (from the filter's one pole), the divider and VFB's
    capacitance, pr_reg's parts."""
    frequency, h_re, h_im = table(passives["filt"],
                                  ["frequency", "h_re", "h_im"])
    gain, pole = fit_one_pole(frequency, h_re + 1j * h_im)
    if abs(gain - 1) > 0.05:
        raise FitError(f"filter's DC gain {gain:.3g}, not 1")
    f = {"rf": passives["rf"], "cf": 1 / (2 * math.pi * passives["rf"]
                                         * pole)}
    f.update({k: passives[k] for k in ("r_ru", "r_rl", "c_fb")})
    f.update({k: op[k] for k in PASSIVES})
    return f


def fit_all(setup):
    """Every model parameter, from the block runs at this corner."""
    op = operating_point(setup)
    core = core_block(setup, op)
    pass_ = pass_block(setup, op)
    passives = passive_blocks(setup, op)
    parameters = {}
    parameters.update(fit_pass(pass_, setup.ut, setup.bench.light,
                               setup.bench.heavy))
    parameters.update(fit_core(core, setup.ut, shunt_block(setup, op)))
    parameters.update(fit_passives(passives, op))
    return parameters


# ---------------------------------------------------------------------------
# Model card, load step and the figures
# ---------------------------------------------------------------------------

def va_parameters(path=os.path.join(HERE, "pr_ldo.va")):
    with open(path, encoding="utf-8") as handle:
        return re.findall(r"^\s*parameter\s+real\s+(\w+)", handle.read(),
                          flags=re.M)


def model_card(parameters, name="pr_ldo_fit"):
    """.model line for the OSDI module; every VA parameter must be fitted."""
    names = va_parameters()
    missing = [n for n in names if n not in parameters]
    extra = [n for n in parameters if n not in names]
    if missing or extra:
        raise FitError(f"model parameters: {len(missing)} not fitted "
                       f"({', '.join(missing)}), {len(extra)} unknown "
                       f"({', '.join(extra)})")
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {key} is {value}")
    lines = [f".model {name} pr_ldo"]
    lines += [f"+ {key}={parameters[key]:.9g}" for key in names]
    return "\n".join(lines)


def step_decks(setup, card):
    """benches/load_step.sp on the circuit and on the model."""
    circuit = setup.bench.deck(setup.includes)
    words = setup.bench.dut.split()
    dut = "n" + words[0] + " " + " ".join(words[1:-1]) + " pr_ldo_fit"
    model = setup.bench.deck(corner_lines(setup.header), dut=dut, extra=card,
                             control=setup.bench.model_control())
    return circuit, model


def corner_lines(header):
    """The header's parameters and temperature, without the kit: the model
    deck holds no kit device.  Leaving the kit out also keeps its options
    off the model; ngspice reports that the kit's scale option applies to
    instance and model parameters (whether it would reach the model was
    not tried)."""
    try:
        with open(header, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"{header}: cannot read ({error.strerror})") from None
    kept = [line for line in lines
            if line.split()[:1] and line.split()[0].lower() in (".param",
                                                                 ".temp")]
    if not any(line.split()[0].lower() == ".temp" for line in kept):
        raise FitError(f"{header}: no .temp line")
    return kept


SETTLE_BAND = 0.005      # V, the load-step bench's settling band


def step_figures(folder, bench):
    """Undershoot (mV) and settling (us) by benches/step.py, and the step's
    peak (V): the highest output from the heavy load's minimum to the end
    of the record, after the release.  The undershoot is taken with the
    band opened wide, so that an unsettled record cannot stop it; the
    settling is None, with a note, where the record never settles."""
    path = os.path.join(folder, bench.output)
    time, v_out = table(path, ["time", "v_out"])
    return response_figures(time, v_out, bench.rise, bench.fall, path)


def response_figures(time, v_out, rise, fall, name="record"):
    """step_figures on arrays; see there."""
    notes = []
    with wrdata.about(name):
        figures, _ = step.step_response(time, v_out, rise, fall, band=10.0)
        try:
            settle = step.step_response(time, v_out, rise, fall,
                                        band=SETTLE_BAND)[0]["settle_us"]
        except MeasureError as error:
            settle = None
            notes.append(f"{name}: {error}")
        instants, heavy = waveform.window(time, v_out, rise[0], fall[0])
        lowest = instants[int(np.argmin(heavy))]
    peak = float(np.max(np.asarray(v_out)[np.asarray(time) >= lowest]))
    return {"undershoot_mv": figures["undershoot_mv"], "settle_us": settle,
            "step_peak_v": peak}, notes


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set (run as the sign-off's model "
                       "bench)")
    return value


def main(argv=None):
    parser = wrdata.Parser(prog="fit.py", description=__doc__.splitlines()[0])
    parser.add_argument("--osdi", default=os.path.join(ROOT, "build", "model",
                                                       "pr_ldo.osdi"),
                        help="compiled model/pr_ldo.va")
    arguments = parser.parse_args(argv)
    osdi = os.path.abspath(arguments.osdi)
    if not os.path.isfile(osdi):
        raise FitError(f"{osdi}: no compiled model (openvaf model/pr_ldo.va "
                       f"-o {osdi})")
    try:
        temp = float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise FitError("SIGNOFF_TEMP is not a number") from None
    setup = Setup(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"),
                  environment("SIGNOFF_NETLIST"), temp, Bench())
    circuit_deck, _ = step_decks(setup, "")
    circuit = start_step(circuit_deck, setup.sub("circuit_step"), setup.bench)
    try:
        parameters = fit_all(setup)
        card = model_card(parameters)
        with open(setup.sub("pr_ldo_fit.model"), "w",
                  encoding="utf-8") as handle:
            handle.write(card + "\n")
        _, model_deck = step_decks(setup, card)
        run(model_deck, setup.sub("model_step"), osdi=osdi,
            outputs=[setup.bench.output])
    except BaseException:
        circuit[0].kill()
        circuit[0].wait()
        raise
    finish_step(circuit)
    wrdata.report(*figures(step_figures(setup.sub("model_step"), setup.bench),
                           step_figures(setup.sub("circuit_step"),
                                        setup.bench)))


def figures(model, circuit):
    """The printed figures from the two steps' (figures, notes): the
    undershoots' error and, for model and circuit, undershoot, settling
    and step peak; a settling that could not be made is left out and its
    note kept."""
    (m, m_notes), (c, c_notes) = model, circuit
    found = {"undershoot_err_pct": error_pct(m["undershoot_mv"],
                                             c["undershoot_mv"])}
    for key in ("undershoot_mv", "settle_us", "step_peak_v"):
        for side, values in (("model", m), ("circuit", c)):
            if values[key] is not None:
                found[f"{side}_{key}"] = values[key]
    return found, m_notes + c_notes


def start_step(deck, folder, bench):
    """The circuit's step runs beside the fit; finish_step checks it."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w",
              encoding="utf-8") as handle:
        handle.write(extract.SPICEINIT)
    with open(os.path.join(folder, "run.sp"), "w",
              encoding="utf-8") as handle:
        handle.write(deck)
    output = os.path.join(folder, bench.output)
    if os.path.exists(output):
        os.remove(output)
    log = open(os.path.join(folder, "run.log"), "w", encoding="utf-8")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT,
                               text=True,
                               env=dict(os.environ,
                                        SPICE_USERINIT_DIR=folder))
    return process, log, folder, output


def finish_step(started):
    process, log, folder, output = started
    returncode = process.wait()
    log.close()
    with open(os.path.join(folder, "run.log"), encoding="utf-8") as handle:
        check_run(returncode, handle.read(), folder)
    if not os.path.exists(output):
        raise FitError(f"{folder}: ngspice wrote no "
                       f"{os.path.basename(output)}")


def entry():
    try:
        main(sys.argv[1:])
    except (FitError, MeasureError) as error:
        message = " ".join(str(error).split())
        print(f"fit.py: error: {message}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    entry()
