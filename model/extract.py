# ---------------------------------------------------------------------------
# extract.py  Small-signal values from a transistor operating point
# ---------------------------------------------------------------------------
"""Operating point of pr_ldo in ngspice, read back device by device.

Every MOS instance in ip/ gets gm, gds, gmbs, its intrinsic capacitance
matrix, overlaps and junctions; every res_high_po and cap_mim_m3_1 gets
its value.  The netlists are flattened here only to name the devices;
ngspice does the simulation.
"""

import os
import re
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A",
                   "libs.tech", "combined")

MOS_VALUES = ["id", "gm", "gds", "gmbs",
              "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb",
              "cbg", "cbd", "cbs", "cbb", "cgdo", "cgso", "capbd", "capbs"]

# corner: process, res and cap skew, supply, temperature
CORNERS = {
    "tt":      ("tt", "typical", "typical", 1.8,  27),
    "ss_cold": ("ss", "high",    "high",    1.65, -20),
    "ss_hot":  ("ss", "high",    "high",    1.65, 85),
    "ff_cold": ("ff", "low",     "low",     1.95, -20),
    "ff_hot":  ("ff", "low",     "low",     1.95, 85),
}


# ngspice start-up, as the sign-off sets it: the kit needs HSPICE
# compatibility, and results differ without it
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class ExtractError(Exception):
    pass


def ngspice(deck, folder):
    """Run a deck in batch mode in folder, with the sign-off's start-up."""
    with open(os.path.join(folder, ".spiceinit"), "w",
              encoding="utf-8") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, "run.sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    return subprocess.run(["ngspice", "-b", path], capture_output=True,
                          text=True, cwd=folder, env=environment,
                          check=False)


def header(corner, vdd=None):
    """Kit includes for a corner, as the sign-off writes them."""
    process, res, cap, supply, temp = CORNERS[corner]
    nominal = {"typical": "nom"}
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{nominal.get(res, res)}.spice",
             f"continuous/parameters_cap_{nominal.get(cap, cap)}.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice",
             "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{res}__cap_{cap}.spice",
             f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines += [f".include {os.path.join(KIT, name)}" for name in files]
    lines += [".option wnflag=1",
              f".temp {temp}", f".param vdd={vdd if vdd else supply}"]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Netlist walk
# ---------------------------------------------------------------------------

def read_subcircuits(folder):
    """Instance lines of every .subckt in the folder, by name, and its
    plain capacitors (estimated wire loads) apart."""
    cells = {}
    for name in sorted(os.listdir(folder)):
        if name.endswith(".sp"):
            cells.update(read_netlist(os.path.join(folder, name)))
    return cells


def read_netlist(path):
    """read_subcircuits for one netlist file."""
    cells = {}
    current = None
    lines = []
    with open(path, encoding="utf-8") as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": [w.lower() for w in words[2:]
                                        if "=" not in w],
                              "instances": [], "capacitors": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].lower() == "x":
            cells[current]["instances"].append(words)
        elif current and words[0][0].lower() == "c":
            cells[current]["capacitors"].append(words)
    return cells


def devices(cells, top="pr_ldo", path="xldo"):
    """(kind, ngspice path, model, local nets) of every kit device."""
    found = []
    for words in cells[top]["instances"]:
        nets = [w for w in words[1:] if "=" not in w]
        model = nets[-1].lower()
        nets = nets[:-1]
        here = f"{path}.{words[0].lower()}"
        if model in cells:
            found += devices(cells, model, here)
        elif re.search(r"fet_", model):
            found.append(("mos", f"m.{here}.m{model}", model, here))
        elif "res_high_po" in model:
            found.append(("res", here, model, here))
        elif "cap_mim" in model:
            found.append(("cap", here, model, here))
    return found


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

def ip_includes(ip=None):
    """.include lines for every netlist of the IP folder."""
    ip = ip or os.path.join(ROOT, "ip")
    return "\n".join(f".include {os.path.join(ip, name)}"
                     for name in sorted(os.listdir(ip)) if name.endswith(".sp"))


def operating_point(corner="tt", iload=3e-3, vdd=None, ip=None):
    """Device values of pr_ldo at one load, closed loop, as a dict."""
    ip = ip or os.path.join(ROOT, "ip")
    cells = read_subcircuits(ip)
    found = devices(cells)
    prints = []
    for kind, name, model, _ in found:
        if kind == "mos":
            prints += [f"@{name}[{value}]" for value in MOS_VALUES]
        elif kind == "res":
            prints += [f"@r.{name}.rbody[r]", f"@r.{name}.rhead[r]"]
        else:
            prints.append(f"@c.{name}.c1[capacitance]")
    includes = ip_includes(ip)
    deck = f"""* operating point for the loop model
{header(corner, vdd)}
{includes}
vsup  sup   0     {{vdd}}
rsup  sup   vin   0.1
vref  ref   0     0.75
rref  ref   vreft 10k
ibias vin   ibias 1u
rbias vin   ibias 100meg
xldo  vin vout vout 0 vreft ibias pr_ldo
iload vout 0 {iload}
.control
set num_threads=1
op
""" + "\n".join(f"print {p}" for p in prints) + """
print v(vout) v(xldo.vg) v(xldo.xreg.vb) v(xldo.xreg.vddea)
.endc
.end
"""
    with tempfile.TemporaryDirectory(prefix="loopmodel") as folder:
        run = ngspice(deck, folder)
    values = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    missing = [p for p in prints if p.lower() not in values]
    if run.returncode != 0 or missing:
        tail = "\n".join(run.stdout.splitlines()[-5:] +
                         run.stderr.splitlines()[-5:])
        raise ExtractError(f"ngspice op at {corner}, {iload} A: "
                           f"{len(missing)} values missing\n{tail}")

    result = {"nodes": {k: v for k, v in values.items() if k.startswith("v(")}}
    for kind, name, model, local in found:
        if kind == "mos":
            result[local] = {value: values[f"@{name}[{value}]".lower()]
                             for value in MOS_VALUES}
            result[local]["pmos"] = "pfet" in model
        elif kind == "res":
            result[local] = (values[f"@r.{name}.rbody[r]"] +
                             values[f"@r.{name}.rhead[r]"])
        else:
            result[local] = values[f"@c.{name}.c1[capacitance]"]
    return result
