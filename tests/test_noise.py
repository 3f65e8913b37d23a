# ---------------------------------------------------------------------------
# test_noise.py  Tests of the output noise script
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

import noise
from generate_noise import (BAND, BENCH_RESISTOR_UV, CORNER, GAIN,
                             RESISTORS_UV, WHITE, band_rms)
from wrdata import MeasureError

SPECTRUM = "noise_white_flicker.txt"


def test_white_and_flicker(cases, cli):
    # 150 nV/sqrt(Hz) white with its 1/f corner at 1 kHz, gain 2 from VREF
    figures, _ = noise.measure(cases / SPECTRUM, cases / "noise_totals.txt")
    assert figures["noise_uvrms"] == pytest.approx(1e6 * band_rms(*BAND),
                                                   rel=1e-3)
    assert figures["noise_10k_nv"] == pytest.approx(
        1e9 * WHITE * math.sqrt(1 + CORNER / 1e4), rel=1e-4)
    assert figures["noise_vref_gain"] == pytest.approx(GAIN, rel=1e-6)
    # the regulator's two resistors only, not the bench's rref
    resistors = math.hypot(*RESISTORS_UV)
    assert figures["noise_res_uvrms"] == pytest.approx(resistors, rel=1e-6)
    assert figures["noise_res_pct"] == pytest.approx(
        100 * (resistors / (1e6 * band_rms(*BAND))) ** 2, rel=1e-6)
    assert math.hypot(resistors, BENCH_RESISTOR_UV) > 1.05 * resistors
    result = cli("noise.py", cases / SPECTRUM, "--totals",
                 cases / "noise_totals.txt")
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["noise_uvrms", "noise_10k_nv",
                                    "noise_vref_gain", "noise_res_uvrms",
                                    "noise_res_pct"]


def test_power_law_integral_is_exact():
    # 1/f alone and white alone, from two points each
    frequency = np.array([10.0, 1e5])
    flicker = 1e-6 / np.sqrt(frequency)
    assert noise.band_rms(frequency, flicker, 10, 1e5) == pytest.approx(
        1e-6 * math.sqrt(math.log(1e4)), rel=1e-12)
    white = np.full(2, 100e-9)
    assert noise.band_rms(frequency, white, 100, 1e4) == pytest.approx(
        100e-9 * math.sqrt(1e4 - 100), rel=1e-12)


@pytest.mark.parametrize("spectrum, totals, words", [
    (SPECTRUM, "noise_totals_no_resistors.txt", "no thermal noise"),
    (SPECTRUM, "noise_totals_nan.txt", "is nan"),
    (SPECTRUM, "noise_totals_doubled.txt", "differ by more"),
    (SPECTRUM, "noise_totals_garbled.txt", "not 'name = value'"),
    ("noise_to_50khz.txt", "noise_totals.txt", "does not cover"),
    ("noise_zero_density.txt", "noise_totals.txt", "must be positive"),
    ("absent.txt", "noise_totals.txt", "cannot read"),
    (SPECTRUM, "absent.txt", "cannot read"),
    ("tran_garbled.txt", "noise_totals.txt", "no column"),
])
def test_bad_input_fails(cases, cli, fails, spectrum, totals, words):
    with pytest.raises(MeasureError, match=words):
        noise.measure(cases / spectrum, cases / totals)
    fails(cli("noise.py", cases / spectrum, "--totals", cases / totals))
