# ---------------------------------------------------------------------------
# generate_noise.py  Writes the noise tables that test_noise.py reads
# ---------------------------------------------------------------------------
"""Every noise_*.txt file beside this one is written here; run it to renew
them.

usage: python3 tests/cases/generate_noise.py [FOLDER]

Spectra copy the ngspice wrdata layout (wr_singlescale, wr_vecnames);
totals copy 'print all' of the noise2 plot.  test_noise.py derives its
expected figures from the formulas below, not from these files.
"""

import math
import sys
from pathlib import Path

import numpy as np

from generate import decades, table

# Output density: white 150 nV/sqrt(Hz) with its 1/f corner at 1 kHz,
# referred to the reference pin by a gain of 2
WHITE, CORNER, GAIN = 150e-9, 1e3, 2.0
BAND = (10.0, 1e5)


def density(frequency):
    return WHITE * np.sqrt(1 + CORNER / frequency)


def band_rms(low, high):
    """Exact RMS of density() from low to high."""
    return WHITE * math.sqrt((high - low) + CORNER * math.log(high / low))


def spectrum(frequency, onoise):
    return table(["frequency", "onoise_spectrum", "inoise_spectrum"],
                 frequency, onoise, onoise / GAIN)


# Device shares: two divider units inside the regulator, a bench resistor
# at the top level (not the regulator's), a transistor
RESISTORS_UV = (30.0, 20.0)
BENCH_RESISTOR_UV = 20.0


def totals(onoise_total, resistors=True, transistor="2.0000000000e-05"):
    lines = [("inoise_total", f"{onoise_total / GAIN:.10e}")]
    if resistors:
        for unit, value in enumerate(RESISTORS_UV, start=1):
            name = f"r.xldo.xreg.xfb.xru{unit}.rbody"
            lines += [(f"onoise_total_{name}", f"{value * 1e-6:.10e}"),
                      (f"onoise_total_{name}_1overf", f"{0:.10e}"),
                      (f"onoise_total_{name}_thermal", f"{value * 1e-6:.10e}")]
    bench = f"{BENCH_RESISTOR_UV * 1e-6:.10e}"
    device = "onoise_total_m.xldo.xreg.xcore.x0.msky130_fd_pr__pfet_01v8_lvt"
    lines += [("onoise_total", f"{onoise_total:.10e}"),
              ("onoise_total_rref", bench),
              ("onoise_total_rref_thermal", bench),
              (device, transistor),
              (f"{device}.1overf", "1.5000000000e-05")]
    return "".join(f"{name} = {value}\n" for name, value in lines)


def cases():
    sweep = decades(*BAND, 40)
    short = decades(BAND[0], 5e4, 40)
    with_zero = density(sweep)
    with_zero[30] = 0.0
    rms = band_rms(*BAND)
    return {
        "noise_white_flicker.txt": spectrum(sweep, density(sweep)),
        "noise_to_50khz.txt": spectrum(short, density(short)),
        "noise_zero_density.txt": spectrum(sweep, with_zero),
        "noise_totals.txt": totals(rms),
        "noise_totals_no_resistors.txt": totals(rms, resistors=False),
        "noise_totals_nan.txt": totals(rms, transistor="nan"),
        "noise_totals_doubled.txt": totals(2 * rms),
        "noise_totals_garbled.txt": totals(rms).replace(
            "onoise_total = ", "onoise_total "),
    }


def main(argv):
    folder = Path(argv[0]) if argv else Path(__file__).resolve().parent
    for name, text in cases().items():
        (folder / name).write_text(text, encoding="utf-8")


if __name__ == "__main__":
    main(sys.argv[1:])
