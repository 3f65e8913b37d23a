# ---------------------------------------------------------------------------
# test_psr.py  Tests of the supply rejection script
# ---------------------------------------------------------------------------
import math

import pytest

import psr
from wrdata import MeasureError


def rejection_db(f):
    """PSR of H = 0.005 (1 + s/(2 pi 3 kHz)) / (1 + s/(2 pi 1 MHz))."""
    gain = 0.005 * math.hypot(1, f / 3e3) / math.hypot(1, f / 1e6)
    return -20 * math.log10(gain)


def test_zero_and_pole_corners(cases, cli):
    figures, _ = psr.measure(cases / "psr_single_pole.txt")
    assert figures["psr_dc_db"] == pytest.approx(rejection_db(2.0), abs=1e-3)
    assert figures["psr_10k_db"] == pytest.approx(rejection_db(1e4), abs=0.05)
    assert figures["psr_100k_db"] == pytest.approx(rejection_db(1e5),
                                                   abs=0.05)
    result = cli("psr.py", cases / "psr_single_pole.txt")
    assert list(result.figures) == ["psr_dc_db", "psr_10k_db", "psr_100k_db"]
    assert result.figures["psr_dc_db"] == pytest.approx(46.02, abs=0.01)


@pytest.mark.parametrize("name, words", [
    ("psr_from_100hz.txt", "start at 10 Hz or below"),
    ("psr_to_50khz.txt", "100000 Hz lies outside"),
])
def test_unusable_sweeps_fail(cases, cli, fails, name, words):
    with pytest.raises(MeasureError, match=words):
        psr.measure(cases / name)
    fails(cli("psr.py", cases / name))


@pytest.mark.parametrize("name", ["absent.txt", "ac_missing_im.txt",
                                  "ac_garbled.txt"])
def test_bad_input_fails(cases, cli, fails, name):
    with pytest.raises(MeasureError):
        psr.measure(cases / name)
    fails(cli("psr.py", cases / name))
