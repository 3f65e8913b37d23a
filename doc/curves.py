# ---------------------------------------------------------------------------
# curves.py  The datasheet's main curves, each from fresh sign-off runs
# ---------------------------------------------------------------------------
"""Draws the datasheet's curves from simulations of the sign-off netlist.

usage: python3 doc/curves.py [--out DIR] [--runs DIR] [--config FILE]
                             [--signoff COMMAND] [PLOT ...]

Generator of (PLOT: file, benches, corners, loads):
  step:    curve_step.png     benches/load_step.sp, tt ss_cold ff_hot,
                              10 uA -> 3 mA -> 10 uA as the deck draws it
  loop:    curve_loop.png     benches/loop.sp (T at the pass-gate break),
                              tt, 10 uA 100 uA 1 mA 3 mA
  psr:     curve_psr.png      benches/psr.sp, tt ss_cold ff_hot, 3 mA
  startup: curve_startup.png  benches/startup.sp, tt, 10 uA and 3 mA

Every bench runs through `signoff sim CONFIG BENCH --corner C --at vdd=V`
(the corner's own supply, so the rows' other supplies are not run), into
RUNS/BENCH-C, emptied first; the extracted core is simulated wherever the
configuration gives its layout.  The tables are read with benches/wrdata.py
and measured with the benches' own scripts, their options taken from the
bench's post command.  For each plot the script prints the benches, the
conditions of every run as its deck states them, the loads, the netlist
and the date, for the datasheet to cite.  A run that fails, a missing or
garbled table, or a missing corner stops the script with exit code 1 and
no new PNG for that plot.  signoff sim's exit code 1 (a missed row) is no
failure here: the curves show what the design does.
"""

import ast
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import margin  # noqa: E402
import psr  # noqa: E402
import startup  # noqa: E402
import step  # noqa: E402
import waveform  # noqa: E402
import wrdata  # noqa: E402
from wrdata import MeasureError  # noqa: E402

SIZE_IN, DPI = (8.0, 5.0), 100          # 800 x 500 px
STEP_CORNERS = ("tt", "ss_cold", "ff_hot")
LOOP_LOADS = (10e-6, 100e-6, 1e-3, 3e-3)
PSR_CORNERS = ("tt", "ss_cold", "ff_hot")
PSR_LOAD = 3e-3
STARTUP_LOADS = (10e-6, 3e-3)
STARTUP_RAMP = 10e-6      # the specification's ramp; a row runs a slower one
STEP_BEFORE, STEP_AFTER = 0.5e-6, 6e-6  # window about each load edge
LOOP_FLOOR_DB = -40.0

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)"
                    r"(meg|mil|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


# ---------------------------------------------------------------------------
# Decks, configurations and run folders
# ---------------------------------------------------------------------------

def spice_number(text):
    """A SPICE number with its scale suffix: 1m, 100meg, 3e-05."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    value = float(match[1])
    if match[2]:
        value *= SUFFIX[match[2].lower()]
    return value


def deck_params(path):
    """Each .param of a deck, its last definition winning, as ngspice does."""
    params = {}
    for line in read_text(path).splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
            try:
                params[name.lower()] = spice_number(text)
            except MeasureError:
                params[name.lower()] = text
    return params


EXPRESSION = re.compile(r"\s*(?:([A-Za-z_]\w*)|((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?"
                        r"[a-z]*)|([-+*/()]))", re.IGNORECASE)


def brace_value(token, params, where):
    """The value of a {expression} of a deck: numbers with their SPICE
    suffixes, the deck's .params, + - * / and brackets, as ngspice reads
    {1u + ramp}."""
    text, tokens, at = token[1:-1], [], 0
    while text[at:].strip():
        match = EXPRESSION.match(text, at)
        if not match:
            raise MeasureError(f"{where} uses {token}, which is not an "
                               "expression of numbers and parameters")
        name, number, operator = match.groups()
        if name:
            value = params.get(name.lower())
            if not isinstance(value, float):
                raise MeasureError(f"{where} uses {token}, and the deck does "
                                   f"not set {name} to a number")
            tokens.append(repr(value))
        elif number:
            tokens.append(repr(spice_number(number)))
        else:
            tokens.append(operator)
        at = match.end()
    if not tokens:
        raise MeasureError(f"{where} uses {token}, which is not an "
                           "expression of numbers and parameters")
    try:
        tree = ast.parse(" ".join(tokens), mode="eval")
    except SyntaxError:
        raise MeasureError(f"{where} uses {token}, which does not parse") from None
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Add,
               ast.Sub, ast.Mult, ast.Div, ast.USub, ast.UAdd)
    if not all(isinstance(node, allowed) for node in ast.walk(tree)):
        raise MeasureError(f"{where} uses {token}, which is not an "
                           "expression of numbers and parameters")
    try:
        return float(eval(compile(tree, "<deck>", "eval"), {"__builtins__": {}}))
    except ZeroDivisionError:
        raise MeasureError(f"{where} uses {token}, which divides by zero") from None


def deck_pwl(path, source):
    """The (time, value) points of a source's pwl in a deck, {param}s
    replaced by the deck's .param values."""
    params = deck_params(path)
    for line in read_text(path).splitlines():
        fields = line.split(None, 1)
        if not fields or fields[0].lower() != source.lower():
            continue
        match = re.search(r"pwl\s*\(([^)]*)\)", line, re.IGNORECASE)
        if not match:
            raise MeasureError(f"{path}: {source} is not a pwl source")
        values = []
        for token in re.findall(r"\{[^}]*\}|[^\s{}]+", match[1]):
            if token.startswith("{"):
                values.append(brace_value(token, params, f"{path}: {source}"))
            else:
                values.append(spice_number(token))
        if len(values) < 4 or len(values) % 2:
            raise MeasureError(f"{path}: {source} pwl has {len(values)} "
                               "values, not pairs")
        points = np.array(values).reshape(-1, 2)
        wrdata.require_increasing(points[:, 0], f"{source} pwl time")
        return points[:, 0], points[:, 1]
    raise MeasureError(f"{path}: no source {source}")


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None


def read_config(path):
    """Benches and corners of a configuration and all that it includes."""
    benches, corners = {}, {}
    pending, seen = [Path(path)], set()
    while pending:
        current = pending.pop(0)
        full = current if current.is_absolute() else ROOT / current
        if full in seen:
            continue
        seen.add(full)
        try:
            data = tomllib.loads(read_text(full))
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{full}: {error}") from None
        include = data.get("include", [])
        pending += [Path(name) for name in
                    ([include] if isinstance(include, str) else include)]
        for entry in data.get("bench", []):
            benches[entry["name"]] = entry
        for entry in data.get("corner", []):
            corners[entry["name"]] = entry
    return benches, corners


def post_options(entry, option, count, default=None):
    """The count values after option in a bench's post command; default
    where the option is absent and a default is given."""
    tokens = shlex.split(entry.get("post", ""))
    if option not in tokens:
        if default is not None:
            return default
        raise MeasureError(f"bench {entry['name']}: its post command has no "
                           f"{option}")
    start = tokens.index(option) + 1
    values = tokens[start:start + count]
    try:
        if len(values) < count:
            raise ValueError
        return [float(text) for text in values]
    except ValueError:
        raise MeasureError(f"bench {entry['name']}: {option} is not followed "
                           f"by {count} numbers") from None


def find_run(out, bench, iload=None, params=None):
    """The one run folder of a bench (at iload, and at each of params's
    values, when given) under out.  params tells apart the runs of rows
    that set more of the deck's parameters at the same load, such as the
    start-up from a slower ramp."""
    wanted = dict(params or {})
    if iload is not None:
        wanted["iload"] = iload
    folders = []
    for deck in sorted((Path(out) / "spec" / bench).glob("*/run.sp")):
        found = deck_params(deck)
        if all(isinstance(found.get(name), float)
               and math.isclose(found[name], value, rel_tol=1e-6)
               for name, value in wanted.items()):
            folders.append(deck.parent)
    where = f"{out}: bench {bench}" + "".join(
        f" at {name}={value:g}" for name, value in wanted.items())
    if not folders:
        raise MeasureError(f"{where}: no run folder")
    if len(folders) > 1:
        names = ", ".join(folder.name for folder in folders)
        raise MeasureError(f"{where}: {len(folders)} run folders ({names})")
    return folders[0]


def run_conditions(folder):
    """What a run simulated, in the words of its own deck and cells."""
    title = read_text(folder / "run.sp").splitlines()[0]
    conditions = re.sub(r"^\*\s*run at\s*", "", title).strip()
    extracted, schematic = [], []
    for line in read_text(folder / "cells.spice").splitlines()[1:]:
        match = re.match(r"^\*\s+(\w+)(?:,\s*(.+))?$", line)
        if match:
            if match[2]:
                extracted.append(f"{match[1]} {match[2]}")
            else:
                schematic.append(match[1])
    netlist = "; ".join(extracted + ([" ".join(schematic) + " schematic"]
                                     if schematic else []))
    return conditions, netlist


def amps(value):
    if value >= 1e-3:
        return f"{value * 1e3:g} mA"
    return f"{value * 1e6:g} uA"


class Context:
    """Configuration, simulator and folders shared by the plots."""

    def __init__(self, config, runs, out, signoff, date):
        self.config = config
        self.runs = Path(runs)
        self.out = Path(out)
        self.signoff = signoff
        self.date = date
        self.benches, self.corners = read_config(config)

    def bench(self, name):
        if name not in self.benches:
            raise MeasureError(f"{self.config}: no bench {name}")
        return self.benches[name]

    def simulate(self, bench, corner, loads=()):
        """Run one bench at one corner and its own supply; the run folder."""
        if corner not in self.corners:
            raise MeasureError(f"{self.config}: no corner {corner}")
        self.bench(bench)
        out = self.runs / f"{bench}-{corner}"
        command = [*shlex.split(self.signoff), "sim", str(self.config), bench,
                   "--corner", corner,
                   "--at", f"vdd={self.corners[corner]['vdd']}",
                   "-j", "2", "--out", str(out)]
        if loads:
            command += ["--at", "iload=" + ",".join(f"{load:g}"
                                                    for load in loads)]
        print("  " + " ".join(shown(part) if part == str(out) else part
                              for part in command), flush=True)
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True,
                                    text=True)
        except OSError as error:
            raise MeasureError(f"{self.signoff}: cannot run "
                               f"({error.strerror})") from None
        lines = result.stdout.splitlines() + result.stderr.splitlines()
        # 0 is met, 1 a missed row; anything else is no simulation at all
        if result.returncode not in (0, 1):
            last = lines[-1] if lines else "no output"
            raise MeasureError(f"signoff sim {bench} --corner {corner} "
                               f"exited {result.returncode}: {last}")
        # a voided run or a failed post script names itself on its line
        for line in lines:
            if line.startswith(f"{bench} ") and ("error" in line.lower()
                                                 or "exited with" in line):
                raise MeasureError(f"signoff sim: {line}")
        return out


def table_of(folder, name, columns):
    return wrdata.read_table(folder / name, columns)


# ---------------------------------------------------------------------------
# Curves from tables (no plotting)
# ---------------------------------------------------------------------------

def step_series(time, v_out, rise_start, fall_start):
    """V about each load edge, in us from that edge, equally long windows."""
    wrdata.require_points(time, 3, "time")
    wrdata.require_increasing(time, "time")
    after = min(STEP_AFTER, fall_start - rise_start, time[-1] - fall_start)
    series = []
    for edge in (rise_start, fall_start):
        if edge - STEP_BEFORE < time[0] or after <= 0:
            raise MeasureError(f"the data ({time[0]:g} to {time[-1]:g} s) "
                               f"hold no window about the edge at {edge:g} s")
        instants, samples = waveform.window(time, v_out, edge - STEP_BEFORE,
                                            edge + after)
        series.append((1e6 * (instants - edge), samples))
    return series


def loop_series(frequency, loop):
    """|T| in dB and its phase in degrees, unwrapped from the lowest
    frequency, where a negative-feedback T sits near 0 deg."""
    wrdata.require_sweep(frequency)
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("|T| is zero within the sweep")
    return 20 * np.log10(magnitude), np.degrees(np.unwrap(np.angle(loop)))


def psr_series(frequency, transfer):
    """PSR in dB, positive where the output ripple is below the input's."""
    wrdata.require_sweep(frequency)
    magnitude = np.abs(transfer)
    if np.any(magnitude == 0):
        raise MeasureError("|H| is zero within the sweep")
    return -20 * np.log10(magnitude)


def ramp_series(time, points):
    """A pwl source's value at the given instants."""
    instants, values = points
    return np.interp(time, instants, values)


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI,
                                **options)
    return figure, axes


def save(figure, path, footer):
    """Write the PNG whole or not at all."""
    figure.text(0.995, 0.005, footer, ha="right", va="bottom", fontsize=6.5,
                color="0.45")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=".png", dir=path.parent)
    os.close(handle)
    try:
        figure.savefig(temporary, dpi=DPI, pil_kwargs={"optimize": True})
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        plt.close(figure)
        if os.path.exists(temporary):
            os.remove(temporary)


def footer(context, bench, corners):
    return (f"doc/curves.py, signoff sim {context.config} {bench}, "
            f"{' '.join(corners)}, {context.date}")


def shown(path):
    """A path from the project root where it lies inside, for citing."""
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    return str(path)


def deck_line(path, element):
    """An element's line in a deck, as simulated."""
    for line in read_text(path).splitlines():
        fields = line.split(None, 1)
        if fields and fields[0].lower() == element.lower():
            return " ".join(line.split())
    raise MeasureError(f"{path}: no element {element}")


def report(context, name, bench, runs):
    """Print what made a plot: bench, each run's conditions, load, netlist."""
    print(f"{shown(context.out / name)}: {bench}, {context.date}")
    for label, folder, load in runs:
        conditions, netlist = run_conditions(folder)
        print(f"  {label}: {conditions}; load {load}; {netlist}")
        print(f"    run {shown(folder)}")


def plot_step(context):
    entry = context.bench("load_step")
    rise = post_options(entry, "--rise", 2)
    fall = post_options(entry, "--fall", 2)
    band = post_options(entry, "--band", 1, [0.005])[0]
    figure, (left, right) = new_figure(1, 2, sharey=True)
    runs, loads = [], set()
    for corner in STEP_CORNERS:
        folder = find_run(context.simulate("load_step", corner), "load_step")
        table = table_of(folder, "step.dat", ["time", "v_out"])
        with wrdata.about(folder / "step.dat"):
            figures, _ = step.step_response(table["time"], table["v_out"],
                                            rise, fall, band)
            (t_rise, v_rise), (t_fall, v_fall) = step_series(
                table["time"], table["v_out"], rise[0], fall[0])
        left.plot(t_rise, v_rise, lw=1.2,
                  label=f"{corner}: -{figures['undershoot_mv']:.0f} mV, "
                        f"settles in {figures['settle_us']:.2f} us")
        right.plot(t_fall, v_fall, lw=1.2,
                   label=f"{corner}: +{figures['overshoot_mv']:.0f} mV")
        runs.append((corner, folder,
                     f"'{deck_line(folder / 'run.sp', 'iload')}'"))
        _, currents = deck_pwl(folder / "run.sp", "iload")
        loads.add((float(np.min(currents)), float(np.max(currents))))
    left.set_title(f"load rise in {1e9 * (rise[1] - rise[0]):.0f} ns",
                   fontsize=10)
    right.set_title(f"load fall in {1e9 * (fall[1] - fall[0]):.0f} ns",
                    fontsize=10)
    left.set_ylabel("VOUT (V)")
    for axis in (left, right):
        axis.set_xlabel("time from the edge (us)")
        axis.grid(True, lw=0.4)
        axis.legend(fontsize=8, loc="lower right" if axis is left
                    else "upper right")
    if len(loads) != 1:
        raise MeasureError(f"the corners' load steps differ: {loads}")
    light, heavy = loads.pop()
    figure.suptitle(f"Load step, {amps(light)} to {amps(heavy)} and back",
                    fontsize=11)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, context.out / "curve_step.png",
         footer(context, "load_step", STEP_CORNERS))
    report(context, "curve_step.png", "benches/load_step.sp", runs)


def plot_loop(context):
    out = context.simulate("loop", "tt", LOOP_LOADS)
    figure, (gain_axis, phase_axis) = new_figure(2, 1, sharex=True)
    runs = []
    lowest_phase = 0.0
    for load in LOOP_LOADS:
        folder = find_run(out, "loop", load)
        table = table_of(folder, "loop.dat", ["frequency", "t_re", "t_im"])
        with wrdata.about(folder / "loop.dat"):
            frequency = table["frequency"]
            loop = table["t_re"] + 1j * table["t_im"]
            figures, _ = margin.loop_margins(frequency, loop)
            gain_db, phase = loop_series(frequency, loop)
        label = f"{amps(load)}: {figures['dc_gain_db']:.0f} dB"
        if "ugb_hz" in figures:
            label += (f", PM {figures['pm_deg']:.0f} deg at "
                      f"{figures['ugb_hz'] / 1e6:.2g} MHz")
        line, = gain_axis.semilogx(frequency, gain_db, lw=1.2, label=label)
        visible = gain_db >= LOOP_FLOOR_DB
        phase_axis.semilogx(frequency[visible], phase[visible], lw=1.2,
                            color=line.get_color())
        lowest_phase = min(lowest_phase, float(np.min(phase[visible])))
        if "ugb_hz" in figures:
            phase_axis.plot(figures["ugb_hz"], figures["pm_deg"] - 180, "o",
                            ms=3.5, color=line.get_color())
        runs.append((amps(load), folder, f"iload={load:g}"))
    gain_axis.set_ylim(bottom=LOOP_FLOOR_DB)
    gain_axis.axhline(0, color="0.3", lw=0.6)
    gain_axis.set_ylabel("|T| (dB)")
    gain_axis.legend(fontsize=8, loc="upper right")
    phase_axis.axhline(-180, color="0.3", lw=0.6, ls="--")
    phase_axis.set_yticks(np.arange(-360, 1, 45))
    phase_axis.set_ylim(max(-360.0, 45 * math.floor(lowest_phase / 45)), 20)
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", lw=0.3)
    figure.suptitle("Loop gain at the pass-gate break, tt", fontsize=11)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, context.out / "curve_loop.png",
         footer(context, "loop", ["tt"]))
    report(context, "curve_loop.png", "benches/loop.sp (loop.dat)", runs)


def plot_psr(context):
    figure, axis = new_figure()
    runs = []
    for corner in PSR_CORNERS:
        folder = find_run(context.simulate("psr", corner, [PSR_LOAD]), "psr",
                          PSR_LOAD)
        table = table_of(folder, "psr.dat", ["frequency", "h_re", "h_im"])
        with wrdata.about(folder / "psr.dat"):
            frequency = table["frequency"]
            transfer = table["h_re"] + 1j * table["h_im"]
            figures, _ = psr.rejection(frequency, transfer)
            rejection = psr_series(frequency, transfer)
        axis.semilogx(frequency, rejection, lw=1.2,
                      label=f"{corner}: {figures['psr_dc_db']:.0f} dB at DC, "
                            f"{figures['psr_100k_db']:.0f} dB at 100 kHz")
        runs.append((corner, folder, f"iload={PSR_LOAD:g}"))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSR (dB)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8, loc="lower left")
    axis.set_title(f"Supply rejection at {amps(PSR_LOAD)}", fontsize=11)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, context.out / "curve_psr.png",
         footer(context, "psr", PSR_CORNERS))
    report(context, "curve_psr.png", "benches/psr.sp (psr.dat)", runs)


def plot_startup(context):
    ramp_start = post_options(context.bench("startup"), "--ramp-start", 1)[0]
    out = context.simulate("startup", "tt", STARTUP_LOADS)
    figure, axis = new_figure()
    runs, inputs = [], []
    for load in STARTUP_LOADS:
        folder = find_run(out, "startup", load, {"ramp": STARTUP_RAMP})
        table = wrdata.read_table(folder / "startup.dat", ["time", "v_out"],
                                  optional=["v_in"])
        with wrdata.about(folder / "startup.dat"):
            time = table["time"]
            figures, _ = startup.start_up(time, table["v_out"], ramp_start)
            if "v_in" in table:
                v_in, source = table["v_in"], "VIN"
            else:
                v_in = ramp_series(time, deck_pwl(folder / "run.sp", "vsup"))
                source = "VIN (vsup pwl of the run's deck)"
        axis.plot(1e6 * time, table["v_out"], lw=1.3,
                  label=f"VOUT, {amps(load)}: settles "
                        f"{figures['settle_us']:.1f} us after the ramp "
                        f"starts, peak {figures['peak_v']:.3f} V")
        inputs.append((source, time, v_in))
        runs.append((amps(load), folder,
                     f"'{deck_line(folder / 'run.sp', 'rload')}', "
                     f"iload={load:g}"))
    # one VIN line for the runs whose inputs agree within 1 mV
    drawn = []
    for source, time, v_in in inputs:
        if any(np.allclose(np.interp(time, other_time, other), v_in,
                           atol=1e-3) for other_time, other in drawn):
            continue
        axis.plot(1e6 * time, v_in, lw=1.0, ls="--", color="0.35",
                  label=source if not drawn else f"{source}, run "
                                                 f"{len(drawn) + 1}")
        drawn.append((time, v_in))
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.grid(True, lw=0.4)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title("Start-up from the input ramp, tt", fontsize=11)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, context.out / "curve_startup.png",
         footer(context, "startup", ["tt"]))
    report(context, "curve_startup.png", "benches/startup.sp (startup.dat)",
           runs)
    if any(source != "VIN" for source, _, _ in inputs):
        print("  note: startup.dat holds no v_in; VIN is the run's vsup pwl")


PLOTS = {"step": plot_step, "loop": plot_loop, "psr": plot_psr,
         "startup": plot_startup}


def main(argv=None):
    parser = wrdata.Parser(prog="curves.py",
                           description="The datasheet's curves from fresh "
                                       "sign-off simulations")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"some of {' '.join(PLOTS)} (default: all)")
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    parser.add_argument("--runs", default="build/curves",
                        help="folder of the runs, one per bench and corner")
    parser.add_argument("--config", default="signoff/ldo.toml",
                        help="sign-off configuration, from the project root")
    parser.add_argument("--signoff", default="signoff",
                        help="the sign-off command (default signoff)")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        raise MeasureError(f"no plot {' '.join(unknown)}; there are "
                           f"{' '.join(PLOTS)}")
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    context = Context(arguments.config, Path(arguments.runs).resolve(),
                      Path(arguments.out).resolve(), arguments.signoff, date)
    for name in arguments.plots or PLOTS:
        try:
            PLOTS[name](context)
        finally:
            plt.close("all")


if __name__ == "__main__":
    wrdata.run(main)
