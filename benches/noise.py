# ---------------------------------------------------------------------------
# noise.py  Integrated and spot output noise from a .noise sweep
# ---------------------------------------------------------------------------
"""Output noise over 10 Hz to 100 kHz, the density at 10 kHz, and the
share of the regulator's resistors.

usage: python3 benches/noise.py FILE --totals FILE

FILE holds frequency, onoise_spectrum and inoise_spectrum (V/sqrt(Hz)).
The density is integrated as a power law between points, which is exact
for white and 1/f stretches.  The totals file holds ngspice's noise2 plot
as 'name = value' lines: onoise_total, which must agree with the integral
when the sweep spans the band exactly, and each device's share.  The
regulator's resistors are those inside a subcircuit (onoise_total_r.*);
a sweep in which they make no thermal noise fails, since ngspice then
leaves out the divider that sets most of the output noise.
"""

import math
import re

import numpy as np

import wrdata
from wrdata import MeasureError

BAND_HZ = (10.0, 1e5)
SPOT_HZ = 1e4
AGREEMENT = 0.03

RESISTOR = re.compile(r"^onoise_total_r\.(.+)_thermal$")
TOTAL_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def log_interp(frequency, values, at):
    """Power-law interpolation of positive values at one frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.exp(np.interp(np.log(at), np.log(frequency),
                                  np.log(values))))


def band_rms(frequency, density, low, high):
    """RMS of a density in V/sqrt(Hz) from low to high, in V."""
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([log_interp(frequency, density, low)],
                            density[inside],
                            [log_interp(frequency, density, high)])) ** 2
    ratio = f[1:] / f[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    with np.errstate(divide="ignore", invalid="ignore"):
        pieces = np.where(np.abs(slope + 1) < 1e-9,
                          power[:-1] * f[:-1] * np.log(ratio),
                          power[:-1] * f[:-1] / (slope + 1)
                          * (ratio ** (slope + 1) - 1))
    return math.sqrt(float(np.sum(pieces)))


def read_totals(path):
    """The 'name = value' lines of a noise2 print, keyed by lower-case name."""
    full = wrdata.resolve(path)
    try:
        with open(full, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{full}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{full}: not a text file") from None
    totals = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = TOTAL_LINE.match(line)
        if not match:
            raise MeasureError(f"{full} line {number}: not 'name = value'")
        name, text = match[1].lower(), match[2]
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{full} line {number}: '{text}' is not a "
                               "number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{full} line {number}: {name} is {text} "
                               "(a device with negative noise?)")
        totals[name] = value
    if "onoise_total" not in totals:
        raise MeasureError(f"{full}: no onoise_total (not a noise2 print)")
    return totals


def output_noise(frequency, onoise, inoise, totals):
    """Figures for one .noise sweep and its noise2 totals."""
    wrdata.require_sweep(frequency)
    for name, density in (("onoise_spectrum", onoise),
                          ("inoise_spectrum", inoise)):
        bad = np.flatnonzero(density <= 0)
        if bad.size:
            raise MeasureError(f"{name} is {density[bad[0]]:g} at "
                               f"{frequency[bad[0]]:g} Hz; a density must "
                               "be positive")
    low, high = BAND_HZ
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep ({frequency[0]:g} to "
                           f"{frequency[-1]:g} Hz) does not cover "
                           f"{low:g} to {high:g} Hz")
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    rms = band_rms(frequency, onoise, low, high)

    # ngspice integrates the whole sweep: compare where that is the band
    notes = []
    total = totals["onoise_total"]
    if (math.isclose(frequency[0], low, rel_tol=1e-6)
            and math.isclose(frequency[-1], high, rel_tol=1e-6)):
        if abs(rms - total) > AGREEMENT * total:
            raise MeasureError(f"integral {rms:.4g} V and ngspice's "
                               f"onoise_total {total:.4g} V differ by more "
                               f"than {100 * AGREEMENT:g} %")
    else:
        notes.append("the sweep is wider than the band: ngspice's "
                     "onoise_total is not compared")

    # The regulator's resistors
    resistors = {match[1]: value for name, value in totals.items()
                 if (match := RESISTOR.match(name))}
    resistor_rms = math.sqrt(sum(v * v for v in resistors.values()))
    if resistor_rms == 0:
        raise MeasureError(f"no thermal noise from the regulator's resistors "
                           f"({len(resistors)} listed); ngspice left them "
                           "noiseless")

    spot = log_interp(frequency, onoise, SPOT_HZ)
    figures = {
        "noise_uvrms": 1e6 * rms,
        "noise_10k_nv": 1e9 * spot,
        "noise_vref_gain": spot / log_interp(frequency, inoise, SPOT_HZ),
        "noise_res_uvrms": 1e6 * resistor_rms,
        "noise_res_pct": 100 * (resistor_rms / total) ** 2,
    }
    return figures, notes


def measure(path, totals_path):
    table = wrdata.read_table(path, ["frequency", "onoise_spectrum",
                                     "inoise_spectrum"])
    totals = read_totals(totals_path)
    with wrdata.about(path, totals_path):
        return output_noise(table["frequency"], table["onoise_spectrum"],
                            table["inoise_spectrum"], totals)


def main(argv=None):
    parser = wrdata.Parser(prog="noise.py",
                           description="Integrated and spot output noise")
    parser.add_argument("file", metavar="FILE",
                        help="wrdata table: frequency onoise_spectrum "
                             "inoise_spectrum")
    parser.add_argument("--totals", required=True, metavar="FILE",
                        help="noise2 plot printed as 'name = value' lines")
    arguments = parser.parse_args(argv)
    wrdata.report(*measure(arguments.file, arguments.totals))


if __name__ == "__main__":
    wrdata.run(main)
