# ---------------------------------------------------------------------------
# step.py  Undershoot, settling and overshoot of a load step
# ---------------------------------------------------------------------------
"""Load-step figures from a transient of the regulator output.

usage: python3 benches/step.py FILE --rise START END --fall START END
                               [--band VOLTS]

FILE holds time and v_out.  The load rises from light to heavy between
the --rise instants and falls back between the --fall instants (s).
Undershoot and overshoot are taken against V at the rise start; settling
counts from the rise start to the last entry into +-band of the heavy-load
value, the time mean of V over the last 2 % before the fall starts.
"""

import numpy as np

import wrdata
import waveform
from wrdata import MeasureError

FINAL_SHARE = 0.02


def step_response(time, v_out, rise, fall, band=0.005):
    """Figures for one rise and fall of the load."""
    wrdata.require_points(time, 3, "time")
    wrdata.require_increasing(time, "time")
    rise_start, rise_end = rise
    fall_start, fall_end = fall
    for name, value in (("rise start", rise_start), ("rise end", rise_end),
                        ("fall start", fall_start), ("fall end", fall_end),
                        ("band", band)):
        wrdata.require_finite(value, name)
    if band <= 0:
        raise MeasureError(f"band {band:g} V is not positive")
    if not rise_start < rise_end <= fall_start < fall_end:
        raise MeasureError(f"edges out of order: rise {rise_start:g} to "
                           f"{rise_end:g} s, fall {fall_start:g} to "
                           f"{fall_end:g} s")
    if rise_start < time[0] or fall_end > time[-1]:
        raise MeasureError(f"edges {rise_start:g} to {fall_end:g} s reach "
                           f"outside the data ({time[0]:g} to "
                           f"{time[-1]:g} s)")

    # Light-load reference
    light = waveform.value_at(time, v_out, rise_start)

    # Heavy load
    _, heavy = waveform.window(time, v_out, rise_start, fall_start)
    tail = FINAL_SHARE * (fall_start - rise_start)
    final = waveform.time_mean(time, v_out, fall_start - tail, fall_start)
    settled = waveform.settle_instant(time, v_out, rise_start, fall_start,
                                      final, band)

    # Back to light load
    _, release = waveform.window(time, v_out, fall_start, time[-1])

    figures = {
        "undershoot_mv": 1e3 * (light - np.min(heavy)),
        "settle_us": 1e6 * (settled - rise_start),
        "overshoot_mv": 1e3 * (np.max(release) - light),
    }
    return figures, []


def measure(path, rise, fall, band=0.005):
    table = wrdata.read_table(path, ["time", "v_out"])
    with wrdata.about(path):
        return step_response(table["time"], table["v_out"], rise, fall, band)


def main(argv=None):
    parser = wrdata.Parser(prog="step.py",
                           description="Undershoot, settling and overshoot "
                                       "of a load step")
    parser.add_argument("file", metavar="FILE",
                        help="wrdata table: time v_out")
    parser.add_argument("--rise", nargs=2, type=wrdata.finite_float,
                        required=True, metavar=("START", "END"),
                        help="load rise edge, s")
    parser.add_argument("--fall", nargs=2, type=wrdata.finite_float,
                        required=True, metavar=("START", "END"),
                        help="load fall edge, s")
    parser.add_argument("--band", type=wrdata.finite_float, default=0.005,
                        metavar="VOLTS",
                        help="settling band either side (default 0.005)")
    arguments = parser.parse_args(argv)
    wrdata.report(*measure(arguments.file, arguments.rise, arguments.fall,
                           arguments.band))


if __name__ == "__main__":
    wrdata.run(main)
