# ---------------------------------------------------------------------------
# margin.py  Loop gain margins from a Tian-method sweep
# ---------------------------------------------------------------------------
"""Phase margin, crossover and DC gain of a loop gain sweep.

usage: python3 benches/margin.py FILE
       python3 benches/margin.py --break NAME FILE --break NAME FILE ...

FILE holds frequency, t_re, t_im (loop gain T, positive and real at DC
for negative feedback) and optionally ag_re, ag_im (control gain).
The margin is the worst over every unity-gain crossing, in either
direction.  With --break, each FILE is the same regulator broken at
another place: pm_deg and dc_gain_db are the worse over the breaks that
every loop passes, ugb_hz is that of the break with the worse margin, and
every break's own figures follow as NAME_pm_deg and so on.  ag_dc_db may
come from one break only.  A break that gives no figure fails the whole
run.

A break whose |T| at DC is below one while another break's is above one
is not passed by every loop: a second loop, closed around the output
without crossing it, holds the output at DC.  Its figures are printed
with a note and not judged, and its T may start anywhere in phase.  The
breaks that every loop passes are judged as before, so an unstable loop
still fails there.
"""

import re

import numpy as np

import wrdata
from wrdata import MeasureError


class NotFeedback(MeasureError):
    """T does not start near 0 deg: no phase margin is defined."""


def loop_margins(frequency, loop, judged=True):
    """Figures and notes for the complex loop gain over frequency.

    A break that is not judged (see every_loop) may start at any phase.
    """
    wrdata.require_sweep(frequency)
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        where = frequency[np.flatnonzero(magnitude == 0)[0]]
        raise MeasureError(f"|T| is zero at {where:g} Hz")
    gain_db = 20 * np.log10(magnitude)

    # Sign and sweep span
    start_phase = np.degrees(np.angle(loop[0]))
    notes = []
    if abs(start_phase) > 90 and not judged:
        notes.append(f"T has phase {start_phase:.1f} deg at "
                     f"{frequency[0]:g} Hz")
    elif abs(start_phase) > 90:
        raise NotFeedback(f"T has phase {start_phase:.1f} deg at "
                           f"{frequency[0]:g} Hz; a negative-feedback loop "
                           "starts near 0 deg (positive feedback or "
                           "inverted T)")
    if gain_db[-1] > 0:
        raise MeasureError(f"|T| is still {gain_db[-1]:.2f} dB at the "
                           f"highest frequency, {frequency[-1]:g} Hz; the "
                           "sweep stops too early")

    # Unity-gain crossings
    phase = np.degrees(np.unwrap(np.angle(loop)))
    log_frequency = np.log10(frequency)
    above = gain_db >= 0
    crossings = []
    for i in np.flatnonzero(above[:-1] != above[1:]):
        share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        crossing = 10 ** (log_frequency[i]
                          + share * (log_frequency[i + 1] - log_frequency[i]))
        margin = 180 + phase[i] + share * (phase[i + 1] - phase[i])
        # A phase that has climbed above 0 deg (open-loop poles in the right
        # half plane) is folded down by whole turns, never up, so a lead can
        # not pass as a margin above 180 deg.
        while margin > 180:
            margin -= 360
        crossings.append((margin, crossing))

    figures = {"dc_gain_db": gain_db[0]}
    if not crossings:
        figures["pm_deg"] = 180.0
        return figures, notes + ["|T| stays below 1 at every frequency; "
                                 "no unity-gain crossing"]
    margin, crossing = min(crossings, key=lambda pair: pair[0])
    figures["pm_deg"] = margin
    figures["ugb_hz"] = crossing
    if len(crossings) > 1:
        listed = ", ".join(f"{m:.2f} deg at {f:.4g} Hz" for m, f in crossings)
        notes.append(f"{len(crossings)} unity-gain crossings: {listed}")
    return figures, notes


def read_loop(path):
    """Frequency, T and the control gain (or None) of one table."""
    table = wrdata.read_table(path, ["frequency", "t_re", "t_im"],
                              optional=["ag_re", "ag_im"])
    with wrdata.about(path):
        if ("ag_re" in table) != ("ag_im" in table):
            raise MeasureError("ag_re and ag_im must come together")
        wrdata.require_sweep(table["frequency"])
        loop = table["t_re"] + 1j * table["t_im"]
        control = None
        if "ag_re" in table:
            control = abs(complex(table["ag_re"][0], table["ag_im"][0]))
            if control == 0:
                raise MeasureError("|AG| is zero at the lowest frequency")
    return table["frequency"], loop, control


def measure(path, judged=True):
    frequency, loop, control = read_loop(path)
    with wrdata.about(path):
        figures, notes = loop_margins(frequency, loop, judged)
        if control is not None:
            figures["ag_dc_db"] = 20 * np.log10(control)
    return figures, notes


def every_loop(dc_return):
    """Names of the breaks that every loop passes.

    dc_return maps each break's name to |T| at its lowest frequency.  A
    break below one while another is above one is not passed by every
    loop; with none above one, or none below, every break is.
    """
    above = [name for name, value in dc_return.items() if value > 1]
    if not above:
        return list(dc_return)
    return [name for name, value in dc_return.items() if not value < 1]


BREAK_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def worse_of(breaks, judged=None, dc_return=None):
    """Figures and notes of several breaks of one regulator.

    breaks is a list of (name, figures, notes), each as measure gives;
    judged names the breaks that every loop passes (all, if None), and
    dc_return their |T| at DC, for the notes.
    """
    names = [name for name, _, _ in breaks]
    if len(breaks) < 2:
        raise MeasureError("--break needs two or more breaks")
    for name in names:
        if not BREAK_NAME.match(name):
            raise MeasureError(f"break name '{name}' is not lower-case "
                               "letters, digits and underscores")
    if len(set(names)) != len(names):
        raise MeasureError(f"break names repeat: {' '.join(names)}")
    with_control = [name for name, figures, _ in breaks
                    if "ag_dc_db" in figures]
    if len(with_control) > 1:
        raise MeasureError(f"AG comes from {len(with_control)} breaks "
                           f"({', '.join(with_control)}); one is needed")

    if judged is None:
        judged = names
    if not judged or set(judged) - set(names):
        raise MeasureError(f"judged breaks {' '.join(judged)} are not a "
                           f"subset of {' '.join(names)}")

    # The first of equal values is kept
    judged_breaks = [entry for entry in breaks if entry[0] in judged]
    by_margin = min(judged_breaks, key=lambda entry: entry[1]["pm_deg"])
    by_gain = min(judged_breaks, key=lambda entry: entry[1]["dc_gain_db"])
    figures = {"dc_gain_db": by_gain[1]["dc_gain_db"],
               "pm_deg": by_margin[1]["pm_deg"]}
    if "ugb_hz" in by_margin[1]:
        figures["ugb_hz"] = by_margin[1]["ugb_hz"]
    for _, own, _ in breaks:
        if "ag_dc_db" in own:
            figures["ag_dc_db"] = own["ag_dc_db"]
    for name, own, _ in breaks:
        for key, value in own.items():
            if key != "ag_dc_db":
                figures[f"{name}_{key}"] = value

    notes = [f"pm_deg from the {by_margin[0]} break, dc_gain_db from the "
             f"{by_gain[0]} break"]
    for name in names:
        if name in judged:
            continue
        highest = max(judged, key=lambda other: dc_return[other])
        notes.append(f"{name} break not judged: |T| at DC is "
                     f"{dc_return[name]:.3g}, below one, while the {highest} "
                     f"break's is {dc_return[highest]:.3g}; a loop that "
                     f"does not pass the {name} break holds the output "
                     f"there, so its figures are printed and not judged")
    for name, _, own_notes in breaks:
        notes += [f"{name} break: {note}" for note in own_notes]
    return figures, notes


def measure_breaks(named_paths):
    """Figures and notes of a regulator broken at each (name, path)."""
    if len(named_paths) < 2:
        raise MeasureError("--break needs two or more breaks")
    loops = [(name, path, *read_loop(path)) for name, path in named_paths]
    dc_return = {name: abs(loop[0]) for name, _, _, loop, _ in loops}
    judged = every_loop(dc_return)
    breaks = []
    for name, path, frequency, loop, control in loops:
        with wrdata.about(path):
            figures, notes = loop_margins(frequency, loop, name in judged)
            if control is not None:
                figures["ag_dc_db"] = 20 * np.log10(control)
        breaks.append((name, figures, notes))
    return worse_of(breaks, judged, dc_return)


def main(argv=None):
    parser = wrdata.Parser(prog="margin.py",
                           description="Loop gain margins from a Tian-method "
                                       "sweep")
    parser.add_argument("file", metavar="FILE", nargs="?",
                        help="wrdata table: frequency t_re t_im "
                             "[ag_re ag_im]")
    parser.add_argument("--break", dest="breaks", nargs=2, action="append",
                        metavar=("NAME", "FILE"),
                        help="one break of the regulator and its table; "
                             "the worse of those that every loop passes "
                             "is reported")
    arguments = parser.parse_args(argv)
    if (arguments.file is None) == (arguments.breaks is None):
        raise MeasureError("give one FILE or two or more --break NAME FILE")
    if arguments.file is not None:
        wrdata.report(*measure(arguments.file))
        return
    wrdata.report(*measure_breaks(arguments.breaks))


if __name__ == "__main__":
    wrdata.run(main)
