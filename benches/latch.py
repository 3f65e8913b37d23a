# ---------------------------------------------------------------------------
# latch.py  Hysteresis and offset from up and down DC sweeps
# ---------------------------------------------------------------------------
"""Switching points of a stage swept up and then down in its input.

usage: python3 benches/latch.py UPFILE DOWNFILE

Each file holds vd (differential input) and vo (differential output).
UPFILE rows rise in vd; DOWNFILE is the sweep run downward, in either
row order.  The level is the middle of vo's range in the up sweep; each
sweep's switching point is its first crossing of that level, met in the
sweep's own direction.  A linear amplifier gives the same point both
ways; a latch gives two.
"""

import numpy as np

import wrdata
from wrdata import MeasureError


def first_crossing(vd, vo, level):
    """Interpolated vd and the crossing's largest |dvo/dvd|, in row order."""
    offset = vo - level
    slopes = np.abs(np.diff(vo) / np.diff(vd))
    for i in range(len(vd)):
        if offset[i] == 0:
            near = slopes[max(i - 1, 0):i + 1]
            return float(vd[i]), float(np.max(near))
        if i + 1 < len(vd) and offset[i] * offset[i + 1] < 0:
            # Interpolate from the lower vd, so both sweeps round alike
            low, high = (i, i + 1) if vd[i] < vd[i + 1] else (i + 1, i)
            share = offset[low] / (offset[low] - offset[high])
            return (float(vd[low] + share * (vd[high] - vd[low])),
                    float(slopes[i]))
    return None


def switching(vd_up, vo_up, vd_down, vo_down):
    """Figures for an up sweep and a down sweep of the same stage."""
    wrdata.require_points(vd_up, 2, "vd in the up sweep")
    wrdata.require_points(vd_down, 2, "vd in the down sweep")

    # Directions
    if np.all(np.diff(vd_up) < 0):
        raise MeasureError("vd falls in the up sweep; are the two files "
                           "swapped?")
    wrdata.require_increasing(vd_up, "vd in the up sweep")
    if np.all(np.diff(vd_down) > 0):
        vd_down, vo_down = vd_down[::-1], vo_down[::-1]
    if not np.all(np.diff(vd_down) < 0):
        raise MeasureError("vd in the down sweep is not strictly monotonic")

    # Level and crossings
    if np.ptp(vo_up) == 0:
        raise MeasureError("vo is flat in the up sweep")
    level = 0.5 * (np.max(vo_up) + np.min(vo_up))
    up = first_crossing(vd_up, vo_up, level)
    down = first_crossing(vd_down, vo_down, level)
    for name, found in (("up", up), ("down", down)):
        if found is None:
            raise MeasureError(f"vo never crosses the level {level:g} V in "
                               f"the {name} sweep")
    (switch_up, gain), (switch_down, _) = up, down

    figures = {
        "hysteresis_mv": 1e3 * abs(switch_up - switch_down),
        "offset_mv": 1e3 * 0.5 * (switch_up + switch_down),
        "gain_db": 20 * np.log10(gain),
    }
    return figures, []


def measure(up_path, down_path):
    up = wrdata.read_table(up_path, ["vd", "vo"])
    down = wrdata.read_table(down_path, ["vd", "vo"])
    with wrdata.about(up_path, down_path):
        return switching(up["vd"], up["vo"], down["vd"], down["vo"])


def main(argv=None):
    parser = wrdata.Parser(prog="latch.py",
                           description="Hysteresis and offset from up and "
                                       "down DC sweeps")
    parser.add_argument("up", metavar="UPFILE",
                        help="wrdata table: vd vo, vd rising")
    parser.add_argument("down", metavar="DOWNFILE",
                        help="wrdata table: vd vo, swept with vd falling")
    arguments = parser.parse_args(argv)
    wrdata.report(*measure(arguments.up, arguments.down))


if __name__ == "__main__":
    wrdata.run(main)
