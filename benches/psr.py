# ---------------------------------------------------------------------------
# psr.py  Supply rejection at DC, 10 kHz and 100 kHz
# ---------------------------------------------------------------------------
"""Power supply rejection from an AC sweep of output over input.

usage: python3 benches/psr.py FILE

FILE holds frequency, h_re, h_im.  PSR in dB is -20 log10 |H|, read at
the lowest frequency (at most 10 Hz) and interpolated in log frequency
at 10 kHz and 100 kHz.
"""

import numpy as np

import wrdata
from wrdata import MeasureError

DC_LIMIT_HZ = 10.0
POINTS = (("psr_10k_db", 1e4), ("psr_100k_db", 1e5))


def rejection(frequency, transfer):
    """Figures for the complex supply-to-output transfer over frequency."""
    wrdata.require_sweep(frequency)
    if frequency[0] > DC_LIMIT_HZ:
        raise MeasureError(f"lowest frequency is {frequency[0]:g} Hz; a DC "
                           f"figure needs the sweep to start at "
                           f"{DC_LIMIT_HZ:g} Hz or below")
    magnitude = np.abs(transfer)
    if np.any(magnitude == 0):
        where = frequency[np.flatnonzero(magnitude == 0)[0]]
        raise MeasureError(f"|H| is zero at {where:g} Hz")
    psr_db = -20 * np.log10(magnitude)

    figures = {"psr_dc_db": psr_db[0]}
    for name, point in POINTS:
        if not frequency[0] <= point <= frequency[-1]:
            raise MeasureError(f"{point:g} Hz lies outside the sweep "
                               f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
        figures[name] = float(np.interp(np.log10(point), np.log10(frequency),
                                        psr_db))
    return figures, []


def measure(path):
    table = wrdata.read_table(path, ["frequency", "h_re", "h_im"])
    with wrdata.about(path):
        return rejection(table["frequency"],
                         table["h_re"] + 1j * table["h_im"])


def main(argv=None):
    parser = wrdata.Parser(prog="psr.py",
                           description="Supply rejection at DC, 10 kHz and "
                                       "100 kHz")
    parser.add_argument("file", metavar="FILE",
                        help="wrdata table: frequency h_re h_im")
    arguments = parser.parse_args(argv)
    wrdata.report(*measure(arguments.file))


if __name__ == "__main__":
    wrdata.run(main)
