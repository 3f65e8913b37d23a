# ---------------------------------------------------------------------------
# step.py  Undershoot, settling, overshoot and peaks of a load step
# ---------------------------------------------------------------------------
"""Load-step figures from a transient of the regulator output.

usage: python3 benches/step.py FILE --rise START END --fall START END
                               [--band VOLTS] [--input NAME]

FILE holds time and v_out, and with --input also the current drawn from
the supply (A, positive when drawn) in column NAME.  The load rises from
light to heavy between the --rise instants and falls back between the
--fall instants (s).  The light-load reference is V at the rise start.

undershoot_mv    the reference less the lowest V from the rise start to
                 the fall start, the rise's minimum
settle_us        from the rise start to the last entry into +-band of the
                 heavy-load value, the time mean of V over the last 2 %
                 before the fall starts
overshoot_mv     the highest V from the fall start to the end of the data,
                 less the reference
step_peak_v      the highest V from the instant of the rise's minimum to
                 the end of the data, through the release; a peak before
                 the minimum does not count
step_input_peak_ma
                 the highest input current over the whole record, mA;
                 printed only with --input, and a missing column fails
second_dip_mv    printed, not judged: after the rise's minimum, V first
                 comes back to the reference less half the undershoot,
                 then keeps rising to its first peak (the first sample
                 that the next one is below).  second_dip_mv is the
                 reference less the lowest V from that peak to the fall
                 start, or 0 when that is not below the reference, when V
                 never falls after coming back, or when it never comes
                 back before the fall (with a note)
"""

import numpy as np

import wrdata
import waveform
from wrdata import MeasureError

FINAL_SHARE = 0.02


def second_dip(instants, samples, light, undershoot):
    """Second dip below light, V, and notes, from the samples that run from
    the rise's minimum to the fall start (see the module's notes)."""
    threshold = light - undershoot / 2
    back = np.flatnonzero(samples >= threshold)
    if not back.size:
        return 0.0, [f"the output never comes back to {threshold:.6g} V "
                     f"before the fall at {instants[-1]:g} s; no second dip"]
    falling = np.flatnonzero(np.diff(samples[back[0]:]) < 0)
    if not falling.size:
        return 0.0, []
    peak = back[0] + falling[0]
    return max(0.0, light - float(np.min(samples[peak + 1:]))), []


def step_response(time, v_out, rise, fall, band=0.005, input_current=None):
    """Figures for one rise and fall of the load.

    input_current, when given, is the current drawn from the supply at the
    same instants, A."""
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
    instants, heavy = waveform.window(time, v_out, rise_start, fall_start)
    lowest = int(np.argmin(heavy))
    undershoot = light - heavy[lowest]
    tail = FINAL_SHARE * (fall_start - rise_start)
    final = waveform.time_mean(time, v_out, fall_start - tail, fall_start)
    settled = waveform.settle_instant(time, v_out, rise_start, fall_start,
                                      final, band)

    # Back to light load
    _, release = waveform.window(time, v_out, fall_start, time[-1])

    # From the rise's minimum to the end, through the release
    _, after = waveform.window(time, v_out, instants[lowest], time[-1])

    figures = {
        "undershoot_mv": 1e3 * undershoot,
        "settle_us": 1e6 * (settled - rise_start),
        "overshoot_mv": 1e3 * (np.max(release) - light),
        "step_peak_v": float(np.max(after)),
    }
    if input_current is not None:
        if len(input_current) != len(time):
            raise MeasureError(f"{len(input_current)} input currents for "
                               f"{len(time)} instants")
        figures["step_input_peak_ma"] = 1e3 * float(np.max(input_current))
    dip, notes = second_dip(instants[lowest:], heavy[lowest:], light,
                            undershoot)
    figures["second_dip_mv"] = 1e3 * dip
    return figures, notes


def measure(path, rise, fall, band=0.005, input_column=None):
    """Figures of a wrdata table; input_column names the input current."""
    columns = ["time", "v_out"]
    if input_column is not None:
        if input_column.lower() in columns:
            raise MeasureError(f"input column '{input_column}' is not the "
                               "input current")
        columns.append(input_column)
    table = wrdata.read_table(path, columns)
    with wrdata.about(path):
        return step_response(table["time"], table["v_out"], rise, fall, band,
                             table.get(input_column))


def main(argv=None):
    parser = wrdata.Parser(prog="step.py",
                           description="Undershoot, settling, overshoot "
                                       "and peaks of a load step")
    parser.add_argument("file", metavar="FILE",
                        help="wrdata table: time v_out [input current]")
    parser.add_argument("--rise", nargs=2, type=wrdata.finite_float,
                        required=True, metavar=("START", "END"),
                        help="load rise edge, s")
    parser.add_argument("--fall", nargs=2, type=wrdata.finite_float,
                        required=True, metavar=("START", "END"),
                        help="load fall edge, s")
    parser.add_argument("--band", type=wrdata.finite_float, default=0.005,
                        metavar="VOLTS",
                        help="settling band either side (default 0.005)")
    parser.add_argument("--input", metavar="NAME",
                        help="column of the current drawn from the supply, "
                             "A; it must be there")
    arguments = parser.parse_args(argv)
    wrdata.report(*measure(arguments.file, arguments.rise, arguments.fall,
                           arguments.band, arguments.input))


if __name__ == "__main__":
    wrdata.run(main)
