# ---------------------------------------------------------------------------
# startup.py  Start-up settling, peak and final output
# ---------------------------------------------------------------------------
"""Start-up figures from a transient of the output during an input ramp.

usage: python3 benches/startup.py FILE --ramp-start SECONDS [--low VOLTS]
                                  [--high VOLTS] [--tolerance SHARE]
                                  [--tail SECONDS]

FILE holds time and v_out.  The final output, the time mean of V over the
last 2 % of the file, must lie within [low, high]: a start-up that hangs
at a wrong level fails rather than settling quickly to it.  Settling
counts from the ramp start to the last entry into +-tolerance x final.
The tail's peak-to-peak, over the last --tail seconds, shows a cycle that
outlasts the settling.
"""

import numpy as np

import wrdata
import waveform
from wrdata import MeasureError

FINAL_SHARE = 0.02
TAIL = 5e-6


def start_up(time, v_out, ramp_start, low=1.455, high=1.545, tolerance=0.01,
             tail=TAIL):
    """Figures for one start-up transient."""
    wrdata.require_points(time, 3, "time")
    wrdata.require_increasing(time, "time")
    for name, value in (("ramp start", ramp_start), ("low", low),
                        ("high", high), ("tolerance", tolerance),
                        ("tail", tail)):
        wrdata.require_finite(value, name)
    if not low < high:
        raise MeasureError(f"low {low:g} V is not below high {high:g} V")
    if tolerance <= 0:
        raise MeasureError(f"tolerance {tolerance:g} is not positive")
    if not time[0] <= ramp_start < time[-1]:
        raise MeasureError(f"ramp start {ramp_start:g} s lies outside the "
                           f"data ({time[0]:g} to {time[-1]:g} s)")
    if not 0 < tail < time[-1] - ramp_start:
        raise MeasureError(f"tail {tail:g} s is not positive or reaches "
                           "back before the ramp start")

    # Final level
    span = FINAL_SHARE * (time[-1] - time[0])
    final = waveform.time_mean(time, v_out, time[-1] - span, time[-1])
    if not low <= final <= high:
        raise MeasureError(f"final output {final:.4g} V lies outside "
                           f"{low:g} to {high:g} V; the regulator did not "
                           "reach regulation")

    _, last = waveform.window(time, v_out, time[-1] - tail, time[-1])
    settled = waveform.settle_instant(time, v_out, ramp_start, time[-1],
                                      final, tolerance * abs(final))
    figures = {
        "settle_us": 1e6 * (settled - ramp_start),
        "peak_v": float(np.max(v_out)),
        "final_v": final,
        "tail_pp_mv": 1e3 * float(np.ptp(last)),
    }
    return figures, []


def measure(path, ramp_start, low=1.455, high=1.545, tolerance=0.01,
            tail=TAIL):
    table = wrdata.read_table(path, ["time", "v_out"])
    with wrdata.about(path):
        return start_up(table["time"], table["v_out"], ramp_start, low, high,
                        tolerance, tail)


def main(argv=None):
    parser = wrdata.Parser(prog="startup.py",
                           description="Start-up settling, peak and final "
                                       "output")
    parser.add_argument("file", metavar="FILE",
                        help="wrdata table: time v_out")
    parser.add_argument("--ramp-start", type=wrdata.finite_float,
                        required=True, metavar="SECONDS",
                        help="start of the input ramp, s")
    parser.add_argument("--low", type=wrdata.finite_float, default=1.455,
                        metavar="VOLTS",
                        help="lowest accepted final output (default 1.455)")
    parser.add_argument("--high", type=wrdata.finite_float, default=1.545,
                        metavar="VOLTS",
                        help="highest accepted final output (default 1.545)")
    parser.add_argument("--tolerance", type=wrdata.finite_float,
                        default=0.01, metavar="SHARE",
                        help="settling band as a share of the final output "
                             "(default 0.01)")
    parser.add_argument("--tail", type=wrdata.finite_float, default=TAIL,
                        metavar="SECONDS",
                        help="window at the end for the peak-to-peak "
                             "(default 5e-6)")
    arguments = parser.parse_args(argv)
    wrdata.report(*measure(arguments.file, arguments.ramp_start,
                           arguments.low, arguments.high,
                           arguments.tolerance, arguments.tail))


if __name__ == "__main__":
    wrdata.run(main)
